# stim_core: one DAC column left off DX

## Symptom
LVS found the cascode drains of four units (one column of the array) on a net of their own.

## Cause
The metal-4 link from the column's DX trunk landed beyond the right end of the DX track in the upper channel. Each track ran only between its outermost stubs, and the last column lies right of every DX stub.

## Fix
Tracks now also reach the points where the array's trunk links land (DX in the upper channel, ground in the bias channel).
