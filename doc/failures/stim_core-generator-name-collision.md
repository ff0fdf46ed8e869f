# stim_core: two device sizes drawn into one generated cell

## Symptom
The first extraction of the core found pfet_g5v0d10v5 devices of L 0.08 um with source and drain on VHL, and the drains of the gate buffers on VHL. LVS reported 22 thick-oxide PMOS against 18.

## Cause
The kit's generator names each device cell by a short hash of its parameters. The 16 um, two-finger buffer PMOS (8 um fingers) and a 4 um single-finger PMOS hashed to the same name, so the second call drew its device over the first one in the same cell. The overlapping poly and contacts made the short devices.

## Fix
layout/stim_core.tcl renames each generated cell at once to a name of its own (type, finger width, length, fingers), so the next call starts a new cell. LVS then matched every transistor.
