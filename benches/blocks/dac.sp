DAC block: full scale, knee, output resistance, codes, bias and off currents
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/stim_dac.spice
.include ../../cells/stim_cascode.spice
.param vdd=1.8 hvdd=9.5

* supplies
VLA lva 0 {vdd}
VLB lvb 0 {vdd}
VLT lvt 0 {vdd}

* logic levels
VEN en 0 {vdd}
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VB3 b3 0 {vdd}

* block A: stim_cascode above DX, DT from a source
ISA pga 0 15u
XPDA pga pga lvt lvt sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XPMA irefma pga lvt lvt sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
VIRA irefma irefa 0
VICA lvt ibcla 0
XPLA ibca ibca ibcla ibcla sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA dxa irefa b0 b1 b2 b3 en ibca lva 0 stim_dac
XCAS dta dxa lvt 0 stim_cascode
VDT dta 0 0.53

* block B: DX from a source
ISB pgb 0 15u
XPDB pgb pgb lvt lvt sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XPMB irefmb pgb lvt lvt sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
VIRB irefmb irefb 0
XPLB ibcb ibcb lvt lvt sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB dxb irefb b0 b1 b2 b3 en ibcb lvb 0 stim_dac
VDX dxb 0 0.5

.control
* full scale
op
let iref = i(VIRA)
let i_fs_ua = -i(VDT)*1e6
let dx_fs_v = v(dxa)
* error scaled to exactly 15 uA in
let fs_err_pct = (i_fs_ua*15u/iref - 1125)/1125*100
let ibc_ua = i(VICA)*1e6
let bias_ua = -i(VLA)*1e6
let vref_v = v(irefa)
let ibc_v = v(ibca)
let iref_ua = iref*1e6
print i_fs_ua dx_fs_v fs_err_pct iref_ua ibc_ua ibc_v bias_ua vref_v
let bias_v = v(xda.bias)
let cascode_v = v(xda.cas)
let x_v = v(xda.xu14.x)
print bias_v cascode_v x_v

* knee and output resistance
dc VDX 0 1 0.01
meas dc i015 find i(VDX) at=0.15
meas dc i02 find i(VDX) at=0.2
meas dc i06 find i(VDX) at=0.6
meas dc i09 find i(VDX) at=0.9
let knee_pct = (i06 - i015)/i06*100
let rout_pct = (i09 - i02)/i02*100
print knee_pct rout_pct

* codes
let supply = v(lva)
set lvdd = $&supply
setplot const
let icode = vector(16)
let dnl = vector(15)
let inl = vector(16)
let k = 0
while k < 16
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit3 = floor(k/8)
  let lv0 = bit0*$lvdd
  let lv1 = bit1*$lvdd
  let lv2 = bit2*$lvdd
  let lv3 = bit3*$lvdd
  alter VB0 dc = $&lv0
  alter VB1 dc = $&lv1
  alter VB2 dc = $&lv2
  alter VB3 dc = $&lv3
  op
  let icode[k] = -i(VDT)*1e6
  let value = icode[k]
  echo "i_code$&k = $&value"
  let k = k + 1
end
let lsb = (icode[15] - icode[0])/15
let k = 1
while k < 16
  let dnl[k-1] = (icode[k] - icode[k-1])/lsb - 1
  let inl[k] = (icode[k] - icode[0])/lsb - k
  let k = k + 1
end
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
print dnl_lsb inl_lsb

* interphase: EN high, bits low
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
op
let bias_gap_ua = -i(VLA)*1e6
print bias_gap_ua

* off: EN and bits low, DX at 0.9 V
alter VEN dc = 0
alter VDX dc = 0.9
op
let ibc_off_na = i(VICA)*1e9
print ibc_off_na
let iref_off_na = abs(i(VIRB))*1e9
let dx_off_na = -i(VDX)*1e9
let lvdd_off_na = -i(VLB)*1e9
print iref_off_na dx_off_na lvdd_off_na
.endc
.end
