* Capacitance at DT and at DX, DAC off with the bias on, from the admittance at 1 MHz

VON on_source 0 {vdd}
VOFF off_source 0 0
REN on_source en 1k
RG0 on_source g0 1k
RG1 on_source g1 1k
RD0 off_source d0 1k
RD1 off_source d1 1k
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0

* DT at 2 V; DX left at its own operating point and driven by a current for its admittance
VDT dt 0 dc 2 ac 1
IDX 0 dx dc 0 ac 0

XCORE e0 e1 dt dx iref b0 b1 b2 b3 en ibc g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_core
XCOMP dx ibc en cmp lvdd 0 stim_comp
CCMP cmp 0 15f

.control
ac lin 1 1meg 1meg
let dt_c = abs(imag(i(VDT)))/(2*pi*1e6)
print dt_c
alter VDT ac=0
alter IDX ac=1
ac lin 1 1meg 1meg
let dx_c = abs(imag(1/v(dx)))/(2*pi*1e6)
print dx_c
.endc
