* Whole channel, one full-scale pulse on 1 kOhm + 3.3 nF with 10 us phases: the model's transistor case

* electrode and pulse timing: STATE moves 50 ns after a rising edge of CLK
.param relec=1k celec=3.3n phase=10u interphase=1u short=20u
.param t1=5.05u t2={t1 + phase} t3={t2 + interphase} t4={t3 + phase} tend={t4 + short}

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

* clock and pins through 1 kOhm with 2 ns edges
VCLK clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLK clk_source clk 1k
VRST rst_source 0 pwl(0 0 3u 0 3.002u {vdd})
RRST rst_source rst_n 1k
VS0 s0_source 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t2} {vdd} {t2+2n} 0 {t3} 0 {t3+2n} {vdd} {t4} {vdd} {t4+2n} 0)
RS0 s0_source state0 1k
VS1 s1_source 0 pwl(0 0 {t2} 0 {t2+2n} {vdd} {t4} {vdd} {t4+2n} 0)
RS1 s1_source state1 1k
VPOL pol_source 0 0
RPOL pol_source pol 1k
VCODE code_source 0 {vdd}
RC0 code_source code0 1k
RC1 code_source code1 1k
RC2 code_source code2 1k
RC3 code_source code3 1k
VTEST test_source 0 0
RTEST test_source test 1k
RTCLK test_source tclk 1k
RSCAN test_source scan_en 1k

* electrode
VSENSE e0 electrode 0
RELEC electrode middle {relec}
CELEC middle e1 {celec}

XCHAN e0 e1 hvdd vhl lvdd 0 iref clk rst_n state0 state1 pol code0 code1 code2 code3 test tclk scan_en scan_out stim_channel

.csparam t1c={t1} t2c={t2} t3c={t3} t4c={t4} vddc={vdd} hvddc={hvdd}

* integration settings of pulse_r, at the default reltol with the logic in Icarus (doc/cosim.md)
.option method=gear gmin=1e-10
.tran 10n {tend} 0 20n

.control
* ngspice cuts trtol to 1 in a deck with XSPICE devices (the logic's bridges); keep the default 7
set xtrtol=7
save i(vsense) v(e0) v(e1) v(xchan.cmp) v(xchan.en) v(xchan.b0) v(xchan.h0) v(xchan.h1) v(xchan.g0) v(xchan.g1) v(xchan.on1) v(xchan.dx)
run
write pulse_scaled.raw
* Phase 1 is counted until mid-interphase and phase 2 until the falling edge that returns to rest, as in the
* model's bench.
let q1_end = t2c + 0.7e-6
let q2_end = t4c + 0.45e-6
let sense_negative = -i(vsense)
meas tran q1 integ sense_negative from=$&t1c to=$&q1_end
meas tran q2 integ i(vsense) from=$&q1_end to=$&q2_end
let q1_nc = q1*1e9
let q2_nc = q2*1e9
let cmp_half = vddc/2
meas tran fire_found find v(e1) when v(xchan.cmp)=$&cmp_half rise=1 from=$&t3c
meas tran e0_low min v(e0)
meas tran e1_low min v(e1)
meas tran e0_high max v(e0)
meas tran e1_high max v(e1)
let e_low_v = e0_low
if e1_low < e0_low
  let e_low_v = e1_low
end
let e_high_v = e0_high - hvddc
if e1_high > e0_high
  let e_high_v = e1_high - hvddc
end
let fire_v = fire_found
print q1_nc q2_nc fire_v e_low_v e_high_v
.endc
