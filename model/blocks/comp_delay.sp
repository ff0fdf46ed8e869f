* Comparator delay: DX through the threshold, the terminal ramped down at the pulse's and the test's slopes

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

* Full scale on 3.3 nF falls at 0.34 V/us; code 1 on the dummy's 20 pF at 3.75 V/us. The terminal steps back up
* at the end, as at the handover.
.param slope=0.34e6 top=1.0
VTERM e0 0 pwl(0 {top} 2u {top} {2u + top/slope} 0 {3u + top/slope} 0 {3.002u + top/slope} {top})

XCORE e0 e1 dt dx iref b0 b1 b2 b3 en ibc g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_core
XCOMP dx ibc en cmp lvdd 0 stim_comp
CCMP cmp 0 15f

.option method=gear gmin=1e-10

.control
let half = vdd_value/2
tran 1n 8u 0 5n
meas tran cross when v(dx)=$&vt fall=1
meas tran cmp_up when v(cmp)=half rise=1
meas tran step_up when v(e0)=0.5 rise=1
meas tran cmp_down when v(cmp)=half fall=1
let cmp_rise15_ns = (cmp_up - cross)*1e9
let cmp_fall15_ns = (cmp_down - step_up)*1e9
print cmp_rise15_ns cmp_fall15_ns

alterparam slope=3.75e6
alter VB1 dc=0
alter VB2 dc=0
alter VB3 dc=0
reset
tran 1n 8u 0 5n
meas tran cross when v(dx)=$&vt fall=1
meas tran cmp_up when v(cmp)=half rise=1
meas tran step_up when v(e0)=0.5 rise=1
meas tran cmp_down when v(cmp)=half fall=1
let cmp_rise1_ns = (cmp_up - cross)*1e9
let cmp_fall1_ns = (cmp_down - step_up)*1e9
print cmp_rise1_ns cmp_fall1_ns
.endc
