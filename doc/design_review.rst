Second review of the plan: cases that held
==========================================

The second review of the plan (issue 5) read the plan and the specification and simulated nothing.
Each case below held for the plan; what the first cut does about it, and the run that shows it, is in
the project's review table (doc/design_review.rst). Schematic netlists throughout.

1. **The first edge after a static input overstresses the stacks.** Held. With the input settled at
   one bit, the choke of the conducting side carries its whole current; at the first opposite edge it
   drives that current into 25 ohm and lifts M3's drain about 0.45 V beyond a normal bit. The
   project's bench ``static`` (row ``static_edge``, 3.465 V) reads 1.349 V at tt on M2 of the third
   cell, 140 ps after the edge: over 1.3 V. Open, on the pending list.

2. **The input pins have no DC bias in test mode.** Held: in the plan nothing biased inp and inn
   while the mux looked away, so the bench's DC blocks discharged and returning to mission mode would
   pull the gate line down. Fixed in ``ms_imux``: each pin is held at vg1 through 10 kohm (rppd), on
   the pin side of the mux (time constant with a 100 nF block: 1 ms). The run of that sequence
   (te falling after a long test) is not built yet and is on the pending list.

3. **The stability row cannot see common-mode oscillation of the gate line.** Held: the plan's mu is
   of the differential two-port only. A common-mode stability row (a common-mode kick on the inputs
   and an inner gate node, ringing required to decay, every corner) is not built yet and is on the
   pending list.

4. **The choke droops the 500 Mb/s output by 30%.** Held: with 1 uH, L / 25 ohm = 40 ns against a
   14 ns run of PRBS7 at 500 Mb/s. Fixed: the choke is 20 uH (0.8 us), and the test-pin bench takes
   the true swing as the mean one level minus the mean zero level at the bit centres
   (``meas/testpin.py``), not peak to peak.
