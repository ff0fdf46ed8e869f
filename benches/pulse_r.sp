Whole channel: full scale into 6.2 kOhm with 10 us phases
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stim_channel.spice
* the logic with TEST, TCLK and SCAN_EN tied low, as driven here (Makefile, proven equal to the whole netlist)
.include ../build/logic/stim_logic_pulse_cosim.spice
.param vdd=1.8 hvdd=9.0

* pulse timing: STATE moves 50 ns after a rising edge of CLK
.param t1=5.05u t2=15.05u t3=17.05u t4=27.05u tend=32u
.param iset=1.125m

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
VRST rst_source 0 pwl(0 0 2u 0 2.002u {vdd})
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

* load
VSENSE e0 load 0
RLOAD load e1 6.2k

XCHAN e0 e1 hvdd vhl lvdd 0 iref clk rst_n state0 state1 pol code0 code1 code2 code3 test tclk scan_en scan_out stim_channel

* Gear integration and step limits as in pulse_rc, at the default reltol: with the logic in Icarus, 1e-4 took
* 226 s of ngspice to reach phase 1 at ss_hot and stopped there with "timestep too small" (doc/cosim.md)
.option method=gear gmin=1e-10
.tran 50n {tend} 0 100n

* ngspice cuts trtol to 1 in a deck with XSPICE devices (the logic's bridges); keep the default 7
.control
set xtrtol=7
.endc

* settled current of each phase
.meas tran i1 avg par('-i(vsense)') from={t1+4u} to={t2}
.meas tran i2 avg i(vsense) from={t3+4u} to={t4}
.meas tran i1_ma param='i1*1e3'
.meas tran i2_ma param='i2*1e3'
.meas tran fs_err_pct param='max(abs(i1-iset), abs(i2-iset))/iset*100'

.end
