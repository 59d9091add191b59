# MoorStack design notes

Each design failure met while building the driver, with its cause and its fix. Figures name the run
that gave them and say whether they are schematic or extracted.

## First cut

1. **The gain cell was inverting.** First transient of four cells on the lines (scratch deck, tt):
   a positive input step drove the output negative. Cause: a common-source stack inverts, and the
   cell took dp from the stack driven by gp. Fix: each cell's dp is the drain of the stack driven by
   gn (and dn of gp), so the driver is non-inverting, as the eye script and the test pin assume.
2. **The whole driver's transient stalled at 20 fs ('timestep too small').** Same deck with the
   input mux and the bench's 100 nF DC blocks. Cause: with ngspice's default abstol (1 pA) the
   100 nF blocks' branch currents could not converge in the first femtoseconds once the mux's
   transmission gates joined them to the gate line; with 1 nF blocks it ran. Fix: abstol = 1e-10
   (0.1 nA, far below any current that matters here) beside gear and reltol = 1e-4, in every deck
   and in signoff's [spice] options; the 100 nF blocks of the plan stay.
3. **Bandwidth 5.2 GHz with the planned line sections.** First ac run at tt (Lg = Ld = 0.75 nH,
   0.18 pF drain padding): gain 11.1 dB, bw 5.2 GHz. Cause: the gate taps carry more than the
   0.3 pF of the plan (M1's Cgg with its Miller part, the bleed device, the common-mode network),
   so a 0.75 nH section gave a line well below 50 ohm; the drain taps carry more than M3's off-state
   0.1 pF. Fix (ac sweeps at tt over Lg, Ld and the padding): Lg = 1.2 nH, Ld = 1.4 nH, padding
   0.054 pF: 7.9 GHz. The Q of 10 at 8 GHz costs the rest: the same sections with Q 100 gave 9.3 GHz.
   Still short of 8 GHz over corners (see items 11 and 12).
4. **The mission mux's lv gates reached 1.300 V.** First stress64 run at tt, meant for 3.465 V but run
   at 3.3 V (the bench's default .param came after the one that set 3.465 V in the hand-run script of
   the time, since replaced by signoff sim): worst device the mission pMOS, gate-drain. Cause: its gate sat at vss while the line rang up to
   vg1 + 0.2 V; the nMOS gate at 0.64 vdd was as close on the other side. Fix: the gate drive's
   rails moved to vlo = 0.045 vdd and vhi = 0.60 vdd (about vg1 -/+ 0.92 V); the path's loss grew
   by 0.2 dB (ac at tt: 11.19 dB against 11.40 dB).
5. **The eye script read a power figure as failed.** The prbs16g deck computed power with a .meas
   param line, which ngspice evaluated again after the run and printed as failed. Fix: power from a
   vector in the control section (mean of v(vdd) i(vvdd) + v(vdd12) i(vvdd12)).
6. **The plan's 1 uH choke droops the 500 Mb/s output by 30%** (second review of the plan, case 4;
   by calculation: 1 - exp(-14 ns / 40 ns)). Fix: a 20 uH choke (L/R = 0.8 us), so a 14 ns run
   droops 1.7%; the test pin's true swing is the mean one level minus the mean zero level at the bit
   centres, not peak to peak.
7. **The whole driver's operating point failed once the detector joined, and the eye closed.**
   prbs16g at tt with ms_pdet in: gmin and source stepping failed, ngspice fell back to a transient
   operating point, and the eye read 219 of 223 bits wrong with 100 mW of power. Cause: the input
   mux's level shifters were cross-coupled latches, which the fallback left in the state that holds
   the mission gates off (tool notes: a failed operating point leaves latches metastable); the
   detector's high-impedance bias nodes had made the operating point hard. Fix: te is static, so the
   shifters became resistor-loaded (200 kohm rhigh) hv pull-downs with one operating point; the
   operating point then converged by dynamic gmin stepping, and the eye read 1.64 V, 1.74 Vpp,
   0 errors, 170 mW (tt).
8. **The detector's sense node sat 0.34 V off its bias** (first cut of ms_pdet, block bench at tt).
   Cause: the followers' gate leakage (2 to 20 pA in the kit's PSP model) through a plain
   pseudo-resistor of about 1e11 ohm. Fix: the sense bias element is a weak-inversion pMOS whose gate
   and well are bootstrapped to the midpoint of the sense node and the bias (I = 2 Ix sinh(v / 2 Ut),
   odd, so it cannot rectify), with its current set by a replica; a second follower stage drives the
   100 pF meter. Still weak at slow_cold: the output bleed has 34 mV of headroom (see signoff/pending).
9. **At slow_cold the driver is off in mission mode** (signoff run, 2026-12-20): gain -74 dB, the
   tails at 0.5 nA, 33 bits wrong at 16 Gb/s; test mode works at the same corner. Cause, as far as
   read: the DC operating point fails there (dynamic gmin, true gmin and source stepping all fail)
   and ngspice's transient fallback settles with the tails off; the detector's bias nodes, above
   1e12 ohm when cold, are the suspects. Not fixed yet: on the pending list.
10. **The logic's stdcell buffers see 1.32 V at the fast corners** (stress64, 3.465 V). Cause: the
   test divider pulls the buffer output above vdd12 through 750 ohm from vdd, about 3 mA back into
   a pMOS of 21 ohm. Not fixed yet: on the pending list (more buffer width, or a lower pull-up).

## Corners and the drawn cell

11. **Where the bandwidth went** (design review R10). Table made with `benches/review.sh r10` (ac at
    slow, schematic, 2026-12-20) before the cells were changed: first-cut cells with the raised ladder,
    the Q of 10 inductor ladder and the pad-to-mux half section. Each row changes one thing in a copy.

    | variant                                   | gain 1 GHz | bandwidth |
    |-------------------------------------------|-----------:|----------:|
    | as built                                  |   10.65 dB |  7.32 GHz |
    | line inductors lossless                   |   10.71 dB | 10.19 GHz |
    | input mux shorted                         |   12.46 dB |  7.32 GHz |
    | bleed devices removed                     |   11.22 dB |  7.23 GHz |
    | common-mode network removed               |   10.67 dB |  7.33 GHz |
    | estimated wire loads removed              |   10.65 dB |  7.47 GHz |
    | cells into ideal lines (lossless, no mux) |   12.55 dB |  9.55 GHz |

    The line loss is the whole story: lossless gate line alone 8.48 GHz, lossless drain line alone
    8.48 GHz (same run, by hand on copies). The mux costs gain, not bandwidth, and the tap extras cost
    little. Cause: with a constant Q the loss of a section is (f / fc) / Q nepers, so only a lighter
    tap (a higher fc at the same Z0) buys bandwidth. Trials on copies at slow: M1 150 um +1.5 GHz and
    -0.8 dB; M2 and M3 150 um +0.7 GHz; C_i2 doubled +0.44 GHz and +0.2 dB (less Miller charge on M1);
    no drain padding -0.2 GHz. Fix: M1 180 um, M2 and M3 150 um, C_i2 0.77 pF, Lg 1.3 nH, Ld 1.5 nH:
    8.81 GHz at slow with the first-cut mux (signoff sim ac, schematic).
12. **The line inductor's Q was 1.25 at 1 GHz** (design review R13). L with R = 2 pi 8 GHz L / 10 is a
    Q of 10 at 8 GHz only. Fix: a series R and two parallel RL sections fitted to Q = 10; bench
    lumped prints Q 9.90 to 10.09 from 1 to 10 GHz (rows line_q_min, line_q_max).
13. **After a static input the off stack relaxed into overstress.** With the input held and then
    flipped, the choke of the side that turns off drives its whole current into 25 ohm and lifts
    the drain by about 0.93 V (3.465 V), and that lift decays with L / 25 ohm = 0.8 us. The 5 ns
    window of bench static showed 1.47 V on M3 (fast, first cut sizes with the raised ladder), and a
    400 ns run on a copy showed M3 still at 1.43 V after 100 to 200 ns: G3's R_i C_i of 80 ns had
    pulled it back to the ladder while the drain stayed high. Cause: a ladder-referenced gate cannot
    hold a share of a drain that moves for longer than its own time constant. Fix: G3 is referenced to
    its own drain, 0.6 in dc (Ra3 0.33 Mohm from the drain, Rb3 0.5 Mohm from a vg3 reference) and
    0.6 in ac (Cf3 0.18 pF from the drain, C_i3 0.1 pF to ground), so the share holds at every
    frequency; vg2 was raised to 0.755 vdd so that M1 takes its share from the ladder. Bench static
    now runs 300 ns after the edge.
14. **Three devices could not share the excursion at slow_cold.** With the tail node at 0.81 V and
    11.3 mA tails the span after the edge was 3.57 V (1.19 V a device even with perfect shares), and
    the gain cells read 1.36 V (static, slow_cold, copies). Fix: vg1 0.48 vdd (tail node about
    0.9 V), vg2 0.785 vdd and C_i3 65 fF, so G3 follows the drain by about 0.7 in ac: 1.273 V at
    slow_cold with 10.5 mA tails.
