======================================
MoorStack design review table
======================================

1. Scope
========

The plan was reviewed before any circuit existed (findings R1 to R9), the revised plan again (the
second review, cases 1 to 4), the first cut after its first whole sign-off run (R10 to R19), and the
drawn driver with the plan that closes the gain row (R21 to R25), and the plan of the swing control,
the offset trim and the blocks drawn next (R26 to R30); R26, R28 and R30 are closed with the swing
control, R27 and R29 with the trim DAC.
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
     - testpin_error 4.33% at worst (slow), 1.21 to 3.27% at the other corners, over 0.37 to 1.74 Vpp true swing (signoff run, CI clone, 2026-12-20, gain cells extracted). ``make testpin-1010``: the 1010 pattern within 0.6% of PRBS7 at tt. ``make testpin-mismatch``: sigma 2.67%, worst sample 6.0% at 0.4 Vpp (block bench, tt); both recorded on the detector's branch before the gain cells were resized. Met.
   * - R2
     - R_i of 50 kohm gives 5 to 14 ns against a 64-bit run: M3 at 1.33 to 1.45 V (fast, 3.465 V).
     - high
     - R_i about 0.25 Mohm on G2 and 0.5 Mohm on G3 (now 0.2 Mohm Thevenin from Ra3 and Rb3, with
       Cf3 and C_i3 about 0.3 pF: 60 ns); the corner fast_hot added.
     - Row stress_64_ones; recorded run ``benches/review.sh r2`` (R_i 50 kohm in a copy).
     - stress_64_ones 1.265 V at worst (fast, output mux), gain cells 1.19 V (signoff run, CI clone, 2026-12-20, gain cells extracted). ``benches/review.sh r2`` (tt, schematic): gain cells 1.169 V as drawn, 1.334 V with 50 kohm. Met.
   * - R3
     - The switched-off stack loses its division: M1's Vds about 1.44 V at tt, 3.465 V.
     - high
     - Keep-alive bleed (10 um, about 0.3 mA a side); shares set for the switched state; G3
       referenced to its own drain (R14, R18).
     - Rows stress_64_ones and static_edge.
     - stress_64_ones met (above); static_edge 1.285 V at slow_cold, 1.223 to 1.276 V elsewhere (signoff run, CI clone, 2026-12-20, gain cells extracted): met (R25).
   * - R4
     - Gain misses 10 dB at slow (8.5 to 9.8 dB by hand).
     - high
     - M1 sized for gm/Id at slow (180 um, gm/Id 8.0 at slow); bench ac prints M1's gm, gm/Id and the
       tail current beside the gain.
     - Row gain_1g at every corner; row model_gain (bench model, the model fitted to the
       transistors at each corner) and its fault tail_halved.
     - gain_1g 10.69 dB at fast_hot and 10.79 dB at slow, 11.53 to 11.97 dB elsewhere (signoff run, CI clone, 2026-12-20, gain cells extracted): met after the mux and cell changes of R21 and R25. model_gain 10.71 dB at worst, model_agreement 0.021 dB at worst (same run, model fitted to the extracted gain cells): met. Fault tail_halved caught by model_gain at every corner (6.59 to 8.31 dB).
   * - R5
     - The input mux cannot pass vg1 from a 1.2 V rail.
     - high
     - Gate levels are ratios of vdd around vg1 (on: 0.76 and 0.20 vdd, off: 0.62 and 0.34 vdd);
       pMOS wells on vg1; no lv device or well on vdd12.
     - Rows testmode_corners, testmode_line_mean, testmode_swing; recorded run ``benches/review.sh
       r5`` (mux shorted, tt and slow_cold).
     - testmode_corners 0 errors, testmode_line_mean -2.2 to +3.9 mV, testmode_swing 1.33 Vpp at worst (signoff run, CI clone, 2026-12-20, gain cells extracted). ``benches/review.sh r5``: at tt 10.68 dB and 9.56 GHz with the mux, 11.43 dB and 11.18 GHz shorted; at slow_cold 11.05 dB against 12.13 dB (extracted). Met.
   * - R6
     - The PRBS7 register never loads its seed.
     - high
     - te = 0 presets 7'h7F asynchronously, release through two flops, all-zero escape.
     - Row testmode_corners (Verilator model from a random start, seed 7). Rows logic_bench and
       logic_reset (bench logic: the RTL in Verilator from a random start, seed 7, against its own
       PRBS7 model, and in Icarus from X), fault prbs7_wrong_tap.
     - testmode_corners 0 errors at every corner (signoff run, CI clone, 2026-12-20, gain cells extracted). logic_bench 0 failures (release on the third edge, sequence, all-zero escape, te toggled, te rising from 50 ps before to 50 ps after an edge) and logic_reset 0 unknown outputs; fault prbs7_wrong_tap caught (signoff run, CI clone, 2026-12-20). Met.
   * - R7
     - The offset bench cannot measure through DC blocks.
     - medium
     - DC-coupled sources at vg1 -/+ 1 mV; Gm from the choke currents over the gate voltages.
     - Row offset (30 samples at tt); recorded run ``benches/review.sh r7`` (5 mV planted on M1p of
       the first cell in a copy).
     - offset -3.13 to 3.10 mV (3 sigma, 30 samples, tt) (signoff run, CI clone, 2026-12-21, gain cells extracted, with the trim DAC and the bias detector, whose devices take their own mismatch draws). ``benches/review.sh r7`` (schematic): the planted 5 mV moves the 30-sample range from -1.25..1.54 mV to -2.51..0.27 mV, a shift of 1.27 mV (5/4 expected). Met.
   * - R8
     - vdd without vdd12 or ibias overstresses M1.
     - high
     - vg1, vg2 and vg3 come from one ladder off vdd; the mux's control runs from vdd alone, so
       vdd12 at 0 gives mission mode with the test path open.
     - Row sequencing (fast and slow, four orders, 3.465 V, the bench's 100 nF input blocks);
       ``make sequencing`` adds 1 nF blocks.
     - sequencing at most 1.26 V in every order at fast and slow with 100 nF blocks, gain cells 1.11 V (signoff run, CI clone, 2026-12-21, gain cells extracted), since the gate-line buffer of R22. Met. Power-down in every order at most 1.27 V, ibias first included (R22). Met.
   * - R9
     - No select for the test pin.
     - low
     - Pin tsel (1 peak, 0 baseline).
     - Benches testpin and testmode switch tsel within the run.
     - Both readings are printed by testmode and testpin at every corner. Met.
   * - Second review, case 1
     - The first edge after a static input overstresses the stacks (1.349 V at tt).
     - high
     - See R14 and R18.
     - Rows static_edge, testmode_entry.
     - static_edge met (R3); testmode_entry 1.270 V at worst (signoff run, CI clone, 2026-12-20, gain cells extracted).
   * - Second review, case 2
     - The input pins have no DC bias in test mode, so leaving test mode pulls the line down.
     - medium
     - Each pin is held at vg1 through 10 kohm in ms_imux.
     - Row testmode_exit (te falls after a long test, 100 nF blocks).
     - testmode_exit 1.278 V at worst, the line back within 0.03 mV (signoff run, CI clone, 2026-12-20, gain cells extracted). Met.
   * - Second review, case 3
     - The stability row cannot see a common-mode oscillation.
     - medium
     - A bench, no circuit change.
     - Rows cm_stability (decay of the common-mode ringing after kicks on the inputs, on G2 and on
       G3) and cm_stability_kick.
     - cm_stability decay 0.036 at worst (fast_hot), smallest kick 6.4 mV (signoff run, CI clone, 2026-12-20, gain cells extracted). Met.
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
     - ``benches/review.sh r10`` before the change: 7.32 GHz as built, 10.19 GHz lossless (design notes, item 11). bw_3db 8.91 GHz at slow (signoff run, CI clone, 2026-12-20, gain cells extracted): met; gain_1g met (R4).
   * - R11
     - The test divider drives the 1.2 V buffers above their rail (1.326 V, fast_hot).
     - high
     - See R15.
     - Row stress_64_ones (group logic).
     - The logic's inverters read at most 1.26 V in stress64 at the fast corners (signoff run, CI clone, 2026-12-20, gain cells extracted). Met.
   * - R12
     - At slow_cold the operating point fails and the driver is off (-74 dB).
     - high
     - The detector's weak-inversion bias elements (above 1e12 ohm cold) replaced by 5.4 Mohm of
       rhigh; every node has a DC path.
     - Every bench at every corner; signoff notes any transient fallback.
     - No bench noted a transient fallback at any corner (signoff run, CI clone, 2026-12-20, gain cells extracted); ac slow_cold 11.05 dB. Met.
   * - R13
     - The line inductor model has a Q of 1.25 at 1 GHz.
     - medium
     - A series R and two parallel RL sections fitted to Q = 10 over 1 to 10 GHz.
     - Rows line_q_min and line_q_max (bench lumped, Q at 1, 2, 4, 8 and 10 GHz).
     - line_q_min 9.90, line_q_max 10.09 (signoff run, CI clone, 2026-12-20). Met.
   * - R14
     - Three devices cannot share the first edge after a static input (1.324 to 1.360 V).
     - high
     - See R18. A 300 ns watch then showed that a ladder-referenced G3 relaxes in 80 ns while the
       drain stays up for 0.8 us (M3 at 1.43 V, fast): G3 is now referenced to its own drain, 0.6
       in dc (Ra3, Rb3) and about 0.7 in ac (Cf3, C_i3).
     - Row static_edge (300 ns after the edge, phases static, edge and relax).
     - static_edge 1.285 V at slow_cold (signoff run, CI clone, 2026-12-20, gain cells extracted): met.
   * - R15
     - Any divider driven from 1.2 V CMOS pushes vdd into the vdd12 domain.
     - high
     - The logic's inverters drive only the gates of one open-drain hv nMOS a side; the levels come
       from rppd to vdd and vss; the vdd path (hv pMOS) opens when te = 0.
     - Rows vdd12_draw_test, vdd12_draw_test_low, vdd12_draw_mission; stress_64_ones.
     - vdd12 is a net draw in both modes: 0.91 to 1.35 mA in test mode, 0.66 mA in mission mode at 3.465 V with vdd12 at 1.14 V (signoff run, CI clone, 2026-12-20, gain cells extracted). Met.
   * - R16
     - A 4 ohm mux does not fit in a half section.
     - medium
     - The mux is a tap of its own between two half sections; 150 um nMOS and 20 um pMOS (a 220 um
       gate cost 0.7 GHz at slow for 0.2 dB).
     - Bench testmode prints the mux's Ron and its capacitance on each side; recorded run
       ``benches/review.sh r5``.
     - The mux reads 10.4 ohm at tt, 210 fF on the line side and 193 fF on the pin side (testmode, schematic). r5 (above): the mux costs 0.75 dB and 1.6 GHz at tt. Met as a tap; its bandwidth cost is part of R4.
   * - R17
     - The test-pin budget leaves out the driver against the block, and the driver's run reads an
       unsettled detector.
     - medium
     - Each swing is run from a settled detector: a first pass, then initial conditions taken from
       it in the same deck, then the read pass.
     - Row testpin_error; bench testpin_block at every corner; a copy at tt with the settling
       removed.
     - A copy at tt with the settling removed read 1.081 where the settled run read 1.007 and the block 1.000 at 0.8 Vpp; driver against block within 1.6% at every corner (recorded on the detector's branch). Met.
   * - R18
     - The static edge needs a higher tail node, not a clamp.
     - high
     - vg1 0.48 vdd (tail node about 0.9 V), vg2 0.785 vdd, the G3 reference at 0.8925 vdd; the mux
       rails and the test divider's mean follow vg1; the tails at 1:91 to keep the excursion down.
       The ladder now stands at vg1 0.51, vg2 0.822 and vg3 0.968 vdd (design notes, items 75 and 78).
     - Row static_edge; recorded run ``benches/review.sh r18`` (the first cut's ladder in a copy).
     - ``benches/review.sh r18`` (tt, 3.465 V): gain cells 1.256 V with the raised ladder, 1.687 V with the first cut's ladder in the same cells (the mux, whose rails follow the raised vg1, reads 1.740 V there). static_edge: see R3.
   * - R19
     - A lone cell into its 25 ohm share swings a quarter of the driver's drain.
     - high
     - Bench cellstress: each drain on its choke and AC-coupled into 100 ohm; bench cellstatic: the
       same cell and load with a static input and its first edge (design notes, items 47 and 54).
     - Rows cell_stress_64_ones and cell_static_edge (signoff/gaincell.toml, extracted) and their
       faults.
     - cell_stress_64_ones 1.136 to 1.156 V and cell_static_edge 1.213 to 1.275 V at every corner,
       DRC 0 errors, LVS match; fault ri_taps_exchanged caught by cell_stress_64_ones (1.50 to
       1.55 V), fault ri_bars_short by cell_static_edge (1.43 to 1.54 V; LVS also reports the bar
       length) at every corner (signoff run signoff/gaincell.toml, CI clone, 2026-12-21). No layout
       slip that LVS cannot see and a row catches was found in three drawn attempts (design notes,
       item 48): open, on the pending list.
   * - R20 (corners and drawn cell)
     - The multi-finger schematic under-reads the capacitance that the extraction simulates: the
       first extraction read 5.82 GHz at tt against 8.74 GHz on the schematic.
     - high
     - Every transistor of the gain cell and the mux written per finger (w = 5 um, m = fingers),
       cells resized to 100 um (design notes, items 15 and 16).
     - Row bw_3db on the extracted cells; ac at slow, fast_hot and tt schematic against extracted.
     - Extracted within 0.2 GHz and 0.06 dB of the per-finger schematic at slow, fast_hot and tt;
       bw_3db met; gain_1g met since R21 and R25 (R4).
   * - R21 (drawn driver)
     - The gain row is lost in the input mux: fast_hot 9.43 dB, slow 9.72 dB extracted, against
       10.01 dB and 10.75 dB with the mux replaced by a wire. The rail-driven mission nMOS had
       about 0.3 V of overdrive over a threshold raised by body effect, and its gate on a stiff
       rail loaded the line with its whole capacitance.
     - high
     - Each mission gate held through its own 20 kohm at a fixed offset above (nMOS) or below
       (pMOS) its own channel's DC, set by 20 uA of the bias current in 52.5 kohm rppd taken from
       the pin; mission nMOS 300 um, pMOS 10 um; hv switches to the off levels in test mode
       (design notes, item 41).
     - Recorded run ``benches/review.sh r21`` (rail mux, wire, follower mux; ac at slow and
       fast_hot, extracted cells); rows gain_1g and bw_3db at every corner.
     - ``benches/review.sh r21`` (2026-12-20): against the wire the follower mux costs 0.31 dB and
       0.02 GHz at slow, 0.25 dB and no bandwidth at fast_hot (the rail mux 1.04 dB and 1.04 GHz,
       0.59 dB and 1.28 GHz). gain_1g and bw_3db: see section 4 of the datasheet.
   * - R22
     - A strong vg1 source behind the termination's Rc still leaves the line about 1 V low at the
       end of the supply ramp with 100 nF blocks, so M1 and the mux's gates are overstressed.
     - high
     - Rc removed: ms_gbuf, an hv OTA with a class-AB follower pair on its own rppd reference (no
       ibias), drives the termination centre, sources the blocks' charge on the ramp and sinks it at
       power-down; the pins' bias resistors on the buffered centre, so vg1 drives gates only; the
       mux gates follow their own channels (design notes, items 49 to 52). A bias detector in
       ms_bias (a sixth of the reference diode against 0.3 Mohm of rhigh) switches a 36 kohm
       keep-alive onto the mux's offset diode while ibias is absent, so the mux stays on and the
       buffer discharges the blocks as vdd falls (items 72 and 73).
     - Rows sequencing and powerdown (fast and slow, every order, 100 nF blocks); rows
       gbuf_phase_margin (100 nF and 10 pF blocks), gbuf_gain_margin and gbuf_load_step at every
       corner; recorded runs ``benches/review.sh r22`` (centre on the ladder, gates following the
       line, buffer) and ``make sequencing`` (1 nF blocks, 40 us ramps).
     - sequencing met: at most 1.26 V (the logic's inverters at vdd12), gain cells 1.11 V, mux
       1.17 V, every order at fast and slow. powerdown met after the fourth attempt, a keep-alive
       for the mux's offset current that a bias detector in ms_bias switches in only while ibias
       is absent: 1.27 V at fast (the logic at vdd12, every order) and 1.21 V at slow (M1, ibias
       removed first), where it read 1.45 V (design notes, items 58, 72 and 73). gbuf rows met: phase margin 65.3 to 90.4
       degrees, gain margin at least 43.2 dB, centre move at most 0.53 mV for 0.3 mA (signoff run,
       CI clone, 2026-12-21). ``benches/review.sh r22`` (2026-12-21, before Rs1, whose sequencing
       figures agree within 1 mV): centre on the ladder 1.58 to 1.62 V, gates following the line
       1.27 to 1.28 V up and 1.58 V down, buffer 1.20 to 1.27 V (design notes, item 50).
   * - R23
     - A gate floated at vg1 + 1.1 V meets a static line 0.15 V away: 1.247 V, and 1.302 V with the
       offset a fraction of vdd.
     - high
     - Each gate's DC is its own channel's DC plus an offset of bias current in rppd, with no vdd
       in it: 0.99 to 1.12 V over the corners (ac operating points). The keep-alive share from vdd
       that holds the mux at power-down acts only while ibias is absent (R22; design notes, item 72).
     - Rows static_edge (imux group), stress_64_ones, testmode_entry, testmode_exit at every
       corner; project row imux_idle (the mux with its neighbours, the input idle for 10 us at one
       level and then toggled at 16 Gb/s).
     - Mux group at most 1.205 V in stress64, 1.215 V in static and 1.173 V in test-mode entry and
       exit; imux_idle 1.094 to 1.187 V (signoff run, CI clone, 2026-12-21, every corner; design
       notes, items 46 and 73).
   * - R24
     - With ibias after vdd the tails are off and M1 reads 1.40 V even with 1 nF blocks.
     - high
     - Rk, 20 uA from vdd through rhigh into the mirror diode (2.2 mA a tail without ibias), with
       the diode widened so that the nominal tail is unchanged.
     - Row sequencing; ``make sequencing`` (1 nF and 100 nF blocks).
     - With ibias after vdd (orders 2 and 3) the tails run on Rk: sequencing at most 1.20 V with
       100 nF blocks (signoff run, CI clone, 2026-12-21) and 1.08 V on the gain cells with 1 nF
       blocks (``make sequencing`` runs, 2026-12-21, before Rs1). Met.
   * - R25
     - The plan's numbers did not close: fast_hot reached 10.37 dB against a 10.4 dB target, and
       the mux width is the expensive lever.
     - high
     - Mux 300 um (0.31 dB at slow against the wire); M1 110 um; tail 42 fingers; Rk, whose
       -2300 ppm/K sets the tails at 14.6 mA at fast_hot and 11.9 mA at slow_cold (12.9 mA at tt); vg3 at
       0.92 vdd; C_i3 47 fF against the drawn G3 wiring (design notes, items 42 and 43).
     - Recorded run ``benches/review.sh r25`` (M1, tail and Rk priced on the redrawn cell: ac at
       slow and fast_hot, static at slow_cold, ac at ss, 3.135 V, 100 C, bcs); rows gain_1g,
       bw_3db, static_edge, eye_slow at every corner.
     - See design notes, item 42, for the table. gain_1g 10.69 dB at fast_hot and 10.79 dB at
       slow, bw_3db 8.91 GHz at slow, eye_slow 1.66 V, static_edge 1.285 V at slow_cold (signoff
       run, CI clone, 2026-12-20, extracted). The crossed corner ss, 3.135 V, 100 C, bcs reads
       9.61 dB (make crossed, 2026-12-22) and stays a listed miss (design notes, item 44).
   * - R26
     - A swing-code change drives the chokes' held current into the load: both drains lift 0.66 V
       at fast_hot for code 3 to 0, and the first edge after a static input reaches about 4.8 V.
     - high
     - The switched share of the tail reference reaches the tail diode through its own pMOS copy,
       whose gate has an RC of 10 us, so a code change moves the tails
       as an exponential of 10 us (Rs 0.5 Mohm and Cs 20 pF since a clean build lost an operating
       point with 2 Mohm, design notes item 64); the fixed share and the 30 MHz filter stay fast
       for power-up.
       An RC on the switches' gates was tried first and turned each share within about 3 us
       (design notes, item 63).
     - Row code_change (cfrom 3 and 0, slow_cold and fast, 3.465 V): the code changes after a
       settled static input and the first opposite edge comes where the drains' common mode has
       moved furthest (1.1 us after 3 to 0, 5.8 us after 0 to 3, ``make code-change-scan``).
       Recorded run ``benches/review.sh r26``: the drains' common mode over 30 us at fast_hot
       with the RC and with Rs at its least length.
     - r26 (2026-12-21, extracted cells): lift +62 mV (3 to 0) and dip -26 mV (0 to 3) with the
       RC, against +408 and -438 mV with Rs at its least length (an RC of about 30 ns). code_change at most 1.274 V (fast, 3 to 0);
       static_edge_code0 1.269 V and stress_64_ones_code0 1.263 V (fast) (signoff run,
       2026-12-21, extracted). Met.
   * - R27
     - The offset row's method extrapolates to zero differential at the first cell's gates, which
       is what the trim DAC moves, so it cannot see the trim or an exchanged sign bit.
     - high
     - benches/trim.sp: the output current imbalance with the input at rest and AC-coupled, Gm and
       the step's size from codes +1 and -1, the code nearest to cancelling the offset with its
       sign from the datasheet, then the imbalance again over Gm. A search that took the sign from
       the measured step would cancel an exchanged sign too (design notes, item 68). The locked
       offset row keeps its method.
     - Row trim_residual (30 samples at tt, every sample within 0.5 mV); fault
       trim_sign_exchanged (the DAC's two outputs exchanged, tests/faults/), which the row must
       fail.
     - Residual -0.14 to 0.12 mV over the 30 samples (offset at rest before trim -1.90 to
       1.82 mV, codes -8 to 7); with the sign slip 24 of the 30 samples miss, worst -3.92 mV
       (signoff run, CI clone, 2026-12-21, extracted cells). Met.
   * - R28
     - The new benches did not fit the time given to them: the clean-clone run's simulations added
       up to about 4.6 hours of one core (43.7 minutes on 8 cores), about 2.4 hours on a 2-core
       machine against CI's 120 minutes.
     - high
     - KLU and ngspice's default trtol in the driver's transient decks, step caps that fit each
       bench's edges, the drawn cell's two rows on benches of their own so that each fault reruns
       one; the mux's pMOS gate resistors keep rhigh, because rppd lifted the mux by 62 to 119 mV
       (design notes, items 54 and 55). Each new bench priced from its run folders.
     - ``make test`` prints the simulation time that the run folders record (meas/simtime.py);
       the figures before and after, bench by bench, in design notes item 54; each swing-control
       bench priced from its run folders in the clean-clone run (the result column).
     - Clean-clone run (2026-12-21, before the swing control): 131 runs, 6,498 s of simulation (1.81
       hours of one core), CI 17.0 minutes on 8 cores. With the swing control's benches (clean-clone
       run, 2026-12-21): 144 runs, 4,354 s (1.21 hours of one core), CI 11.3 minutes on 8 cores; the
       new benches take 517 s (swing_steps 223 s for five corners, code_change 101 s for four runs,
       static at code 0 33 s and stress64 at code 0 160 s for two corners each), and rshunt
       (design notes, item 65) shortened the rest. make swing-testpin, swing-eye and
       code-change-scan are recorded runs outside CI. With the trim DAC's benches (clean-clone
       run, 2026-12-21): 209 runs, 4,617 s (1.28 hours of one core), CI 11 minutes on 8 cores;
       trim 69 s, its sign-slip fault 64 s, trim_sweep 27 s for five corners. With charged_return
       at code 0 and its pattern lengthened to 287 bits (clean-clone run, 2026-12-22): 229 runs,
       4,253 s (1.18 hours of one core), CI 10.4 minutes on 8 cores; charged_return 417 s for its ten
       runs. Met.
   * - R29
     - A 0.5 mV trim step leaves no room under a 0.5 mV residual row.
     - medium
     - A 5 uA step (0.25 mV) with a sixth pin, trim[5:0]: two binary arrays of hv copies, one for
       each end of the termination, each copy switched under its source, where pMOS pull-ups hold
       an off copy's source at vdd12 (cells/ms_trim.sch; design notes, items 66 and 71).
     - Rows trim_residual (above), trim_range (at least 7 mV each way) and trim_dnl (at most 0.5
       step) at every corner, from benches/trim_sweep.sp (every code on the nominal sample).
     - Step 0.248 to 0.254 mV AC-coupled (0.125 to 0.134 mV with a DC-coupled 50 ohm source),
       range at least 7.67 mV (fast), nonlinearity at most 0.026 step (slow_cold) (signoff run,
       CI clone, 2026-12-21, extracted cells). Met.
   * - R30
     - Swing ratios of 0.85, 0.70 and 0.55 step by 1.41, 1.69 and 2.09 dB, not equal steps.
     - medium
     - Ratios 0.85, 0.72 and 0.61 of the swing at tt. Because the pairs switch only partly at code 3
       and fully at low current, the tail reference takes 0.743, 0.583 and 0.447 (no current step
       above 2.3 dB), so that every swing step stays between 1 and 2 dB where the pairs switch
       fully (design notes, item 60).
     - Rows swing_step_min (>= 1 dB) and swing_step_max (<= 2 dB) at every corner, from
       benches/swing_steps.sp (a 2 GHz square at each code, alterparam).
     - tt: 0.848, 0.722 and 0.613, steps 1.40 to 1.43 dB; every corner 1.29 dB (fast_hot) to
       1.50 dB (slow_cold) (signoff run, CI clone, 2026-12-22, extracted cells). Met.
   * - Return after a static input
     - M1 turns on under a lifted drain: 1.336 V, slow_cold.
     - high
     - Ladder 0.51, 0.822, 0.968 vdd; Tt 80 um (design notes, items 75, 76 and 78).
     - Row static_return, 7 and 64 bits.
     - 1.278 V, slow_cold. Met.
   * - Data after a charged input block
     - M1's Vds 1.326 V at fast_hot.
     - medium
     - Ccm on the tail node; vg1 0.51 vdd (design notes, item 78).
     - Row charged_return.
     - 1.285 V, fast_hot. Met.
   * - Data after charged input blocks at swing code 0
     - Tail device Mt's Vds 1.332 V at fast_hot.
     - low
     - Rt, 6 ohm of rsil from Mt's drain to the tail node (design notes, item 79).
     - Row charged_return_code0.
     - 1.277 V, fast_hot. Met.

3. Crossed corners
==================

Each block's shortest bench was run once at the crossings that the specification's ranges allow
(``make crossed``, gain cells extracted, 2026-12-22). The static edge holds everywhere, with 57 mV
to spare at tt, wcs; the gain misses 10 dB only at ss with the low supply, 100 C and bcs passives
(design notes, item 44).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 1 GHz
     - Bandwidth
     - Static edge
   * - ff, 3.135 V, 100 C, bcs
     - 10.40 dB
     - 10.88 GHz
     - 1.241 V
   * - tt, bcs
     - 11.00 dB
     - 11.11 GHz
     - 1.239 V
   * - tt, wcs
     - 11.95 dB
     - 9.44 GHz
     - 1.243 V
   * - ss, 3.135 V, 100 C, bcs
     - 9.61 dB
     - 10.43 GHz
     - 1.229 V
   * - ss, 3.135 V, 0 C, bcs
     - 10.66 dB
     - 10.86 GHz
     - 1.236 V
