.subckt top IN BUS0 BUS1 SPARE OUT AND LVDD GND
.ends
