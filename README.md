# MoorStack

MoorStack is a 16 Gb/s, 1.6 Vpp differential modulator driver on IHP SG13G2: a four-cell distributed
amplifier whose gain cells are three sg13_lv transistors stacked over a tail, so that a 3.3 V supply
swings the output of a Mach-Zehnder modulator while no thin-oxide device sees more than 1.3 V. A
production test mode drives it from an on-chip PRBS7 and reads its swing on one DC test pin, so a DC
tester can screen it without a high-speed probe. Status: first cut, every block a transistor
schematic, working at the typical corner; nothing is drawn yet. At slow_cold the DC operating point
fails in mission mode and the driver reads as off there (signoff/pending).

## Block diagram

```
 inp/inn ─▶ ms_imux ─▶ gate line: Lg/2 ─ Lg ─ Lg ─ Lg ─ Lg/2 ─▶ ms_gterm (2 x 50 ohm rppd, centre at vg1)
 (bench,     ▲  ▲           │      │      │      │
  50 ohm)    │  └ rppd      ms_gcell x4 (M1, M2, M3 over Mt; R_i rhigh, C_i cmim on G2, G3; bleed)
 te ─────────┘    divider   │      │      │      │
 tclk ▶ ms_prbs7 (SV, d_cosim) ▶ stdcell buffers     ▼
   ms_dterm ◀─ drain line: Ld/2 ─ Ld ─ Ld ─ Ld ─ Ld/2 ─▶ outp/outn ─▶ 2 x 50 ohm (AC-coupled)
   (2 x 50 ohm rppd, centre ─ cmim ─ vdd)  ▲ 20 uH choke to vdd (each side)   │
 ibias ▶ ms_bias ▶ vt, vg1, vg2, vg3, vbn                       ms_pdet (cmim sense, replica), 1.2 V
 tsel ─────────────────────────────────────────────────────────▶ ms_omux ─▶ tpin
```

## Results

All figures are from schematic netlists (kind models: every leaf cell simulated from its xschem
netlist with junction areas and estimated wire loads; nothing is drawn or extracted yet), made by
`signoff run signoff/moorstack.toml` on 2026-12-20 (the run behind this commit's pending list), at
the corner named. Typical: tt, 3.3 V (3.465 V where the row says so), 27 C, vdd12 1.2 V.

| row (specification) | limit | tt | worst corner | status |
|---|---|---|---|---|
| differential gain at 1 GHz (ac) | >= 10 dB | 11.07 dB | slow_cold: no gain (operating point fails, tails off); else fast_hot 9.86 dB | pending |
| 3-dB bandwidth (ac) | >= 8 GHz | 7.86 GHz | slow 7.18 GHz | pending |
| stability, least mu (ac) | >= 1 | 1.023 | slow 1.021 (slow_cold's 1.012 is of a driver that is off) | met |
| eye height, 16 Gb/s PRBS7, slow (prbs16g) | >= 1.12 V | (1.62 V) | slow 1.41 V | met |
| swing at tt, function_tt (prbs16g) | >= 1.6 Vpp | 1.72 Vpp | tt only | met |
| bit errors, 16 Gb/s (prbs16g) | 0 | 0 | slow_cold 33 of 224 (driver off: the operating point fails there) | pending |
| power (prbs16g) | <= 340 mW | 161 mW | tt only | met |
| largest lv device voltage, 64 ones, 3.465 V (stress64) | <= 1.3 V | 1.276 V (a stdcell of the logic; gain cells 1.239 V) | fast_hot 1.326 V (logic buffer; gain cells 1.207 V); slow_cold 2.19 V (mux, dead operating point) | pending |
| offset, 3 sigma, 30 samples at tt (offset) | within 10 mV | -4.19 to 4.13 mV | tt only | met |
| test-pin error, 500 Mb/s (testpin) | <= 10% | 8.7% | slow 11.2%; slow_cold no reading; fast 2.9%, fast_hot 4.6% | pending |
| test-pin reach, low / high swing (testpin) | <= 0.4 / >= 1.6 Vpp | 0.363 / 2.18 Vpp | high: slow_cold (no swing), pending; low: read as met at slow_cold only because the driver is off there | pending (high) |
| test-mode bit errors, 500 Mb/s (testmode) | 0 | 0 | 0 at every corner | met |
| static input then an edge, 3.465 V (static; project row) | <= 1.3 V | 1.343 V | slow_cold 1.360 V | pending |
| model, logic bench, flow rows | | not built | | pending |

Stretch rows (printed, gate nothing): S11 -8.6 dB and S22 -9.1 dB at tt (limit -10 dB); junction
reverse bias 3.84 V against 12 V at tt, 3.465 V. The main job (`make eye`, tt) draws the eye below
from the same deck: eye 1.62 V, swing 1.72 Vpp, 0 errors, 161 mW.

![eye at tt](doc/eye_tt.png)

(doc/eye_tt.png is generated: meas/eye.py --png, in the post step of bench prbs16g of that signoff run, tt.)

## Use

Tools the project needs, all on the machine: ngspice 45, xschem, Verilator, Python 3 with numpy,
scikit-rf, matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the
project's sign-off command. Only the last line `SIGNOFF PASS` of `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which
is what the first cut reaches.

Set up and run the main job (the whole driver at typical, 16 Gb/s PRBS7; prints eye height, swing,
bit errors and power, and writes `build/eye_tt.png`):

    python3 -m pip install numpy scikit-rf matplotlib pytest && make eye

Set up and pass the tests (pytest of `meas/`, then `signoff run` whole on each configuration in
`signoff/`, then the pending list), exactly as CI does:

    bash .ci/run

While designing, one bench at one corner: `make netlists logic stim && signoff sim signoff/moorstack.toml prbs16g --corner tt`.

## Files

| what | where |
|---|---|
| leaf cells (xschem), one block a file, sizes with their reasons beside the devices | `cells/ms_gcell.sch`, `ms_gterm`, `ms_dterm`, `ms_bias`, `ms_imux`, `ms_pdet`, `ms_omux` |
| SPICE above them: lumped lines and chokes, the lines, the logic's wrapper, the top | `spice/` |
| PRBS7 logic (SystemVerilog, co-simulated by d_cosim with Verilator) | `rtl/ms_prbs7.sv`, `mk/logic.mk` |
| benches (plain ngspice decks) | `benches/` |
| measurement scripts and their tests | `meas/`, `tests/cases/` |
| sign-off configuration, locked limits, pending list | `signoff/` |
| design-review table, design notes | `doc/design_review.rst`, `docs/design-notes.md` |

## Pins

| pin | kind | level | function |
|---|---|---|---|
| inp, inn | input | ac | CML data through 50 ohm, DC-blocked on the bench; the IP holds the pins at vg1 through 10 kohm |
| outp, outn | output | 3.3 V dc | drain-line outputs, AC-coupled by the bench into 2 x 50 ohm |
| vdd | supply | 3.3 V +/-5% | stack, chokes, ladder, mux gate drive |
| vdd12 | supply | 1.2 V +/-5% | detector, output mux, logic |
| vss | ground | 0 | grounded p-substrate |
| ibias | input | about 0.65 V | bench bias current, 100 uA into the pin |
| tclk | input | 1.2 V CMOS | 500 MHz tester clock (held low in mission mode) |
| te | input | 1.2 V CMOS | 1: test mode, the input mux takes the on-chip PRBS7; 0: mission mode, seed loaded |
| tsel | input | 1.2 V CMOS | test-pin select: 1 peak reading, 0 zero-signal baseline |
| tpin | output | 0 to 1.2 V dc | DC test pin, for a meter (1 Mohm, 100 pF) |
