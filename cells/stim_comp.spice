.subckt stim_comp DX IBC EN CMP LVDD GND

* BIAS MIRROR
* Degenerate every mirror leg by 0.1 V of poly: it halves the reference current's mismatch, which sets most of the offset.
* W 24 um L 1.5 um: 5 uA in moderate inversion, so IBC stays at 0.34 V or more (ss_cold) for the DAC's cascoded sink
XBIAS IBC IBC bias_source LVDD sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XRBIAS LVDD bias_source GND sky130_fd_pr__res_high_po w=0.69 l=41.3
XBIAS_OFF IBC EN LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 7.5 uA: the first stage's output pole sets the delay on a slow ramp, and it scales with the tail current
XTAIL tail IBC tail_source LVDD sky130_fd_pr__pfet_01v8 w=36 l=1.5 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48
XRTAIL LVDD tail_source GND sky130_fd_pr__res_high_po w=0.69 l=27.15

* THRESHOLD REFERENCE
* VT = 2.5 uA x 51 kOhm; the poly's corner spread (-13% to +16%) sets most of the threshold's spread
XREF ref IBC ref_source LVDD sky130_fd_pr__pfet_01v8 w=12 l=1.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XRREF_SOURCE1 LVDD ref_middle GND sky130_fd_pr__res_high_po w=0.69 l=41.3
XRREF_SOURCE2 ref_middle ref_source GND sky130_fd_pr__res_high_po w=0.69 l=41.3
XRREF ref hyst GND sky130_fd_pr__res_high_po w=0.69 l=106.6
* 1 pF on the reference: IBC falls from LVDD to 0.6 V within nanoseconds at enable, and through XREF's gate
* capacitance pulled the 51 kOhm node 0.56 V below ground for 9 ns (pulse_rc at tt). The reference then settles in 50 ns.
XCREF ref GND sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* hysteresis, 2 kOhm shorted while CMP is low
XRHYST hyst GND GND sky130_fd_pr__res_high_po w=0.69 l=3.1
XHYST_SWITCH hyst fired_n GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* INPUT PAIR
* W 12 um L 2 um each: 24 um2 keeps the pair's share of the offset near 2 mV sigma, and DX sees 78 fF at most
* Tie the bodies to the tail: the pfet's 1 V threshold plus body effect would starve the tail at 1.62 V.
XPAIR_DX diode DX tail tail sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XPAIR_REF stage1 ref tail tail sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* mirror load, long for matching
XLOAD_DIODE diode diode load_source GND sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_MIRROR stage1 diode load_source GND sky130_fd_pr__nfet_01v8 w=2 l=3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disabled: loads open and stage1 preset high, so that on enable stage2 stays low until the pair pulls stage1 down
XLOAD_SWITCH load_source EN GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSTAGE1_PRESET stage1 EN LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Preset the tail, the pair's well, ahead of stage1: otherwise stage1's drain junction forward-biases by 0.34 V on a power-up ramp.
XTAIL_PRESET tail EN LVDD LVDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* long nfet across the mirror: it shortens the first stage's pole and carries no current at the trip, so it adds no offset
XDAMP stage1 LVDD diode GND sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SECOND STAGE
* a third of the load's W/L at a third of its current, so stage1 trips at balance; small for little capacitance at stage1
XGAIN gain_drain stage1 GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cascode at LVDD: without it the Miller capacitance of XGAIN sets a 100 ns pole at stage1
XGAIN_CASCODE stage2 LVDD gain_drain GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.25 uA
XGAIN_SOURCE stage2 IBC gain_source LVDD sky130_fd_pr__pfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRGAIN LVDD gain_source GND sky130_fd_pr__res_high_po w=0.69 l=168.5

* OUTPUT GATE
* Use L 0.5 um on the logic pfets: at 0.15 um they leak 27 nA/um at ff_hot.
XNAND_P1 fired_n stage2 LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNAND_P2 fired_n EN LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNAND_N1 fired_n stage2 nand GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNAND_N2 nand EN GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Tie the stack node to ground with 32 fF. It floats while stage2 is low, and EN's falling edge at the end of a
* pulse pulled it 0.16 V below ground, 2.14 V across XNAND_N1 at ff_hot.
XNANDCAP nand GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4

XOUT_P CMP fired_n LVDD LVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOUT_N CMP fired_n GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
