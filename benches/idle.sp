Whole channel at rest: supplies ramped from zero, clock stopped
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stim_channel.spice
.include ../build/logic/stim_logic.spice
.param vdd=1.8 hvdd=9.5

* supplies ramp up together over 10 us, the order that stim_highside allows
VLVDD lvdd 0 pwl(0 0 10u {vdd})
VHVDD hvdd 0 pwl(0 0 10u {hvdd})
VVHL vhl_source 0 pwl(0 0 10u {hvdd-5})
RVHL vhl_source vhl 100

* reference mirror, its input always on
VBIAS bias 0 {vdd}
IREFIN mirror 0 15u
XMREF mirror mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT mirror_out mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIREF mirror_out iref 0

* pins held low through 1 kOhm, reset released after the supplies
VCLK clk_source 0 0
RCLK clk_source clk 1k
VRST rst_source 0 pwl(0 0 50u 0 50.002u {vdd})
RRST rst_source rst_n 1k
VLOW low 0 0
RS0 low state0 1k
RS1 low state1 1k
RPOL low pol 1k
RC0 low code0 1k
RC1 low code1 1k
RC2 low code2 1k
RC3 low code3 1k
RTEST low test 1k
RTCLK low tclk 1k
RSCAN low scan_en 1k

* electrode
RELEC e0 middle 1k
CELEC middle e1 33n

XCHAN e0 e1 hvdd vhl lvdd 0 iref clk rst_n state0 state1 pol code0 code1 code2 code3 test tclk scan_en scan_out stim_channel

* Steps of up to 10 us: the channel is static after the ramp and the reset, whose corners are breakpoints.
.tran 100n 300u 0 10u

* Save every node voltage for tools/register_edges.py: the registers' nets take new names at each synthesis.
* Measure here, not with .meas lines: with those and a control section, batch ngspice runs the analysis twice.
.control
save allv i(viref) i(vlvdd) i(vhvdd) i(vvhl)
set filetype=binary
run
let supply_current = i(viref) - i(vlvdd) - i(vhvdd) - i(vvhl)
meas tran supply avg supply_current from=250u to=300u
let i_na = supply*1e9
print i_na
rusage time
write idle.raw
.endc

.end
