.include stim_dac.spice
.include stim_cascode.spice
.include stim_lowside.spice

.subckt stim_core E0 E1 DT DX IREF B0 B1 B2 B3 EN IBC G0 G1 D0 D1 GON0 GON1 BODY0 BODY1 VHL LVDD GND

XDAC DX IREF B0 B1 B2 B3 EN IBC LVDD GND stim_dac
XCAS DT DX LVDD GND stim_cascode
XLOW E0 E1 DT DX G0 G1 D0 D1 GON0 GON1 BODY0 BODY1 VHL LVDD GND stim_lowside

.ends
