* Dummy electrode: its resistor and capacitor from the admittance at E1, TL's own capacitance, T_G and T_D on

VOFF off_source 0 0
VTD td_source 0 0
VTG tg_source 0 0
RTD td_source t_d 1k
RTG tg_source t_g 1k

VE1 e1 0 dc 0 ac 1
VTL tl 0 dc 0.5 ac 0
VDT dt 0 0.4

XDUMMY e1 tl dt t_d t_g vhl lvdd 0 stim_dummy


.control
* resistor and capacitor at 1 MHz, TL held
ac lin 1 1meg 1meg
let z = v(e1)/(-i(VE1))
let dummy_r = real(z)
let dummy_c = -1/(2*pi*1e6*imag(z))
print dummy_r dummy_c

* TL's capacitance at 10 kHz, the dummy's own included
alter VE1 ac=0
alter VTL ac=1
ac lin 1 10k 10k
let tl_total_c = abs(imag(-i(VTL)/v(tl)))/(2*pi*1e4)
print tl_total_c

* T_D at 75 uA levels, then T_G
alter VTD dc=$&vdd_value
op
let test_path_r = 0.1/abs(i(VDT))
print test_path_r
alter VTD dc=0
alter VTG dc=$&vdd_value
op
let test_ground_r = 0.5/abs(i(VTL))
print test_ground_r
.endc