15. **The drawn cell lost a third of the bandwidth.** First extraction of the drawn cell placed back
    four times, ac at tt: 5.82 GHz against 8.74 GHz on the schematic. Cause: the extraction writes
    each 5 um finger as a device of its own, and the kit's PSP card divides the outer fringe term by
    ng (cfrw = 2e-16 / ng), so a multi-finger device in the schematic carries one finger's fringe
    where the extraction carries every finger's. A lone device at tt read 224 fF of Cgg with ng = 36
    and 294 fF as 36 single fingers, and 107 fF against 168 fF at the drain (ac at 5 GHz). The whole
    driver's schematic written per finger read 6.08 GHz at tt and 5.53 GHz at slow, the same as the
    extraction. Fix: every transistor of the gain cell and the mux is written per finger (w = 5 um,
    m = fingers), so that the schematic predicts what the extraction simulates, and the cell was
    sized again (item 16).
16. **Gain and bandwidth cannot both be met at slow with per-finger capacitance.** ac at slow and
    fast_hot, prbs16g at tt and slow, static at slow_cold, schematic per finger, copies (2026-12-20):

    | M1 / M2, M3 (um), tail | gain, slow | bw, slow | gain, fast_hot | eye, slow | static edge |
    |------------------------|-----------:|---------:|---------------:|----------:|------------:|
    | 180 / 150, 10.5 mA     |   10.69 dB | 5.53 GHz |                |   1.02 V  |             |
    | 120 / 100, 10.5 mA     |    9.55 dB | 7.34 GHz |        9.09 dB |   1.24 V  |     1.269 V |
    | 120 / 100, 12 mA       |   10.30 dB | 7.45 GHz |        9.90 dB |   1.38 V  |     1.316 V |
    | 100 / 100, 12 mA       |    9.62 dB | 8.11 GHz |        9.31 dB |   1.36 V  |     1.295 V |
    | 140 / 110, 12 mA       |   10.84 dB | 6.77 GHz |       10.37 dB |   1.35 V  |     1.315 V |

    A line sweep (Lg 0.9 to 1.1 nH, Ld 1.1 to 1.3 nH) moved the 100 um point by 0.2 GHz and 0.1 dB.
    More tail current buys gain, but each mA adds about 0.1 V to the excursion after a static input,
    and static_edge is already at 1.30 V at slow_cold. Chosen: 100 um cells, 12 mA, Lg 1.1 nH,
    Ld 1.2 nH, which meets the bandwidth, eye and swing rows and misses gain_1g (pending).
17. **The offset bench pulled vg1 to 1.08 V.** Its DC-coupled sources sat at the first cut's 1.05 V
    and dragged the ladder's vg1 (1.58 V) through the termination, so the offset was read at a wrong
    operating point (signoff sim offset, tt: vg1_v 1.08 V). Fix: the sources start at 0.48 vdd;
    vg1_v now reads 1.584 V.
18. **The input mux pulled vg1 down on the raised ladder.** testmode at tt read vg1 1.19 V and the
    line at 1.147 V against 1.45 V, because the old divider's mean (about 1.10 V) drew current through
    the termination centre. Fix: a divider of rppd ratios about vg1 with an hv open-drain device a
    side, and after the ladder's last move Rup 360 ohm and Rsp 162 ohm (line mean -1.7 to +4.0 mV,
    testmode at tt and slow).
19. **The logic's buffers were kicked above vdd12.** testmode_entry at fast read 1.310 V on the first
    buffer's nMOS (buf_4 into two buf_16, 30 ps bridge edges): fast edges couple through Cgd into
    lightly loaded nodes. Fix: inv_1 into two inv_16, which load only the open-drain gates: 1.270 V.
20. **The mux was near the limit in test mode.** testmode_entry at fast read 1.269 V on the mission
    nMOS, whose off-state gate sat 0.97 V from vg1. Fix: off levels vml and vmh, 0.14 vdd from vg1:
    1.05 V.
21. **testmode_exit started from a wrong operating point.** With te high at time zero both
    open-drain devices were off (the logic's outputs are not complementary at DC), the divider lifted
    the line and the stress read 1.867 V (tt). Fix: the operating point is taken with te low, as the
    pins sit at vg1 through 10 kohm in either mode: 1.217 V.
22. **testmode_corners passed on a dead circuit.** At slow_cold (before item 25) it read 0 bit errors
    on a 37 mV swing. Fix: rows testmode_swing and testmode_line_mean. A 30 um test gate later left
    0.98 Vpp at slow (row testmode_swing), so the test gate is 60 um again.
23. **Power-up with the bench's 100 nF input blocks overstresses the mux. Not fixed.** sequencing at
    fast read 2.42 V on the mission nMOS (gate at its vdd-referred level, pins and line near 0 V for
    about 1.6 ms) and the gain cells 1.5 to 1.9 V. Pins on their own bias with the mux held off until
    they charge still read 1.94 V. A fix needs gate levels that follow the line's own DC, a low
    impedance vg1, or a power-up rule in the datasheet (pending).
24. **The common-mode kick on G2 no longer moved the drain line.** With C_i2 at 0.77 pF a 50 fF kick
    moved the drain common mode by 3.4 mV, under the 5 mV that the decay needs to be read (row
    cm_stability_kick, fast_hot). Fix in the bench: 0.15 pF into G2 (6.6 mV).
25. **The whole driver's operating point failed at slow_cold** (ac slow_cold -74.4 dB, tails at
    0.6 nA, transient fallback). Cause: the detector's weak-inversion pseudo-resistors, whose gate and
    well nodes sit above 1e12 ohm cold and are held by nothing at DC. Fix: 5.4 Mohm of plain rhigh from
    each sense node to vb: ac slow_cold now converges by dynamic gmin and reads 11.0 dB.
26. **The vbase bleed ran out of headroom at slow_cold** (block deck, ss 0 C: vbase 1.107 V on 1.14 V,
    the bleed in triode, K -8.5 at 0.3 Vpp). Cause: vb, a fixed 0.18 vdd12, under two Vsg that are
    both largest there. Fix: vb tracks the pMOS Vsg (0.11 V at slow_cold, 0.23 V at fast_hot), wider
    bleeds and followers: block error 2.0% at slow_cold.
27. **vbase rose 9 mV for 50 ns after the pattern started** (block, tt, 1.6 Vpp): vpk's step kicked
    the mirror gate through the bleed's Cgd. Fix: the mirror at 80 uA (4.3 mV, 13 ns), and the
    baseline read 50 ns after the pattern starts.
28. **The true swing included the overshoot at fast** (0.396 Vpp against 0.370 settled, error 9.0%).
    meas/testpin.py sampled the eye's widest opening; it now samples half a bit after the output's
    crossings (fast: 0.969 to 0.995).
29. **The first pass absorbed the line's common-mode dip** (tt, 1.8 Vpp: +5.7 mV left on the sense
    nodes, 1.9% low). Fix: k times the line's common-mode step is subtracted.
30. **Reading mismatch at 0.4 Vpp was sigma 3.1%** (30 samples, tt): the stage-1 bleeds were
    3.6 um2. At 28.8 um / 2 um it is sigma 2.67%; the rest is follower Vt.
31. **The first DRC run of the drawn cell failed** LU.b at 40 places (taps only under the tail row)
    and TM1.a (1.3 um TopMetal1 tabs). Fix: a tap strip in every row gap, tabs 1.8 um.
32. **The static edge rose with the first drawing** (1.329 V extracted against 1.264 V schematic, tt):
    12 fF between g3p and g3n and 14 fF to vss against C_i3, and Metal2 finger straps with 94 fF from
    drain to source. Fix: resistors above the rows, gate buses 2 um apart, finger straps in Metal1:
    g3p 46 to 30.5 fF, 1.291 V.
33. **Dummies tied to the tail node** put its whole diffusion on one dummy finger, a false junction.
    Fix: dummies at vss, strapped to the tap strip.
34. **The whole driver with four extracted cells did not finish stress64 in 15 minutes.** Fix:
    layout/merge_fingers.py writes m copies of one finger, as signoff's own extraction simulates them
    (ac at tt 5.8241 GHz both ways), and splits the capacitance of each rhigh body net between the
    ends of its bar.

## The logic's flow

35. **The stock power grid stopped on a small core.** First run of the kit's flow with the core sized
    from 30% utilisation (45 um wide): PDN-0185, because the kit's TopMetal1 straps (75.6 um pitch,
    13.6 um offset) need a core of about 55 um. Fix: a fixed 100 um die with a 65 um core.
36. **The final timing left out the clock tree's wires.** The clock tree names its buffers after the
    clock net with bare brackets (clkbuf_0_in[0]), the final SPEF escapes them, and reading it back
    did not find the three buffers (STA-1648). The flow's own final report gave 0.672 ns of setup
    slack against 0.632 ns with the wires. Fix: those names lose their brackets before the final
    extraction (flow/ms_prbs7/final_names.tcl), and flow/run.py fails if any driver that has a net
    is left without parasitics.
37. **te was an input without a clock.** With the 2 ns bound on te alone, check_setup reported an
    input with no input delay. Fix: a zero input delay on te, so the bound is a clocked check that
    includes the recovery time, with the removal check waived. flow/run.py fails on any check_setup
    finding.

## The model

38. **Two poles and a zero fitted to 18 GHz missed the bandwidth by 1.6 GHz.** First model bench
    run (tt, extracted gain cells): fitted over the whole band to 12 dB down, the model read 7.95 GHz
    against the transistors' 9.56 GHz, with 0.93 dB rms error. The lines' cut-off falls far faster
    than two poles above 12 GHz. Fix: the fit stops 6 dB down, and the 1 GHz gain and the 3 dB point
    are held as anchors: 9.49 GHz, 0.29 dB rms, 1 GHz gain within 0.02 dB.
