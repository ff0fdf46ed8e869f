DAC start-up: enable with the supply up, and supply ramp with EN high
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/stim_dac.spice
.include ../../cells/stim_cascode.spice
.include ../../cells/stim_comp.spice
.param vdd=1.8 hvdd=9.5

* One copy of the DAC path per case, each on its own supply. The reference mirror runs from the same supply as its
* DAC, as the chip's bias generator would.
.subckt startup_case lv en
IS pg 0 15u
XPD pg pg lv lv sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XPM iref pg lv lv sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* EN and code 15 from kit buffers
XBUFEN en 0 0 lv lv en_pin sky130_fd_sc_hd__buf_2
XBUFB0 en 0 0 lv lv b0 sky130_fd_sc_hd__buf_2
XBUFB1 en 0 0 lv lv b1 sky130_fd_sc_hd__buf_2
XBUFB2 en 0 0 lv lv b2 sky130_fd_sc_hd__buf_2
XBUFB3 en 0 0 lv lv b3 sky130_fd_sc_hd__buf_2

XD dx iref b0 b1 b2 b3 en_pin ibc lv 0 stim_dac
XCOMP dx ibc en_pin cmp lv 0 stim_comp
CCMP cmp 0 20f

* cascode and a 1 kOhm electrode from 2.2 V, so DT sits near 1.1 V at full scale
VSENSE dxc dx 0
XCAS dt dxc lv 0 stim_cascode
VE elec 0 2.2
RE elec dt 1k
.ends

* EN CASE: supply up, EN rises at 1 us through 1 kOhm
VLE lve 0 {vdd}
VENE ens 0 pwl(0 0 1u 0 1.001u {vdd})
RENE ens ene 1k
XE lve ene startup_case

* RAMP CASE: LVDD ramps from 1 us to 11 us, EN follows it through 1 kOhm
VLR lvr 0 pwl(0 0 1u 0 11u {vdd})
RENR lvr enr 1k
XR lvr enr startup_case

.control
save i(v.xe.vsense) i(v.xr.vsense) v(xe.xd.cas) v(xr.xd.cas)
tran 20n 16u
let ie = i(v.xe.vsense)
let ir = i(v.xr.vsense)
let ce = v(xe.xd.cas)
let cr = v(xr.xd.cas)

* final values, both cases at the full supply
meas tran ie_final avg ie from=15.5u to=16u
meas tran ir_final avg ir from=15.5u to=16u
meas tran ce_final avg ce from=15.5u to=16u
meas tran cr_final avg cr from=15.5u to=16u

* enable: last time each is 1% away from its final value
let ie_err = abs(ie/ie_final - 1)
let ce_err = abs(ce/ce_final - 1)
meas tran t_ie when ie_err=0.01 fall=last from=1u to=15.5u
meas tran t_ce when ce_err=0.01 fall=last from=1u to=15.5u
let settle_en_us = (t_ie - 1.0005u)*1e6
let cascode_en_us = (t_ce - 1.0005u)*1e6

* ramp: the same, counted from the start of the ramp
* Both settle during the ramp's last 2 us, so a count from its end would come out negative.
let ir_err = abs(ir/ir_final - 1)
let cr_err = abs(cr/cr_final - 1)
meas tran t_ir when ir_err=0.01 fall=last from=1u to=15.5u
meas tran t_cr when cr_err=0.01 fall=last from=1u to=15.5u
let settle_ramp_us = (t_ir - 1u)*1e6
let cascode_ramp_us = (t_cr - 1u)*1e6

* a ramp must land where the enable does
let i_en_ua = ie_final*1e6
let i_ramp_ua = ir_final*1e6
let ramp_match_pct = abs(ir_final/ie_final - 1)*100
let cascode_en_v = ce_final
let cascode_ramp_v = cr_final
print settle_en_us cascode_en_us settle_ramp_us cascode_ramp_us i_en_ua i_ramp_ua ramp_match_pct cascode_en_v cascode_ramp_v
.endc
.end
