# MoorStack review table

Each finding of the design review of the plan (R1 to R9), and each case of the second review of the
plan (issue 5), with the test or run that shows it and its result. "Row" means a row of
`signoff run signoff/moorstack.toml`, run by CI at every corner it names; "recorded run" means a run
of `benches/review.sh` (a copy of a deck at tt, changed by sed), whose figures are copied here with
the date. All figures are from schematic netlists (kind models); nothing is extracted yet.

| finding | test or run | result |
|---|---|---|
| R1 detector replica in another state | row testpin_error (benches/testpin.sp, every corner: reading/true printed for 0.4, 0.8, 1.2, 1.6 Vpp as ratio_1..4); recorded run `benches/review.sh r1` (1010 against PRBS7, tt) | testpin_error: tt 8.7% (reading/true 1.05, 1.08, 1.09, 1.02 at 0.36, 0.78, 1.16, 2.18 Vpp true), slow 11.2%, fast 2.9%, fast_hot 4.6%, slow_cold no reading (signoff run, 2026-12-20). The 1010 run (`benches/review.sh r1`) is written but was not run in this session |
| R2 R_i too small for 40 ns | row stress_64_ones (benches/stress64.sp, 3.465 V, every corner; prints the worst device, terminal pair and time, during the run and in the 5 ns after, and the gain cells alone); recorded run `benches/review.sh r2` (R_i 50 kohm against 0.25/0.5 Mohm) | tt, 3.465 V, gain cells: 1.239 V with the chosen R_i, 1.262 V with 50 kohm (recorded run r2, 2026-12-20, schematic). Whole IP at tt: 1.276 V, set by a stdcell buffer of the logic (see design notes). Corners: whole IP 1.232 (slow), 1.321 (fast), 1.326 V (fast_hot, logic buffer; gain cells 1.207 V); slow_cold 2.19 V on a dead operating point (signoff run, 2026-12-20) |
| R3 off stack loses its division | the keep-alive bleed in ms_gcell; row static_edge (benches/static.sp: input held at -/+ 0.3 V, settled, then the first opposite edge, 3.465 V, every corner) | static_edge: 1.343 V at tt, 1.324 to 1.360 V over the corners, M2 of a gain cell after the edge: missed, pending (signoff run, 2026-12-20). The static state itself: 1.275 V at tt |
| R4 gain misses 10 dB at slow | row gain_1g at every corner; benches/ac.sp prints M1's gm, gm/Id and the tail current beside gain and bandwidth | gain_1g: tt 11.07 dB (gm 45.3 mS, gm/Id 9.44), slow 10.18 dB (40.3 mS, 8.89), fast 11.29 dB, fast_hot 9.86 dB (42.1 mS, 8.38): missed at fast_hot; slow_cold reads no gain because the operating point fails there (signoff run, 2026-12-20) |
| R5 mux cannot pass vg1 from 1.2 V | ms_imux drives its gates from vlo/vhi referred to vdd, wells on vg1; recorded run `benches/review.sh r5` (ac with the mux shorted); benches/testmode.sp prints vg1_v, gline_dc_v, tail_ma | tt: with the mux 11.07 dB, 7.86 GHz, S11 -8.6 dB; shorted 12.16 dB, 8.98 GHz, S11 -14.3 dB (recorded run r5, 2026-12-20): the mux costs 1.09 dB against its 1.5 dB budget. testmode at tt: vg1 1.124 V, gate-line mean 1.137 V, tail 11.05 mA (signoff sim, 2026-12-20) |
| R6 PRBS7 never loads its seed | rtl/ms_prbs7.sv: asynchronous preset of 7'h7F while te = 0, release through two flops, all-zero escape; spice/ms_logic.spice starts the Verilator model from a random state (sim_args, seed 7); row testmode_corners | testmode at tt: 0 bit errors in 170 bits, 1.64 Vpp (signoff sim, 2026-12-20). The Icarus reset test and the period-127 check of the logic's bench are not built yet (pending: logic_bench) |
| R7 offset bench through DC blocks | benches/offset.sp: DC-coupled sources at vg1 -/+ 1 mV, Gm from the choke currents over the gate voltages; row offset (30 samples at tt); recorded run `benches/review.sh r7` (5 mV planted on one M1 in a copy) | 30 samples at tt: mean -/+ 3 sigma -4.19 to 4.13 mV, sigma 1.39 mV (signoff sim, 2026-12-20). Planted 5 mV on M1p of the first cell: reads -1.43 mV (about 5/4 = 1.25 mV; the first cell's M1 carries slightly more of the summed Gm), 0.0 mV without it (recorded run r7) |
| R8 vdd without vdd12 or ibias | the ladder makes vg1, vg2, vg3 from vdd together; nothing on the line is tied to vdd12 | the sequencing bench is not built yet (pending: sequencing) |
| R9 no select for the test pin | pin tsel; ms_omux; benches/testpin.sp and benches/testmode.sp switch tsel within the run | testmode at tt: tpin 0.680 V (peak) and 0.956 V (baseline), K (peak - baseline) = 1.66 Vpp against 1.64 Vpp true (signoff sim, 2026-12-20) |
| Issue 5, case 1: first edge after a static input | row static_edge | held: 1.343 V at tt, up to 1.360 V at slow_cold (3.465 V); pending |
| Issue 5, case 2: no pin bias in test mode | 10 kohm rppd from each pin to vg1 in ms_imux | fixed in the circuit; the te-fall sequence run is not built yet (pending: testmode_exit) |
| Issue 5, case 3: common-mode stability | none yet | not built yet (pending: cm_stability) |
| Issue 5, case 4: choke droop at 500 Mb/s | 20 uH choke (spice/ms_lumped.spice); meas/testpin.py's true swing is mean one minus mean zero at the bit centres | fixed; see row testpin_error |
