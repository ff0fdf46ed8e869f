DAC path into 1 kOhm: one operating point per code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stim_core.spice
.include ../cells/stim_highside.spice
.include ../cells/stim_comp.spice
.param vdd=1.8 hvdd=9.5

* supplies
VLVDD lvdd 0 {vdd}
VHVDD hvdd 0 {hvdd}
VVHL vhl_source 0 {hvdd-5}
RVHL vhl_source vhl 100

* reference current from a PMOS mirror on its own supply
VBIAS bias 0 {vdd}
IREFIN mirror 0 15u
XMREF mirror mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT mirror_out mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIREF mirror_out iref 0

* static pins through kit buffers: phase 1 with E0 active
VHIGH high 0 {vdd}
VLOW low 0 0
* code bits as 0 or 1, set by the control loop
VBIT0 bit0 0 1
VBIT1 bit1 0 1
VBIT2 bit2 0 1
VBIT3 bit3 0 1
EB0 b0_pin 0 bit0 0 {vdd}
EB1 b1_pin 0 bit1 0 {vdd}
EB2 b2_pin 0 bit2 0 {vdd}
EB3 b3_pin 0 bit3 0 {vdd}
XBUFB0 b0_pin 0 0 lvdd lvdd b0 sky130_fd_sc_hd__buf_2
XBUFB1 b1_pin 0 0 lvdd lvdd b1 sky130_fd_sc_hd__buf_2
XBUFB2 b2_pin 0 0 lvdd lvdd b2 sky130_fd_sc_hd__buf_2
XBUFB3 b3_pin 0 0 lvdd lvdd b3 sky130_fd_sc_hd__buf_2
XBUFEN high 0 0 lvdd lvdd en sky130_fd_sc_hd__buf_2
XBUFH0 low 0 0 lvdd lvdd h0 sky130_fd_sc_hd__buf_2
XBUFH1 high 0 0 lvdd lvdd h1 sky130_fd_sc_hd__buf_2
XBUFG0 low 0 0 lvdd lvdd g0 sky130_fd_sc_hd__buf_2
XBUFG1 low 0 0 lvdd lvdd g1 sky130_fd_sc_hd__buf_2
XBUFD0 high 0 0 lvdd lvdd d0 sky130_fd_sc_hd__buf_2
XBUFD1 low 0 0 lvdd lvdd d1 sky130_fd_sc_hd__buf_2

* load: E1 at HVDD through SWH1, 1 kOhm, E0 into the DAC through SWD0
VSENSE e1 load 0
RLOAD load e0 1k

* DAC path
XCORE e0 e1 dt dx iref b0 b1 b2 b3 en ibc g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_core
XHIGH e0 e1 h0 h1 on0 on1 hvdd vhl lvdd 0 stim_highside
XCOMP dx ibc en cmp lvdd 0 stim_comp

.control
let current = vector(16)
* Set the code with alter, not alterparam: each reset expands the netlist again, half the run's time.
let k = 0
while k < 16
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit3 = floor(k/8)
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  op
  let current[k] = i(vsense)
  let k = k + 1
end
let lsb = (current[15] - current[0]) / 15
let steps = vector(16)
let inl = (current - current[0]) / lsb - steps
let dnl = vector(15)
let k = 1
while k < 16
  let dnl[k-1] = (current[k] - current[k-1]) / lsb - 1
  let k = k + 1
end
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let lsb_ua = lsb * 1e6
let full_scale_ma = current[15] * 1e3
print dnl_lsb inl_lsb lsb_ua full_scale_ma
.endc

.end
