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

pulse_rc ran with chgtol at 1 fC and steps of at most 100 ns from commit 8f7cb34 until the CI run of f096425 lost the
handover at ff_hot with those settings (failures/register-flips-rejected-step.md); it is back on the settings above.
`make order` at commit 8f7cb34 (chgtol at 1 fC and steps of at most 100 ns; the core extracted, the logic's kit cells
extracted, the three copies at once on cores shared with other runs) failed on one row: lv_rating of the sparse copy
lies 0.29 V from the committed copy's. Every other row of both copies lies within its tolerance, and the reversed
copy meets every tolerance.

| Row | committed (KLU) | sparse | reversed | Largest difference |
|---|---|---|---|---|
| main_tt, main (%) | 1.0999 | 1.1000 | 1.1001 | 0.0002 |
| net_charge (%) | 0.00045 | 0.00022 | 0.00023 | 0.00023 |
| fire (V) | 0.153162 | 0.153160 | 0.153192 | 0.00003 |
| recover (us) | 0.1128 | 0.1046 | 0.1037 | 0.0091 |
| overhead (uA) | 33.942 | 33.942 | 33.942 | 0 |
| rest_grounded (ns), register_moves, register_misses | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 |
| channel_lv (V) | 1.9288 | 1.9288 | 1.9288 | 0 |
| channel_junction (V) | 0.2033 | 0.2033 | 0.2033 | 0 |
| hv_vgs, channel_hv_vgs (V) | 5.1126 | 5.1126 | 5.1126 | 0 |
| hv_vds, channel_hv_vds (V) | 9.5386 | 9.5385 | 9.5390 | 0.0004 |
| lv_rating (V) | 2.3060 | 2.5963 | 2.3057 | 0.2903, outside |
| junction (V) | 0.5368 | 0.5369 | 0.5369 | 0.0001 |

lv_rating is the kit cells' row, missed and pending at every corner. In the sparse copy it is held by a different
node: the slave's p-stack node (a_1270_413) of a dfrtp_1 of the logic, between two p-devices that are both off, falls
to -1.00 V at 111.0012 us, just after a CLK edge, and puts 2.60 V across X16 of that cell. Nothing but the devices'
capacitance and leakage sets that node, and the two solvers end the same steps with it at different voltages. The
committed and reversed copies hold the row at the stack node of a nor3_1 (2.306 V), as the earlier runs did. Every
row that judges the channel's own devices, and every register count, is the same under both solvers. The
tolerance stays as fixed before the runs, and the target's failure stands as a listed miss; make order is not part of
the check.

recover moves most among the met rows: it is read from the sampled current at the first point within 10% of the
setpoint, so it moves by about one time step near the handover. ngspice's analysis took 1,197 s with KLU, 1,183 s
with KLU and the reversed order, and 1,874 s with the sparse solver (elapsed time, shared cores).

The run at commit 850364b, on the settings that pulse_rc has now (steps of at most 20 ns, the default chgtol), passed
with every row within its tolerance (lv_rating 2.3064, 2.3060 and 2.3060 V).
