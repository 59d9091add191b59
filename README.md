# MoorStack

MoorStack is a 16 Gb/s, 1.6 Vpp differential modulator driver on IHP SG13G2: a four-cell distributed
amplifier whose gain cells are three sg13_lv transistors stacked over a tail, so that a 3.3 V supply
swings the output of a Mach-Zehnder modulator while no thin-oxide device sees more than 1.3 V. Each
stack's third gate follows its own drain (0.6 in dc, about 0.7 in ac), so the division holds through
long runs, after a static input (DC-coupled, or through input blocks that have taken it up) and when
the data returns after it. A production test mode drives the driver from an on-chip PRBS7
and reads its swing on one DC test pin, so a DC tester can screen it without a high-speed probe.
Two static pins, swing[1:0], set four output swings (1, 0.85, 0.72 and 0.61 of the full swing at tt)
by scaling the tails' reference, slowly enough that a code change never overstresses a device.
Six more, trim[5:0], set an offset trim DAC that sinks 5 uA steps from one end of the gate line's
termination, 0.25 mV a step at the gates, 31 steps each way.
The gain cell is drawn (Magic), DRC and LVS clean, and placed back four times as its extraction;
every other block is a transistor schematic.

## Block diagram

```
 inp/inn ─▶ Lg/2 ─▶ ms_imux ─▶ gate line: Lg/2 ─ Lg ─ Lg ─ Lg ─ Lg/2 ─▶ ms_gterm (2 x 50 ohm rppd, centre ◀─ ms_gbuf ◀─ vg1)
 (bench,              ▲  ▲           │      │      │      │
  50 ohm)             │  └ hv open-drain divider   ms_gcell x4, drawn (M1, M2, M3 over Rt, Mt; G2 from the ladder,
 te ──────────────────┘                           │      │      │      │   G3 from its own drain; bleed)
 tclk ▶ ms_prbs7 (SV, d_cosim) ▶ stdcell inverters        ▼
   ms_dterm ◀─ drain line: Ld/2 ─ Ld ─ Ld ─ Ld ─ Ld/2 ─▶ outp/outn ─▶ 2 x 50 ohm (AC-coupled)
   (2 x 50 ohm rppd, centre ─ cmim ─ vdd)  ▲ 20 uH choke to vdd (each side)   │
 ibias, swing[1:0] ▶ ms_bias ▶ vt (by the code), vg1, vg2, vg3, vbn, imb   ms_pdet (cmim sense, replica), 1.2 V
 trim[5:0] ▶ ms_trim (5 uA steps, reference from ms_bias) ▶ gate-line termination ends (ep for a negative code, en for a positive one)
 tsel ─────────────────────────────────────────────────────────▶ ms_omux ─▶ tpin
```

## Results

