Low-side switches: resistance, gate timing and sense
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/stim_lowside.spice
.param vdd=1.8 hvdd=9.5

* supplies
VLVDD lvdd 0 {vdd}
VHV vhl_source 0 {hvdd-5}
RHL vhl_source vhl 100

* logic inputs through a source impedance
VG0 g0_source 0 pulse(0 {vdd} 1u 1n 1n 3u 10u)
RG0 g0_source g0 1k
VD0 d0_source 0 0
RD0 d0_source d0 1k
VG1 g1 0 0
VD1 d1_source 0 pulse(0 {vdd} 5u 1n 1n 3u 10u)
RD1 d1_source d1 1k

* loads: 1.125 mA into E0 and out of E1, DT held like the cascode's drain
IE0 vhl_source e0 1.125m
RE1 vhl e1 2k
VDT dt 0 0.5
VDX dx 0 0.3

XLOW e0 e1 dt dx g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_lowside
CGON0 gon0 0 20f
CGON1 gon1 0 20f

.tran 1n 10u
.meas tran ron_g0_ohm find par('v(e0)/1.125m') at=3.5u
.meas tran ron_d1_ohm find par('(v(e1)-v(dt))*2k/(v(vhl)-v(e1))') at=7.5u
.meas tran g0_rise trig v(g0) val='vdd/2' rise=1 targ v(xlow.gateg0) val=3 rise=1
.meas tran g0_fall trig v(g0) val='vdd/2' fall=1 targ v(xlow.gateg0) val=0.5 fall=1
.meas tran gon0_rise trig v(g0) val='vdd/2' rise=1 targ v(gon0) val='vdd/2' rise=1
.meas tran gon0_fall trig v(g0) val='vdd/2' fall=1 targ v(gon0) val='vdd/2' fall=1
.meas tran gate_g0_rise_ns param='g0_rise*1e9'
.meas tran gate_g0_fall_ns param='g0_fall*1e9'
.meas tran gon0_rise_ns param='gon0_rise*1e9'
.meas tran gon0_fall_ns param='gon0_fall*1e9'
.meas tran i_lvdd avg i(VLVDD) from=8.5u to=9u
.meas tran i_lvdd_na param='-i_lvdd*1e9'

.end