39. **The PRBS15 record on the model took 3.5 minutes a corner.** Cause: ngspice searches a PWL
    source from its first point at every step, so 65,000 corners cost time that grows with the
    square of the record (2,048 bits 3 s, 8,192 bits 22 s). Fix: the record is read by an XSPICE
    filesource (meas/stim.py --filesource), 40 s for the whole 32,767 bits at 25 Gb/s.

## Power-up

40. **Sequencing still fails with the bench's 100 nF blocks, and with 1 nF when ibias comes late.**
    The blocks charge from vg1's ladder tap (about 8 kohm): at the end of the vdd ramp vg1 is at
    0.17 V and the gate line at 0.05 V, while the mux's on-rail is at 2.63 V and vg2 at 2.1 V, so the
    mux's mission nMOS reads 2.58 V and M1 1.89 V (slow, 3.465 V). Two recorded attempts on copies
    (`signoff sim ... sequencing`, fast and slow, every order): an hv follower from a ladder tap 0.4 V
    above vg1 into vg1 left 2.58 V, because the follower sits near its threshold while vg1 lags; the
    mux's rail ladder split at vg1, so that its rails follow vg1, gave 1.90 V with M1 still at 1.88 V,
    since vg2 and vg3 hang off the same ladder above a lagging vg1. Neither is adopted. With 1 nF
    blocks the current design reads 1.29 V when ibias comes with or before vdd and 1.40 V when it
    comes after (M1, the tails off). A fix needs a vg1 buffer that can source the blocks' charge.

## Closing the gain row

41. **The input mux cost 0.6 to 1.0 dB of gain and about 1.5 GHz** (design review R21). The
    mission nMOS (150 um) sat on a ladder rail at vg1 + 0.28 vdd, so it had about 0.3 V of overdrive
    over a threshold raised by the line's 1.5 V above the substrate, and its gate on a stiff node
    loaded the line with its whole capacitance. Fix: each mission gate is held through its own
    20 kohm at an offset above (nMOS) or below (pMOS) its own channel's DC, taken from the pin
    through 52.5 kohm of rppd that carries 20 uA of the bias current, so its Vgs is the offset at DC
    and follows the line above 1 GHz; hv switches pull the gate networks to 0.62 and 0.34 vdd in test
    mode. The first cut of the offset current came from a 0.38 um copy of the tail diode and read
    15 to 21 uA over the corners (offset 0.82 to 0.95 V): the copy is now 2 um wide at about 100 uA,
    divided by five units in the hv pMOS mirror (offset 0.99 to 1.12 V). Width, ac at slow against a
    wire: 250 um cost 0.36 dB, 300 um 0.30 dB; a 40 um pMOS added 0.01 dB and cost 0.17 GHz. Recorded
    run `benches/review.sh r21` (ac, gain cells extracted, the cells of item 42, 2026-12-20):

    | mux                                   | gain, slow | bw, slow | gain, fast_hot | bw, fast_hot |
    |---------------------------------------|-----------:|---------:|---------------:|-------------:|
    | rails at vg1 -/+ 0.28 vdd, 150 um     |   10.05 dB | 7.88 GHz |       10.34 dB |     9.61 GHz |
    | a wire, pin bias kept                 |   11.09 dB | 8.92 GHz |       10.93 dB |    10.88 GHz |
    | gates on their channels, 300 um       |   10.79 dB | 8.91 GHz |       10.69 dB |    11.13 GHz |

42. **The recovered bandwidth bought gain only with current, and current costs the static edge**
    (R25). With the new mux the 100 um cells read 10.41 dB and 9.60 GHz at slow but 9.65 dB at
    fast_hot (ac, schematic). M1's width cost 0.55 GHz at slow for each 0.3 dB it bought at fast_hot
    (120 um: 8.45 GHz at slow), and the tail current bought gain at both corners but lifted the
    static edge at slow_cold (48 tail fingers: 10.61 dB at fast_hot and 1.380 V). Fix: M1 110 um, 42
    tail fingers, and Rk, 20 uA from vdd through rhigh into the tail diode with the diode widened to
    2.28 um, so that rhigh's -2300 ppm/K raises the tails where mobility is lowest and lowers them
    where the static edge is worst: 14.6 mA at fast_hot, 11.9 mA at slow_cold, 12.9 mA at tt (ac,
    clean-clone run), against 13.0, 12.3 and 12.7 mA with 40 fingers and no Rk. The line sections
    were swept again (Lg 1.0 to 1.2 nH, Ld 1.1 to 1.3 nH, ac at slow and fast_hot, extracted): within
    0.1 dB and 0.3 GHz, the S11 best at 1.1 nH, so they stay at 1.1 and 1.2 nH. Recorded run
    `benches/review.sh r25` prices each lever on the redrawn cell (extracted, 2026-12-20):

    | variant                                        | gain, slow | bw, slow | gain, fast_hot | static, slow_cold | static, fast | gain, ss 3.135 V 100 C bcs |
    |------------------------------------------------|-----------:|---------:|---------------:|------------------:|-------------:|---------------------------:|
    | as built: M1 110 um, 42 tail fingers, Rk 20 uA |   10.79 dB | 8.91 GHz |       10.69 dB |           1.285 V |      1.276 V |                    9.71 dB |
    | M1 100 um                                      |   10.43 dB | 9.75 GHz |       10.37 dB |           1.288 V |      1.286 V |                    9.34 dB |
    | M1 120 um                                      |   11.11 dB | 8.92 GHz |       10.96 dB |           1.304 V |      1.295 V |                   10.04 dB |
    | 44 tail fingers                                |   11.01 dB | 8.97 GHz |       10.93 dB |           1.308 V |      1.300 V |                    9.92 dB |
    | Rk 40 uA                                       |   10.55 dB | 8.84 GHz |       10.91 dB |           1.256 V |      1.279 V |                    9.79 dB |
    | 44 tail fingers, Rk 40 uA                      |   10.78 dB | 8.92 GHz |       11.15 dB |           1.278 V |      1.303 V |                   10.01 dB |
    | M1 120 um, Rk 40 uA                            |   10.87 dB | 8.86 GHz |       11.19 dB |           1.274 V |      1.298 V |                   10.13 dB |

43. **The static edge rose with the extraction again** (static, slow_cold: 1.286 V on the schematic,
    1.304 V extracted). The drawn G3 wiring (about 15 fF to vss) lowers G3's share of the drain's
    first edge, so M3 takes more of it. Fix: vg3 at 0.92 vdd (0.8925, 0.91 and 0.935 vdd left more
    on M3 or M2) and C_i3 47 fF (5.5 um square) in the schematic and the layout: extracted 1.304 V
    at 6.5 um, 1.289 V at 6 um, 1.279 V at 5.5 um, 1.296 V at 5 um, 1.312 V at 4.5 um (signoff sim,
    before the mux's offset current and pMOS gate resistors were last changed; the clean-clone run
    reads 1.285 V at 5.5 um). The schematic
    now reads M2's share high, because it has no G3 wiring, so the crossed corners are run on the
    extracted cell.
44. **The crossed corner ss, 3.135 V, 100 C with bcs passives misses the gain row** (make crossed,
    extracted: 9.71 dB; the other crossings 10.40 to 12.04 dB). Doubling Rk moves its tail little
    there (Rk 40 uA: 13.2 against 13.0 mA, 9.79 dB; the tail saturated, 0.73 V over 0.30 V). M1
    120 um reaches 10.04 dB with the static edge at 1.304 V (slow_cold); with Rk 40 uA as well,
    10.13 dB with the static edge 2 mV under its limit at fast (item 42), and the mux's offset, whose
    current is a copy of the tail diode's, 6% higher at fast_hot. Not adopted: it stays a listed miss
    (crossed_gain).
45. **Power-up is still open.** The mux's gates follow their channels, so the lagging line no
    longer overstresses the mux (0.48 V at most), but M1 still reads 1.60 to 1.63 V while the 100 nF
    blocks charge (sequencing, fast and slow, every order),
    because vg2 and vg3 stand at their vdd-referred levels above a line near 0 V.
46. **The mission pMOS read 1.246 V in stress64 at slow.** With 20 kohm into its 15 fF gate, the
    gate relaxed in 0.3 ns toward pbp, which follows the pin through 52.5 kohm only in about 1 ns,
    so the pMOS held little of its jump at each edge. Fix: 200 kohm of rhigh into each pMOS gate
    (1.198 V; 100 kohm gave 1.201 V). What remains is the offset itself at 3.465 V with rppd at wcs,
    about 1.2 V with the pin high.
47. **The lone cell's stress row no longer caught R_i drawn a tenth long.** With C_i3 at 47 fF, vg3 at
    0.92 vdd and 42 tail fingers, the planted ri_bars_short read 1.20 to 1.28 V through 64 ones
    (signoff run signoff/gaincell.toml, CI clone), under the limit, while the same slip lifts the
    lone cell's static edge to 1.43 to 1.54 V, because G2 and G3 then relax to the ladder within the
    13 ns after the edge. Fix: the static cell's whole-run figure, printed before, is now the
    project's row cell_static_edge (1.212 to 1.274 V as drawn), and the fault is judged by it.

## The layout fault

