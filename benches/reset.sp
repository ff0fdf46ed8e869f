Whole channel: reset with the clock stopped in the middle of a full-scale pulse on 1 kOhm + 33 nF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stim_channel.spice
* the logic with TEST, TCLK and SCAN_EN tied low, as driven here (Makefile, proven equal to the whole netlist)
.include ../build/logic/stim_logic_pulse.spice
.param vdd=1.8 hvdd=9.5

* pulse timing: STATE moves 50 ns after a rising edge of CLK
.param t1=10.05u t2=110.05u t3=120.05u t4=220.05u treset=185.3u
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
* the clock stops and RST_N falls at treset
VBENCH bench 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
VGATE gate_source 0 pwl(0 {vdd} {treset} {vdd} {treset+2n} 0)
XCLKGATE clk_source gate_source 0 0 bench bench clk_gated sky130_fd_sc_hd__and2_1
RCLK clk_gated clk 1k
VRST rst_source 0 pwl(0 0 3u 0 3.002u {vdd} {treset} {vdd} {treset+2n} 0)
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

* Gear integration and step limits, as in pulse_rc
.option method=gear gmin=1e-10 reltol=1e-4
.tran 50n {treset+60u} 0 100n

.control
set filetype=binary
run
write reset.raw
.endc

.end
