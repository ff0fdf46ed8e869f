.include stim_dac.spice
.include stim_cascode.spice
.include stim_lowside.spice
.include stim_highside.spice
.include stim_comp.spice
.include ../build/logic/stim_ctrl.spice

.subckt stim_channel E0 E1 HVDD VHL LVDD GND IREF CLK RST_N STATE0 STATE1 POL CODE0 CODE1 CODE2 CODE3

* logic
XCTRL CLK RST_N STATE0 STATE1 POL CODE0 CODE1 CODE2 CODE3 CMP ON0 ON1 GON0 GON1 H0 H1 G0 G1 D0 D1 B0 B1 B2 B3 EN LVDD GND stim_ctrl

* analog blocks
XDAC DX IREF B0 B1 B2 B3 EN IBC LVDD GND stim_dac
XCAS DT DX LVDD GND stim_cascode
XLOW E0 E1 DT DX G0 G1 D0 D1 GON0 GON1 VHL LVDD GND stim_lowside
XHIGH E0 E1 H0 H1 ON0 ON1 HVDD VHL LVDD GND stim_highside
XCOMP DX IBC EN CMP LVDD GND stim_comp

* estimated wire loads
* E0, E1: 1 mm of metal 3 to the pad at about 0.1 fF/um, and the pad's own 150 fF
CWE0 E0 GND 250f
CWE1 E1 GND 250f
* DT: 200 um of wide metal 2 joining the four switch sources to the cascode
CWDT DT GND 50f
* DX, IBC: short runs inside the core
CWDX DX GND 20f
CWIBC IBC GND 10f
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

.ends