48. **No layout slip that LVS passes was found that a row catches.** The sign-off simulates a
    capacitance-only extraction of a layout that matches its schematic, so such a slip can only add
    wiring capacitance, and the rows need tens of fF where a drawn slip adds a few. Capacitors added
    to the merged extraction (signoff sim, slow_cold) give the scale. The least mu (1.094) lies at
    45 GHz, where Sdd12 and Sdd21 are below -90 dB and mu is 1/|Sdd22| of the drain line, so 20 fF
    from each drain to the in-phase gate of every cell leaves it at 1.080, 50 fF on one side at
    1.084, and only 100 fF a side drives it negative. The lone cell's static edge rises by
    about 1 mV for each fF from dp to g2p and 0.5 mV for each fF from dn to g3p, and falls with any
    capacitance on G3, against a margin of 26 mV. Three slips were drawn on copies and judged, each
    with 0 DRC errors and an LVS match (signoff run signoff/gaincell.toml --only drc,lvs):
    1. the resistor lines listed from the input gates up, so that dp's Cf3 strap crosses the gp, vcm
       and gn lines (dp to gp 0.07 to 0.28 fF in the merged extraction);
    2. the gate buses and lines at 0.9 um pitch (g3p to g3n 3.9 to 15.3 fF, g2p to g3n 1.5 to
       6.3 fF, gp to gn 5.1 to 15.1 fF);
    3. Metal2 finger straps down the whole finger (dn to x2p and x2p to x1p 24 to 48 fF, s to x1p
       41 to 76 fF).

    The figures below are from signoff sim of the ac bench (signoff/moorstack.toml) and the
    cellstress bench (signoff/gaincell.toml) on those copies, extracted, clean and with each slip:

    | row, corner                      | clean    | slip 1   | slip 2   | slip 3   |
    |----------------------------------|---------:|---------:|---------:|---------:|
    | stability, tt                    | 1.0997   | 1.0995   | 1.0905   |          |
    | stability, slow                  | 1.0956   | 1.0954   | 1.0869   |          |
    | stability, slow_cold             | 1.0944   | 1.0942   | 1.0861   |          |
    | stability, fast                  | 1.1044   | 1.1042   | 1.0944   |          |
    | stability, fast_hot              | 1.1068   | 1.1066   | 1.0964   |          |
    | bw_3db, slow                     | 8.91 GHz | 8.93 GHz | 8.70 GHz |          |
    | cell_static_edge, tt             | 1.252 V  |          | 1.224 V  | 1.251 V  |
    | cell_static_edge, slow           | 1.214 V  |          | 1.190 V  | 1.214 V  |
    | cell_static_edge, slow_cold      | 1.274 V  |          | 1.246 V  | 1.274 V  |
    | cell_static_edge, fast           | 1.267 V  |          | 1.237 V  | 1.267 V  |
    | cell_static_edge, fast_hot       | 1.212 V  |          | 1.186 V  | 1.212 V  |
    | cell_stress_64_ones, slow_cold   | 1.153 V  |          | 1.150 V  | 1.151 V  |

    Result: none is caught, and fault_layout_unseen stays on the pending list with these attempts.
    A fault in the driver's configuration does re-extract the patched layout, because its build
    (make layout) runs in its copy, and the fault run of slip 1 simulated dp to gp at 0.28 fF
    against 0.07 fF in its clean run.

## Power-up with the gate-line buffer

49. **The buffer followed a ladder tap that the pins pulled down.** First sequencing run with ms_gbuf
    on the termination centre (slow, order 1, 100 nF blocks, schematic): M1 still read 1.54 V. The
    pins' 10 kohm bias resistors returned to vg1, so the blocks, charging through them, held the
    ladder tap at 0.67 V at the end of the ramp. The buffer followed vg1 down, and the mux's offset
    current, whose cascode sits on vg1, stayed off, so the mux kept the pins apart from the line
    until vdd12 came up. Fix: the input mux's bias port (the pins' resistors and the mission pMOS
    wells) is tied to the buffered centre, so vg1 drives gates only. The same run then read 1.20 V
    (the logic's inverters at vdd12), the gain cells 1.07 V and the mux 1.15 V.
50. **Power-up with 100 nF blocks is met** (design review R22). ms_gbuf, an hv OTA with a class-AB
    follower pair, drives the termination centre directly in place of Rc, sources the blocks' charge
    on the ramp and sinks it at power-down, and needs no ibias. The choice was made on the recorded
    run `benches/review.sh r22` (sequencing up and down, order 1, 100 nF blocks, gain cells
    extracted), which compares the centre on the ladder through Rc, the same with vg2 and vg3 held
    at most their nominal offsets above the line (ideal sources standing in for such a circuit) and
    the buffer:

    | variant                  | slow, up | slow, down          | fast, up | fast, down |
    |--------------------------|---------:|--------------------:|---------:|-----------:|
    | centre on the ladder, Rc | 1.602 V  | 1.592 V             | 1.619 V  | 1.581 V    |
    | gates follow the line    | 1.265 V  | no figure (timestep too small) | 1.282 V | 1.578 V |
    | buffer on the centre     | 1.200 V  | 1.200 V             | 1.260 V  | 1.270 V    |

    Gate levels that follow the line only move the stress within the stack on the way up, and on
    the way down nothing takes the blocks' charge back, so M1 reads 1.58 V. With the buffer the
    largest figure at power-up in every order is the logic's inverters at vdd12; the gain cells
    read at most 1.07 V and the mux 1.20 V (`signoff sim ... sequencing`, fast and slow, every
    order; 1 nF blocks at most 1.08 V on the gain cells). Power-down holds in orders 1 and 4 only
    (items 51 and 58).
51. **Power-down leaves the pins charged when ibias falls first.** powerdown at slow, order 2
    (ibias, then vdd and vdd12): the mux's offset current copies the tail diode, so without ibias it
    falls to Rk's share and the mux opens at about 220 us. The buffer takes the line down with vdd,
    while the pins keep 1.3 to 1.45 V on their blocks. Once vdd collapses the mux gates, which are
    referred to the pins, turn the mux on again and the line rises to the pins' level, while the
    tail nodes were already pulled to ground. The first run (before Rs1) read 1.23 V at slow, the
    clean-clone run with Rs1 1.45 V at slow and 1.36 V at fast (orders 2 and 3, M1's Vgs at about
    294 us). Not met then: items 58 and 72.
52. **Ramps faster than the bench's 100 us are not held.** The buffer's slew follows its reference,
    which follows vdd. sequencing with 40 us ramps read 1.38 V up and 1.35 V down at slow, order 2,
    and with 25 us ramps 1.45 V up (order 1) and 1.39 V down (order 2) (`make sequencing` records
    40 us). The datasheet therefore asks for supply ramps of 100 us or longer.
53. **A clone whose path has capitals could not run test mode.** Two causes: vlnggen's start-up file
    set the shim's folder with `set`, which lowercases it, so the stock shim was compiled (the build
    stopped on its own check); and d_cosim's model line carried sim_args, and a vector parameter
    makes ngspice lowercase the whole line, the library's path too. Fix: `setcs` in the start-up
    file, the seed (randReset 2, randSeed 7) set in the shim before the model is built, and no
    vector on the model line. `signoff sim signoff/moorstack.toml testmode --corner tt` from a clone
    under .../CapsClone/MoorStack then read 0 bit errors, 1.839 Vpp and a line mean of -0.71 mV,
    the same as the clone without capitals.

## CI time

