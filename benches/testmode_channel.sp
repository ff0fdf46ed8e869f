Whole channel: production test into the dummy electrode at code 1, result shifted out
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stim_channel.spice
.include ../build/logic/stim_logic_cosim.spice
.param vdd=1.8 hvdd=9.5

* Run the test at HVDD 9.0 V whatever the corner's hvdd: the expected count is set at 9.0 V.
.param hvdd_test=9.0

* test timing: TCLK rises at ttclk + n x 50 ns and falls 25 ns later
* SCAN_EN rises 10 ns after rising edge nscan and stays high for 8 rising edges. A test reaches DONE at about
* 6.6 us + 50 ns x count (64 counts of settling, 32 of preset, 16 of exit and the synchronisers from TCLK at 0.55 us),
* so the shift at 10.5 us reads any count up to about 75; a longer one reads as a wrong count and fails the row.
* The run stops there to save time: the 127-count timeout is the logic bench's case.
.param ttest=0.5u ttclk=0.55u period=50n nscan=199
.param tscan={ttclk + nscan*period + 10n}
.param tsample={ttclk + nscan*period + 26n}
.param tend={tscan + 8*period + 90n}

* supplies
VLVDD lvdd 0 {vdd}
VHVDD hvdd 0 {hvdd_test}
VVHL vhl_source 0 {hvdd_test-5}
RVHL vhl_source vhl 100

* reference current from a PMOS mirror on its own supply
VBIAS bias 0 {vdd}
IREFIN mirror 0 15u
XMREF mirror mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT mirror_out mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIREF mirror_out iref 0

* pins through 1 kOhm with 2 ns edges: CLK stopped, STATE at rest, TEST high after reset, TCLK at 20 MHz
VLOW low 0 0
RCLK low clk 1k
RS0 low state0 1k
RS1 low state1 1k
RPOL low pol 1k
RC0 low code0 1k
RC1 low code1 1k
RC2 low code2 1k
RC3 low code3 1k
VRST rst_source 0 pwl(0 0 0.3u 0 0.302u {vdd})
RRST rst_source rst_n 1k
VTEST test_source 0 pwl(0 0 {ttest} 0 {ttest+2n} {vdd})
RTEST test_source test 1k
VTCLK tclk_source 0 pulse(0 {vdd} {ttclk} 2n 2n 23n {period})
RTCLK tclk_source tclk 1k
VSCAN scan_source 0 pwl(0 0 {tscan} 0 {tscan+2n} {vdd} {tscan+8*period} {vdd} {tscan+8*period+2n} 0)
RSCAN scan_source scan_en 1k

* no electrode: E0 and E1 carry only the pads' load inside the channel
XCHAN e0 e1 hvdd vhl lvdd 0 iref clk rst_n state0 state1 pol code0 code1 code2 code3 test tclk scan_en scan_out stim_channel

* Gear integration and gmin as in pulse_rc, with steps of at most one TCLK period; the source's corners are
* breakpoints, so every 2 ns edge is resolved
* Keep reltol at its default: the logic runs in Icarus, so no extracted flip-flop can lose its state
* (doc/failures/testmode_channel-flops-at-tt.md), and at 1e-4 the run stopped with "timestep too small" at 3.9 us.
.option method=gear gmin=1e-10 klu
.tran 1n {tend} 0 50n

* ngspice cuts trtol to 1 in a deck with XSPICE devices (the logic's bridges); keep the default 7
.control
set xtrtol=7
.endc

* scan-out: the flag before the first shift, then count[6] down to count[0], each at a falling edge of TCLK
.meas tran scan0 find v(scan_out) at={tsample}
.meas tran scan1 find v(scan_out) at={tsample + 1*period}
.meas tran scan2 find v(scan_out) at={tsample + 2*period}
.meas tran scan3 find v(scan_out) at={tsample + 3*period}
.meas tran scan4 find v(scan_out) at={tsample + 4*period}
.meas tran scan5 find v(scan_out) at={tsample + 5*period}
.meas tran scan6 find v(scan_out) at={tsample + 6*period}
.meas tran scan7 find v(scan_out) at={tsample + 7*period}
.meas tran fired param='scan0 > vdd/2 ? 1 : 0'
.meas tran count param='(scan1 > vdd/2 ? 64 : 0) + (scan2 > vdd/2 ? 32 : 0) + (scan3 > vdd/2 ? 16 : 0) + (scan4 > vdd/2 ? 8 : 0) + (scan5 > vdd/2 ? 4 : 0) + (scan6 > vdd/2 ? 2 : 0) + (scan7 > vdd/2 ? 1 : 0)'

* firing time on transistors, DAC on to CMP
* Take CMP's last rise: it also pulses as EN rises at the start of the preset, while DX still sits at ground.
.meas tran dac_on when v(xchan.b0)={vdd/2} rise=1
.meas tran cmp_on when v(xchan.cmp)={vdd/2} rise=last
.meas tran fire_us param='(cmp_on - dac_on)*1e6'

* dummy and electrode swing
.meas tran tl_min_v min v(xchan.tl)
.meas tran tl_max_v max v(xchan.tl)
.meas tran e1_min_v min v(e1)
.meas tran e1_max_v max v(e1)

.end
