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

`make order` at commit 850364b (the core extracted, the logic's kit cells extracted, the three copies at once on cores
shared with other runs) passed: every row of both copies lies within its tolerance.

| Row | committed (KLU) | sparse | reversed | Largest difference |
|---|---|---|---|---|
| main_tt, main (%) | 1.0724 | 1.0728 | 1.0728 | 0.0004 |
| net_charge (%) | 0.00015 | 0.00011 | 0.00013 | 0.00004 |
| fire (V) | 0.15332 | 0.15327 | 0.15327 | 0.00005 |
| recover (us) | 0.0821 | 0.0827 | 0.0754 | 0.0067 |
| overhead (uA) | 33.985 | 33.985 | 33.985 | 0 |
| rest_grounded (ns), register_moves, register_misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 |
| channel_lv (V) | 1.9270 | 1.9274 | 1.9274 | 0.0004 |
| channel_junction (V) | 0.1948 | 0.1948 | 0.1948 | 0 |
| hv_vgs, channel_hv_vgs (V) | 5.1144 | 5.1144 | 5.1144 | 0 |
| hv_vds, channel_hv_vds (V) | 9.5514 | 9.5513 | 9.5513 | 0.0001 |
| lv_rating (V) | 2.3064 | 2.3060 | 2.3060 | 0.0004 |
| junction (V) | 0.5377 | 0.5374 | 0.5374 | 0.0003 |

recover moves most: it is read from the sampled current at the first point within 10% of the setpoint, so it moves by
about one time step near the handover. ngspice's analysis took 1,000 s with KLU, 999 s with KLU and the reversed
order, and 1,334 s with the sparse solver (elapsed time, shared cores).
