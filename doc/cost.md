# Simulation cost of the smaller benches

The whole check (`make test`) must stay within 3 CPU-hours of simulation and 40 minutes on 8 cores, with no single simulation over 25 minutes. pulse_rc takes about 1,100 s a corner at four corners, so every other bench must cost no more than its rows need. We keep every row, corner, case and sample, and change only decks.

## What we hold the figures to

Stated before the runs after a change: a changed bench keeps its figures, at tt and at one extreme corner, to within

| Bench | Figure | Within |
|---|---|---|
| idle | i_na | 1% |
| idle | register_moves, register_misses | the same |
| exits | e_low_v, e_high_v, charge_v | 10 mV |
| exits | lv_analog_max_v, hv_vgs_analog_max_v, hv_vds_analog_max_v, fwd_analog_max_v | 20 mV |
| exits | handover | the same |
| fire | fire_v, dx_fire_v, e1_start_v | 1 mV |
| dnl | dnl_lsb, inl_lsb | 0.001 LSB |
| dnl | lsb_ua, full_scale_ma | 0.1% |
| startup_dac | settle_en_us, cascode_en_us, settle_ramp_us, cascode_ramp_us | 0.01 us |
| startup_dac | i_en_ua, i_ramp_ua, cascode_en_v, cascode_ramp_v | 0.1% |
| startup_dac | ramp_match_pct | 0.01 points |
| startup_highside | leak_ua | 0.002 uA |
| startup_highside | on_max_v, gate_min_v | 1 mV |
| startup_highside | hv_vgs_analog_max_v, fwd_analog_max_v and the other monitor figures | 20 mV |
