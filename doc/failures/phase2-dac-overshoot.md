# The DAC overshoots at the start of phase 2 and hands over early on 2 kOhm

Found by the electrode sweep's transistor case 2 kOhm + 33 nF (model/sweep.py at tt, extracted core, working tree of 2026-12-21). Open: not fixed, signoff/pending key phase2_dac_overshoot.

## What we saw

- 2 kOhm + 33 nF, full scale, POL 0. Phase 1 leaves the electrode at 3.37 V. When the bits rise at the start of phase 2, the electrode current climbs to 1.59 mA within 100 ns instead of 1.125 mA. E1 falls to 0.16 V, DX to 0.12 V, and CMP rises 133 ns into phase 2. The handover then lifts E1 to 10.37 V, HVDD + 0.87 V, from 116.2 us to 135.8 us, where SWH1's drain junction clamps it. The model, with no such overshoot, hands over near the end of phase 2.
- pulse_rc at tt (`make pulse`, the specification's 1 kOhm + 33 nF) shows the same overshoot with more room: the electrode current peaks at 2.14 mA 80 ns after the bits rise and settles to 1.11 mA within about 300 ns. E1 falls from 3.37 V to 1.21 V and recovers to 2.25 V, far above the threshold, so the specification's electrode hands over at the end of phase 2 as it should, and the rows main and full_scale are met.
- Phase 1 shows no overshoot: the bias starts with the bits there, and the current comes up over about 0.4 us.
- IBC, which the DAC sinks 5 uA from, falls from 0.69 V to 0.46 V over the same 100 ns, so the DAC's mirror bias rises with the bits' edge. In the interphase the bias is on and the bits are off, and DX sits at 1.25 V.

## Cause

A copy of benches/blocks/dac_tran.sp (DAC under stim_cascode, DT held at 1 V, tt, schematic) with a peak measure and probes added shows it in the DAC alone: with EN held high, the bits' rise at 8 us gives 2.14 mA 66 ns later, back within 1% at 0.45 us.

| Time after the bits rise | DX current | BIAS | CAS | X (a unit) | C3 |
|---|---|---|---|---|---|
| before | 0 | 0.5734 V | 0.713 V | 0 | 0 |
| 6 ns | 0 | 0.5784 V | 0.425 V | 0.003 V | 0.310 V |
| 52 ns | 1.75 mA | 0.6053 V | 0.659 V | 0.041 V | 0.634 V |
| 72 ns | 2.12 mA | 0.6039 V | 0.714 V | 0.087 V | 0.701 V |
| 0.5 us | 1.12 mA | 0.5733 V | 0.712 V | 0.120 V | 0.712 V |

The bit lines C0 to C3, grounded while off, carry the gates of fifteen 400 um cascodes. When they join CAS, CAS falls from 0.71 V to 0.43 V by charge sharing. The reference's cascode XRT takes its gate from the same CAS, so it nearly turns off, and IREF charges BIAS, the mirror gates, up by 32 mV before the follower restores CAS. The units run near weak inversion, where 32 mV almost doubles the current, until BIAS settles back. X stays near ground until after BIAS has risen, so the mirrors' gate-drain coupling is not the cause. In phase 1, EN and the bits rise together and BIAS starts from ground, so the same step comes up slowly instead.

dac_tran reports this step only as settle2_us, the time to 1% (0.44 us at tt in stim_dac.md), with no limit, and no bench judges its peak, so no row caught it.

## Next

Give the reference cascode XRT and the comparator's XIT a cascode line of their own, from a second follower on GATE that the bit lines never load, and add a block row on the peak current after the bits' step with EN held. The DAC is in the drawn core, so the change goes through the layout, and through a fresh review first.
