Whole channel: one way into rest from a charged 1 kOhm + 33 nF electrode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stim_channel.spice
* the logic with TEST, TCLK and SCAN_EN tied low, as driven here (Makefile, proven equal to the whole netlist)
.include ../build/logic/stim_logic_pulse_zero_cosim.spice
.param vdd=1.8 hvdd=9.5

* case
* way 1: end of phase 2; ways 2 to 5: RST_N low; ways 6 to 9: illegal STATE;
* each group in phase 1, interphase, phase 2 before and phase 2 after the handover;
* way 10: end of a balanced phase 2, from a discharged electrode
.param pol=0 way=1
.param kind={way == 1 || way == 10 ? 0 : (way <= 5 ? 1 : 2)}
.param stage={way == 1 || way == 10 ? 4 : (way <= 5 ? way - 1 : way - 5)}
.param segment={min(stage, 3)}

* walk: STATE moves 50 ns after a rising edge of CLK; phase 1 2 us, interphase 1 us, phase 2 2 us before and
* 3 us after the handover
* Way 10 keeps phase 2 as long as phase 1, so that the DAC conducts 1.5 us in each and the electrode ends phase 2
* near 0 V, as a whole pulse does. Its comparator hands over as phase 2 starts, as on a large capacitor.
.param t1=1.05u t2=3.05u t3=4.05u
.param t4={stage == 4 && way != 10 ? t3 + 3u : t3 + 2u}
.param texit={segment == 1 ? t2 : (segment == 2 ? t3 : t4)}
.param tstop={texit + 2u}
.param maxstep=50n

* Save from 2.6 us on, once the phase 1 switches have closed. Opening the ground switches at the start of phase 1
* interrupts the 3.4 mA that the charged electrode drives through them and kicks the terminals below ground, which
* no real pulse does, because its electrode is discharged then. Way 10 starts discharged and is saved from 1 us, so
* that it covers the start of phase 1 too.
.param tsave={way == 10 ? 1u : 2.6u}

* Start the capacitor above the 3.41 V of a full-scale phase 1, because the ground switches discharge it for
* 1.5 us before phase 1. After the handover cases start low enough for the comparator to fire as phase 2 starts.
.param vstart={way == 10 ? 0 : (stage == 4 ? 1.32 : (stage == 1 ? 3.55 : 3.58))}

* STATE levels: the legal walk up to the exit, then the level of the exit
.param exit0={kind == 0 ? 0 : (kind == 1 ? (segment == 2 ? 0 : 1) : (segment == 3 ? 0 : 1))}
.param exit1={kind == 0 ? 0 : (kind == 1 ? (segment >= 2 ? 1 : 0) : (segment == 2 ? 0 : 1))}
.param s01={vdd} s02={segment >= 2 ? 0 : vdd*exit0} s03={segment >= 3 ? vdd : vdd*exit0} s04={vdd*exit0}
.param s11=0 s12={segment >= 2 ? vdd : vdd*exit1} s13={segment >= 3 ? vdd : vdd*exit1} s14={vdd*exit1}
.param reset_level={kind == 1 ? 0 : vdd}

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
* RST_N falls 0.3 us after a rising edge of CLK in the reset cases, and the clock runs on
VCLK clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLK clk_source clk 1k
VRST rst_source 0 pwl(0 0 0.3u 0 0.302u {vdd} {texit+0.25u} {vdd} {texit+0.252u} {reset_level})
RRST rst_source rst_n 1k
VS0 s0_source 0 pwl(0 0 {t1} 0 {t1+2n} {s01} {t2} {s01} {t2+2n} {s02} {t3} {s02} {t3+2n} {s03} {t4} {s03} {t4+2n} {s04})
RS0 s0_source state0 1k
VS1 s1_source 0 pwl(0 0 {t1} 0 {t1+2n} {s11} {t2} {s11} {t2+2n} {s12} {t3} {s12} {t3+2n} {s13} {t4} {s13} {t4+2n} {s14})
RS1 s1_source state1 1k
VPOL pol_source 0 {pol*vdd}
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

* electrode, charged with the return side higher, or discharged in way 10
RELEC e0 middle 1k
CELEC middle e1 33n
.ic v(middle)={(2*pol - 1)*vstart}

XCHAN e0 e1 hvdd vhl lvdd 0 iref clk rst_n state0 state1 pol code0 code1 code2 code3 test tclk scan_en scan_out stim_channel

.csparam texitc={texit} hvddc={hvdd} vddc={vdd} polc={pol}

* Keep reltol at its default here: at 1e-4 the POL 1 exits before the handover ran for over 20 minutes each at tt,
* against about a minute at the default (tt, POL 1, way 2: e_low_v -0.050 V, e_high_v -0.175 V).
.option method=gear gmin=1e-10
.tran 10n {tstop} {tsave} {maxstep}

.control
set filetype=binary
* ngspice cuts trtol to 1 in a deck with XSPICE devices (the logic's bridges); keep the default 7
set xtrtol=7
run

* terminal extremes: E0, E1 and the dummy electrode's TL
let e_low = vecmin(v(e0))
if vecmin(v(e1)) < e_low
  let e_low = vecmin(v(e1))
end
if vecmin(v(xchan.tl)) < e_low
  let e_low = vecmin(v(xchan.tl))
end
let e_high = vecmax(v(e0))
if vecmax(v(e1)) > e_high
  let e_high = vecmax(v(e1))
end
if vecmax(v(xchan.tl)) > e_high
  let e_high = vecmax(v(xchan.tl))
end
let e_low_v = e_low
let e_high_v = e_high - hvddc

* electrode charge and handover at the exit
let charge = (2*polc - 1)*(v(middle) - v(e1))
meas tran charge_v find charge at=$&texitc
let on_active = (1 - polc)*v(xchan.on0) + polc*v(xchan.on1)
meas tran on_peak max on_active to=$&texitc
let handover = on_peak gt vddc/2

print e_low_v e_high_v charge_v handover
write exits.raw
.endc

.end
