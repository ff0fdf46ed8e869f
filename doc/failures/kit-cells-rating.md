# Kit cells of the logic beyond the 1.8 V rating and the junction limit

The locked rows lv_rating and junction judge every device of the channel, the logic's sky130_fd_sc_hd cells
included. Inside those cells, nodes between series devices sit beyond the rails for microseconds after clock
edges in ngspice, while the channel's own devices meet both ratings (rows channel_lv and channel_junction).

## Attempt 1: kit cells from their extracted layout

The cells were first simulated from the kit's SPICE, which gives only w and l, with no junction areas and no node
capacitance. Every cell of the logic is now listed in signoff/stim.toml with parasitics = "c", so it is simulated
from the kit's own layout, extracted with its junction areas and about 60 capacitors a cell.

| Figure, pulse_rc (before: the first step's CI run; after: this step's fresh-clone CI run, extracted core) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lv_max_v (V), before: kit SPICE, schematic core | 3.04 | 2.04 | 2.10 | 4.54 |
| lv_max_v (V), kit cells extracted | 2.41 | 2.14 | 2.03 | 2.29 |
| fwd_max_v (V), before | 0.46 | 0.43 | 0.50 | 0.39 |
| fwd_max_v (V), kit cells extracted | 0.48 | 0.52 | 0.44 | 0.38 |

The worst nodes are the source of a PMOS inside a flip-flop (sky130_fd_sc_hd__dfrtn_1, dfrtp_1) and the stack
node of a two-input gate, a few hundred mV beyond LVDD or below ground for about a microsecond after an edge.
Both rows stay missed. Attempts 2 and 3 (other cells for the registers and gates, for instance flip-flops
without a reset stack, and the stack nodes' own charge) are still to be made.
