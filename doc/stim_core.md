# stim_core: the drawn core

stim_core holds stim_dac, stim_cascode and stim_lowside as drawn by layout/stim_core.tcl, one Magic Tcl script on the kit's device generators (`make layout` writes build/layout/stim_core.gds). Every transistor is a generated device with its own guard ring, and every wire is drawn by the script. The schematic is cells/stim_core.spice.

## Ports

| Port | Function |
|---|---|
| E0, E1 | electrode terminals (drains of SWG and SWD) |
| DT | the node between the SWD switches and the cascode, for the dummy electrode's switch T_D (stim_dummy.md); labelled on its metal-3 track in the upper channel |
| DX | the DAC's node under the cascode |
| IREF | reference current in |
| B0 to B3, EN | DAC bits and enable, LVDD logic |
| IBC | comparator bias out |
| G0, G1, D0, D1 | switch controls, LVDD logic |
| GON0, GON1 | ground-switch gate sense |
| BODY0, BODY1 | the isolated p-wells of SWD0 and SWD1, for the deep n-well junctions one level up |
| VHL, LVDD, GND | gate rail, core supply, ground |

## Floorplan

The core is 221 x 328 um with its vertical axis at x = 0. From the top:
- the upper row, mirrored about the axis: the two cascode halves (25 fingers each) on the axis, then the well-off switches, then SWD0 and SWD1 each with its well-on switch in one isolated p-well over a deep n-well (ring tied to LVDD), and SWG0 and SWG1 outermost;
- the DAC array, 6 x 6 cells of 33.5 x 29.3 um;
- four rows of small devices: DAC bias and cascode line driver, bit switches with the gate sense, the two ground-switch drivers, the two DAC-switch drivers.

Each row drops one metal-2 stub a terminal into a channel of metal-3 tracks below it. Nets that reach more than one channel, and the array's gate lines, meet on metal-4 spines at the left. The array's DX trunks rise on metal 4 into the upper channel, and its ground trunks fall into the bias channel.

## Centroid and matching

A unit cell is the bias device (40 fingers of 10 x 0.5 um) under its cascode (40 fingers), the two guard rings sharing one side. The inner 4 x 4 cells carry the 15 units and the reference, rows from the bottom, where 3, 2, 1 and 0 are the cells of B3 (8 units), B2 (4), B1 (2) and B0 (1) and R is the reference:

| | col 1 | col 2 | col 3 | col 4 |
|---|---|---|---|---|
| row 4 | 3 | 1 | 2 | 3 |
| row 3 | 3 | 3 | R | 2 |
| row 2 | 2 | 0 | 3 | 3 |
| row 1 | 3 | 2 | 1 | 3 |

- Every bit's cells are point-symmetric about the array centre, so a linear gradient in either direction cancels in each bit. B0 and the reference are a symmetric pair about the centre.
- The reference cell holds the 8-finger reference devices between 14-finger dummies, in the footprint of a unit.
- The outer ring of 20 cells are full unit cells with every column and gate tied to their guard rings (dummies).
- Every cell sees the same neighbours on all four sides, and the gate lines of each row gap run past every cell alike.
- SWG0/SWG1 and SWD0/SWD1 are placed as mirror images about the axis, and the cascode's two halves sit on it.

## Extracted result

From `signoff run signoff/core.toml -j 2` on the extracted layout (capacitance only), bench core (code 15 into 6.2 kOhm from HVDD 9.0 V through SWD0 and the cascode, IREF 15 uA from a PMOS mirror, logic pins through 1 kOhm with 2 ns edges). The limit is the specification's, 5%.

| Corner | fs_err_pct (%), extracted layout |
|---|---|
| tt | 0.24 |
| ss_cold | 0.89 |
| ss_hot | 0.67 |
| ff_hot | 0.28 |

The schematic gives 0.02% at tt (`signoff sim signoff/core.toml core --corner tt --schematic`). Mismatch was not simulated here.

DRC passes (KLayout deck and Magic's full rules, antennas not run). LVS matches every transistor, size and port, but Magic extracts no deep n-well junction, so the four junction instances of stim_lowside (XDNW0, XDNW1, XSUB0, XSUB1) stand in the schematic only and the item stays open in signoff/pending.

## Extraction for simulation

The channel's benches and the core row simulate the project's own extraction, build/layout/stim_core.spice, which `make layout` writes: Magic extracts the flattened GDS with capacitance only (layout/extract.tcl) and merges parallel fingers, and tools/merged_fingers.py folds each merged device's multiplier into its width and finger count (w=10 M=40 becomes w=400 nf=40), so that the kit's mismatch sees a unit's whole area and the junction areas, which Magic gives to one device of each net, are counted once. signoff checks that it matches the schematic and holds at least half of Magic's capacitance. Magic's own flat netlist holds 3,076 transistors; the merged one holds 129, and pulse_r at tt took 580 s on the first against a few minutes on the second.

The deep n-well junctions are not extracted. BODY0 and BODY1, the SWD p-wells, are ports, and the junctions stand one level up, in stim_channel, with the drawn sizes (deep n-wells of 20.7 x 16.5 um).

## Planted fault

tests/faults/core_short_trunks.patch stops the trunk loop one column short, so four units lose DX and full scale falls to 11 of 15 units. LVS of the core must catch it. The core row simulates the project's own extraction (below), which `make layout` rebuilds from the patched layout, and signoff refuses a netlist that no longer matches the schematic, so the row gives no value rather than a failing one.