54. **CI's simulations took 4.6 hours of one core, and `make eye` 9 minutes** (clean-clone run of
    commit 9326143 on 8 cores, which puts CI on two cores at about 2.4 hours against its 120-minute
    limit). None of the cost was in the circuit. The logic's XSPICE devices make ngspice lower its
    truncation tolerance trtol from 7 to 1 for the whole circuit. ngspice's default solver, Sparse
    1.3, spent three to four times as long on each Newton step of the whole driver at tt and at
    fast_hot with vdd12 at 1.14 V as at the other corners (cm_stability at fast_hot: about 13,470
    iterations took 26.8 s at 1.26 V and 87.7 s at 1.14 V, and 23.6 s with KLU). Several decks capped
    their steps far below what their edges need: prbs16g at 1 ps through `tran 1p` alone, testmode
    at 10 ps through 2 ns bits, testmode_entry and testmode_exit at 5 ps, static at 20 ps through
    300 ns. Each fault of the drawn cell reran both cells of cellstress, whose static cell stepped at
    the stress cell's 2 ps. Fix: every transient deck of the driver solves with KLU and sets
    `xtrtol=7`, steps are capped at 3 ps (prbs16g), 50 ps (testmode, testmode_entry, testmode_exit)
    and 100 ps (testpin, static), and the drawn cell's rows have a deck each (cellstress,
    cellstatic), so that each fault reruns only its own. The decks with longer steps than print
    steps write every computed point, because ngspice's interp drops points once a step is longer
    than the print step (the first cellstatic run kept 728 of 7,001 points and its post failed).
    sequencing keeps ngspice's defaults. KLU gained nothing on the lone cell's decks or imux_idle.

    Each pair below is one bench at one corner, `signoff sim CONFIG BENCH --corner C -j 1`, before
    on a copy of commit 9326143 and after on this commit, 2026-12-21, with the gain cells extracted
    and every other block from its schematic. Times are those that the run folders record
    (simulation and post script), on 8 cores under a one-minute load of 0.7 to 7.9 from other
    work, which moves a time by up to a third.

    | bench, corner                        | before, s | after, s | figure                     | before             | after              |
    |--------------------------------------|----------:|---------:|----------------------------|--------------------|--------------------|
    | prbs16g, tt                          |       520 |       67 | eye height, swing          | 1.8825, 1.9892 V   | 1.8796, 1.9909 V   |
    | prbs16g, slow                        |       167 |       68 | eye height, swing          | 1.6585, 1.7678 V   | 1.6639, 1.7720 V   |
    | prbs16g, slow_cold                   |       351 |       75 | eye height, swing          | 1.8865, 1.9788 V   | 1.8920, 1.9828 V   |
    | testpin, tt                          |       351 |      192 | error                      | 2.014%             | 2.016%             |
    | testpin, slow                        |       382 |      186 | error                      | 4.340%             | 4.397%             |
    | testmode, tt                         |       228 |       81 | swing, line offset         | 1.845 Vpp, 0.78 mV | 1.841 Vpp, 0.78 mV |
    | testmode, fast_hot                   |       278 |       87 | swing, line offset         | 1.826 Vpp, 4.17 mV | 1.826 Vpp, 4.16 mV |
    | testmode, fast_hot, vdd12 1.14 V     |       825 |       80 | vdd12 draw                 | 1.3425 mA          | 1.3424 mA          |
    | stress64, fast                       |       137 |       68 | vmax_lv                    | 1.2650 V           | 1.2650 V           |
    | stress64, slow                       |       184 |       71 | vmax_lv, mux               | 1.2001, 1.1984 V   | 1.2001, 1.1984 V   |
    | static, slow_cold                    |        77 |       19 | vmax_lv                    | 1.2850 V           | 1.2848 V           |
    | static, fast                         |        76 |       21 | vmax_lv                    | 1.2758 V           | 1.2761 V           |
    | testmode_entry, fast_hot             |        82 |       18 | vmax_lv                    | 1.2686 V           | 1.2687 V           |
    | testmode_exit, fast_hot              |       157 |       33 | vmax_lv                    | 1.2780 V           | 1.2781 V           |
    | cm_stability, fast_hot               |        26 |       25 | decay ratio                | 0.03777            | 0.03776            |
    | cm_stability, fast_hot, vdd12 1.14 V |        94 |       29 | decay ratio                | 0.03781            | 0.03778            |
    | cellstress, slow_cold (gaincell)     |        70 |       29 | vmax_lv                    | 1.1530 V           | 1.1530 V           |
    | cellstatic, slow_cold (gaincell)     | in the 70 |        4 | vmax_lv (cell_static_edge) | 1.2743 V           | 1.2749 V           |

    The testmode runs before at tt ran two at a time. Run after only: prbs16g at fast and fast_hot (73
    and 66 s, no bit errors), stress64 at fast_hot (73 s, 1.2635 V), testpin at fast_hot (207 s,
    1.514%). Priced with these ratios on the clean-clone times, bench by bench and with the unchanged
    benches as they were, CI's simulations come to about 1.8 hours of one core, or about 55 minutes of
    simulation on two cores. `make test` prints the sum that its own run folders record
    (meas/simtime.py). The drawn cell's whole configuration, `signoff run signoff/gaincell.toml -j 2`
    on this commit, passed with 410 s of simulation in 20 runs: cell_stress_64_ones 1.135 to 1.153 V,
    cell_static_edge 1.213 to 1.275 V, and both faults caught (ri_taps_exchanged 1.50 to 1.54 V,
    ri_bars_short 1.43 to 1.54 V).
55. **rppd in place of rhigh in the mux's pMOS gate resistors lifted the mux by 62 to 119 mV.**
    Trial on a copy, with Sparse 1.3: 200 kohm of rppd (w 0.5 um, l 388.96 um by the kit's expression)
    made prbs16g at tt 3.7 times faster (520 to 141 s, eye 1.8828 V against 1.8825 V), but its body
    capacitance, about five times rhigh's for the same value with half of it on the 15 fF gate, lets
    the gate follow its channel less through each edge: imux_idle at slow 1.171 to 1.232 V, stress64's
    mux at slow 1.198 to 1.264 V and at fast 1.103 to 1.182 V, static's mux at slow_cold 1.130 to
    1.249 V. Not adopted. The gates keep rhigh, and with KLU the driver runs as fast with it (prbs16g
    at tt, 67 s after the fixes of item 54).
56. **The lone cell's static edge read 1.325 V with the buffer in its bench** (cellstatic,
    slow_cold, extracted). The bench's DC sources were referred to the ladder's vg1, and the buffer
    holds the centre a few mV below vg1 (its offset), so the sources drove that offset over 50 ohm
    out of the ladder tap, which fell from 1.664 to 1.471 V and lowered the whole stack's bias.
    Fix in the bench: the sources are referred to the buffered centre (1.2747 V, against 1.2749 V
    with the centre on vg1 before the buffer).
57. **KLU's operating point failed with the buffer in place** (make eye, tt: dynamic and true gmin
    stepping and source stepping failed, and the transient fallback gave 261 mW and a 1.807 V eye).
    The default solver converged (173 mW), as did KLU with Rc in place of the buffer, or with the
    buffer on a load of its own. A check of the transient operating point of the nine KLU decks at
    the five corners (`signoff sim` on a copy whose trans stop at 4 ps, 55 runs) fell back to a
    transient operating point in 22 runs with KLU's default pivoting. Two causes were found: s1,
    the buffer's level-shift node, floats while Ml and Md are off (ngspice named it singular), and
    the stiff source on the centre needs KLU to pivot harder. Fix: Rs1 (0.1 Mohm, s1 to the output,
    no current at the operating point) and pivrel 0.1 in the decks: no run fell back. pivrel 0.1
    stopped testpin at an edge at four corners (timestep too small at inp, clean-clone run), so
    testpin pivots at 0.01, which ran every corner to its end with no fallback and the same
    figures (error 1.51 to 4.40 %, before 1.55 to 4.34 %). imux_idle, on the default solver until
    then, also lost its operating point at slow_cold and runs on KLU at 0.1 like the others.
58. **Power-down with ibias first stays above the limit after three attempts.** Each attempt on a copy,
    `signoff sim ... sequencing --at down=1`, orders 2 and 3, schematic except the extracted cells:
    the buffer alone read 1.45 V at slow (clean-clone run); a 20 kohm pull-down from the centre to
    vss, meant to hold the line at two thirds of the pins through their 10 kohm, read 1.42 V,
    because the mux itself connects the line to the pins once they stand a threshold above it; the
    pins' bias resistors at 2 kohm, to discharge the pins within the ramp, read 1.42 V at slow and
    1.33 V at fast and cost 0.1 dB of gain at fast_hot (10.59 dB). None is adopted. The row is lost
    in the mux's bias: with ibias present (orders 1 and 4) the mux stays on, the buffer discharges
    the pins through it and the row reads at most 1.27 V. The lever left is an offset current for
    the mux that does not come from ibias, which the reference planned with the swing control can
    give; the row stays on the pending list.

59. **The model's transfer deck lost its operating point on another machine** (CI, tt: gmin and
    source stepping and the transient fallback failed, "timestep too small"; the same deck ran
    clean here). The C library picks its exp and log by processor: with
    `GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA` the deck fails here too, with a NaN in the gmin
    steps, so the convergence path depends on the last bit of the device models. Fix: transfer
    pivots at 0.01 (as testpin), and offset, which fell back to a transient operating point at
    slow_cold without FMA, runs on KLU at 0.01 (offsets within 1 uV of before). Checked: the model
    bench at five corners with and without FMA (model_gain 10.71 to 11.97 dB, unchanged), and the
    operating point of the twelve driver benches at five corners in both (`signoff sim` on a copy
    whose trans stop after 40 ps): no fallback, no source stepping, no failure.
60. **Swing control: the swing follows the tail current only at low current.** A first cut that
    scaled the tail reference to 0.85, 0.72 and 0.61 (`signoff sim ... swing_steps`, tt, schematic
    bias, extracted cells) gave 0.91, 0.82 and 0.74 of code 3's swing, steps of 0.81 to 0.91 dB:
    at code 3 the pairs do not switch fully with 600 mVpp in, so the swing grows as about the 0.6th
    power of the current. Fix: the shares set to 0.763, 0.583 and 0.447 of the reference (2.04 um
    fixed, 0.62 um swing[0], 1.35 um swing[1], 0.55 um for code 3 alone through two series switches),
    which read 0.846, 0.719 and 0.610 at tt and steps of 1.32 to 1.52 dB at every corner. Where the
    pairs switch fully (slow_cold at codes 0 and 1) a step follows the current ratio, so no current
    step may exceed 2 dB.
61. **The copies of the reference lost their match over the corners.** With the shares' hv cascodes
    on vg1 (0.48 vdd), the lv copies stood at 0.55 V at tt and 0.70 V at fast_hot against the
    reference diode's 0.65 and 0.60 V, and code 3's tail current read +8% at fast_hot against the
    driver without the control (ammeters in the bias, op, schematic). Fix: the cascodes take vcas
    from a replica (Kb on Mb, fed 15 uA by Rsu), so the copies' drains sit within 50 mV of Md's at
    every corner: code 3 reads 0.965 (slow_cold), 0.977 (slow), 1.000 (tt), 1.026 (fast) and
    1.037 (fast_hot) of Md's current. The rest is the pMOS mirror's Vsd, which follows vdd; a
    cascoded pMOS output with a vdd-referred gate is the lever left. Every row met before is met
    (signoff run, 2026-12-21); static_edge now binds at fast, 1.288 V.
