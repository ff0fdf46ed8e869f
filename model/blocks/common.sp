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

* deep n-well junctions of the core, as in the channel
XDNW0 body0 lvdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=239 perim=62
XDNW1 body1 lvdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=239 perim=62
XSUB0 0 lvdd sky130_fd_pr__model__parasitic__diode_ps2dn area=341 perim=74
XSUB1 0 lvdd sky130_fd_pr__model__parasitic__diode_ps2dn area=341 perim=74

.csparam vdd_value={vdd}
