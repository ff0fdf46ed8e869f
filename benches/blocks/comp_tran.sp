Comparator block: delays and enable
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/stim_comp.spice
.param vdd=1.8

VLVDD lvdd 0 {vdd}
XCOMP dx ibc en cmp lvdd 0 stim_comp

* DX: slow ramp for the trip point, 34 mV/us ramp from 52 us, 10 ns step at 75 us, 0 V then 0.6 V for the enable cases
VDX dx 0 pwl 0 0.6 5u 0.6 6u 0.17 46u 0.09 47u 0.6
+ 52u 0.6 69.647u 0 71u 0 72u 0.6
+ 75u 0.6 75.01u 0 77u 0 77.01u 0.6
+ 79u 0.6 79.01u 0 84.5u 0 84.51u 0.6

* EN low from 78 us to 82 us and from 84 us to 88 us; the DAC sinks IBC only while EN is high
VEN en_source 0 pwl 0 {vdd} 78u {vdd} 78.001u 0 82u 0 82.001u {vdd} 84u {vdd} 84.001u 0 88u 0 88.001u {vdd}
REN en_source en 1k
IBC ibc 0 pwl 0 5u 78u 5u 78.001u 0 82u 0 82.001u 5u 84u 5u 84.001u 0 88u 0 88.001u 5u

* load: one kit cell input and wire
VLOAD load_vdd 0 {vdd}
XLOAD cmp 0 0 load_vdd load_vdd load_out sky130_fd_sc_hd__inv_1
CWIRE cmp 0 20f

.control
save v(dx) v(cmp) v(en) v(lvdd)
tran 5n 90u
let half = v(lvdd)[0] / 2
set half = $&half

* trip point on the slow ramp
meas tran vt_tran_v find v(dx) when v(cmp)=$half rise=1

* ramp at 34 mV/us
meas tran t_ramp when v(cmp)=$half rise=2
let delay_ramp_ns = 1e9 * (t_ramp - 52u - (0.6 - vt_tran_v) / 34e3)
print delay_ramp_ns

* 10 ns step
meas tran t_step when v(cmp)=$half rise=3
let delay_step_ns = 1e9 * (t_step - 75u - 10n * (0.6 - vt_tran_v) / 0.6)
print delay_step_ns

* EN rising, DX at 0 V
meas tran t_enable when v(en)=$half rise=1
meas tran t_fire when v(cmp)=$half rise=4
let en_fire_ns = 1e9 * (t_fire - t_enable)
print en_fire_ns

* EN rising, DX at 0.6 V
meas tran glitch_v max v(cmp) from=88u to=90u
.endc
.end