62. **A replica fed from the fixed share's mirror let the operating point fall back.** A first
    replica took its 15 uA from a copy of Pf (a loop through Kf), with a 1 Mohm start-up resistor:
    at slow_cold, code 1, dynamic and true gmin stepping and source stepping failed and ngspice's
    transient fallback (10 us) left the 10 us RC's node 156 mV from its settled value, which first
    read as a second solution. Fix: the replica fed by Rsu alone (no loop); the operating point
    converges by gmin stepping at every corner and code (the bias's ammeter runs), and the twelve
    driver benches and the two new ones converged with and without FMA (`signoff sim` on a copy cut
    to the operating point).
63. **An RC on the switches' gates turns a share too fast.** With 2 Mohm and 5 pF between each pin
    and its switches' gates, a switch turns while its gate crosses a threshold, within about a
    third of the 10 us, and 0 to 3 dipped the drains by 0.26 V at fast_hot (code_change, 30 us
    run, before the edge). Fix: the RC sits on the switched share's pMOS copy (Rs, 2 Mohm rhigh;
    Cs, 5 pF to vdd, later 0.5 Mohm and 20 pF, item 64), so the current moves as an exponential of
    10 us: the drains' common mode lifts 62 mV (3 to 0) and dips 26 mV (0 to 3) at fast_hot, against
    408 and -438 mV with Rs cut to its least length (`benches/review.sh r26`, 0.5 Mohm and 20 pF).
64. **The switched share's 2 Mohm resistor cost the operating point in a clean build.** In a clean
    clone (`bash .ci/run`, 2026-12-21) prbs16g at tt fell back to ngspice's transient operating
    point, whose 10 us could not settle the 10 us RC: pg stood 0.65 V above ps, the switched share
    was off and the row function_tt read 1.20 Vpp. The same deck converged in this checkout: the
    clean build's extracted gain cell lists its elements in another order, and the operating point
    of the whole driver depends on the order. With Rs at 0.5 or 1 Mohm (Cs 20 or 10 pF, the same
    10 us) or without the RC, that clean build's deck converged by gmin stepping; a 100 us transient
    fallback failed instead (timestep too small). Fix: Rs 0.5 Mohm, Cs 20 pF (115 um square); and
    layout/merge_fingers.py writes the extracted capacitors in a canonical order (nodes sorted,
    then by nodes and value, numbered in that order), since Magic orders them differently from one
    build to the next (the two builds held the same 620 elements): every build now simulates the
    same netlist. With 0.5 Mohm the clean build still fell back once in 65 operating points (ac at
    fast, fma), this checkout's build never; the canonical netlist's operating points were then
    checked for every driver bench at every corner, with and without FMA (`signoff sim` on copies
    cut to the operating point).
65. **The canonical netlist still lost four operating points, and rshunt 1e12 fixed them.** With the
    capacitors in canonical order, `signoff sim` on a copy cut to the operating point fell back to a
    transient operating point in 4 of 65 runs with FMA (stress64, testmode_entry and testmode_exit
    at tt, offset at fast) and 1 without (offset at fast); run alone, three of them failed outright.
    ngspice named the joints of the extracted rhigh bars and the kit resistors' internal nodes
    singular at the first iteration. With `.option rshunt=1e12` (1 pS from every node to ground,
    3.3 pA at most: under 2 uV across the 0.5 Mohm of Rs) in the configurations' options the three
    converged, and the copy's 70 runs with and without FMA found no fallback; 15 converge by source
    stepping after gmin stepping fails. klu with pivrel 0.01 also rescued the three, and itl1 400,
    noopiter and gmin 1e-10 did not.

## Offset trim

66. **One array switched at its drains left the copies 0.2 V.** The first plan was one binary array
    of hv copies, each switched at its drain by an hv nMOS on its trim pin, summed, and steered to
    ep or en by two more. A switch whose gate is a 1.14 V pin holds its source one Vgs below the
    pin: with 155 uA through a 20 um / 0.45 um steering device the sum node sat at 0.24 V at tt and
    0.18 V at ss (hv nMOS at vdd12 1.14 V, device deck), where a 3 um / 3 um copy gives 3.1 of its
    5 uA at 0.1 V. Fix: two arrays, one for each end, with the sign switch and the magnitude switch
    in series under each copy's source. Each copy's drain then sits at its end's level less the
    drop across its output resistor (0.8 V at full scale, tt, item 70), and the two switches take
    6 mV each; the reference diode has the same two switches, always on.
67. **The first copy of the reference gave 5.47 uA.** Pt was sized as Pf's share by width (0.69 um,
    1/21 of Pf's 104 uA), and the step read 0.275 mV at tt (trim, nominal sample): Pt's drain sits
    at the DAC diode, 0.95 V, so its Vsd is larger than Pf's. Fix: 0.626 um, 0.252 mV.
68. **A search that takes the code's sign from the measured step cancels an exchanged sign.** With
    Gm and the step both taken from codes +1 and -1, a DAC wired the wrong way round flips the
    measured step too, so the code still cancels the offset: on a copy with the planted sign slip
    and the signed step (before item 71), the residual read -0.084 to 0.124 mV over the 30
    samples, and the row passed. The search now takes the step's size from those codes and its
    sign from the datasheet, as a host does that trims from a reading of the output. With the
    slip, the code then doubles the offset, and 22 of the 30 samples miss the row (worst
    -4.54 mV; signoff run, CI clone, 2026-12-21).
69. **xschem wrote a netlist with two resistors and three wire loads missing, and the build passed
    it.** A symbol named with its extension twice left "IS MISSING" comments in place of the
    devices. Fix: make netlists fails on such a netlist.
70. **The DAC at the line's ends cost 0.06 dB of gain.** With 2 kohm from each array to its end,
    ac at tt read 11.458 dB against 11.520 dB without the DAC (S11 -14.18 against -14.44 dB): at
    1 GHz the array's drains and the resistor shunt each 50 ohm end with about 3 kohm. Fix: 5 kohm
    (ac at tt 11.482 dB, S11 -14.32 dB), the most that leaves each copy about 0.7 V at full scale
    at slow; the step's nonlinearity rose from 0.006 to 0.023 step (trim_sweep, slow), since the
    copies' drains now move 0.78 V over the codes.
71. **The DAC's off copies floated, and the driver's operating point fell back.** With the copies
    switched by their series nMOS alone, a copy that is off leaves its source, and the node between
    its switches, floating on leakage (0.58 to 0.67 V at tt). `signoff sim` on copies cut to the
    operating point (every driver bench at five corners, with and without
    GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA) fell back to a transient operating point at tt in
    testmode_entry and testmode_exit (FMA) and stress64 (without FMA); with the DAC taken out of
    the top level the two testmode runs converged. Two bench-side cures were tried on copies. A
    nodeset on those nodes rescued the three, but stress64 at tt then fell back with FMA. pivrel
    0.01 in every KLU deck of the driver kept every operating point (512 runs), but in the
    clean-clone CI run testmode at slow_cold then stopped on 'timestep too small' at 380 ns.
    Fix in the circuit: an hv pMOS pull-up to vdd12 on each node under a copy, gated by the same
    pins, so that each copy's source is a NAND of its pins. Off, it is held at vdd12, above the
    copy's gate, so the copy is hard off; on, the series switches pull it down; no code draws
    static current through the pull-ups. With the decks' pivrel back at 0.1, no operating point
    fell back in 256 runs with FMA and 256 without (14 benches at five corners; one source
    stepping after gmin stepping, offset at fast without FMA), and testmode at slow_cold runs
    through.

## Power-down with ibias first

