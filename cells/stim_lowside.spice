.subckt stim_lowside E0 E1 DT DX G0 G1 D0 D1 GON0 GON1 BODY0 BODY1 VHL LVDD GND

* ground switches
* W 120 um: 19 Ohm at ss_hot with Vgs 4 V, under the 25 Ohm budget
XSWG0 E0 GATEG0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XSWG1 E1 GATEG1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=247 ps=247

* DAC-side switches
* W 120 um: 22 Ohm at ss_hot with DT at 0.5 V, so SWD and the cascode stay under 45 Ohm
* Each sits in its own isolated p-well (BODY0, BODY1). With the electrode far above DT the switch saturates with up
* to 7 V across it, and the kit model then drives drain-to-body impact-ionisation current of 10 to 40% of the
* drain current. Tying the well to DX while the switch is on returns that current to the DAC, which alone sets
* the electrode current. DX rather than DT, because a tie to DT sees only the switch's own Vgs of about 0.7 V
* and drops enough to forward-bias the source junction. The well goes to ground while the switch is off,
* because E can then sit below DT. The p-wells are ports: Magic extracts no deep n-well junction, so the junctions
* to the deep n-wells (tied to LVDD here) stand in stim_channel.
XSWD0 E0 GATED0 DT BODY0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=247 ps=247
XSWD1 E1 GATED1 DT BODY1 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=247 ps=247

* well switches
* W 10 um: carries up to 0.5 mA of well current with under 0.1 V of drop at Vgs 3.5 V
XWELLON0 DX GATED0 BODY0 BODY0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XWELLON1 DX GATED1 BODY1 BODY1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XWELLOFF0 BODY0 GATEOFFD0 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWELLOFF1 BODY1 GATEOFFD1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drivers
XSHIFTG0 G0 GATEG0 GATEOFFG0 VHL LVDD GND stim_lowside_driver
XSHIFTG1 G1 GATEG1 GATEOFFG1 VHL LVDD GND stim_lowside_driver
XSHIFTD0 D0 GATED0 GATEOFFD0 VHL LVDD GND stim_lowside_driver
XSHIFTD1 D1 GATED1 GATEOFFD1 VHL LVDD GND stim_lowside_driver

* ground switch gate sense
XSENSE0 GATEG0 GON0 LVDD GND stim_lowside_sense
XSENSE1 GATEG1 GON1 LVDD GND stim_lowside_sense

.ends


.subckt stim_lowside_driver IN GATE MID VHL LVDD GND

* input inverter
XINVN INB IN GND GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINVP INB IN LVDD LVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* cross-coupled shifter to VHL
* Pull-downs see only LVDD on their gates, so they are made four times stronger than the cross-coupled loads
XPULLN SHIFTB IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPULLP SHIFT INB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOADN SHIFTB SHIFT VHL VHL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOADP SHIFT SHIFTB VHL VHL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate buffer
* Two stages drive the 120 um switch gate (about 0.4 pF) in a few ns
XBUF1N MID SHIFT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBUF1P MID SHIFT VHL VHL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBUF2N GATE MID GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBUF2P GATE MID VHL VHL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

.ends


.subckt stim_lowside_sense GATE ON LVDD GND

* 5 V inverter from the VHL-domain gate to LVDD
* The PMOS sees VHL - LVDD on its gate at most, 3.4 V; its long NMOS sets the trip point near 1 V
XSENSEN GATEB GATE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSEP GATEB GATE LVDD LVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
XOUTN ON GATEB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOUTP ON GATEB LVDD LVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends
