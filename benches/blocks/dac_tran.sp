DAC block: enable with all bits, settling and turn-off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/stim_dac.spice
.include ../../cells/stim_cascode.spice
.param vdd=1.8 hvdd=9.5

* supplies
VL lv 0 {vdd}
VLT lvt 0 {vdd}

* EN and bits rise at 1 us; bits fall at 6 us and rise at 8 us with EN high; all fall at 12 us
* 1 kOhm sources, 1 ns edges
VEN ens 0 pwl(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.001u 0)
REN ens en 1k
VB0 b0s 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
RB0 b0s b0 1k
VB1 b1s 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
RB1 b1s b1 1k
VB2 b2s 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
RB2 b2s b2 1k
VB3 b3s 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
RB3 b3s b3 1k

* reference mirror and comparator load
IS pg 0 15u
XPD pg pg lvt lvt sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XPM iref pg lvt lvt sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XPL ibc ibc lvt lvt sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* block, DX current through VSENSE
XD dx iref b0 b1 b2 b3 en ibc lv 0 stim_dac
VSENSE dxc dx 0
XCAS dt dxc lvt 0 stim_cascode
VDT dt 0 1

.control
save i(VSENSE)
tran 5n 14u
let idx = i(VSENSE)

* enable with all bits
meas tran i_final avg idx from=5.5u to=5.9u
let err = abs(idx/i_final - 1)
meas tran t_settle when err=0.01 fall=last from=1u to=5.9u
let settle_us = (t_settle - 1.0005u)*1e6

* bits alone, EN held
meas tran i_gap avg idx from=7.5u to=7.9u
meas tran i_final2 avg idx from=11.5u to=11.9u
let err2 = abs(idx/i_final2 - 1)
meas tran t_settle2 when err2=0.01 fall=last from=8u to=11.9u
let settle2_us = (t_settle2 - 8.0005u)*1e6

* disable
meas tran t_off when idx=1u fall=last from=12u to=14u
let off_us = (t_off - 12.0005u)*1e6

let i_final_ua = i_final*1e6
let i_gap_ua = i_gap*1e6
print i_final_ua settle_us i_gap_ua settle2_us off_us
.endc
.end
