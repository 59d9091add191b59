======================================
MoorStack design review table
======================================

1. Scope
========

The plan was reviewed before any circuit existed (findings R1 to R9), the revised plan again (the
second review, cases 1 to 4), and the first cut after its first whole sign-off run (R10 to R19).
Each finding is listed once below with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it. A *row* is a row of ``signoff run
signoff/moorstack.toml`` (or ``signoff/gaincell.toml``), run by CI at every corner that it names. A
*recorded run* is a make target or ``benches/review.sh``, which changes a copy of the project and
runs ``signoff sim`` there. Severity is high where a binding row or the stress invariant fails,
medium where a figure loses its margin or a mode misbehaves, and low where only a reported figure
moves. Figures are schematic unless marked extracted; the dates are those of the runs.

2. Findings
===========

The table holds every finding in the order of the reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Replica in another state than the detector: at 0.4 Vpp reading/true 0.5 against 0.85 at
       1.6 Vpp, so no single K holds 10%.
     - high
     - Replica follower alone on its bleed (the signal state); pMOS followers with wells on their
       sources; cmim divider k = 0.76; sense nodes biased through 5.4 Mohm of rhigh; one K = -5.60
       derived in ms_pdet, never fitted per corner.
     - Row testpin_error (four swings, every corner); ``make testpin-1010``; ``make
       testpin-mismatch`` (30 samples at 0.4 Vpp).
     - RESULT_R1
   * - R2
     - R_i of 50 kohm gives 5 to 14 ns against a 64-bit run: M3 at 1.33 to 1.45 V (fast, 3.465 V).
     - high
     - R_i about 0.25 Mohm on G2 and 0.5 Mohm on G3 (now 0.2 Mohm Thevenin from Ra3 and Rb3, with
       Cf3 and C_i3 about 0.3 pF: 60 ns); the corner fast_hot added.
     - Row stress_64_ones; recorded run ``benches/review.sh r2`` (R_i 50 kohm in a copy).
     - RESULT_R2
   * - R3
     - The switched-off stack loses its division: M1's Vds about 1.44 V at tt, 3.465 V.
     - high
     - Keep-alive bleed (10 um, about 0.3 mA a side); shares set for the switched state; G3
       referenced to its own drain (R14, R18).
     - Rows stress_64_ones and static_edge.
     - RESULT_R3
   * - R4
     - Gain misses 10 dB at slow (8.5 to 9.8 dB by hand).
     - high
     - M1 sized for gm/Id at slow (180 um, gm/Id 8.0 at slow); bench ac prints M1's gm, gm/Id and the
       tail current beside the gain.
     - Row gain_1g at every corner.
     - RESULT_R4
   * - R5
     - The input mux cannot pass vg1 from a 1.2 V rail.
     - high
     - Gate levels are ratios of vdd around vg1 (on: 0.76 and 0.20 vdd, off: 0.62 and 0.34 vdd);
       pMOS wells on vg1; no lv device or well on vdd12.
     - Rows testmode_corners, testmode_line_mean, testmode_swing; recorded run ``benches/review.sh
       r5`` (mux shorted, tt and slow_cold).
     - RESULT_R5
   * - R6
     - The PRBS7 register never loads its seed.
     - high
     - te = 0 presets 7'h7F asynchronously, release through two flops, all-zero escape.
     - Row testmode_corners (Verilator model from a random start, seed 7). The logic's own bench
       and Icarus reset test are not built yet (pending: logic_bench).
     - RESULT_R6
   * - R7
     - The offset bench cannot measure through DC blocks.
     - medium
     - DC-coupled sources at vg1 -/+ 1 mV; Gm from the choke currents over the gate voltages.
     - Row offset (30 samples at tt); recorded run ``benches/review.sh r7`` (5 mV planted on M1p of
       the first cell in a copy).
     - RESULT_R7
   * - R8
     - vdd without vdd12 or ibias overstresses M1.
     - high
     - vg1, vg2 and vg3 come from one ladder off vdd; the mux's control runs from vdd alone, so
       vdd12 at 0 gives mission mode with the test path open.
     - Row sequencing (fast and slow, four orders, 3.465 V, the bench's 100 nF input blocks);
       ``make sequencing`` adds 1 nF blocks.
     - RESULT_R8
   * - R9
     - No select for the test pin.
     - low
     - Pin tsel (1 peak, 0 baseline).
     - Benches testpin and testmode switch tsel within the run.
     - RESULT_R9
   * - Second review, case 1
     - The first edge after a static input overstresses the stacks (1.349 V at tt).
     - high
     - See R14 and R18.
     - Rows static_edge, testmode_entry.
     - RESULT_S1
   * - Second review, case 2
     - The input pins have no DC bias in test mode, so leaving test mode pulls the line down.
     - medium
     - Each pin is held at vg1 through 10 kohm in ms_imux.
     - Row testmode_exit (te falls after a long test, 100 nF blocks).
     - RESULT_S2
   * - Second review, case 3
     - The stability row cannot see a common-mode oscillation.
     - medium
     - A bench, no circuit change.
     - Rows cm_stability (decay of the common-mode ringing after kicks on the inputs, on G2 and on
       G3) and cm_stability_kick.
     - RESULT_S3
   * - Second review, case 4
     - A 1 uH choke droops a 500 Mb/s run by 30%.
     - medium
     - 20 uH choke (0.8 us); true swing taken as mean one level minus mean zero level.
     - Row testpin_error.
     - See R1.
   * - R10
     - The input mux and the tap loads leave no bandwidth: 7.18 GHz at slow, 9.86 dB at fast_hot.
     - high
     - Lighter taps (M1 180 um, M2 and M3 150 um, C_i2 0.77 pF against M1's Miller charge); the mux
       a line tap of its own at 170 um; no drain padding; Lg 1.3 nH, Ld 1.5 nH.
     - Recorded run ``benches/review.sh r10`` (where the bandwidth goes, at slow); rows gain_1g and
       bw_3db at every corner.
     - RESULT_R10
   * - R11
     - The test divider drives the 1.2 V buffers above their rail (1.326 V, fast_hot).
     - high
     - See R15.
     - Row stress_64_ones (group logic).
     - RESULT_R11
   * - R12
     - At slow_cold the operating point fails and the driver is off (-74 dB).
     - high
     - The detector's weak-inversion bias elements (above 1e12 ohm cold) replaced by 5.4 Mohm of
       rhigh; every node has a DC path.
     - Every bench at every corner; signoff notes any transient fallback.
     - RESULT_R12
   * - R13
     - The line inductor model has a Q of 1.25 at 1 GHz.
     - medium
     - A series R and two parallel RL sections fitted to Q = 10 over 1 to 10 GHz.
     - Rows line_q_min and line_q_max (bench lumped, Q at 1, 2, 4, 8 and 10 GHz).
     - RESULT_R13
   * - R14
     - Three devices cannot share the first edge after a static input (1.324 to 1.360 V).
     - high
     - See R18. A 300 ns watch then showed that a ladder-referenced G3 relaxes in 80 ns while the
       drain stays up for 0.8 us (M3 at 1.43 V, fast): G3 is now referenced to its own drain, 0.6
       in dc (Ra3, Rb3) and about 0.7 in ac (Cf3, C_i3).
     - Row static_edge (300 ns after the edge, phases static, edge and relax).
     - RESULT_R14
   * - R15
     - Any divider driven from 1.2 V CMOS pushes vdd into the vdd12 domain.
     - high
     - The logic's inverters drive only the gates of one open-drain hv nMOS a side; the levels come
       from rppd to vdd and vss; the vdd path (hv pMOS) opens when te = 0.
     - Rows vdd12_draw_test, vdd12_draw_test_low, vdd12_draw_mission; stress_64_ones.
     - RESULT_R15
   * - R16
     - A 4 ohm mux does not fit in a half section.
     - medium
     - The mux is a tap of its own between two half sections; 150 um nMOS and 20 um pMOS (a 220 um
       gate cost 0.7 GHz at slow for 0.2 dB).
     - Bench testmode prints the mux's Ron and its capacitance on each side; recorded run
       ``benches/review.sh r5``.
     - RESULT_R16
   * - R17
     - The test-pin budget leaves out the driver against the block, and the driver's run reads an
       unsettled detector.
     - medium
     - Each swing is run from a settled detector: a first pass, then initial conditions taken from
       it in the same deck, then the read pass.
     - Row testpin_error; bench testpin_block at every corner; a copy at tt with the settling
       removed.
     - RESULT_R17
   * - R18
     - The static edge needs a higher tail node, not a clamp.
     - high
     - vg1 0.48 vdd (tail node about 0.9 V), vg2 0.785 vdd, the G3 reference at 0.8925 vdd; the mux
       rails and the test divider's mean follow vg1; the tails at 1:91 to keep the excursion down.
     - Row static_edge; recorded run ``benches/review.sh r18`` (the first cut's ladder in a copy).
     - RESULT_R18
   * - R19
     - A lone cell into its 25 ohm share swings a quarter of the driver's drain.
     - high
     - Bench cellstress: each drain on its choke and AC-coupled into 100 ohm, plus a static phase
       and an edge.
     - Row cell_stress_64_ones (signoff/gaincell.toml, extracted) and its two faults.
     - RESULT_R19
