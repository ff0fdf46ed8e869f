Design review
=============

The channel plan was reviewed before design by readers who had only the specification and the plan. Each
finding below was shown with a failing case and fixed in the plan before any circuit was drawn. A second
reading of the plan added two reset cases (9 and 10), which were fixed in the logic as it was written.

The last column names the test or run that covers each finding, and whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ff_hot LVDD is 1.98 V, the 1.8 V rating itself. Kit cells overshoot their rails by up to 0.13 V for
       5 to 15 ps on every clock edge, so a rating judged on the instantaneous peak fails on every edge.
     - breaks lv_rating
     - The overstress monitor reports the largest voltage held for 1 ns or longer against each rating, and the
       instantaneous peak beside it. Stress from the electrode lasts 100 ns and more, so it counts in full.
     - Monitor tests with a 10 ps spike and a 2 ns step (tests/test_monitor.py, exists); pulse_rc at ff_hot
       (lv_max_v and lv_peak_v, exists). The row is still missed, but not by overshoot: internal nodes of the
       logic's kit cells sit beyond the rails for microseconds (signoff/pending).
   * - 2
     - Three different switch-drop budgets let the terminal fire at 0.26 to 0.30 V at ss_hot, above 0.25 V.
       The ground switch was in no budget.
     - breaks fire
     - One table of switch resistances at ss_hot (SWD and cascode 45 Ohm, SWG 25 Ohm, SWH 220 Ohm), VT at DX
       0.13 V +- 0.03 V, and the DAC knee (2% down) at DX 0.15 V.
     - pulse_rc fire_v at every corner (exists): 0.153 to 0.181 V at tt and the slow corners, no value at
       ff_hot (signoff/pending). The block benches dac_block (knee_pct 1.65% at ss_hot) and lowside_block
       (SWD 21.5 Ohm, SWG 18.7 Ohm at ss_hot) run by hand.
   * - 3
     - The phase-charge budget summed to 6.5% at the slow corners against 5%, and left out the 400 ns that
       phase 1 waits for SWH_R.
     - breaks main, main_tt
     - One stack: DAC absolute error 2%, sag 1.5%, timing 0.9%, handover 0.1%, 4.5% in all.
     - pulse_rc q_err_pct at every corner, with each phase's charge (q1_nc, q2_nc) printed (exists): 1.66% at
       worst (ss_cold).
   * - 4
     - The test mode started with DX at 0 V, so the comparator fired while E1 was still rising; its exit
       closed SWG1 25 ns after SWH1 was told to open, against 400 ns for SWH1 to open.
     - blocks testmode
     - The sequencer presets for 32 counts with the DAC off, then counts; at the exit it waits 16 counts and
       ON1 before closing SWG1 and T_G together.
     - testmode at every corner (exists; at tt the transistors counted 43 with the flag set, so the preset
       holds the comparator quiet); logic bench cases for the preset and the exit (exist, met). T_G now closes
       one count into the exit, ahead of SWG1 (finding 26).
   * - 5
     - A reset with CLK stopped closed the return's ground switch in tens of ns while its high-side switch
       took 400 ns to open: about 9 mA from HVDD to ground.
     - breaks a device, shoot-through
     - stim_highside reports each switch's gate state (ON0, ON1). At rest the ground switches close only once
       both report off, and the handover opens SWG_A only once ON_A reports on.
     - ``make resets``: a reset with CLK stopped in phase 1, the interphase, and phase 2 before and after the
       handover, with the monitor on each run (exists, not in CI). At tt the channel's own devices stay within
       every rating (fwd_max_v 0.218 V); the logic's kit cells reach 0.421 V (datasheet, Resets).
   * - 6
     - On an electrode beyond compliance (1 kOhm + 10 nF at full scale) about -2.7 V is left after phase 2,
       and the closing short holds E_R below -0.3 V once SWG exceeds 143 Ohm, or when one ground switch
       leads the other.
     - breaks a device off the locked electrode
     - SWG 25 Ohm at ss_hot. The plan closed both ground switches from one signal. The logic now closes
       SWG_A first (cases 9 and 10), which suits an electrode left with its return side higher; one left with
       its return side lower, as beyond compliance, needs the other order and is still open.
     - The electrode sweep make target with the monitor's junction figure (not built: it runs on the model).
   * - 7
     - A whole pulse with the logic as kit cells costs minutes of ngspice, and the first bench list with its
       faults would take 175 to 390 CPU-minutes against 240.
     - misses the 30-minute target
     - Benches as short as their rows allow: pulse_r with 10 us phases, dnl as operating points, the fault on
       a short bench; one pulse_rc run timed first.
     - CI wall time printed by .ci/run (exists); the time of one pulse_rc run in the datasheet (exists).
   * - 8
     - The test-count window was centred 5 counts low; about 42 counts are due at tt, 39 at ff_hot and 46 at
       the slow corners.
     - degrades a margin
     - Window 36 to 49, to be replaced by the one the model computes over corners.
     - testmode at every corner and the datasheet's window from the model (exists): the model predicts 40
       (ff_hot) to 48 (ss_cold, ss_hot) counts and the transistors count one fewer at each corner, so the
       datasheet's window is 38 to 50.
   * - 9
     - A reset about 2 us after the handover stops the DAC while SWH_A is still on. The electrode still holds
       about 1.3 V, so E_R heads for HVDD + 1.2 V and SWH_R's drain junction clamps it near 0.7 V. A
       completed pulse leaves the capacitor nearly empty and hides this.
     - breaks junction
     - After a handover every entry into rest closes SWG_A at once, opens SWH_A, and keeps SWD_R and the DAC
       on until ON_A reports SWH_A off. E_A then sits at ground and E_R cannot rise above HVDD. SWH_A and SWG_A
       overlap while SWH_A opens, as in the handover itself.
     - ``make resets`` at 185.3 us, 2 us after the handover (exists, not in CI). At tt: hv_vds_max_v 9.54 V and
       fwd_max_v 0.218 V on the channel's own devices.
   * - 10
     - A reset in the interphase opened SWG_A and closed both ground switches together with up to 20 ns of
       skew. If SWG_R leads, the charged capacitor pulls the floating E_A towards -3.4 V.
     - breaks junction
     - A ground switch that is on stays on. Before a handover the electrode's return side is the higher, so
       SWG_A closes first (once ON_R reports off) and SWG_R closes only once stim_lowside reports SWG_A on
       (GON0, GON1). Polarity and code hold through a reset while any switch reports on.
     - ``make resets`` at 60.3, 115.3 and 140.3 us (exists, not in CI). At tt fwd_max_v is 0.218 V on the
       channel's own devices in each.

