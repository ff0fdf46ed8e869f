.subckt stim_cascode DT DX LVDD GND

* 5 V cascode, gate at LVDD
* W 500 um holds 1.125 mA at a few tens of mV of Vds in triode at ss_hot, so DX keeps its headroom; L minimum for the 5 V device
XCAS DT LVDD DX GND sky130_fd_pr__nfet_g5v0d10v5 w=500 l=0.5 nf=50 ad=145 as=145 pd=1030 ps=1030

.ends
