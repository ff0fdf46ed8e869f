* HIGH-SIDE SWITCH, ONE ELECTRODE
.subckt stim_highside_switch E H ON HVDD VHL LVDD GND

* input inverter
XHIP HB H LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHIN HB H GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* H stretched low
* HOLD rises with H and falls 8 to 12 ns after it, so ON holds until the re-enabled sense has seen the gate.
XHOLDP HOLD HB LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHOLDN HOLD HB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLDC GND HOLD GND GND sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level shifter pull-downs
* W 8 um: at Vgs 1.62 V (ss_cold) sinks several times what the latch pull-up gives
XSETN SETD H GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRSTN RSTD HB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Cascodes with gates at VHL keep the pull-downs from dragging A or B below VHL, so every latch gate stays within
* 5 V of HVDD.
XSETC SETD VHL A A sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRSTC RSTD VHL B B sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Load SETD and RSTD with 40 fF each. They float at ground once their latch side sits at VHL, and the H edge through
* the pull-down's gate would push them 0.5 V below ground.
XSETCAP SETD GND sky130_fd_pr__cap_mim_m3_1 w=4 l=5
XRSTCAP RSTD GND sky130_fd_pr__cap_mim_m3_1 w=4 l=5

* latch, A high and B low is off
* Pull-ups long and narrow so the pull-downs win. XPA and XNB are twice their partners so the latch comes up off.
XPA A B HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB B A HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA A B VHL GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB B A VHL GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Tie A to HVDD with 75 fF so that the latch comes up off whatever the supply order. The driver gate couples B to
* HVDD, and without this cap a bare HVDD ramp leaves B high and the switch on.
XCAPA HVDD A HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate driver
* NMOS W 1 um L 1 um: about 1 mA peak from VHL, which comes through 100 Ohm
XDRP G B HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRN G B VHL GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch
* The cascode sits with its gate at VHL and holds the middle node near VHL + 1 V while the switch is off. Without it the
* 9.5 V gate-drain field of an off switch drives about 1.5 nA/um of GIDL, 90 nA for one 60 um switch at tt.
* W 60 um each: 186 Ohm together at ss_hot with Vgs -5 V, against 220 Ohm
XSW MID G HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
XSWC E VHL MID HVDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48

* gate sense
* The sense path conducts only while EN is high, so neither state draws static current.
XSNS SENSE G HVDD HVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNC SENSEC VHL SENSE HVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Tie SENSE to HVDD with 32 fF. Without it the long sense PMOS drags SENSE several volts when G moves (kit model
* charge partition), and EN rising kicks SENSE 0.35 V above HVDD through the clamp's gate.
XSNCAP SENSE HVDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* W 10 um: keeps the clamp out of the way at LVDD 1.62 V
XCLP SENSEC EN SENSED GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* current comparator
* Y falls once three times the sense current beats XREF. The gate threshold is HVDD - 2.95 V at ss_cold to
* HVDD - 4.42 V at ff_hot (DC sweep of this path).
XMD SENSED SENSED GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMM Y SENSED GND GND sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XREF Y GND LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XACTP ACTIVE Y LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XACTN ACTIVE Y GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ON latch, ONB = not(ACTIVE or ON and HOLD)
XLP1 LATCHP ACTIVE LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP2 ONB ON LATCHP LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP3 ONB HOLD LATCHP LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN1 ONB ACTIVE GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN2 ONB ON LATCHN GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN3 LATCHN HOLD GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Tie the stack nodes LATCHP to LVDD and LATCHN and ENN to ground with 32 fF each. They float between series devices,
* and the gate edges kicked LATCHP 0.27 V above LVDD (2.01 V across XLP2 at tt) and LATCHN below ground (2.06 V
* across XLN2 at ff_hot) for over a nanosecond as the switch opened.
XLATCHPCAP LATCHP LVDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XLATCHNCAP LATCHN GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XENNCAP ENN GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output
XOP ON ONB LVDD LVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON ON ONB GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* sense enable, EN = not(ON and H)
XENP1 EN ON LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENP2 EN H LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN1 EN ON ENN GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN2 ENN H GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends

.subckt stim_highside E0 E1 H0 H1 ON0 ON1 HVDD VHL LVDD GND
XSWH0 E0 H0 ON0 HVDD VHL LVDD GND stim_highside_switch
XSWH1 E1 H1 ON1 HVDD VHL LVDD GND stim_highside_switch
.ends