Review of the first step
------------------------

The channel as first built was read again as a design review, with one fresh reader for the parts that
departed from the plan (isolated SWD wells, ground-switch sense, exit sequences, the handover register clocked
by the comparator). Findings 11 to 18 came from it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - A reset in phase 1 with POL = 1 lost the polarity during its own exit. After SWH_R opened and before
       SWG_A reported on, all four senses read off for a few ns, the polarity register cleared, SWG0 (the
       return) closed first and E1 was clamped near -0.6 V.
     - breaks junction
     - SWG_A closes at once on every entry into rest, so GON_A is up while ON_R still reports on. The windows
       that the second reading found at the start of phase 1 and at the entry into the interphase are closed
       as finding 19 describes.
     - exits rows at every corner, POL 0 and 1 (exists): exit_low at least -0.063 V and exit_junction at most
       0.281 V over the 72 cases (fresh-clone CI run)
   * - 12
     - DX floated after every pulse and settled near -0.2 V, which put 2.00 V (tt) and 2.17 V (ff_hot) on the
       comparator's DX input device.
     - breaks lv_rating on a channel device
     - A 5 V clamp (nfet_g5v0d10v5, 4 um) holds DX at ground whenever EN is low. EN is on in the interphase, so
       the preset of DX through SWD_R is kept.
     - pulse_rc lv_analog_max_v, row channel_lv (exists): 1.93 V at tt on the DX input device, 1.74 and 1.72 V
       at the slow corners; at ff_hot 2.14 V on the comparator reference device, open (signoff/pending)
   * - 13
     - The logic's kit cells were simulated without junction areas or capacitance.
     - no physical figure for lv_rating and junction
     - Every kit cell of the logic is listed in signoff/stim.toml with parasitics = "c", so it is simulated
       from the kit's own layout, extracted. The monitor prints the channel's own devices apart from the kit
       cells, and the project's rows hold the channel's own to the same ratings.
     - pulse_rc at every corner (exists): kit cells 2.03 to 2.41 V and 0.38 to 0.52 V, missed and pending with
       their first attempt (doc/failures/kit-cells-rating.md); channel_hv_vgs, channel_hv_vds and
       channel_junction met
   * - 14
     - The isolated SWD p-wells had no deep n-well in the schematic, so the monitor never saw those junctions.
     - hides a junction
     - Each SWD p-well sits in a deep n-well tied to LVDD, with the kit's p-well to deep n-well and substrate
       to deep n-well junctions in stim_lowside. The monitor reads diodes.
     - pulse_rc channel_junction (exists): at most 0.21 V with the deep n-well junctions in the run; monitor
       tests of a diode of known bias in both orientations
   * - 15
     - pulse_rc cost 39 minutes a corner with Gear and trtol=1, and CI took 2,547 s with half of the
       specification built.
     - misses the 30-minute aim
     - Gear with the default truncation tolerance, checked against forced 1 ns steps at the handover on the
       compressed pulse.
     - the compressed pulse at tt with a 200 ns largest step and with forced 1 ns steps around the handover: q1
       21.484 and 21.484 nC, q2 21.837 and 21.838 nC, firing at 0.1494 and 0.1493 V. pulse_rc took 18.5 to 26
       minutes a corner in a working-tree run with the machine full; CI prints its longest run
   * - 16, 17
     - At ff_hot the logic's registers changed state with no clock edge, on cells simulated without
       junction capacitance.
     - breaks fire, recover and junction at ff_hot
     - Kit cells from their extracted layout (finding 13), and a pulse_rc figure for the time both ground
       switches are open at rest.
     - pulse_rc rest_grounded (exists): 0 ns at every corner; fire 0.145 to 0.181 V and recover 0.069 to 0.211
       us, ff_hot included (fresh-clone CI run)
   * - 18
     - Each phase 1 started with both terminals floating for 500 ns, kicked to -0.2 V by the ground
       switches' gate edges.
     - degrades the junction margin
     - SWD_A closes at the falling edge into phase 1 while SWG_A still holds E_A, and SWG_A opens once ON_R
       reports SWH_R on.
     - pulse_rc channel_junction: at most 0.21 V at every corner, on a core device

