.subckt stim_dac_unit DX BIAS C GND
* W 400 um L 0.5 um: near weak inversion at 75 uA, so the stack holds its current down to DX 0.15 V at ss_hot; 200 um2 of gate
XMB X BIAS GND GND sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
* W 400 um: weak inversion, for the knee; L 0.5 um: shorter ones pass DX to X through DIBL and lose the output resistance
XMT DX C X GND sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
.ends

.subckt stim_dac DX IREF B0 B1 B2 B3 EN IBC LVDD GND

* enable inverter
XENP ENB EN LVDD LVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN ENB EN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference switch and clamp
XSWREF IREF EN BIAS GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLB BIAS ENB GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DX held at ground while disabled
* Without it DX floats after each pulse and the charge of SWD's channel and the unit cascode gates leaves it near
* -0.2 V, which the comparator's input device sees against LVDD. A 5 V device, because DX still dips for a few ns
* at the edge that turns the clamp on, with LVDD on its gate. W 4 um sinks the charge in tens of ns.
XCLDX DX ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference, one fifth of a unit
XRB XR BIAS GND GND sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XRT BIAS CAS XR GND sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64

* cascode bias replica
* W 10 um: 1.9 uA, one eighth of the reference
XCB PG BIAS GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPD PG PG LVDD LVDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM GATE PG LVDD LVDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU PG EN LVDD LVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 40 um L 1 um: low Vgs, so GATE stays 0.1 V under LVDD at ss_cold
XFR GATE GATE REPLICA GND sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* W/L 1: about 20 times the cascodes' current density, which puts X at 0.12 to 0.13 V
XMC REPLICA REPLICA MS GND sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* gate on BIAS, not EN: the replica stays open until the reference can feed it, so GATE stays up
XMS MS BIAS GND GND sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* hold GATE at LVDD while disabled, so the cascode line is up before the reference starts
XPG GATE EN LVDD LVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.4 pF on GATE: holds it while the bit lines load the cascode line; more slows its fall from LVDD and starves the reference
XCG GND GATE GND GND sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode line driver, a copy of the replica
* follower pushes, diode pulls: the line keeps its bias while the bit lines switch onto it
XF LVDD GATE CAS GND sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMD CAS CAS MD GND sky130_fd_pr__nfet_01v8 w=2.5 l=2.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMDS MD EN GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator bias, one third of the reference
XIB XI BIAS GND GND sky130_fd_pr__nfet_01v8 w=26.67 l=0.5 nf=3 ad=7.73 as=7.73 pd=55.08 ps=55.08
XIT IBC CAS XI GND sky130_fd_pr__nfet_01v8 w=26.67 l=0.5 nf=3 ad=7.73 as=7.73 pd=55.08 ps=55.08

* bit switches on the cascode gates
XI0P B0B B0 LVDD LVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N B0B B0 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS0N C0 B0 CAS GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS0P C0 B0B CAS LVDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC0 C0 B0B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI1P B1B B1 LVDD LVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N B1B B1 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1N C1 B1 CAS GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1P C1 B1B CAS LVDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 C1 B1B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI2P B2B B2 LVDD LVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N B2B B2 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N C2 B2 CAS GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2P C2 B2B CAS LVDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 C2 B2B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XI3P B3B B3 LVDD LVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N B3B B3 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3N C3 B3 CAS GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3P C3 B3B CAS LVDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3 C3 B3B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* units
XU0 DX BIAS C0 GND stim_dac_unit
XU1 DX BIAS C1 GND stim_dac_unit
XU2 DX BIAS C1 GND stim_dac_unit
XU3 DX BIAS C2 GND stim_dac_unit
XU4 DX BIAS C2 GND stim_dac_unit
XU5 DX BIAS C2 GND stim_dac_unit
XU6 DX BIAS C2 GND stim_dac_unit
XU7 DX BIAS C3 GND stim_dac_unit
XU8 DX BIAS C3 GND stim_dac_unit
XU9 DX BIAS C3 GND stim_dac_unit
XU10 DX BIAS C3 GND stim_dac_unit
XU11 DX BIAS C3 GND stim_dac_unit
XU12 DX BIAS C3 GND stim_dac_unit
XU13 DX BIAS C3 GND stim_dac_unit
XU14 DX BIAS C3 GND stim_dac_unit

.ends
