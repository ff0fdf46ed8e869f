# pulse_rc ran out of time

The first pulse_rc run at tt (`.tran 50n 421u`) had not finished after signoff's 30 minutes.

Cause: ngspice's largest step defaults to the tran step, so the run took a point every 50 ns on top of the
dozen points that each clock edge of the kit-cell logic needs. A profile of the first 30 us showed 34 points
per microsecond, of which 10 came from the step limit alone, at about 7.8 ms of device evaluation for each
of 4.4 Newton iterations per point.

Fix: the channel benches give the largest step explicitly (`.tran 50n 421u 0 200n`). The electrode current
is smooth between edges, and the truncation-error control still refines the edges and the handover. The
bench entry also allows 60 minutes, because the slow corners take longer.
