# No handover before the exit in the POL 1 exits after the handover at tt

What we saw: the exits bench at tt with POL 1, ways 1, 5 and 9 (the exits meant to come after the handover), gave
handover 0 and charge_v 1.234 V (`signoff sim signoff/stim.toml exits --corner tt --at pol=1 --at
way=1,2,3,4,5,6,7,8,9`, branch repairs, extracted core). CMP rose at 5.12 us with phase 2 under way (SWD_R on, the
DAC drawing, E0 at 0.12 V), and H1 stayed low until the exit, so the DAC sat in dropout and the exit came from
before the handover. POL 0 handed over at once as phase 2 started. The bench as it stood before way 10 and TL gave
the same figures for POL 1, way 1 (charge_v 1.2338 V, on_peak 0.0065 V, e_high_v -0.080 V), so the change is not the
cause. The exit notes report the handover in every such case for the CI run that the README names.

Cause: not traced. H1 follows the handover register, which CMP clocks through fire_set, so the register missed the
comparator's edge, as it did in the model's transistor pulse at the default reltol ("The model first missed the
transistors by up to 19%").

Fix: none yet. Until the walk hands over in these cases, exit_low, exit_high and the ratings at tt, POL 1, ways 1, 5
and 9 judge an exit before the handover, which ways 4 and 8 already cover.

Since then the exits run the logic event-driven in Icarus (cosim.md), where a rejected step backs up the event
queue: way 1 with POL 1 at tt hands over (handover 1, e_high_v 0.086 V), and the CI run of 5597038 met every exit
row at tt. We did not trace the kit-cell case further; it looks like the upsets of failures/register-flips-rejected-step.md.