Figures are from `signoff run signoff/moorstack.toml` and `signoff run signoff/gaincell.toml` in a
clean clone (`bash .ci/run` with an empty HOME and the distribution's python3, 2026-12-22, the run
behind this commit's pending list): the four gain cells simulate their extracted layout, every other
block its schematic. Rows are held at every corner (tt, slow, slow_cold, fast, fast_hot) unless the
row names one; stress rows at 3.465 V.

| row (specification) | limit | worst corner and figure | view | status |
|---|---|---|---|---|
| differential gain at 1 GHz (ac) | >= 10 dB | slow 10.60 dB (tt 11.47 dB) | extracted | met |
| 3-dB bandwidth (ac) | >= 8 GHz | slow 8.81 GHz (tt 10.26 GHz) | extracted | met |
| eye height, 16 Gb/s PRBS7, slow (prbs16g) | >= 1.12 V | slow 1.61 V | extracted | met |
| swing at tt, function_tt (prbs16g) | >= 1.6 Vpp | tt 1.96 Vpp | extracted | met |
| bit errors, 16 Gb/s (prbs16g) | 0 | 0 at every corner | extracted | met |
| power (prbs16g) | <= 340 mW | tt 176 mW | extracted | met |
| largest lv device voltage, 64 ones (stress64) | <= 1.3 V | fast 1.265 V (output mux); gain cells 1.19 V, input mux 1.24 V | extracted | met |
| lv device voltage, one drawn cell (cellstress) | <= 1.3 V | slow_cold 1.170 V | extracted | met |
| offset, 3 sigma, 30 samples at tt (offset) | within 10 mV | -2.57 to 2.88 mV | extracted | met |
| test-pin error, one K (testpin) | <= 10% | slow 4.30% (tt 1.95%) | extracted | met |
| test-pin reach, low / high (testpin) | <= 0.4 / >= 1.6 Vpp | 0.370 / 1.750 Vpp | extracted | met |
| test-mode bit errors, swing, line mean (testmode) | 0, >= 1.2 Vpp, +/-20 mV | 0; slow 1.35 Vpp; slow_cold -13.8 mV | extracted | met |
| stability, least mu (ac) | >= 1 | slow_cold 1.095 | extracted | met |
| common-mode ringing decay (cm_stability; project row) | <= 0.5 | fast_hot 0.038 | extracted | met |
| static input then an edge (static; project row) | <= 1.3 V | fast 1.276 V (output mux; gain cells 1.24 V) | extracted | met |
| static input, then the data's return after 7 and 64 bits (static_return; project row) | <= 1.3 V | slow_cold 1.278 V (64 bits, M3) and 1.268 V (7 bits, M2) | extracted | met |
| data after a static input that the 100 nF input blocks have taken up: 64 zeros, PRBS7, 64 ones, 32 zeros (charged_return; project row) | <= 1.3 V | fast_hot 1.285 V (M1); input mux 1.277 V at slow | extracted | met |
| the same at swing code 0 (charged_return_code0; project row) | <= 1.3 V | fast_hot 1.277 V (tail device Mt); input mux 1.277 V at slow | extracted | met |
| one drawn cell, static input then an edge (gaincell; project row) | <= 1.3 V | fast 1.218 V | extracted | met |
| input mux after a 10 us idle input (imux_idle; project row) | <= 1.3 V | slow 1.225 V | extracted | met |
| test-mode entry and exit (project rows) | <= 1.3 V | fast_hot 1.278 V | extracted | met |
| supply sequencing, 100 nF input blocks (project row) | <= 1.3 V | fast 1.26 V (the logic at vdd12; gain cells 1.19 V) | extracted | met |
| power-down, 100 nF input blocks charged (powerdown; project row) | <= 1.3 V | fast 1.27 V (the logic at vdd12); slow 1.26 V with ibias removed first | extracted | met |
| swing steps between neighbouring codes (swing_steps; project rows) | 1 to 2 dB | 1.29 dB (fast_hot) to 1.50 dB (slow_cold); tt 0.848, 0.722, 0.613 of code 3 | extracted | met |
| static input then an edge, and 64 ones, at code 0 (project rows) | <= 1.3 V | fast 1.269 V; fast 1.263 V | extracted | met |
| code change 3 to 0 and 0 to 3 after a static input (code_change; project row) | <= 1.3 V | fast 1.274 V (3 to 0) | extracted | met |
| offset after the trim search, 30 samples at tt (trim; project row) | within 0.5 mV | -0.13 to 0.13 mV (codes -7 to 8); sign-slip fault caught (23 of 30 samples out, worst 4.12 mV) | extracted | met |
| trim range each way and step nonlinearity (trim_sweep; project rows) | >= 7 mV, <= 0.5 step | fast 7.69 mV; slow_cold 0.023 step; step 0.248 to 0.254 mV (0.125 to 0.134 mV DC-coupled) | extracted | met |
| gate-line buffer: phase margin, gain margin, 0.3 mA load step (gbuf_loop; project rows) | >= 45 deg, >= 10 dB, within 5 mV | fast_hot 65.2 deg (10 pF blocks; 88 to 91 deg with 100 nF); 43.8 dB; slow -0.67 mV | schematic | met |
| line inductor Q, 1 to 10 GHz (lumped; project rows) | 9 to 11 | 9.90 to 10.09 | lumped model | met |
| drawn gain cell: DRC, LVS, faults (gaincell) | clean, match, both caught | 0 errors, match, 2 of 2 | layout | met |
| model against the transistors at 1 GHz, model_agreement (model) | <= 0.5 dB | fast_hot 0.026 dB | model, fitted to extracted | met |
| gain on the model, model_gain (model) | >= 10 dB | slow 10.61 dB (tt 11.49 dB); tail-halved fault caught | model, fitted to extracted | met |
| PRBS7 logic: self-checking bench, unknown outputs after te = 0 (logic; tt) | 0, 0 | 0 failures, 0 unknown outputs; wrong-tap fault caught | RTL | met |
| PRBS7 logic through the kit's OpenROAD flow, 500 MHz, slow and fast, 5% derate (flow) | 0 violations, slack >= 0 | 0; setup 0.632 ns (slow), hold 0.077 ns (fast) | routed layout | met |

Stretch rows (printed, gate nothing): S11 -13.6 dB at fast_hot and S22 -10.9 dB at fast (limit -10 dB);
junction reverse bias 4.08 V against 12 V; PRBS15 eye at 25 Gb/s on the model 68.1% open at fast_hot
(limit 50%). The crossed corners (`make crossed`, extracted, 2026-12-22) meet the gain row except ss at 3.135 V
and 100 C with bcs passives (9.61 dB; on the pending list); they are in
the design review table. The planted layout slip that LVS cannot see is not built yet (pending
list). CI's simulations added up to 1.18 hours of one core (229 runs) in this
run, 10.4 minutes on 8 cores; `make test` prints the sum. The datasheet is
`doc/datasheet.md`. The main job (`make eye`, tt) writes the eye to `build/eye_tt.png`; the drawn
gain cell is below (`doc/ms_gcell_layout.png`, made by `make layout-png`).

![drawn gain cell](doc/ms_gcell_layout.png)

## Use

Tools the project needs, all on the machine: ngspice 45, xschem, Magic, KLayout (its Python
module), OpenVAF, Verilator, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and **`signoff`**, the project's sign-off command. Only the last line
`SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list (`signoff/pending`).

Set up and run the main job (the whole driver at typical, 16 Gb/s PRBS7, through `signoff sim`;
prints eye height, swing, bit errors and power, and writes `build/eye_tt.png`):

    python3 -m venv .venv && .venv/bin/pip install numpy scipy scikit-rf matplotlib pytest klayout && PATH=$PWD/.venv/bin:$PATH make eye

Set up and pass the tests (pytest of `meas/`, then `signoff run` whole on each configuration in
`signoff/`, the simulation time that their run folders record, then the pending list), exactly as
CI does:

    bash .ci/run

While designing, one bench at one corner: `make all && signoff sim signoff/moorstack.toml ac --corner slow`.
Recorded runs, each on a copy of the project: `benches/review.sh r2|r5|r7|r10|r18|r21|r22|r25|r26`,
`make testpin-1010`, `make testpin-mismatch`, `make sequencing`, `make crossed`, `make swing-testpin`,
`make code-change-scan`; long records on
the model, `make model-records`; the logic's flow alone, `make flow`.

## Files

| what | where |
|---|---|
| leaf cells (xschem), one block a file, sizes with their reasons beside the devices | `cells/ms_gcell.sch`, `ms_gterm`, `ms_gbuf`, `ms_dterm`, `ms_bias`, `ms_trim`, `ms_imux`, `ms_pdet`, `ms_omux` |
| the drawn gain cell (Magic Tcl), its GDS fix-up, extraction and plot | `layout/`, `doc/ms_gcell_layout.png` |
| SPICE above the cells: lumped lines and chokes, the lines, the logic's wrapper, the top | `spice/` |
| PRBS7 logic (SystemVerilog, co-simulated by d_cosim with Verilator) | `rtl/ms_prbs7.sv`, `mk/logic.mk` |
| the logic's testbenches (Verilator, Icarus) and the script that runs them | `tb/`, `benches/logic.py` |
| the logic's OpenROAD flow (ihp-sg13g2 platform) and the script that runs it | `flow/ms_prbs7/`, `flow/run.py` |
| the driver's Verilog-A model and its fit to the transistors | `models/ms_driver.va`, `meas/model.py` |
| datasheet and its curves (`meas/plots.py`, `meas/records.py`) | `doc/datasheet.md`, `doc/*.png` |
| benches (plain ngspice decks) | `benches/` |
| measurement scripts and their tests | `meas/`, `tests/cases/` |
| sign-off configurations, locked limits, pending list, planted faults | `signoff/`, `tests/faults/` |
| design-review table, design notes | `doc/design_review.rst`, `doc/design-notes.md` |

## Pins

| pin | kind | level | function |
|---|---|---|---|
| inp, inn | input | ac | CML data through 50 ohm, DC-blocked on the bench; the IP holds the pins at the gate line's buffered common mode (vg1) through 10 kohm |
| outp, outn | output | 3.3 V dc | drain-line outputs, AC-coupled by the bench into 2 x 50 ohm |
| vdd | supply | 3.3 V +/-5% | stack, chokes, ladder, mux gate drive, test divider |
| vdd12 | supply | 1.2 V +/-5% | detector, output mux, logic |
| vss | ground | 0 | grounded p-substrate |
| ibias | input | about 0.65 V | bench bias current, 100 uA into the pin |
| tclk | input | 1.2 V CMOS | 500 MHz tester clock (held low in mission mode) |
| te | input | 1.2 V CMOS | 1: test mode, the input mux takes the on-chip PRBS7; 0: mission mode, seed loaded |
| tsel | input | 1.2 V CMOS | test-pin select: 1 peak reading, 0 zero-signal baseline |
| swing[1:0] | input | 1.2 V CMOS, static | swing code from the host's registers: 3 the specified 1.6 Vpp driver, 2, 1, 0 about 0.85, 0.72, 0.61 of its swing; low with vdd12 off (the least swing) |
| trim[5:0] | input | 1.2 V CMOS, static | offset trim from the host's registers: trim[5] the sign (low raises the gates' p side), trim[4:0] the magnitude in 0.25 mV steps; low with vdd12 off (no trim current) |
| tpin | output | 0 to 1.2 V dc | DC test pin, for a meter (1 Mohm, 100 pF) |
