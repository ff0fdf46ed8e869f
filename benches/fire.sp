Firing point: comparator on the DAC path as the charged electrode discharges
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/stim_dac.spice
.include ../cells/stim_cascode.spice
.include ../cells/stim_lowside.spice
.include ../cells/stim_comp.spice
.param vdd=1.8 hvdd=9.5

* supplies
VLVDD lvdd 0 {vdd}
VVHL vhl_source 0 {hvdd-5}
RVHL vhl_source vhl 100

* reference current from a PMOS mirror on its own supply
VBIAS bias 0 {vdd}
IREFIN mirror 0 15u
XMREF mirror mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT iref mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static pins through kit buffers: phase 2 before the handover, E1 on the DAC, E0 grounded
VHIGH high 0 {vdd}
VLOW low 0 0
XBUFEN high 0 0 lvdd lvdd en sky130_fd_sc_hd__buf_2
XBUFB0 high 0 0 lvdd lvdd b0 sky130_fd_sc_hd__buf_2
XBUFB1 high 0 0 lvdd lvdd b1 sky130_fd_sc_hd__buf_2
XBUFB2 high 0 0 lvdd lvdd b2 sky130_fd_sc_hd__buf_2
XBUFB3 high 0 0 lvdd lvdd b3 sky130_fd_sc_hd__buf_2
XBUFG0 high 0 0 lvdd lvdd g0 sky130_fd_sc_hd__buf_2
XBUFG1 low 0 0 lvdd lvdd g1 sky130_fd_sc_hd__buf_2
XBUFD0 low 0 0 lvdd lvdd d0 sky130_fd_sc_hd__buf_2
XBUFD1 high 0 0 lvdd lvdd d1 sky130_fd_sc_hd__buf_2

* series-RC electrode, charged by phase 1 to 1.6 V with E1 positive
* E1 starts near 0.47 V and falls at about 34 mV/us, as on 33 nF at full scale.
RELEC e1 middle 1k
CELEC middle e0 33n
.ic v(middle)=1.6

* DAC path and comparator
* The leaf blocks, not stim_core: its extracted netlist costs about 6 minutes a run, against 30 samples a corner.
XDAC dx iref b0 b1 b2 b3 en ibc lvdd 0 stim_dac
XCAS dt dx lvdd 0 stim_cascode
XLOW e0 e1 dt dx g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_lowside
XCOMP dx ibc en cmp lvdd 0 stim_comp

* deep n-well junctions of the core, as in stim_channel
XDNW0 body0 lvdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=239 perim=62
XDNW1 body1 lvdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=239 perim=62
XSUB0 0 lvdd sky130_fd_pr__model__parasitic__diode_ps2dn area=341 perim=74
XSUB1 0 lvdd sky130_fd_pr__model__parasitic__diode_ps2dn area=341 perim=74

* comparator load: one kit cell input and wire
XLOAD cmp 0 0 lvdd lvdd cmp_b sky130_fd_sc_hd__inv_1
CWIRE cmp 0 20f
CGON0 gon0 0 20f
CGON1 gon1 0 20f
CWDX dx 0 20f
CWIBC ibc 0 10f
CWE0 e0 0 250f
CWE1 e1 0 250f

.option klu

.control
save v(e1) v(dx) v(cmp) v(lvdd)
tran 100n 14u
let half = v(lvdd)[0] / 2
set half = $&half
meas tran fire_v find v(e1) when v(cmp)=$half rise=1
meas tran dx_fire_v find v(dx) when v(cmp)=$half rise=1
meas tran e1_start_v find v(e1) at=0.5u
.endc
.end
