* DAC path: current and comparator against the DAC-side terminal, SWD0 closed, codes 15 and 1

* logic levels through 1 kOhm
VON on_source 0 {vdd}
VOFF off_source 0 0
REN on_source en 1k
RD0 on_source d0 1k
RG1 on_source g1 1k
RG0 off_source g0 1k
RD1 off_source d1 1k
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VB3 b3 0 {vdd}

* terminal from a source
VTERM e0 0 2

XCORE e0 e1 dt dx iref b0 b1 b2 b3 en ibc g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_core
XCOMP dx ibc en cmp lvdd 0 stim_comp
CCMP cmp 0 15f

.control
set wr_singlescale
set wr_vecnames

* full scale, swept down so that the comparator's falling threshold is found
dc VTERM 4 0 -0.02
let sink = -i(VTERM)
wrdata dac_path_15.txt sink v(cmp) v(dx) v(dt)

alter VB1 dc=0
alter VB2 dc=0
alter VB3 dc=0
dc VTERM 4 0 -0.02
let sink = -i(VTERM)
wrdata dac_path_1.txt sink v(cmp) v(dx) v(dt)

.endc
