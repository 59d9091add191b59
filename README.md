# MoorStack

MoorStack is a 16 Gb/s, 1.6 Vpp differential modulator driver on IHP SG13G2: a four-cell distributed
amplifier whose gain cells are three sg13_lv transistors stacked over a tail, so that a 3.3 V supply
swings the output of a Mach-Zehnder modulator while no thin-oxide device sees more than 1.3 V. Each
stack's third gate follows its own drain (0.6 in dc, about 0.7 in ac), so the division holds through
long runs and after a static input. A production test mode drives the driver from an on-chip PRBS7
and reads its swing on one DC test pin, so a DC tester can screen it without a high-speed probe.
The gain cell is drawn (Magic), DRC and LVS clean, and placed back four times as its extraction;
every other block is a transistor schematic.

## Block diagram

```
 inp/inn ─▶ Lg/2 ─▶ ms_imux ─▶ gate line: Lg/2 ─ Lg ─ Lg ─ Lg ─ Lg/2 ─▶ ms_gterm (2 x 50 ohm rppd, centre at vg1)
 (bench,              ▲  ▲           │      │      │      │
  50 ohm)             │  └ hv open-drain divider   ms_gcell x4, drawn (M1, M2, M3 over Mt; G2 from the ladder,
 te ──────────────────┘                           │      │      │      │   G3 from its own drain; bleed)
 tclk ▶ ms_prbs7 (SV, d_cosim) ▶ stdcell inverters        ▼
   ms_dterm ◀─ drain line: Ld/2 ─ Ld ─ Ld ─ Ld ─ Ld/2 ─▶ outp/outn ─▶ 2 x 50 ohm (AC-coupled)
   (2 x 50 ohm rppd, centre ─ cmim ─ vdd)  ▲ 20 uH choke to vdd (each side)   │
 ibias ▶ ms_bias ▶ vt, vg1, vg2, vg3, vbn                       ms_pdet (cmim sense, replica), 1.2 V
 tsel ─────────────────────────────────────────────────────────▶ ms_omux ─▶ tpin
```

## Results

RESULTS_TABLE

## Use

Tools the project needs, all on the machine: ngspice 45, xschem, Magic, KLayout (its Python
module), Verilator, Python 3 with numpy, scikit-rf, matplotlib and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and **`signoff`**, the project's sign-off command. Only the last line `SIGNOFF PASS` of
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`).

Set up and run the main job (the whole driver at typical, 16 Gb/s PRBS7, through `signoff sim`;
prints eye height, swing, bit errors and power, and writes `build/eye_tt.png`):

    python3 -m pip install numpy scikit-rf matplotlib pytest klayout && make eye

Set up and pass the tests (pytest of `meas/`, then `signoff run` whole on each configuration in
`signoff/`, then the pending list), exactly as CI does:

    bash .ci/run

While designing, one bench at one corner: `make all && signoff sim signoff/moorstack.toml ac --corner slow`.
Recorded runs, each on a copy of the project: `benches/review.sh r2|r5|r7|r10|r18`,
`make testpin-1010`, `make testpin-mismatch`, `make sequencing`, `make crossed`.

## Files

| what | where |
|---|---|
| leaf cells (xschem), one block a file, sizes with their reasons beside the devices | `cells/ms_gcell.sch`, `ms_gterm`, `ms_dterm`, `ms_bias`, `ms_imux`, `ms_pdet`, `ms_omux` |
| the drawn gain cell (Magic Tcl), its GDS fix-up, extraction and plot | `layout/`, `doc/ms_gcell_layout.png` |
| SPICE above the cells: lumped lines and chokes, the lines, the logic's wrapper, the top | `spice/` |
| PRBS7 logic (SystemVerilog, co-simulated by d_cosim with Verilator) | `rtl/ms_prbs7.sv`, `mk/logic.mk` |
| benches (plain ngspice decks) | `benches/` |
| measurement scripts and their tests | `meas/`, `tests/cases/` |
| sign-off configurations, locked limits, pending list, planted faults | `signoff/`, `tests/faults/` |
| design-review table, design notes | `doc/design_review.rst`, `doc/design-notes.md` |

## Pins

| pin | kind | level | function |
|---|---|---|---|
| inp, inn | input | ac | CML data through 50 ohm, DC-blocked on the bench; the IP holds the pins at vg1 through 10 kohm |
| outp, outn | output | 3.3 V dc | drain-line outputs, AC-coupled by the bench into 2 x 50 ohm |
| vdd | supply | 3.3 V +/-5% | stack, chokes, ladder, mux gate drive, test divider |
| vdd12 | supply | 1.2 V +/-5% | detector, output mux, logic |
| vss | ground | 0 | grounded p-substrate |
| ibias | input | about 0.65 V | bench bias current, 100 uA into the pin |
| tclk | input | 1.2 V CMOS | 500 MHz tester clock (held low in mission mode) |
| te | input | 1.2 V CMOS | 1: test mode, the input mux takes the on-chip PRBS7; 0: mission mode, seed loaded |
| tsel | input | 1.2 V CMOS | test-pin select: 1 peak reading, 0 zero-signal baseline |
| tpin | output | 0 to 1.2 V dc | DC test pin, for a meter (1 Mohm, 100 pF) |
