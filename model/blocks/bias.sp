* DAC bias at the start of phase 1: SWD0 closed, EN and the code rise while SWG0 holds E0, and SWG0 opens 30 ns
* later, as ON_R reports SWH_R on; E0 then rises towards HVDD through 1 kOhm, as through the electrode

VEN en_source 0 pwl(0 0 2u 0 2.002u {vdd})
REN en_source en 1k
RB0 en_source b0 1k
RB1 en_source b1 1k
RB2 en_source b2 1k
RB3 en_source b3 1k
VG0 g0_source 0 pwl(0 {vdd} 2.03u {vdd} 2.032u 0)
RG0 g0_source g0 1k
VON on_source 0 {vdd}
VOFF off_source 0 0
RD0 on_source d0 1k
RG1 on_source g1 1k
RD1 off_source d1 1k

VPULL pull 0 {hvdd}
RPULL pull e0 1k

XCORE e0 e1 dt dx iref b0 b1 b2 b3 en ibc g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_core
XCOMP dx ibc en cmp lvdd 0 stim_comp
CE0 e0 0 250f
CCMP cmp 0 15f

.option method=gear gmin=1e-10
.tran 1n 5u 0 5n

.control
run
let half = vdd_value/2
let sink = -i(VPULL)
meas tran sink_on find sink at=4.9u
let sink_half = sink_on/2
meas tran en_rise when v(en)=half rise=1 from=1.9u
meas tran bias_settle when sink=sink_half rise=1 from=2.04u
let bias_on_ns = (bias_settle - en_rise)*1e9
print bias_on_ns
.endc
