Comparator block: trip points and supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/stim_comp.spice
.param vdd=1.8

VLVDD lvdd 0 {vdd}
XCOMP dx ibc en cmp lvdd 0 stim_comp

* DX down and back up at 2 mV/us, then EN low
* Sweep by a slow ramp, not by DC: within the hysteresis a DC sweep jumps to the other branch.
VDX dx 0 pwl 0 0.6 10u 0.6 310u 0 320u 0 620u 0.6
VEN en_source 0 pwl 0 {vdd} 630u {vdd} 630.001u 0
REN en_source en 1k
IBC ibc 0 pwl 0 5u 630u 5u 630.001u 0

* load: one kit cell input and wire, on its own supply so that VLVDD reads the block alone
VLOAD load_vdd 0 {vdd}
XLOAD cmp 0 0 load_vdd load_vdd load_out sky130_fd_sc_hd__inv_1
CWIRE cmp 0 20f

.control
save v(dx) v(cmp) v(lvdd) i(VLVDD)
tran 50n 700u

* trip points
let half = v(lvdd)[0] / 2
set half = $&half
meas tran vt_fall_v find v(dx) when v(cmp)=$half rise=1
meas tran vt_rise_v find v(dx) when v(cmp)=$half fall=1
let hyst_mv = 1000 * (vt_rise_v - vt_fall_v)
print hyst_mv

* supply current, enabled, both output states
meas tran i_low_avg avg i(VLVDD) from=5u to=10u
meas tran i_high_avg avg i(VLVDD) from=315u to=320u
let i_on_ua = -1e6 * ((i_low_avg lt i_high_avg) * i_low_avg + (i_low_avg ge i_high_avg) * i_high_avg)
print i_on_ua

* supply current, disabled
meas tran i_off_avg avg i(VLVDD) from=680u to=700u
let i_off_na = -1e9 * i_off_avg
print i_off_na

* load on DX at 1 MHz, both output states
save v(dx) i(VDX)
alter VDX ac 1
alter VDX dc 0.6
op
ac lin 1 1meg 1meg
let cin_high = abs(imag(i(VDX))) / (2 * pi * 1e6)
set cin_high = $&cin_high
alter VDX dc 0.1
op
ac lin 1 1meg 1meg
let cin_low = abs(imag(i(VDX))) / (2 * pi * 1e6)
let cin_ff = 1e15 * ((cin_low gt $cin_high) * cin_low + (cin_low le $cin_high) * $cin_high)
print cin_ff
.endc
.end
