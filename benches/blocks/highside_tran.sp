High-side block: switching, gate sense and power-up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/stim_highside.spice
.param vdd=1.8 hvdd=9.5

* SWITCHING
.subckt switching_case
VHV hv 0 {hvdd}
VLV lv 0 {vdd}
VVHL vhls 0 {hvdd-5}
RVHL vhls vhl 100
VIN in 0 PULSE(0 {vdd} 2u 1n 1n 4u 100u)
XBUF in 0 0 lv lv h0 sky130_fd_sc_hd__buf_2
RH1 h1 0 1k
XHS e0 e1 h0 h1 on0 on1 hv vhl lv 0 stim_highside
RE0 e0 0 1k
RE1 e1 0 1k
XL0 on0 0 0 lv lv nc0 sky130_fd_sc_hd__inv_1
XL1 on1 0 0 lv lv nc1 sky130_fd_sc_hd__inv_1
CL0 on0 0 20f
CL1 on1 0 20f
.ends

* POWER-UP
* Each supply ramps for 10 us in its slot (1, 21 or 41 us). H0 and H1 sit at ground through 1 kOhm.
.subckt powerup_case hvdd_slot=1u vhl_slot=21u lvdd_slot=41u
VHV hv 0 PWL(0 0 {hvdd_slot} 0 {hvdd_slot+10u} {hvdd})
VVHL vhls 0 PWL(0 0 {vhl_slot} 0 {vhl_slot+10u} {hvdd-5})
VLV lv 0 PWL(0 0 {lvdd_slot} 0 {lvdd_slot+10u} {vdd})
RVHL vhls vhl 100
RH0 h0 0 1k
RH1 h1 0 1k
XHS e0 e1 h0 h1 on0 on1 hv vhl lv 0 stim_highside
RE0 e0 0 1k
RE1 e1 0 1k
XL0 on0 0 0 lv lv nc0 sky130_fd_sc_hd__inv_1
XL1 on1 0 0 lv lv nc1 sky130_fd_sc_hd__inv_1
CL0 on0 0 20f
CL1 on1 0 20f
.ends

XS switching_case
XP1 powerup_case lvdd_slot=1u hvdd_slot=21u vhl_slot=41u
XP2 powerup_case lvdd_slot=1u vhl_slot=21u hvdd_slot=41u
XP3 powerup_case hvdd_slot=1u lvdd_slot=21u vhl_slot=41u
XP4 powerup_case hvdd_slot=1u vhl_slot=21u lvdd_slot=41u
XP5 powerup_case vhl_slot=1u lvdd_slot=21u hvdd_slot=41u
XP6 powerup_case vhl_slot=1u hvdd_slot=21u lvdd_slot=41u

.control
tran 1n 60u 0 10n

* switching
let vhalf = 0.5*v(xs.lv)[0]
let hv = v(xs.hv)[0]
meas tran e_final find v(xs.e0) at=5.9u
let e90 = 0.9*e_final
let e10 = 0.1*e_final
let g_on = hv - 3
let g_off = hv - 0.5
meas tran t_on trig v(xs.h0) val=$&vhalf rise=1 targ v(xs.e0) val=$&e90 rise=1
meas tran t_off trig v(xs.h0) val=$&vhalf fall=1 targ v(xs.e0) val=$&e10 fall=1
meas tran on_rise trig v(xs.xhs.xswh0.g) val=$&g_on fall=1 targ v(xs.on0) val=$&vhalf rise=1
meas tran on_fall trig v(xs.xhs.xswh0.g) val=$&g_off rise=1 targ v(xs.on0) val=$&vhalf fall=1
meas tran gate_on find v(xs.xhs.xswh0.g) at=5.9u
meas tran vhl_on find v(xs.vhl) at=5.9u
let t_on_ns = t_on*1e9
let t_off_ns = t_off*1e9
let on_rise_ns = on_rise*1e9
let on_fall_ns = on_fall*1e9
let i_e0_ma = e_final
let gate_on_above_vhl_v = gate_on - vhl_on
let i_vhl_peak_ma = vecmax(abs(v(xs.vhls) - v(xs.vhl)))*10
let e1_max_v = vecmax(v(xs.e1))
let on1_max_v = vecmax(v(xs.on1))
print t_on_ns t_off_ns on_rise_ns on_fall_ns i_e0_ma gate_on_above_vhl_v i_vhl_peak_ma e1_max_v on1_max_v

* power-up
let pu_gate_min_v = 10
let pu_leak_ua = 0
let pu_on_max_v = 0
let settled = time gt 52u
foreach c xp1 xp2 xp3 xp4 xp5 xp6
  let hvup = v({$c}.hv) gt 3
  foreach k 0 1
    let rel = (v({$c}.xhs.xswh{$k}.g) - v({$c}.hv))*hvup
    let pu_gate_min_v = min(pu_gate_min_v, vecmin(rel))
    let pu_leak_ua = max(pu_leak_ua, vecmax(v({$c}.e{$k}))*1e3)
    let pu_on_max_v = max(pu_on_max_v, vecmax(v({$c}.on{$k})*settled))
  end