72. **Power-down with ibias first is met by a keep-alive for the mux's offset current** (design
    review R22; the fourth attempt of item 58). Where the row was lost, read from the clean-clone
    run's waveforms (slow, order 2): with ibias gone at 101 us the mux's offset (nbp less the pin)
    fell from 1.15 to 0.23 V, so the mux was open when vdd began to fall at 201 us. The buffer took
    the centre down with vg1 while the pins, behind their 10 kohm bias resistors (1 ms with 100 nF),
    still stood at 1.45 V when the buffer lost its drive near vdd = 0.7 V, and the line rose to the
    pins' level over tails already at ground. With ibias present (orders 1 and 4) the mux stays on
    down to about vdd = 1.7 V and the pins follow the line to 1.19 V.

    A share of the mux's diode current from vdd through rppd in mission too (27 kohm from the mux's
    diode to ground, Mb2 cut to 0.15 um) met the row on a copy (`signoff sim ... sequencing --at
    down=1`: 1.19 V at slow, 1.27 V at fast, the logic) and read 1.207 V on the mux in static at
    fast_hot (1.179 V before). Its offset, though, follows vdd: 0.92 to 1.15 V over the corners at
    3.135 and 3.465 V against 0.97 to 1.15 V (operating points of the clean-clone run's sequencing
    deck with the netlist edited, ngspice), which R23's fix, an offset fixed near 1.0 V, excludes;
    its gain at slow was not run. The keep-alive therefore acts only without ibias. Mx, a sixth of
    Md on vr with an hv cascode on vg1, compares its current with Ru (0.3 Mohm of rhigh, the kind of
    Rk) and drives nob. With ibias it carries about 20 uA against at most 11 uA, so nob stays at
    0.09 to 0.24 V and Sk is open; on Rk's share alone nob rises to 2.4 V and Sk connects Rm from
    imb to ground. Rm was chosen on copies (`signoff sim ... sequencing --corner slow --at down=1`,
    with item 73's Rq; 36 kohm from the clean-clone run):

    | Rm       | gain cells | input mux | note                                      |
    |----------|-----------:|----------:|-------------------------------------------|
    | 27 kohm  | 1.18 V     | 1.31 V    | both shares add while ibias falls          |
    | 31 kohm  | 1.19 V     | 1.22 V    |                                           |
    | 36 kohm  | 1.21 V     | 1.17 V    | the mux at its mission figure; adopted    |
    | 45 kohm  | 1.24 V     | 1.17 V    |                                           |

    With 36 kohm the offset holds near 0.96 V at 3.465 V after ibias has gone, and in mission nob
    keeps Sk open, so the offset is unchanged but for Rq's 2% (item 73). The clean-clone run reads
    power-down 1.21 V at slow (order 2, M1) and 1.27 V at fast (the logic at vdd12, every order).
73. **The keep-alive cost two decks their convergence at slow_cold.** In the first clean-clone run
    with Sk and Rm, trim_sweep at slow_cold read a nonlinearity of 5.9 steps, because the operating
    point at code -29 failed gmin and source stepping and the transient fallback, which leaves the
    100 nF blocks unsettled, gave -5.88 mV for -7.37 mV (a fresh operating point at each code gave
    the same, ngspice on the run's deck); testmode at slow_cold stopped on 'timestep too small' at
    380 ns, where item 71's pivrel trial had stopped. With Sk or Rm taken out of that deck's netlist
    the operating point converged. Two cures were
    run on copies (`signoff sim`, trim_sweep at every corner, testmode at slow_cold, sequencing down
    at slow and fast): Sk moved above Rm (24 kohm), which converged but, as a follower whose gate
    stands near imb, kept less current, so power-down read 1.25 V at slow; and Rq, 1 Mohm of rhigh
    from ks to ground, which gives the open switch's drain its own DC path. Rq is adopted: every
    trim sweep's nonlinearity within 0.026 step, testmode at slow_cold through, power-down 1.21 V
    at slow and 1.27 V at fast. It adds about 2 uA, 2% of the mux's offset current.

## Recorded runs

74. **make swing-eye passed with every run failed.** Run without the README's venv, each prbs16g
    post stopped on a missing matplotlib, and `signoff sim` printed a failure line that begins as a
    figures line does ('prbs16g slow swing=0.0: the post of bench prbs16g exited with 1'), so the
    target's check for figures passed and make returned 0. Fix: swing-eye, swing-testpin, eye and
    model-records also fail when the log says 'not measured', 'gave no value' or 'exited with'.

## The data's return after a static input

75. **The first return of the data after a static input overstressed M3 and M2 at slow_cold.**
    Bench static held the input, flipped it once and held the other level, so it never sent the
    edge that turns the lifted side's M1 on again. Bench static_return (row static_return) holds
    the input DC-coupled at one level, flips it and returns it after 7 bits (PRBS7's longest run)
    or 64 bits. On the ladder of item 43 (vg1 0.48, vg2 0.785, vg3 0.92 vdd) it read 1.336 V at
    slow_cold after 64 bits (M3 of the first cell, 62 ps after the return edge) and 1.327 V after
    7 bits (M2); the other corners read 1.266 to 1.295 V (signoff sim, gain cells extracted).
    Cause, read off the waveforms: while the input is held, the conducting side's choke carries
    the whole tail current; at the first opposite edge that current goes into the line's 25 ohm
    and lifts the turned-off drain by about 1 V (4.44 V at slow_cold), for L / 25 ohm = 0.8 us.
    The lifted off stack shares Vd - s = 3.55 V as 1.18 (M1), 1.23 (M2) and 1.14 V (M3). When
    the data returns, M1 turns on and x1 falls by the rise of M2's Vgs (0.73 to 1.03 V) within
    20 ps, while x2 and the drain need 40 and 150 ps to follow: M2 gains about 0.07 V over its
    lifted share, and M3, whose Vds is Vd - G3 + Vgs3, about 0.2 V (G3 sits 0.35 V under the
    lifted drain against 0.1 V in the held state, because its divider follows the lift by 0.75 in
    ac, and Vgs3 rises from 0.79 to 1.04 V). Each lever of the plan was run on a copy (`signoff
    sim`: static_return at slow_cold, fast and tt; static at slow_cold and fast; ac at slow; the
    crossed ss, 3.135 V, 100 C, bcs corner of `make crossed`; gain cells extracted, their layout
    redrawn where the cell changed):

    | change                                  | nret 7  | nret 64 | fast    | static slow_cold | bw slow  | gain ss bcs hot |
    |-----------------------------------------|--------:|--------:|--------:|-----------------:|---------:|----------------:|
    | as built                                | 1.327 V | 1.336 V | 1.288 V |          1.275 V | 8.91 GHz |        9.630 dB |
    | M3 26 fingers                           | 1.375 V | 1.348 V | 1.316 V |          1.296 V | 7.97 GHz |        9.625 dB |
    | M2 26 fingers                           | 1.303 V | 1.334 V | 1.276 V |          1.263 V | 7.99 GHz |        9.637 dB |
    | C_i2 30 um                              | 1.353 V | 1.338 V | 1.329 V |          1.307 V | 9.15 GHz |        9.696 dB |
    | C_i2 18 um                              | 1.304 V | 1.335 V | 1.276 V |          1.268 V | 8.61 GHz |        9.554 dB |
    | C_i3 4.5 um                             | 1.357 V | 1.326 V | 1.319 V |          1.308 V | 8.86 GHz |        9.621 dB |
    | C_i2 18 um, C_i3 4.5 um                 | 1.322 V | 1.320 V | 1.276 V |          1.267 V | 8.56 GHz |        9.542 dB |
    | vg1 0.50, vg2 0.805                     | 1.308 V | 1.339 V | 1.278 V |          1.274 V | 8.88 GHz |        9.676 dB |
    | vg2 0.797, vg3 0.949                    | 1.326 V | 1.301 V | 1.286 V |          1.273 V | 8.91 GHz |        9.639 dB |
    | vg1 0.48, vg2 0.81, vg3 0.97            | 1.311 V | 1.287 V | 1.305 V |          1.287 V | 8.90 GHz |        9.646 dB |
    | vg1 0.49, vg2 0.815, vg3 0.972          | 1.299 V | 1.275 V | 1.277 V |          1.248 V | 8.91 GHz |        9.670 dB |
    | vg1 0.495, vg2 0.817, vg3 0.968         | 1.288 V | 1.280 V | 1.277 V |          1.244 V | 8.90 GHz |        9.680 dB |
    | vg1 0.50, vg2 0.817, vg3 0.97           | 1.290 V | 1.278 V | 1.277 V |          1.245 V | 8.91 GHz |        9.690 dB |
    | vg1 0.505, vg2 0.822, vg3 0.968         | 1.272 V | 1.281 V | 1.278 V |          1.245 V | 8.90 GHz |        9.699 dB |

    (Fast is the larger of the two return runs there; from the ladder rows on, the binding device at
    fast is the output mux or the detector, 1.276 to 1.278 V, not a gain cell.) Widths and C_i move
    charge between the peaks or cost the bandwidth at slow; the ladder moves the lifted shares
    themselves. A higher vg3 lifts G3 and so x2 (M3 less, M2 more), a higher vg2 lifts x1 (M2 less,
    M1 more), and a higher vg1 lifts the tail node (all three less): with vg1 at 0.48 vdd M1 read
    1.305 V at the first edge at fast, at 0.49 M2 still read 1.30 V. Fix: the ladder at vg1 0.505,
    vg2 0.822 and vg3 0.968 vdd. The lifted stack then shares 3.49 V as 1.22, 1.20 and 1.06 V at
    slow_cold, and the higher tail node's Vds adds about 0.2 mA to each tail (gain at slow +0.06
    dB, the crossed corner +0.07 dB). The cell and its layout are unchanged. The benches whose
    sources sit at vg1 (static, static_return, code_change, offset, trim_sweep, transfer) and the
    model's input common mode follow the new vg1.
76. **The raised vg1 left the test-mode line 12 to 25 mV under vg1** (testmode_line_mean at
    slow_cold -24.8 mV, limit +/-20 mV; first whole `signoff run` of the new ladder on a copy).
    The divider's levels are fractions of vdd, and Tt's Ron in the high state rises as the line
    rises, so the 0.087 V higher vg1 took 0.2 mA from the high state and gave 0.5 mA to the low one.
    Rup and Rsp alone could only lift the mean by taking the low state's current, and the
    test-mode swing with it (testmode at slow, on copies: Rup 300 ohm -9.2 mV and 1.23 Vpp; Rup
    280 and Rsp 150 ohm -9.7 mV and 1.24 Vpp; a fit of seven such runs found no pair that keeps
    1.30 Vpp with the mean above -6 mV). A wider Sp (400 and 600 um) lifted the mean 6 to 8 mV. Tt
    at 80 um lowers both states' Ron, and the high state's most: with Rup 312 ohm and Rsp 170 ohm
    the mean read -5.1 to +12.0 mV and the swing 1.35 Vpp at slow, the mission bandwidth at slow
    8.85 GHz against 8.90 and the crossed gain unchanged. Fix: Tt 80 um, Rup 330 ohm (w 11.5 um, for
    the same current density as before) and Rsp 170 ohm, to move the mean towards the middle of the
    window: the whole `signoff run` on a copy then read -9.7 (slow_cold) to +4.7 mV (fast) and 1.38
    Vpp at slow, and every other row of both configurations held.
77. **The test-pin bench stopped at an input edge at code 2.** With the ladder and divider of items 75
    and 76, `make swing-testpin` (tt, codes 0 to 3) ran codes 0, 1 and 3 but stopped the third pass
    at code 2 on 'timestep too small' at 244 ns, at node inp, at one of the 500 Mb/s input's edges;
    the deck's pivrel 0.1 moved the stop to 112 ns. The same pass ran through with abstol 1 nA
    (2.09% test-pin error), with the steps capped at 50 ps (1.96%) and with reltol 5e-5 (1.95%),
    each on a copy (`signoff sim testpin --corner tt --at swing=2`). Fix: the test-pin deck runs at
    reltol 5e-5, the tighter setting, which costs about 40% more time on its runs.

## Data after a static input that the input blocks have taken up

78. **Data after a static input that the 100 nF blocks had taken up overstressed M1 at every
    corner.** Bench charged_return (row charged_return) solves the operating point with the source
    at a one, as after an idle of tens of microseconds, then sends 64 zeros and 127 bits of PRBS7
    at 16 Gb/s through the blocks. On the ladder of item 75 it read 1.311 (slow_cold) to 1.326 V
    (fast_hot), each Vds of M1p in the first cell at the first one after a run of zeros within the
    PRBS7 (signoff sim, gain cells extracted). Cause, read off the waveforms at fast: with the blocks
    charged, a one puts both pins at vg1 and a zero puts them 0.3 V a side from it, twice the
    excursion of running data. During a zero the tail node rides the n gate (1.12 to 1.16 V), M1p
    is fully off, the bleed's Vgs (the gate line's common mode less the tail node) falls from 0.73
    to 0.63 V, and x1p climbs to G2 less M2's Vgs at the bleed's current (2.38 V, G2 itself pulled
    up 0.08 V by x1p and x2p). M1p already holds 1.27 V there; at the next one the tail node falls
    0.11 V in 20 ps before x1p follows, and the peak reads 1.32 V. Levers, each on a copy
    (charged_return at fast_hot; static_return at slow_cold, 7 bits; ac at slow and at the crossed
    ss, 3.135 V, 100 C, bcs corner):

    | change                                         | view       | charged_return | static_return | gain slow | gain ss bcs hot |
    |------------------------------------------------|------------|---------------:|--------------:|----------:|----------------:|
    | as built                                       | schematic  |        1.357 V |       1.313 V |  10.68 dB |         9.65 dB |
    | bleed 4 fingers (was 2)                        | schematic  |        1.311 V |       1.274 V |  10.25 dB |         9.23 dB |
    | bleed 3 fingers                                | schematic  |        1.333 V |       1.293 V |           |                 |
    | bleed 1 finger, gate on the opposite input     | schematic  |        1.315 V |       1.287 V |  10.50 dB |         9.47 dB |
    | Ccm from the bleed gates to the tail node      | schematic  |        1.335 V |       1.316 V |  10.68 dB |         9.65 dB |
    | as built                                       | extracted  |        1.326 V |       1.272 V |  10.72 dB |         9.70 dB |
    | Ccm to the tail node                           | extracted  |        1.303 V |               |           |                 |
    | vg1 0.51 vdd                                   | extracted  |        1.310 V |               |           |                 |
    | vg1 0.515 vdd                                  | extracted  |        1.295 V |       1.272 V |           |                 |
    | vg1 0.52 vdd                                   | extracted  |        1.280 V |       1.273 V |           |                 |
    | vg1 0.515 vdd, Ccm to the tail node            | extracted  |        1.272 V |       1.275 V |           |                 |
    | vg1 0.51 vdd, Ccm to the tail node (adopted)   | extracted  |        1.287 V |       1.274 V |  10.72 dB |         9.71 dB |

    (The schematic reads M1 and M2 high, because it has no G3 wiring; blanks were not run. The row
    "Ccm to the tail node" edited the extraction's Ccm terminal; the two rows below it with Ccm are
    drawn.) A wider bleed takes its current from M1 at balance, and the cross-coupled bleed
    subtracts its transconductance from M1's, so both cost the crossed corner more than 0.1 dB.
    Ccm on the tail node lets the bleed gates ride the tail node's steps, so each bleed keeps the
    Vgs of its time-averaged state (0.68 V at fast_hot, schematic) through a run of zeros, and costs no differential gain:
    the gates are still held at the line's common mode in dc. vg1 takes the rest: x1p's height
    follows vg2 and the tail node's low follows vg1, so a higher vg1 lowers M1's share while M2's
    and M3's stay. At 0.52 the input mux's test gate (Tmpn, gs) read 1.289 V at slow at the first
    zero; at 0.515 the test-mode line mean read -17.9 mV at slow_cold (limit +/-20), and with Ccm
    on the tail node the test-pin deck at fast and fast_hot and imux_idle at tt stopped on
    'timestep too small' at inp (the same decks ran through at 0.515 with Ccm on vss, and at 0.51
    with Ccm on the tail node). Fix: Ccm's bottom plate on the tail node s (a track of its own in
    the drawn cell, beside vss) and the ladder at vg1 0.51 vdd (Rl0 16.84, Rl1 10.30 kohm; vg2 and
    vg3 unchanged). The whole `signoff run` on a copy then read charged_return 1.260 (slow_cold) to
    1.287 V (fast_hot), the input mux 1.277 V at slow, static_return 1.283 V (slow_cold, 64 bits,
    M3), the test-mode line mean -13.8 to +0.9 mV, gain 10.72 dB and bandwidth 8.85 GHz at slow,
    and every other row of both configurations held.

