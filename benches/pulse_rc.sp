Whole channel: one full-scale biphasic pulse on 1 kOhm + 33 nF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stim_channel.spice
* the logic with TEST, TCLK and SCAN_EN tied low, as driven here (Makefile, proven equal to the whole netlist)
.include ../build/logic/stim_logic_pulse.spice
.param vdd=1.8 hvdd=9.5

* pulse timing: STATE moves 50 ns after a rising edge of CLK
.param t1=10.05u t2=110.05u t3=120.05u t4=220.05u tend=421u
.param qphase=112.5n iset=1.125m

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
RELEC electrode middle 1k
CELEC middle e1 33n

XCHAN e0 e1 hvdd vhl lvdd 0 iref clk rst_n state0 state1 pol code0 code1 code2 code3 test tclk scan_en scan_out stim_channel

.csparam t1c={t1} t2c={t2} t3c={t3} t4c={t4} tendc={tend} qphasec={qphase} vddc={vdd}

* Gear integration: the trapezoidal method steps across the handover onto a false path and rings after the pulse.
* The default truncation tolerance matches forced 1 ns steps at the handover (doc/failures); trtol=1 costs 2.5 times
* the iterations. gmin is raised to 100 pS (about 0.5 uA over the whole channel) against latches of the extracted
* kit cells flipping on long steps.
* Hold the step to 20 ns. ngspice retries a rejected step from the iterate that failed, and trial steps of 100 ns
* near the comparator's trip swung CMP high and left the handover latch set with no edge at ss_cold and tt
* (failures/register-flips-rejected-step.md). KLU and the default reltol give the same figures at a third of the cost
* of reltol 1e-4 (doc/order.md).
.option method=gear gmin=1e-10 klu
.tran 20n {tend} 0 20n

.control
set filetype=binary
run

* windows
let q1_end = t2c + 5e-6
let q2_end = t4c + 1.5e-6
let fire_start = t3c + 0.5e-6
let cmp_half = vddc/2
let overhead_start = t1c + 20e-6
let overhead_end = t2c - 5e-6

* phase charge
let sense_negative = -i(vsense)
meas tran q1 integ sense_negative from=$&t1c to=$&q1_end
meas tran q2 integ i(vsense) from=$&t3c to=$&q2_end
let q1_nc = q1*1e9
let q2_nc = q2*1e9
let q_err_pct = abs(q1 - qphasec)/qphasec*100
if abs(q2 - qphasec) > abs(q1 - qphasec)
  let q_err_pct = abs(q2 - qphasec)/qphasec*100
end

* net charge after the closing short
meas tran q_net integ i(vsense) from=$&t1c to=$&tendc
let net_q_pct = abs(q_net)/qphasec*100

* dropout handover
meas tran fire_v find v(e1) when v(xchan.cmp)=$&cmp_half rise=1 from=$&fire_start

* both ground switches open at rest, before the pulse and in the closing short after it settles
let rest_start = 4e-6
let short_start = t4c + 3e-6
let both_open = (v(xchan.g0) lt cmp_half) and (v(xchan.g1) lt cmp_half)
meas tran open_before integ both_open from=$&rest_start to=$&t1c
meas tran open_after integ both_open from=$&short_start to=$&tendc
let rest_open_ns = (open_before + open_after)*1e9

* active overhead in phase 1
let supply_current = i(viref) - i(vlvdd) - i(vhvdd) - i(vvhl)
meas tran supply avg supply_current from=$&overhead_start to=$&overhead_end
meas tran stimulus avg sense_negative from=$&overhead_start to=$&overhead_end
let overhead_ua = (supply - stimulus)*1e6

print q1_nc q2_nc q_err_pct net_q_pct overhead_ua rest_open_ns
rusage time
write pulse_rc.raw
.endc

.end
