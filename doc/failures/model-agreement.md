# The model first missed the transistors by up to 19%

Each line is one run of the bench `model` (`signoff sim signoff/stim.toml model --corner C`, working tree of 2026-12-21) and what we changed after it.

| Run | model.q_err_pct | Cause | Fix |
|---|---|---|---|
| tt, first | 1.43 | | |
| ff_hot, ss_cold | 3.89, 4.63 | At ff_hot the switch deck caught a start-up glitch of ON1 and measured its fall 4 us before H1 fell. At ss_cold the comparator in the model followed a 30 ns dip of DX at the start of phase 1, because its delay was a transport delay, and CMP stayed high into phase 2, so the handover came at once. | Every measure of model/blocks/switches.sp looks only after its own edge. The model's comparator delay is inertial. |
| ff_hot | 3.89 | The DAC's current took 0.45 us to build up in phase 1 on transistors at ff_hot, and the model had 29 ns. The first bias deck released DT through 1 kOhm from 3 V, where the channel lifts E0 towards HVDD as SWG_A opens, which drives DX up and slows the bias. | model/blocks/bias.sp now opens SWG0 30 ns after EN rises with E0 pulled to HVDD through 1 kOhm: 398 ns at ff_hot, 421 ns at tt. After it: ff_hot 0.83%, ss_cold 0.68%. |
| tt | 4.7 | The transistor deck released RST_N from high at time 0, so the operating point left the electrode charged, and it discharged into phase 1's window. | RST_N is low from time 0, as in pulse_rc. |
| tt | 18.7 | With KLU and 20 ns steps on the whole logic netlist, CMP rose and the handover register did not set; with KLU and 50 ns steps it set before CMP rose. | The transistor pulse runs without KLU on the tied logic netlist (whole-logic-slows-channel-runs.md). |
| tt | 18.8 | On the tied netlist without KLU the handover register still missed: CMP and the register's clock rose in one 1.4 ns step, with D and RESET_B high, and Q stayed low. | reltol 1e-4 in every channel bench. The same deck then handed over at 0.145 V, q2 10.689 nC against the model's 10.610 (0.74%). ff_hot 0.85%, ss_cold 0.69% and ss_hot 0.79% were met at the default reltol. |