79. **At swing code 0, data after a static input that the blocks had taken up overstressed the
    tail device at fast and fast_hot.** charged_return at code 0 (row charged_return_code0; the
    bench now sends 64 ones and 32 zeros after its PRBS7) read 1.305 V at fast and 1.332 V at
    fast_hot, each the Vds of the first cell's tail device Mt, in the second zero after a run of
    ones (at fast_hot the 64 ones); code 3 read 1.287 V at most (signoff sim, gain cells
    extracted). Where it is lost, read off the waveforms at fast_hot: a one leaves both pins at
    vg1 (1.767 V), and the next zero lifts the n gate to 2.128 V. An ideal source through ideal
    blocks would lift it 0.30 V to 2.067 V; at the first cell the gate overshoots that by 0.06 V
    in the first 50 ps. The tail node s follows that gate less M1n's Vgs, which at code
    0's smaller tail current (about 0.53 of code 3's at fast_hot) is 0.79 V (0.90 V at code 3), so s peaks at 1.332 V, and Mt's
    Vds is s itself. The last repair (item 78) raised s in this state: vg1 0.51 vdd lifts the gates, and Ccm on s keeps the bleeds' current through a zero, which M1n then
    does not carry. Levers:

    | change                                              | view      | code 0, fast_hot | code 0, fast | gain slow | gain ss bcs hot |
    |-----------------------------------------------------|-----------|-----------------:|-------------:|----------:|----------------:|
    | as built                                            | extracted |          1.332 V |      1.305 V |  10.72 dB |         9.71 dB |
    | Rt 8 ohm, rsil from Mt's drain to s (netlist edit)  | extracted |          1.259 V |      1.250 V |  10.55 dB |                 |
    | Rt 6 ohm (netlist edit)                             | extracted |          1.276 V |      1.265 V |  10.60 dB |                 |
    | Rt 6 ohm, four bars drawn (adopted)                 | extracted |          1.277 V |      1.264 V |  10.60 dB |         9.61 dB |

    (Figures: the gain cells' largest lv voltage, Mt's Vds in each case. The netlist edits put Rt
    into the extraction and the schematic netlist on a copy; blanks were not run.) Levers that move
    s itself were left: vg1 back at 0.505 vdd, or Ccm back on vss, takes 14 or 7 mV off the tail
    (runs on copies before this fix, not repeated) and gives back the M1 overstress of item 78; a narrower M1 raises its Vgs but costs gain at the crossed corner. A series resistor
    takes the voltage from the tail device alone: Mt's Vds is s less the tail current times Rt,
    while s, M1, M2 and M3 do not move. The cost is Mt's output conductance at code 3: its Vds at
    slow, 3.465 V falls from 0.98 to 0.87 V (Vgs 0.70 V), the tail current by 2.4% (ac at slow:
    11.79 against 12.08 mA) and the gain by 0.12 dB. Fix: Rt, four rsil bars of 3 um by 9 um in
    parallel (6.0 ohm at 27 C), one at each of the tail row's four straps, between Mt's drain st
    and s; each bar carries 3.8 mA at fast_hot, 1.3 mA/um against rsil's 2 mA/um. The drawn cell
    grew to 16,950 um2 (DRC clean, LVS matched). The whole `signoff run` on the working tree then
    read charged_return at code 0 1.209 (slow_cold) to 1.277 V (fast_hot; the input mux's test gate
    1.277 V at slow), at code 3 1.257 to 1.285 V, gain 10.60 dB and bandwidth 8.81 GHz at slow,
    eye 1.61 V at slow, and every other row held; `signoff run signoff/gaincell.toml` passed
    (cell_static_edge 1.218 V at fast) once the lone cell's benches saved st, whose device
    terminals meas/stress.py reads; make crossed read 9.61 dB at ss, 3.135 V, 100 C, bcs (was
    9.71 dB).
