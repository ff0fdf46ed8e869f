High-side block: on resistance and static current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/stim_highside.spice
.param vdd=1.8 hvdd=9.5

* One block per case, each with its own supplies. H steps high at 1 us where a case needs it.
.subckt supplies hv vhl lv
VHV hv 0 {hvdd}
VLV lv 0 {vdd}
VVHL vhls 0 {hvdd-5}
RVHL vhls vhl 100
.ends

* BOTH OFF, ELECTRODES GROUNDED
XSOFF hv_off vhl_off lv_off supplies
XOFF e0_off e1_off h0_off h1_off on0_off on1_off hv_off vhl_off lv_off 0 stim_highside
RH0OFF h0_off 0 1k
RH1OFF h1_off 0 1k
VE0OFF e0_off 0 0
VE1OFF e1_off 0 0
CON0OFF on0_off 0 20f
CON1OFF on1_off 0 20f

* SWH0 ON WITH NO LOAD CURRENT, SWH1 OFF
XSON hv_on vhl_on lv_on supplies
XON e0_on e1_on h0_on h1_on on0_on on1_on hv_on vhl_on lv_on 0 stim_highside
VH0ON hs0_on 0 PWL(0 0 1u 0 1.001u {vdd})
RH0ON hs0_on h0_on 1k
RH1ON h1_on 0 1k
VE0ON e0_on 0 {hvdd}
VE1ON e1_on 0 0
CON0ON on0_on 0 20f
CON1ON on1_on 0 20f

* BOTH ON AT 1.125 MA
XSRON hv_ron vhl_ron lv_ron supplies
XRON e0_ron e1_ron h_ron h_ron on0_ron on1_ron hv_ron vhl_ron lv_ron 0 stim_highside
VHRON hs_ron 0 PWL(0 0 1u 0 1.001u {vdd})
RHRON hs_ron h_ron 1k
IE0RON e0_ron 0 1.125m
IE1RON e1_ron 0 1.125m
CON0RON on0_ron 0 20f
CON1RON on1_ron 0 20f

.control
tran 10n 30u 0 100n

* on resistance
meas tran vhv_ron find v(hv_ron) at=29u
meas tran ve0_ron find v(e0_ron) at=29u
meas tran ve1_ron find v(e1_ron) at=29u
let ron0_ohm = (vhv_ron - ve0_ron)/1.125m
let ron1_ohm = (vhv_ron - ve1_ron)/1.125m

* supply currents, out of each supply
meas tran ihv_off avg i(v.xsoff.vhv) from=20u to=30u
meas tran ilv_off avg i(v.xsoff.vlv) from=20u to=30u
meas tran ivhl_off avg i(v.xsoff.vvhl) from=20u to=30u
meas tran ihv_on avg i(v.xson.vhv) from=20u to=30u
meas tran ilv_on avg i(v.xson.vlv) from=20u to=30u
meas tran ivhl_on avg i(v.xson.vvhl) from=20u to=30u
meas tran ie0_on avg i(ve0on) from=20u to=30u
meas tran on0_on find v(on0_on) at=29u
meas tran on0_off find v(on0_off) at=29u
let i_hvdd_off_na = -ihv_off*1e9
let i_lvdd_off_na = -ilv_off*1e9
let i_vhl_off_na = -ivhl_off*1e9
let i_off_na = abs(ihv_off) + abs(ilv_off) + abs(ivhl_off)
let i_off_na = i_off_na*1e9

* SWH0 sources nothing here, VE0ON takes only its channel leakage
let i_hvdd_on_na = -ihv_on*1e9
let i_lvdd_on_na = -ilv_on*1e9
let i_vhl_on_na = -ivhl_on*1e9
let i_on_na = abs(ihv_on) + abs(ilv_on) + abs(ivhl_on)
let i_on_na = i_on_na*1e9
print ron0_ohm ron1_ohm i_off_na i_hvdd_off_na i_lvdd_off_na i_vhl_off_na i_on_na i_hvdd_on_na i_lvdd_on_na i_vhl_on_na on0_on on0_off
.endc
.end
