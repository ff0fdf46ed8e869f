.include stim_core.spice
.include stim_highside.spice
.include stim_comp.spice
.include stim_dummy.spice

.subckt stim_channel E0 E1 HVDD VHL LVDD GND IREF CLK RST_N STATE0 STATE1 POL CODE0 CODE1 CODE2 CODE3 TEST TCLK SCAN_EN SCAN_OUT

* logic
XLOGIC CLK RST_N STATE0 STATE1 POL CODE0 CODE1 CODE2 CODE3 TEST TCLK SCAN_EN SCAN_OUT CMP ON0 ON1 GON0 GON1 H0 H1 G0 G1 D0 D1 B0 B1 B2 B3 EN T_D T_G LVDD GND stim_logic

* analog blocks
XCORE E0 E1 DT DX IREF B0 B1 B2 B3 EN IBC G0 G1 D0 D1 GON0 GON1 BODY0 BODY1 VHL LVDD GND stim_core
XHIGH E0 E1 H0 H1 ON0 ON1 HVDD VHL LVDD GND stim_highside
XCOMP DX IBC EN CMP LVDD GND stim_comp
XDUMMY E1 TL DT T_D T_G VHL LVDD GND stim_dummy

* deep n-well junctions of the core
* Magic extracts none, so they stand here with the drawn sizes: deep n-wells of 20.7 x 16.5 um at LVDD, each holding
* one SWD p-well of about 17.7 x 13.5 um inside its ring
XDNW0 BODY0 LVDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=239 perim=62
XDNW1 BODY1 LVDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=239 perim=62
XSUB0 GND LVDD sky130_fd_pr__model__parasitic__diode_ps2dn area=341 perim=74
XSUB1 GND LVDD sky130_fd_pr__model__parasitic__diode_ps2dn area=341 perim=74

* estimated wire loads
* E0, E1: 1 mm of metal 3 to the pad at about 0.1 fF/um, and the pad's own 150 fF
CWE0 E0 GND 250f
CWE1 E1 GND 250f
* DX, IBC: short runs from the core to the comparator
CWDX DX GND 20f
CWIBC IBC GND 10f
* DT: 50 um of wide metal from the core to the dummy's switch
CWDT DT GND 10f
* control nets: 100 um from the logic to each block at about 0.15 fF/um
CWH0 H0 GND 15f
CWH1 H1 GND 15f
CWG0 G0 GND 15f
CWG1 G1 GND 15f
CWD0 D0 GND 15f
CWD1 D1 GND 15f
CWB0 B0 GND 15f
CWB1 B1 GND 15f
CWB2 B2 GND 15f
CWB3 B3 GND 15f
CWEN EN GND 15f
CWCMP CMP GND 15f
CWON0 ON0 GND 15f
CWON1 ON1 GND 15f
CWGON0 GON0 GND 15f
CWGON1 GON1 GND 15f
CWT_D T_D GND 15f
CWT_G T_G GND 15f

.ends
