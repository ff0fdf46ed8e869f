* Switch and DAC timing: SWH1 into 6.2 kOhm, SWG0 and the DAC path on E0 pulled to 3 V through 1 kOhm

* logic edges of 2 ns through 1 kOhm
VH1 h1_source 0 pwl(0 0 2u 0 2.002u {vdd} 6u {vdd} 6.002u 0)
RH1 h1_source h1 1k
VG0 g0_source 0 pwl(0 {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd} 13u {vdd} 13.002u 0)
RG0 g0_source g0 1k
VD0 d0_source 0 pwl(0 0 14u 0 14.002u {vdd} 25u {vdd} 25.002u 0 27u 0 27.002u {vdd})
RD0 d0_source d0 1k
VEN en_source 0 pwl(0 0 16u 0 16.002u {vdd})
REN en_source en 1k
VB b_source 0 pwl(0 0 16u 0 16.002u {vdd} 20u {vdd} 20.002u 0 22u 0 22.002u {vdd})
RB0 b_source b0 1k
RB1 b_source b1 1k
RB2 b_source b2 1k
RB3 b_source b3 1k
VOFF off_source 0 0
RG1 off_source g1 1k
RD1 off_source d1 1k
RH0 off_source h0 1k

* loads
RE1 e1 0 6.2k
VPULL pull 0 3
RPULL pull e0 1k

XCORE e0 e1 dt dx iref b0 b1 b2 b3 en ibc g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_core
XHIGH e0 e1 h0 h1 on0 on1 hvdd vhl lvdd 0 stim_highside
XCOMP dx ibc en cmp lvdd 0 stim_comp
CE0 e0 0 250f
CE1 e1 0 250f
CON0 on0 0 15f
CON1 on1 0 15f
CGON0 gon0 0 15f
CGON1 gon1 0 15f
CCMP cmp 0 15f

.option method=gear gmin=1e-10
.tran 2n 30u 0 10n

.control
run
let half = v(lvdd)/2
let sink = -i(VPULL)

* SWH1
meas tran e1_on find v(e1) at=5.9u
let e1_half = e1_on/2
meas tran h1_rise when v(h1)=half rise=1 from=1.9u
meas tran h1_fall when v(h1)=half fall=1 from=5.9u
meas tran e1_rise when v(e1)=e1_half rise=1 from=1.9u
meas tran e1_fall when v(e1)=e1_half fall=1 from=5.9u
meas tran on1_rise when v(on1)=half rise=1 from=1.9u
meas tran on1_fall when v(on1)=half fall=1 from=5.9u
let high_r = (v(hvdd)[0] - e1_on)/(e1_on/6.2k)
let high_on_ns = (e1_rise - h1_rise)*1e9
let high_off_ns = (e1_fall - h1_fall)*1e9
let on_rise_ns = (on1_rise - h1_rise)*1e9
let on_fall_ns = (on1_fall - h1_fall)*1e9

* SWG0
meas tran e0_grounded find v(e0) at=8.9u
meas tran g0_fall when v(g0)=half fall=1 from=8.9u
meas tran g0_rise when v(g0)=half rise=1 from=10.9u
meas tran e0_rise when v(e0)=1.5 rise=1 from=8.9u
meas tran e0_fall when v(e0)=1.5 fall=1 from=10.9u
meas tran gon0_fall when v(gon0)=half fall=1 from=8.9u
meas tran gon0_rise when v(gon0)=half rise=1 from=10.9u
let ground_r = e0_grounded/((3 - e0_grounded)/1k)
let ground_off_ns = (e0_rise - g0_fall)*1e9
let ground_on_ns = (e0_fall - g0_rise)*1e9
let gon_fall_ns = (gon0_fall - g0_fall)*1e9
let gon_rise_ns = (gon0_rise - g0_rise)*1e9

* DAC path
meas tran sink_on find sink at=19.9u
let sink_half = sink_on/2
meas tran b_rise when v(b0)=half rise=1 from=21.9u
meas tran dac_sink when sink=sink_half rise=1 from=22u
meas tran d0_fall when v(d0)=half fall=1 from=24.9u
meas tran d0_rise when v(d0)=half rise=1 from=26.9u
meas tran path_fall when sink=sink_half fall=1 from=25u
meas tran path_rise when sink=sink_half rise=1 from=27u
let dac_on_ns = (dac_sink - b_rise)*1e9
let path_off_ns = (path_fall - d0_fall)*1e9
let path_on_ns = (path_rise - d0_rise)*1e9

print high_r high_on_ns high_off_ns on_rise_ns on_fall_ns
print ground_r ground_off_ns ground_on_ns gon_fall_ns gon_rise_ns
print dac_on_ns path_off_ns path_on_ns
.endc
