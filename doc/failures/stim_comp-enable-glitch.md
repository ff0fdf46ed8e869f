# stim_comp: CMP glitch on enable

With the second-stage source raised to 1.25 uA, comp_tran at tt read glitch_v of 1.87 V (2.05 V at ff_hot): CMP fired when EN rose with DX at 0.6 V.

On enable every mirror comes up together as IBC falls. The tail must first charge its own node of about 250 fF before the pair lifts stage1, while the second stage's source only has to charge about 10 fF, so stage2 rose before stage1 could hold it down.

We now open the mirror load with XLOAD_SWITCH and preset stage1 and the tail to LVDD while EN is low, which draws no current because the loads are open. After enable stage1 starts high, and stage2 can rise only once the pair pulls stage1 down, that is only when DX is below VT. glitch_v is now below 0.1 mV at every corner.
