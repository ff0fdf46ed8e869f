# The exit cases stalled at reltol 1e-4

In the fresh-clone CI run of commit 39717a7, six exit cases at tt (POL 1, the exits before the handover: ways 2 to 4 and 6 to 8) had each run for over 20 minutes. In the previous CI run each took about a minute, and the POL 0 cases of the same ways took 4 to 5 minutes in this one. The one change to benches/exits.sp was reltol 1e-4, taken for every channel bench after the handover register missed the comparator's edge at tt in the model's transistor pulse (model-agreement.md).

We ran the case tt, POL 1, way 2 from that CI run's own deck with the default reltol. It finished in about a minute with e_low_v -0.050 V and e_high_v -0.175 V. The exit cases therefore keep the default reltol, as in the previous CI run, where all 72 cases met their rows. The change went in after that CI run had started, and no CI run covers it yet. pulse_rc, pulse_r, reset, the model's transistor pulse and the production test keep reltol 1e-4.
