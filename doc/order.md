# pulse_rc under the other linear solver and the reversed element order

pulse_rc runs on KLU at the default reltol with steps of at most 20 ns (failures/register-flips-rejected-step.md).
Earlier outcomes of the channel's runs changed with KLU and with the order of the extracted capacitors, while
registers of the logic could still flip. `make order` shows once, at tt, that the figures no longer depend on either.
It runs three copies of the tracked tree at once:

| Copy | What differs |
|---|---|
| committed | nothing: pulse_rc as committed, on KLU |
| sparse | KLU taken out of pulse_rc's options, so ngspice's own sparse solver runs |
| reversed | the element lines of the logic's kit-cell netlist (build/logic/stim_logic_pulse.spice) and of the core's extraction (build/layout/stim_core.spice) in reverse order within each subcircuit (tools/reversed_netlist.py) |

The kit cells' own extracted subcircuits come from signoff in the same order in every copy.

## Tolerances

We fixed these in benches/order_tolerances.txt before the runs. tools/compare_rows.py holds each row of the sparse
and the reversed copy to the committed copy's, and the target fails on any row outside.

| Rows | Largest difference |
|---|---|
| main_tt, main (q_err_pct) | 0.05 points |
| net_charge (net_q_pct) | 0.01 points |
| fire (fire_v) | 5 mV |
| recover (recover_us) | 0.05 us |
| overhead (overhead_ua) | 0.5 uA |
| rest_grounded, register_moves, register_misses | none |
| channel_lv, channel_hv_vgs, channel_hv_vds, channel_junction, hv_vgs, hv_vds | 20 mV |
| lv_rating, junction (kit cells' floating nodes) | 50 mV |

## Results