end
print pu_gate_min_v pu_leak_ua pu_on_max_v

* 5 V device stress
* Gate-source and drain-source pairs as drawn, in the order of the cell
foreach c xs xp1 xp2 xp3 xp4 xp5 xp6
  let gs = 0
  let ds = 0
  let fw = 0
  foreach k 0 1
    set p = {$c}.xhs.xswh{$k}
    let gs = max(gs, vecmax(abs(v({$c}.h{$k}))))
    let gs = max(gs, vecmax(abs(v({$p}.hb))))
    let gs = max(gs, vecmax(abs(v({$c}.vhl) - v({$p}.a))))
    let gs = max(gs, vecmax(abs(v({$c}.vhl) - v({$p}.b))))
    let gs = max(gs, vecmax(abs(v({$p}.b) - v({$c}.hv))))
    let gs = max(gs, vecmax(abs(v({$p}.a) - v({$c}.hv))))
    let gs = max(gs, vecmax(abs(v({$p}.b) - v({$c}.vhl))))
    let gs = max(gs, vecmax(abs(v({$p}.a) - v({$c}.vhl))))
    let gs = max(gs, vecmax(abs(v({$p}.g) - v({$c}.hv))))
    let gs = max(gs, vecmax(abs(v({$c}.vhl) - v({$p}.mid))))
    let gs = max(gs, vecmax(abs(v({$c}.vhl) - v({$p}.sense))))
    let gs = max(gs, vecmax(abs(v({$p}.en) - v({$p}.sensed))))
    let ds = max(ds, vecmax(abs(v({$p}.setd))))
    let ds = max(ds, vecmax(abs(v({$p}.rstd))))
    let ds = max(ds, vecmax(abs(v({$p}.setd) - v({$p}.a))))
    let ds = max(ds, vecmax(abs(v({$p}.rstd) - v({$p}.b))))
    let ds = max(ds, vecmax(abs(v({$p}.a) - v({$c}.hv))))
    let ds = max(ds, vecmax(abs(v({$p}.b) - v({$c}.hv))))
    let ds = max(ds, vecmax(abs(v({$p}.a) - v({$c}.vhl))))
    let ds = max(ds, vecmax(abs(v({$p}.b) - v({$c}.vhl))))
    let ds = max(ds, vecmax(abs(v({$p}.g) - v({$c}.hv))))
    let ds = max(ds, vecmax(abs(v({$p}.g) - v({$c}.vhl))))
    let ds = max(ds, vecmax(abs(v({$p}.mid) - v({$c}.hv))))
    let ds = max(ds, vecmax(abs(v({$c}.e{$k}) - v({$p}.mid))))
    let ds = max(ds, vecmax(abs(v({$p}.sense) - v({$c}.hv))))
    let ds = max(ds, vecmax(abs(v({$p}.sensec) - v({$p}.sense))))
    let ds = max(ds, vecmax(abs(v({$p}.sensec) - v({$p}.sensed))))
    foreach node a b g mid sense sensec
      let fw = max(fw, vecmax(v({$p}.{$node}) - v({$c}.hv)))
    end
    let fw = max(fw, vecmax(v({$c}.e{$k}) - v({$c}.hv)))
    let fw = max(fw, vecmax(v({$p}.setd) - v({$p}.a)))
    let fw = max(fw, vecmax(v({$p}.rstd) - v({$p}.b)))
    foreach node setd rstd a b g sensec sensed
      let fw = max(fw, vecmax(-v({$p}.{$node})))
    end
    let fw = max(fw, vecmax(-v({$c}.vhl)))
  end
  let gs_{$c} = gs
  let ds_{$c} = ds
  let fw_{$c} = fw
end
let vgs_max_v = gs_xs
let vds_max_v = ds_xs
let pu_vgs_max_v = max(max(max(gs_xp1, gs_xp2), max(gs_xp3, gs_xp4)), max(gs_xp5, gs_xp6))
let pu_vds_max_v = max(max(max(ds_xp1, ds_xp2), max(ds_xp3, ds_xp4)), max(ds_xp5, ds_xp6))
let fwd_max_v = fw_xs
let pu_fwd_max_v = max(max(max(fw_xp1, fw_xp2), max(fw_xp3, fw_xp4)), max(fw_xp5, fw_xp6))
print vgs_max_v vds_max_v fwd_max_v pu_vgs_max_v pu_vds_max_v pu_fwd_max_v
print gs_xp1 gs_xp2 gs_xp3 gs_xp4 gs_xp5 gs_xp6
print fw_xp1 fw_xp2 fw_xp3 fw_xp4 fw_xp5 fw_xp6
.endc
.end
