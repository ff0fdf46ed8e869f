.include stim_lowside.spice

.subckt stim_dummy E1 TL DT T_D T_G VHL LVDD GND

* electrode resistor, 20 kOhm
* W 1.41 um: E1 grounded at the end of the test drives up to 0.37 mA through it, 0.26 mA per um of width
XRES E1 PLATE GND sky130_fd_pr__res_high_po w=1.41 l=85.6

* electrode capacitor, 20 pF
* Eleven units of 30 x 30 um, the kit's largest, 1.82 pF each. Put the bottom plates (metal 3) on PLATE, which the
* resistor drives: their substrate capacitance would otherwise hold TL back as it follows E1 up.
XCAP0 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP1 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP2 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP3 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP4 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP5 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP6 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP7 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP8 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP9 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAP10 TL PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* test switches
* T_D, W 10 um: about 230 Ohm at ss_hot with DT near the threshold, 17 mV at code 1
XSWT_D TL GATE_D DT GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* T_G, W 10 um: holds TL within 0.1 V of ground while the charged capacitor discharges through the resistor
XSWT_G TL GATE_G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* gate drivers, 0 to VHL
XSHIFT_D T_D GATE_D MID_D VHL LVDD GND stim_lowside_driver
XSHIFT_G T_G GATE_G_DRIVE MID_G VHL LVDD GND stim_lowside_driver

* Slow T_G's gate through 100 kOhm. Opened in 0.5 ns at the start of phase 1, T_G put its overlap and channel
* charge onto TL and PLATE, which only their parasitic capacitance holds, and kicked TL to -0.41 V.
XRGATE_G GATE_G_DRIVE GATE_G GND sky130_fd_pr__res_high_po w=0.35 l=105

.ends
