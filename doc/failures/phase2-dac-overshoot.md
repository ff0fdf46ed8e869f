# The DAC overshoots at the start of phase 2 and hands over early on 2 kOhm

Found by the electrode sweep's transistor case 2 kOhm + 33 nF (model/sweep.py at tt, extracted core, working tree of 2026-12-21). Open: not fixed, signoff/pending key phase2_dac_overshoot.

## What we saw

- 2 kOhm + 33 nF, full scale, POL 0. Phase 1 leaves the electrode at 3.37 V. When the bits rise at the start of phase 2, the electrode current climbs to 1.59 mA within 100 ns instead of 1.125 mA. E1 falls to 0.16 V, DX to 0.12 V, and CMP rises 133 ns into phase 2. The handover then lifts E1 to 10.37 V, HVDD + 0.87 V, from 116.2 us to 135.8 us, where SWH1's drain junction clamps it. The model, with no such overshoot, hands over near the end of phase 2.
- pulse_rc at tt (`make pulse`, the specification's 1 kOhm + 33 nF) shows the same overshoot with more room: the electrode current peaks at 2.14 mA 80 ns after the bits rise and settles to 1.11 mA within about 300 ns. E1 falls from 3.37 V to 1.21 V and recovers to 2.25 V, far above the threshold, so the specification's electrode hands over at the end of phase 2 as it should, and the rows main and full_scale are met.
- Phase 1 shows no overshoot: the bias starts with the bits there, and the current comes up over about 0.4 us.
- IBC, which the DAC sinks 5 uA from, falls from 0.69 V to 0.46 V over the same 100 ns, so the DAC's mirror bias rises with the bits' edge. In the interphase the bias is on and the bits are off, and DX sits at 1.25 V.

## Cause

Not traced yet. The IBC dip points to the units' mirror gates (BIAS) being kicked up as the cascode gates switch on with the mirrors already biased, which phase 1 does not see because BIAS starts from ground there.

## Next

A block run of the DAC under the cascode with EN held high and the bits stepped, as in the interphase, with BIAS, CAS and the units' X nodes probed; then either hold the cascode gates near CAS while off, or switch the bits with the mirror gates and keep the comparator's arming until the current has settled. Either change touches the drawn core or the switching sequence, so it goes to a fresh review first.
