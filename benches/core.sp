Drawn core: full scale into 6.2 kOhm from HVDD 9.0 V through SWD0 and the cascode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stim_core.spice
.param vdd=1.8 hvdd=9.0
.param iset=1.125m

* supplies
VLVDD lvdd 0 {vdd}
VHVDD hvdd 0 {hvdd}
VVHL vhl_source 0 {hvdd-5}
RVHL vhl_source vhl 100

* reference current from a PMOS mirror on its own supply
VBIAS bias 0 {vdd}
IREFIN mirror 0 15u
XMREF mirror mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT mirror_out mirror bias bias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIREF mirror_out iref 0

* logic pins through 1 kOhm with 2 ns edges: DAC on at code 15 and SWD0 closed from 1 us
VON on_source 0 pwl(0 0 1u 0 1.002u {vdd})
REN on_source en 1k
RD0 on_source d0 1k
RB0 on_source b0 1k
RB1 on_source b1 1k
RB2 on_source b2 1k
RB3 on_source b3 1k
VOFF off_source 0 0
RG0 off_source g0 1k
RG1 off_source g1 1k
RD1 off_source d1 1k

* comparator bias load, a diode-connected PMOS as in the channel
XPIBC ibc ibc lvdd lvdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* load from HVDD into E0; E1 held by its ground switch
VSENSE hvdd load 0
RLOAD load e0 6.2k

XCORE e0 e1 dt dx iref b0 b1 b2 b3 en ibc g0 g1 d0 d1 gon0 gon1 body0 body1 vhl lvdd 0 stim_core

.tran 20n 12u 0 100n
.meas tran i_avg avg i(vsense) from=8u to=12u
.meas tran i_ma param='i_avg*1e3'
.meas tran fs_err_pct param='abs(i_avg-iset)/iset*100'

.end
