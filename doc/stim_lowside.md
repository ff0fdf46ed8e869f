# stim_lowside and stim_cascode: low-side switches and the 5 V cascode

## Circuit

stim_lowside holds the two ground switches SWG0 and SWG1 (electrode to ground) and the two DAC-side switches SWD0 and SWD1 (electrode to DT), all nfet_g5v0d10v5. Each gate is driven between ground and VHL by its own driver: an LVDD inverter, a cross-coupled shifter to VHL whose pull-downs see only LVDD, and two 5 V inverters for the large gate. VHL is at most 5.0 V, so no gate-source exceeds the rating.

SWD saturates whenever its electrode is far above DT, with up to 7 V across it, and the kit model then drives 10 to 40% of the drain current into the body by impact ionisation. Each SWD therefore sits in its own isolated p-well. A well switch ties the well to DX while the SWD is on, so that current returns to the DAC, and another ties it to ground while the SWD is off, because the electrode can then sit below DT. doc/failures/stim_lowside-impact-ionisation.md has the case that showed it. Each p-well lies in a deep n-well tied to LVDD. The p-wells are ports (BODY0, BODY1), because Magic extracts no deep n-well junction: the junctions stand in stim_channel, so that the drawn core matches its schematic.

GON0 and GON1 report each ground switch's gate in LVDD logic. A 5 V inverter from LVDD, with its gate on the switch's gate, trips near 1 V and an LVDD inverter restores the level. The logic closes the return side's ground switch only once the active side's reports on.

stim_cascode is one nfet_g5v0d10v5 from DT to DX with its gate at LVDD. It holds DX at LVDD - Vt (0.65 V at ss_cold to 1.13 V at ff_hot) however high DT goes.

## Ports

`.subckt stim_lowside E0 E1 DT DX G0 G1 D0 D1 GON0 GON1 BODY0 BODY1 VHL LVDD GND`

| Port | Dir | Function |
|---|---|---|
| E0, E1 | io | electrode terminals |
| DT | io | sources of SWD0 and SWD1, the cascode's drain |
| DX | in | the DAC's node, where the SWD wells return their current |
| G0, G1, D0, D1 | in | LVDD logic, high closes SWG0, SWG1, SWD0, SWD1 |
| GON0, GON1 | out | LVDD logic, high while SWG0, SWG1 has its gate above about 1 V |
| BODY0, BODY1 | io | the isolated p-wells of SWD0 and SWD1, at DX while the switch is on and at ground while it is off; only the deep n-well junctions connect here |
| VHL | supply | gate rail, HVDD - 5 V |
| LVDD, GND | supply | core supply and ground |

`.subckt stim_cascode DT DX LVDD GND`

## Sizes

| Device | Size | Reason |
|---|---|---|
| SWG0, SWG1 | W 120 um, L 0.5 um | 19 Ohm at ss_hot with Vgs 4 V, under the 25 Ohm budget |
| SWD0, SWD1 | W 120 um, L 0.5 um | 22 Ohm at ss_hot, with the cascode 41 Ohm, under 45 Ohm |
| cascode | W 500 um, L 0.5 um | 19 Ohm at ss_hot at 1.125 mA |
| well switches to DX | W 10 um | well current of up to 0.5 mA with 5 to 20 mV of drop |
| well switches to ground | W 4 um | leakage only |
| shifter pull-downs | W 4 um | flip the W 1 um, L 1 um cross-coupled loads with 1.62 V of gate drive |

## Results

From the schematic, by `signoff sim` on lowside_block (1.125 mA through SWG0 and about 2 mA through SWD1 with DT at 0.5 V, VHL at HVDD - 5 V through 100 Ohm, inputs through 1 kOhm with 1 ns edges) and cascode_block (DT swept from 0.1 to 9.5 V at 1.125 mA).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SWG resistance, Ohm | 15.1 | 15.2 | 18.7 | 15.7 |
| SWD resistance, Ohm (DT 0.5 V) | 16.6 | 17.1 | 21.5 | 17.1 |
| gate rise to 3 V after G, ns | 2.4 | 4.0 | 2.9 | 1.5 |
| gate fall to 0.5 V after G, ns | 0.8 | 1.0 | 1.0 | 0.7 |
| GON rise after G, ns | 2.8 | 4.4 | 3.3 | 1.7 |
| LVDD current, all static, nA | 0.50 | 0.02 | 0.61 | 41.6 |
| DX with DT at 9.5 V, V | 0.881 | 0.655 | 0.722 | 1.132 |
| DX with DT at 0.3 V, V | 0.2875 | 0.2811 | 0.2785 | 0.2895 |