Review of the changes of the second step
----------------------------------------

The changes made for findings 11, 12, 14 and 18 (the DX clamp, the deep n-wells, the entries into rest and
into phase 1) were described apart from the project and given to a fresh reader with the specification and
the plan, before they were built. Its answers, with the drawn core's well ports, went to a second fresh reader.
Findings 19 to 24 came from the two readings; some were worked with short ngspice runs of kit devices.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The four senses all read off at the entry into the interphase (SWH_R opening, SWG_A waiting for the
       rising edge) and at the start of phase 1 (SWG_A open, SWH_R not yet reporting on). A reset with
       POL = 1 inside either window cleared the polarity, and the return side was grounded first: E1 towards
       -3.4 V, clamped near -0.6 V.
     - breaks junction
     - Make before break at both: at the start of phase 1 SWG_A opens only once ON_R reports SWH_R on; at the
       entry into the interphase or rest SWG_A closes at once and SWH_R opens only once GON_A reports SWG_A
       on. One sense reads on at every moment of a pulse.
     - exits rows (exists): every case at every corner reached its phase, and the handover came before the exit
       in the cases after it
   * - 20
     - The first DX clamp was a 1.8 V device with LVDD on its gate while DX dipped below ground for a few ns.
     - breaks lv_rating at ff_hot
     - The clamp is an nfet_g5v0d10v5. The comparator's input still faces its tail at LVDD while disabled,
       so the dip remains across that device.
     - pulse_rc channel_lv at ff_hot 2.14 V and exit_lv at ff_hot up to 2.04 V, on comparator devices; open
       (signoff/pending)
   * - 21
     - The test mode fixes SWG0, SWH1 and T_D whatever the polarity register holds, and no rest rule closes
       T_G. A reset during the count would ground E1 against the charged dummy.
     - breaks junction in test mode
     - While the sequencer drives the switches, the pulse logic's polarity is held clear, so a reset or TEST
       falling hands the switches back with E0 as A and E1 as R. T_D opens at once, and T_G closes at once on
       entering rest.
     - logic bench cases test_reset_* and test_low_* in every step of the test (exist, met)
   * - 22
     - ON reports a high-side switch off once its gate is back near HVDD, but a switch that never reported
       on (a reset during SWH_R's turn-on) reads off while its gate is still partly down, so SWG_R can close
       into a conducting SWH_R, 5 to 23 mA from HVDD to ground for tens of ns.
     - shoot-through, no row broken
     - A separate off sense near HVDD on each high-side switch. Not built; the case stands in
       signoff/pending.
     - none yet (signoff/pending, highside_off_sense)
   * - 23
     - The overlaps at the start of phase 1 and at the entry into the interphase add charge in the phase-1
       direction that the charge budget does not carry.
     - degrades the main margin
     - Measured rather than estimated: the overlaps last the sense latency, tens of ns.
     - pulse_rc q1_nc 110.8 to 112.3 nC over the corners; main met at 1.76% at worst
   * - 24
     - The well sizes of the schematic (30 x 20 um in 36 x 26 um) and of the layout (deep n-wells of about
       21 x 17 um) disagreed.
     - none
     - The junctions take the drawn sizes: deep n-wells of 20.7 x 16.5 um (341 um2), p-wells of about 239 um2.
     - cells/stim_channel.spice

Review of the production test
-----------------------------

The test sequence as first written (stim_test in stim_logic, the dummy grounded through T_G outside the test,
T_G and SWG1 closed one count apart at the exit) was described apart from the project and given to a fresh
reader with the specification and the plan. The reader worked the cases by hand and ran nothing. All four
findings were fixed before the sequence was simulated on transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - With TL grounded through a pulse, the dummy is a 20 kOhm + 20 pF load on E1. At the handover with
       POL = 0, E1 steps from 0.2 V to HVDD and the dummy draws 0.42 to 0.47 mA through the electrode, with a
       0.43 us time constant: the current returns within 10% only after 0.97 to 1.12 us.
     - breaks recover
     - T_G follows the pulse logic's rest: closed at rest, so the dummy is shorted and empty, and open from
       the first edge of a pulse, so TL floats and follows E1.
     - pulse_rc recover at every corner, POL 0
   * - 26
     - A reset or TEST falling late in the exit, once SWH1 reports off, found E1 at 9 V and TL floating
       about 1.6 V. The rest rules then closed T_G and SWG1 at once, and SWG1 leading by a few ns pulls TL
       towards -7.4 V through the charged dummy.
     - breaks junction in test mode
     - T_G closes one count into the exit, while SWH1 still holds E1 up; SWG1 closes only after 16 counts and
       ON1 off. A reset at any step then finds TL already grounded or E1 still held.
     - logic bench cases with RST_N and TEST falling in each step; testmode at every corner with TL's lowest
       voltage printed
   * - 27
     - The sequencer started as soon as the senses read rest, so a test just after a pulse or a reset began
       with the dummy still charged: TL was pushed to -4.3 V in the break step, and the count started from
       3.2 V, about 18 counts, outside the window.
     - blocks the test (a good part fails), breaks junction
     - The sequencer waits for 64 counts (3.2 us, 8 time constants) of unbroken rest, with SWG1 and T_G
       closed, before it opens SWG1.
     - logic bench case of a test started at the end of a pulse
   * - 28
     - T_G's on-resistance had no budget; with TL grounded and E1 falling fast, up to 0.5 mA returns through
       T_G and holds TL at -I x R.
     - degrades the junction margin
     - T_G of 10 um at Vgs 4 V: 211 Ohm at tt from the model's block run, against a budget of 300 Ohm at
       ss_hot.
     - the model's block runs print test_ground_r at each corner

A later proposal, to close T_G at rest only once GON1 reports SWG1 on, so that a rest of one clock could not
charge the dummy, went to another fresh reader with the specification and the plan. We did not build it. The
logic bench showed finding 30 on the RTL before the reading came back, and the reader found the same fault by
hand. The rule built stays as in finding 25.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - Under the proposal, on 200 Ohm + 10 nF (beyond compliance) the closing short holds E1 near 0.9 V
       through SWG1. T_G closing with GON1 charges the dummy to 0.65 V, and a pulse one clock later pulls TL
       to -0.5 V at the handover.
     - degrades a margin, off the locked electrode
     - Close T_G only after 32 clocks of rest outside a test. Not built, because the rule built keeps T_G
       closing at once on entering rest.
     - signoff/pending, dummy_short_rest
   * - 30
     - Under the proposal, a test stopped by TEST or RST_N after the DAC has run leaves T_G open until GON1.
       SWG1 then grounds E1 first, and the charged dummy pulls the floating TL towards -7 V.
     - breaks junction in test mode
     - Not built. The rule built closes T_G at once on entering rest, while SWH1 still holds E1 up.
     - logic bench cases test_reset_* and test_low_* (TL at -1.9 V under the proposal, within limits under
       the rule built)
   * - 31
     - With the rule built, a rest of one clock between pulses leaves the dummy partly charged from E1. The
       next pulse pulls TL to -0.30 V in the model.
     - degrades the junction margin on an abnormal STATE sequence
     - Open. The reader proposed closing T_G only after 32 clocks of rest, and holding it closed through
       every test exit.
     - logic bench case glitch_phase1_rest, a listed miss; signoff/pending, dummy_short_rest
   * - 32
     - If the DX hold of finding 12 were active during the test's preset or the interphase, it would pull TL or
       E_R to ground through T_D or SWD_R and the cascode. The comparator would then fire on arming.
     - would block the test
     - None needed. The DX clamp conducts only while EN is low, and EN is high in the preset, the count and
       the interphase.
     - testmode at every corner; pulse_rc fire


A third proposal for the one-clock rest of finding 31, to close T_G only after 32 rising CLK edges of unbroken
rest and to hold it closed after any test stop until the next pulse, went to another fresh reader with the
specification and the plan, who worked the cases by hand and ran nothing. We did not build it. The reader found
it sound against finding 31 (the dummy floats through a one-clock rest, within 10 mV) and recommended instead a
rule on the senses: T_G closes at rest once GON1 reports on and ON1 off, with a hold register for test stops.
Findings 33, 38 and 40 also bear on the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - A pulse started soon after a test. A test stopped at count 127 leaves about 8.9 V on the dummy, which
       drains through T_G with a time constant of 0.405 us once SWG1 grounds E1. A pulse 0.5 us later opens
       T_G over 2.6 V and pulls TL to the junction clamp for about 1 us. This holds for the rule built as well.
     - breaks junction, on a sequence no bench runs
     - Open. The datasheet asks for 5 us from TEST or RST_N falling to the first pulse; the reader also
       proposed 64 counts of SWG1 and T_G closed in DONE, and a lockout of the pulse logic.
     - signoff/pending, pulse_after_test
   * - 34
     - At a test stop, SWG1 closing by the pulse logic's polarity could ground E1 before T_G conducts, with
       37 mA through SWH1 and SWG1 while SWH1 opens.
     - breaks junction, if the order followed a polarity of 1
     - None needed as built: the polarity register clears while the test is active, so the stop makes E0
       the active side, T_G closes at once, and SWG1 waits for ON1 off.
     - logic bench cases test_reset_* and test_low_* (TL at -0.137 V at worst in the model); no transistor
       run of a stop
   * - 35
     - Under the proposal, with CLK stopped after a reset, T_G stays open through the test's IDLE, so charge
       left on the dummy (0.3 V) shortens the count by 1.6 counts.
     - degrades the testmode margin
     - The sequencer closes T_G itself in IDLE. As built, T_G is closed at rest at once.
     - none; the proposal is not built
   * - 36
     - Under the proposal, the hold register has no reset, so T_G is unknown until the first pulse.
     - breaks logic_reset
     - Clear the hold in IDLE with E1 sensed grounded, set dominant.
     - none; the proposal is not built
   * - 37
     - Under the proposal, the hold register is set from TCLK and cleared from CLK; built on CLK it never sets
       in a test, and a decoded set can glitch.
     - breaks junction, if built synchronously
     - Set it asynchronously from one TCLK register bit; declare the clocks asynchronous in the flow.
     - none; the proposal is not built
   * - 38
     - A pulse started while TEST is high and the sequencer is past IDLE: when TEST falls, the pulse logic
       takes over mid-pulse with T_G open over a charged dummy.
     - breaks junction, on misuse
     - Open: the pulse logic should hold rest while the sequencer is past IDLE. The logic bench has no case
       of STATE stepping during a test.
     - signoff/pending, pulse_after_test
   * - 39
     - If the DX hold of finding 12 followed the DAC's enable, the preset would ground TL and the count
       would be about 2.
     - would block the test
     - None needed: as finding 32, the hold conducts only while EN is low.
     - testmode at every corner
   * - 40
     - An electrode on the pads during the test draws 7.2 mA through SWH1 and drops 1.6 V across it.
     - blocks an in-circuit test
     - The datasheet specifies the test with E0 and E1 open. The model's test bench had this fault itself,
       with its default electrode on the pads; it counted 37 at tt instead of 44, shorter, where the reader
       expected longer (failures/testmode-count.md).
     - testmode at every corner, with +no_electrode in the model


Review of the sign-off's cost and trust
----------------------------------------

A fourth reading of the plan and of the check as built found the sign-off too slow for CI, registers of the logic
that move without their edge, the open faults below, and gaps in the exit rows and in the main command. Findings 43
to 45 are the next step's; the rest are covered as below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 41
     - The whole check cost about 10 CPU-hours, and the last landing's CI took 6,988 s of its 7,200 s. Three
       quarters of the MOSFETs and five sixths of the time points of a channel run were the logic's kit cells.
     - the next landing can pass the limit
     - The benches whose rows judge only the channel's own devices (exits, pulse_r, the model's and the
       production test's transistor runs) run the logic event-driven in Icarus between kit cells that receive
       and drive its pins (cosim.md). pulse_rc, the reference run, keeps the kit cells, on KLU at the default
       reltol with steps of at most 20 ns. The smaller benches are in cost.md.
     - .ci/run prints its wall time, the CPU time of make test and the longest simulation; the README states
       them from the run it names
   * - 42
     - A register of the logic changed state with no edge of its clock: in pulse_rc at ss_cold the handover
       set with CMP below 0.2 mV, so the comparator never fired and fire had no value.
     - any transistor figure can carry a simulator artifact
     - Cause: ngspice retries a rejected step from the iterate that failed, and a trial step across the
       comparator's trip swung CMP high in its iterates (failures/register-flips-rejected-step.md). Steps of at
       most 20 ns keep the trip inside short steps; one flip at ff_hot stays open (register_moves, pending, two
       attempts). A level-sensitive handover latch raced with itself as phase 2 armed it and was taken out again
       (failures/exits-handover-without-comparator.md).
     - Rows register_moves, register_misses (pulse_rc) and idle_register_moves at every corner
       (tools/register_edges.py, tests/test_register_edges.py); make order (order.md)
   * - 43
     - The DAC overshoots at the start of phase 2, and 2 kOhm + 33 nF hands over 133 ns into the phase.
     - breaks electrode invariance
     - Open: not in this step.
     - signoff/pending, phase2_dac_overshoot
   * - 44
     - A reset during SWH_R's turn-on closes SWG_R into a conducting SWH_R.
     - shoot-through on an ordinary reset
     - Open: not in this step.
     - signoff/pending, highside_off_sense
   * - 45
     - At ff_hot the comparator's reference node and DX put more than 1.98 V across its 1.8 V devices.
     - misses channel_lv and exit_lv
     - Open: not in this step.
     - signoff/pending, channel_lv and exit_lv
   * - 46
     - The exit rows missed the exit at the end of a balanced pulse, and TL, which a pulse kicked to -0.40 V at the
       start of phase 1.
     - hid the worst exit from the exit rows
     - Way 10, a balanced pulse from a discharged electrode, POL 0 and 1, and TL among the judged terminals
       (exits.md). The kick on TL came from T_G's gate charge; T_G's gate now falls through 100 kOhm
       (failures/stim_dummy-tl-phase1-kick.md).
     - exit_low and exit_high at every corner, way 10
   * - 47
     - lv_rating and junction had one recorded attempt of three.
     - blocks the out_of_reach decision
     - Attempt 2 (clock gates) and attempt 3 (two-input gates only), with their figures at every corner
       (failures/kit-cells-rating.md).
     - pulse_rc at every corner
   * - 48
     - Decks and cells named the kit by an absolute path.
     - broke make pulse with the kit elsewhere
     - Every deck reads $PDK_ROOT, and the kit's junction model comes in through the configuration.
     - make pulse in a fresh clone of 587af78 with PDK_ROOT at a link to the kit and an empty HOME: 1,404 s,
       exit 0, q_err_pct 1.07, the plot written, no path to /opt/pdk in the deck
   * - 49
     - make pulse in a fresh clone stopped after 8 s, with no extraction of the core, and make layout failed with
       PDK_ROOT unset.
     - broke the main command
     - The pulse and resets targets depend on the logic and the layout, and the Makefile exports PDK_ROOT.
     - the same fresh-clone make pulse
