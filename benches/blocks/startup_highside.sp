High-side start-up: supply ramps in a chosen order
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/stim_highside.spice
.param vdd=1.8 hvdd=9.5 order=0

* Every ramp lasts 10 us and starts at 1 us or 21 us.
* order 0: all three together, VHL in proportion to HVDD
* order 1: LVDD, then HVDD with VHL in proportion
* order 2: HVDD with VHL in proportion, then LVDD
* order 3: LVDD, then HVDD with VHL held at ground until HVDD passes 5 V, as a rail regulated at HVDD - 5 V does
* order 4: HVDD with that regulated VHL, then LVDD
* order 5: all three together, regulated VHL
.param lvdd_start={(order == 2 || order == 4) ? 21u : 1u}
.param hvdd_start={(order == 1 || order == 3) ? 21u : 1u}
.param vhl_start={hvdd_start + ((order >= 3) ? 50u/hvdd : 0)}

VHV hv 0 PWL(0 0 {hvdd_start} 0 {hvdd_start+10u} {hvdd})
VVHL vhls 0 PWL(0 0 {vhl_start} 0 {hvdd_start+10u} {hvdd-5})
VLV lv 0 PWL(0 0 {lvdd_start} 0 {lvdd_start+10u} {vdd})
RVHL vhls vhl 100

* H0 and H1 at ground through 1 kOhm, electrodes to ground through 1 kOhm, ON loaded by one kit input each
RH0 h0 0 1k
RH1 h1 0 1k
XHS e0 e1 h0 h1 on0 on1 hv vhl lv 0 stim_highside
RE0 e0 0 1k
RE1 e1 0 1k
XL0 on0 0 0 lv lv nc0 sky130_fd_sc_hd__inv_1
XL1 on1 0 0 lv lv nc1 sky130_fd_sc_hd__inv_1
CL0 on0 0 20f
CL1 on1 0 20f

.control
tran 10n 40u 0 50n
write startup_highside.raw

* both switches off: gates against HVDD once it is above 3 V, current into the loads, ON once LVDD is up
let hvup = v(hv) gt 3
let settled = time gt 32u
let gate_min_v = min(vecmin((v(xhs.xswh0.g) - v(hv))*hvup), vecmin((v(xhs.xswh1.g) - v(hv))*hvup))
let leak_ua = max(vecmax(v(e0)), vecmax(v(e1)))*1e3
let on_max_v = max(vecmax(v(on0)*settled), vecmax(v(on1)*settled))
print gate_min_v leak_ua on_max_v
.endc
.end
