# MoorStack datasheet

MoorStack is a 16 Gb/s differential driver for a Mach-Zehnder modulator on IHP SG13G2. Four
stacked-FET gain cells form a distributed amplifier between a gate line and a drain line, and the
3.3 V supply swings 1.6 Vpp differential into the modulator's 2 x 50 ohm while no sg13_lv device
sees more than 1.3 V, even through long runs of one symbol. A production test mode drives the amplifier from an on-chip PRBS7 generator
and puts its output swing on one DC pin, so that a DC tester can screen the part without a
high-speed probe. Two static pins, swing[1:0], select four output swings (1, 0.85, 0.72 and 0.61
of the full swing at tt), and six more, trim[5:0], cancel the input offset in steps of 0.25 mV.

## 1. Description

Each gain cell is a differential pair of three sg13_lv nMOS in series over an sg13_lv tail, with
6 ohm of rsil between the tail device's drain and the pair's sources. Its drop keeps the tail
device's Vds within 1.3 V at the least swing, when a charged input block lifts one gate and the
pair's sources follow it. The second gate is held by the bias ladder through R_i and C_i, the third follows its own drain through
a resistive and capacitive divider, so the drain swing is shared between the three devices of a stack in every
state, through long runs of one symbol, after a static input (DC-coupled, or through input blocks
that have taken it up) and when the data returns after it. The bias mirror copies the bench
current, with a share from vdd through rhigh that rises with temperature, into the tails and sets
the ladder as fractions of vdd. The swing code scales that copy: ground-side switches on the
swing pins add cascoded shares of the reference to a fixed share, and the switched shares reach
the tails through an RC of 10 us, so a code change moves the tail current slowly against the
chokes. The input mux's offset current, the detector's bias and the offset trim's reference come from
the reference before the code, so no code moves them. The trim DAC sinks a few microamps from one
end of the gate line's termination, which the termination turns into a differential DC level at
the cells' gates. The input mux passes the bench pair in mission mode and a divided
PRBS7 in test mode. Each of its mission gates is held through its own resistor at about 1 V from
its own channel's DC, so its capacitance follows the line and its Vgs stays fixed through the
swing, after a static input and while the line is low at power-up. Should ibias go while vdd
stands, a monitor of the bias current feeds the mux's offset current from vdd instead. The gate
line's termination centre is held at vg1 by a buffer of hv devices with its own reference, which charges the input
coupling capacitors on the supply ramp and takes their charge back at power-down, so the line never
lags the stack's gate levels by more than the stack can share. A replica-subtracted peak detector on 1.2 V
senses the drain line through cap_cmim, and the output mux puts its peak reading or its
zero-signal baseline on the test pin.

The block diagram shows the signal path and the test block.

```
 inp/inn ─▶ Lg/2 ─▶ ms_imux ─▶ gate line: Lg/2 ─ Lg ─ Lg ─ Lg ─ Lg/2 ─▶ ms_gterm (2 x 50 ohm rppd, centre ◀─ ms_gbuf ◀─ vg1)
 (bench,              ▲  ▲           │      │      │      │
  50 ohm)             │  └ hv open-drain divider   ms_gcell x4, drawn (M1, M2, M3 over Mt; G2 from the ladder,
 te ──────────────────┘                           │      │      │      │   G3 from its own drain; bleed)
 tclk ▶ ms_prbs7 (SystemVerilog) ▶ stdcell inverters        ▼
   ms_dterm ◀─ drain line: Ld/2 ─ Ld ─ Ld ─ Ld ─ Ld/2 ─▶ outp/outn ─▶ 2 x 50 ohm (AC-coupled)
   (2 x 50 ohm rppd, centre ─ cmim ─ vdd)  ▲ 20 uH choke to vdd (each side)   │
 ibias, swing[1:0] ▶ ms_bias ▶ vt (by the code), vg1, vg2, vg3, vbn, imb   ms_pdet (cmim sense, replica), 1.2 V
 trim[5:0] ▶ ms_trim (5 uA steps, reference from ms_bias) ▶ gate-line termination ends (ep for a negative code, en for a positive one)
 tsel ─────────────────────────────────────────────────────────▶ ms_omux ─▶ tpin
```

Line inductors (Lg 1.1 nH, Ld 1.2 nH) and the chokes are lumped models with a Q of 10, outside the
drawn cells.

## 2. Pins

The driver has twenty pins. Levels are those of the benches.

| pin        | kind   | level          | function |
|------------|--------|----------------|----------|
| inp, inn   | input  | ac             | CML data through 50 ohm, DC-blocked on the board; held at the gate line's common mode through 10 kohm inside |
| outp, outn | output | 3.3 V dc       | drain-line outputs, AC-coupled into the modulator's 2 x 50 ohm |
| vdd        | supply | 3.3 V          | stacks, chokes, ladder, mux gate drive, test divider |
| vdd12      | supply | 1.2 V          | detector, output mux, logic |
| vss        | ground | 0 V            | grounded p-substrate |
| ibias      | input  | about 0.65 V   | bias current, 100 uA into the pin |
| tclk       | input  | 1.2 V CMOS     | 500 MHz tester clock, held low in mission mode |
| te         | input  | 1.2 V CMOS     | 1: test mode (on-chip PRBS7); 0: mission mode |
| tsel       | input  | 1.2 V CMOS     | test-pin select: 1 peak reading, 0 zero-signal baseline |
| tpin       | output | 0 to 1.2 V dc  | DC test pin, for a meter of 1 Mohm and 100 pF |
| swing[1:0] | input  | 1.2 V CMOS, static | swing code from the host's registers (section 5): 3 the specified driver, 0 the least swing; both low with vdd12 off |
| trim[5:0]  | input  | 1.2 V CMOS, static | offset trim from the host's registers (section 6): trim[5] the sign (high for a negative code), trim[4:0] the magnitude; all low with vdd12 off, which adds no current |

## 3. Operating conditions

The figures of section 4 are taken over these conditions, at the five corners named there.

| parameter                   | min    | typ   | max    | unit |
|-----------------------------|--------|-------|--------|------|
| vdd                         | 3.135  | 3.3   | 3.465  | V    |
| vdd12                       | 1.14   | 1.2   | 1.26   | V    |
| ambient temperature         | 0      | 27    | 100    | C    |
| ibias                       |        | 100   |        | uA   |
| input swing, differential, from 50 ohm a side into a matched 100 ohm (EMF +/-0.3 V a side) |        | 600   |        | mVpp |
| bit rate, mission mode      |        | 16    |        | Gb/s |
| load, each output           |        | 50    |        | ohm  |
| tclk, test mode             |        | 500   |        | MHz  |
| supply ramp time, each      | 100    |       |        | us   |
| input coupling capacitor    |        | 100   | 100    | nF   |

vdd, vdd12 and ibias may be applied and removed in any order, each ramp taking 100 us or longer,
with input coupling capacitors of up to 100 nF (rows sequencing and powerdown, section 4). When
ibias falls below about 40 uA while vdd stands, a monitor of the bias current takes the input mux's
offset current from vdd instead, so the mux stays on and the gate-line buffer discharges the
coupling capacitors as vdd falls. Ramps of 40 us are not held: the lv devices then reach 1.38 V at
slow (`make sequencing`).

The corners are tt (3.3 V, 27 C), slow (ss, 3.135 V, 100 C), slow_cold (ss, 3.135 V, 0 C), fast
(ff, 3.465 V, 0 C) and fast_hot (ff, 3.465 V, 100 C), with resistors, capacitors and bipolars at wcs
in the slow corners and bcs in the fast ones; vdd12 is 1.2, 1.14, 1.14, 1.26 and 1.26 V. The stress
rows are taken at 3.465 V at every corner.

## 4. Electrical characteristics

The table gives each row at every corner from one run: `bash .ci/run` on a clean clone,
2026-12-22 (`signoff run signoff/moorstack.toml` and `signoff run signoff/gaincell.toml`). The four
gain cells simulate their extracted layout (*extracted*); every other block simulates its
schematic, so rows of the gate-line buffer alone are *schematic*. Model rows come from the
Verilog-A model fitted to those transistors at the same corner (*model*).

| row                                   | limit      | tt     | slow   | slow_cold | fast   | fast_hot | unit | view      |
|---------------------------------------|------------|--------|--------|-----------|--------|----------|------|-----------|
| differential gain at 1 GHz            | >= 10      | 11.47  | 10.60  | 11.78     | 11.80  | 10.77    | dB   | extracted |
| 3-dB bandwidth                        | >= 8       | 10.26  | 8.81   | 9.24      | 11.43  | 11.11    | GHz  | extracted |
| least mu, 10 MHz to 50 GHz            | >= 1       | 1.100  | 1.096  | 1.095     | 1.105  | 1.107    |      | extracted |
| largest lv voltage, 64 ones, 3.465 V  | <= 1.3     | 1.204  | 1.243  | 1.200     | 1.265  | 1.263    | V    | extracted |
| junction reverse bias, 64 ones        | <= 12      | 4.01   | 3.93   | 3.98      | 4.08   | 4.02     | V    | extracted |
| static input, then an edge, 3.465 V   | <= 1.3     | 1.233  | 1.256  | 1.227     | 1.276  | 1.271    | V    | extracted |
| static input, return after 7 bits     | <= 1.3     | 1.233  | 1.249  | 1.268     | 1.276  | 1.271    | V    | extracted |
| static input, return after 64 bits    | <= 1.3     | 1.233  | 1.256  | 1.278     | 1.278  | 1.276    | V    | extracted |
| charged input blocks, then data       | <= 1.3     | 1.267  | 1.277  | 1.257     | 1.274  | 1.285    | V    | extracted |
| charged input blocks, data, code 0    | <= 1.3     | 1.225  | 1.277  | 1.209     | 1.271  | 1.277    | V    | extracted |
| input mux after a 10 us idle, 3.465 V | <= 1.3     | 1.154  | 1.225  | 1.154     | 1.127  | 1.212    | V    | extracted |
| test-mode entry, 3.465 V              | <= 1.3     | 1.211  | 1.201  | 1.200     | 1.269  | 1.269    | V    | extracted |
| test-mode exit, 3.465 V               | <= 1.3     | 1.217  | 1.201  | 1.201     | 1.278  | 1.278    | V    | extracted |
| bit errors, 16 Gb/s PRBS7             | 0          | 0      | 0      | 0         | 0      | 0        |      | extracted |
| test-pin error against true swing     | <= 10      | 1.95   | 4.30   | 3.85      | 2.71   | 1.69     | %    | extracted |
| test-mode bit errors, 500 Mb/s        | 0          | 0      | 0      | 0         | 0      | 0        |      | extracted |
| test-mode output swing                | >= 1.2     | 1.85   | 1.35   | 1.64      | 2.18   | 1.89     | Vpp  | extracted |
| test-mode line mean less vg1          | +/-20      | -5.8   | -11.7  | -13.8     | 0.8    | 0.6      | mV   | extracted |
| common-mode ringing, decay ratio      | <= 0.5     | 0.023  | 0.020  | 0.016     | 0.031  | 0.038    |      | extracted |
| buffer phase margin, 100 nF blocks    | >= 45      | 89.3   | 91.0   | 89.9      | 88.3   | 89.1     | deg  | schematic |
| buffer phase margin, 10 pF blocks     | >= 45      | 67.3   | 69.1   | 69.2      | 65.5   | 65.2     | deg  | schematic |
| buffer gain margin, 10 pF blocks      | >= 10      | 44.6   | 44.9   | 45.8      | 43.8   | 45.4     | dB   | schematic |
| centre move for a 0.3 mA load         | +/-5       | -0.39  | -0.67  | -0.46     | -0.31  | -0.40    | mV   | schematic |
| swing step, least (swing_step_min)    | >= 1       | 1.40   | 1.32   | 1.39      | 1.40   | 1.29     | dB   | extracted |
| swing step, largest (swing_step_max)  | <= 2       | 1.43   | 1.36   | 1.50      | 1.49   | 1.44     | dB   | extracted |
| trim range each way (trim_range)      | >= 7       | 7.71   | 7.81   | 7.88      | 7.69   | 7.77     | mV   | extracted |
| trim step nonlinearity (trim_dnl)     | <= 0.5     | 0.019  | 0.020  | 0.023     | 0.018  | 0.016    | step | extracted |
| \|Sdd11\| to 8 GHz (stretch)          | <= -10     | -14.52 | -15.04 | -15.26    | -13.85 | -13.59   | dB   | extracted |
| \|Sdd22\| to 8 GHz (stretch)          | <= -10     | -11.96 | -13.24 | -13.03    | -10.89 | -11.09   | dB   | extracted |
| model against transistors at 1 GHz    | <= 0.5     | 0.016  | 0.012  | 0.013     | 0.024  | 0.026    | dB   | model     |
| gain at 1 GHz on the model            | >= 10      | 11.49  | 10.61  | 11.79     | 11.83  | 10.80    | dB   | model     |
| PRBS15 eye at 25 Gb/s, open (stretch) | >= 50      | 70.9   | 70.9   | 71.0      | 69.4   | 68.1     | %    | model     |

The other rows are held at one corner, over a mismatch run, over supply orders or on the drawn
cell alone. The next table gives the worst figure of each, from the same run.

| row                                                  | limit      | figure              | view      |
|------------------------------------------------------|------------|---------------------|-----------|
| eye height, 600 mVpp (section 3), 16 Gb/s PRBS7, slow | >= 1.12 V  | 1.61 V              | extracted |
| output swing, 16 Gb/s PRBS7, tt                      | >= 1.6 Vpp | 1.96 Vpp            | extracted |
| power, both supplies, tt                             | <= 340 mW  | 176 mW              | extracted |
| input-referred offset, 3 sigma of 30 samples, tt     | <= 10 mV   | -2.57 to 2.88 mV    | extracted |
| offset after the trim search, 30 samples, tt (trim_residual) | +/-0.5 mV | -0.13 to 0.13 mV | extracted |
| test-pin reach, least and greatest true swing        | <= 0.4, >= 1.6 Vpp | 0.370 (slow_cold), 1.750 Vpp (slow_cold) | extracted |
| supply sequencing, any order, 100 nF input blocks, fast and slow | <= 1.3 V | 1.26 V (the logic at vdd12; gain cells 1.19 V, input mux 1.20 V) | extracted |
| power-down, orders 1 and 4 (ibias last or with vdd)  | <= 1.3 V   | 1.27 V (fast, the logic at vdd12; gain cells 1.22 V) | extracted |
| power-down, orders 2 and 3 (ibias first)             | <= 1.3 V   | 1.27 V (fast, the logic at vdd12); 1.26 V (slow, M1) | extracted |
| one drawn gain cell through 64 ones (gaincell)       | <= 1.3 V   | 1.170 V (slow_cold) | extracted |
| one drawn gain cell, static input then an edge (gaincell) | <= 1.3 V | 1.218 V (fast) | extracted |
| static input then an edge at code 0, slow_cold and fast | <= 1.3 V | 1.269 V (fast) | extracted |
| 64 ones at code 0, fast and fast_hot                 | <= 1.3 V   | 1.263 V (fast)      | extracted |
| code change 3 to 0 and 0 to 3 after a static input, then the first edge, slow_cold and fast | <= 1.3 V | 1.274 V (fast, 3 to 0) | extracted |
| PRBS7 logic: failures, unknown outputs after te = 0  | 0, 0       | 0, 0                | RTL       |
| logic flow: violations, setup slack, hold slack      | 0, >= 0, >= 0 | 0, 0.632 ns, 0.077 ns | routed |

Section 11 lists what is open and the crossed corners.

## 5. Swing control

swing[1:0] select the output swing by scaling the tails' reference current to 1, 0.743, 0.583 and
0.447 of its value (codes 3 to 0). The swing follows the current less than in proportion where the
pairs switch only partly (code 3 with 600 mVpp in), so these currents give about 0.85, 0.72 and
0.61 of code 3's swing at tt. The pins are static inputs from the host's registers; with vdd12 off
both are low, which gives the least swing. A code may change at any time: the switched part of
the current moves as an exponential of 10 us, so the chokes carry the change into the load as a
common-mode move of the drains of at most +61 mV (3 to 0) and -25 mV (0 to 3) at fast_hot (`make
code-change-scan`, 2026-12-22), against +408 and -438 mV with an RC of 30 ns (`benches/review.sh
r26`, 30 us runs, 2026-12-21), and no lv device exceeds 1.3 V when the first opposite edge after a
static input comes where that move is largest (row code_change, section 4).

| code | swing[1:0] | swing, tt (Vpp) | swing, slow (Vpp) | of code 3, tt | eye height, slow (V) | power, tt (mW) | test-pin error, tt (%) |
|------|------------|-----------------|-------------------|---------------|----------------------|----------------|------------------------|
| 3    | 11         | 1.97            | 1.79              | 1             | 1.61                 | 176.0          | 1.95                   |
| 2    | 10         | 1.67            | 1.54              | 0.848         | 1.35                 | 141.9          | 2.24                   |
| 1    | 01         | 1.42            | 1.32              | 0.722         | 1.12                 | 115.9          | 2.65                   |
| 0    | 00         | 1.21            | 1.12              | 0.613         | 0.93                 | 95.3           | 3.47                   |

The swing is the mean high level less the mean low level of a 2 GHz square (four ones and four
zeros at 16 Gb/s, 600 mVpp in) and the power is that of the same run, from the swing_steps bench of
the run of section 4; the steps between codes are 1.29 to 1.50 dB at every corner (rows
swing_step_min and swing_step_max). The eye height is that of prbs16g at slow at each code (`make
swing-eye`, 2026-12-22; PRBS7 mean swing 1.71, 1.46, 1.23 and 1.03 Vpp), and the test-pin error
the largest of the test-pin bench's four swings at tt at each code (`make swing-testpin`,
2026-12-22). All are with the gain cells extracted and the other blocks schematic. The
specification's rows are held at code 3; the static-input, charged-input-block and 64-ones stress
rows are held at code 0 too (section 4).

## 6. Offset trim

trim[5:0] cancel the driver's input-referred offset. A DAC sinks trim[4:0] times 5 uA from one end
of the gate line's termination, en for a positive code (trim[5] low) and ep for a negative one, and
the 50 ohm termination turns the current into a differential DC level at every cell's M1 gates. A
positive code raises the gates' p side against the n side. With the application's AC-coupled input
the whole current flows in the termination, 0.25 mV a step, 31 steps each way; a DC-coupled 50 ohm
source takes about half of it. The termination centre's buffer holds the common mode as the code
changes. Code 0, and every pin low with vdd12 off, adds no current. The DAC's 5 uA reference is
copied from the bias before the swing code, so no swing code moves the step.

The table gives the DAC's figures at each corner from the trim_sweep bench of the run of section
4, which sweeps every code on the nominal sample and reads the first cell's gate differential.

| figure                                   | tt     | slow   | slow_cold | fast   | fast_hot | unit |
|------------------------------------------|--------|--------|-----------|--------|----------|------|
| step, AC-coupled input                   | 0.249  | 0.252  | 0.254     | 0.248  | 0.251    | mV   |
| step, DC-coupled 50 ohm source           | 0.128  | 0.125  | 0.127     | 0.133  | 0.134    | mV   |
| range each way (code +31 or -31)         | 7.71   | 7.81   | 7.88      | 7.69   | 7.77     | mV   |
| largest step nonlinearity                | 0.019  | 0.020  | 0.023     | 0.018  | 0.016    | step |

Over the 30 mismatch samples at tt (trim bench, same run), the offset with the input at rest reads
-1.56 to 2.09 mV before trim, the codes set are -7 to 8, and the residual after trim is -0.13 to
0.13 mV, every sample within the row's 0.5 mV. The step varies from 0.21 to 0.28 mV between samples
(sigma 0.013 mV), mainly through the small copy of the reference in the bias block, so a host
measures it rather than taking 0.25 mV. The nonlinearity is a slow bow: the copies' drains fall by
0.78 V from code 0 to full scale, so the last steps are a few percent short of the first. All these figures are with the gain cells extracted and the
other blocks schematic.

The code is found once, at test or at start-up, in the way the trim bench does it:
1. Set code 0 and read the offset with the input at rest (the bench reads the output current
   imbalance over Gm).
2. Read again at codes +1 and -1: half their difference is the step.
3. Set the code nearest to minus the offset over the step, with the sign of this section (a
   positive code raises the p side), and read again to confirm.

On a part, the reading can be the eye crossing of the modulator's output on a sampling scope, or a
monitor photodiode's reading against the code; neither of these readings was simulated here.

## 7. Typical curves

|Sdd21| of the whole driver at the five corners, from the ac bench (extracted gain cells):

![Sdd21 at the corners](sdd21_corners.png)

The eye at slow (3.135 V, 100 C), 600 mVpp PRBS7 at 16 Gb/s, from the prbs16g bench: 1.61 V high
and 1.71 Vpp of mean swing.

![eye at slow](eye_slow.png)

The first gain cell's devices through the 64-ones run (shaded) at the corner where the stress row is
worst (fast, 3.465 V). Each trace is the largest of |Vgs|, |Vgd| and |Vds| of one device. The
row's worst figure at this corner, 1.265 V, is in the output mux; the gain cells stay below
1.19 V and the input mux below 1.25 V at every corner.

![stack voltages through 64 ones](stress64.png)

The test pin's reading against the true output swing at the five corners, with the 10% band, from
the testpin bench:

![test-pin reading against swing](testpin.png)

The offset trim at the five corners, from the trim_sweep bench: the first cell's gate differential
against the code (top) and each step's departure from the mean step (bottom).

![offset trim](trim.png)

The curves were drawn by `make datasheet-plots` (meas/plots.py) from the run of section 4.

## 8. Test mode and tester procedure

In test mode the on-chip PRBS7 generator (x^7 + x^6 + 1, seed 7'h7F) drives the gate line through
the input mux's divider at the tester's clock rate, and the detector reads the drain line's swing.
The reading is the difference of two DC levels at the test pin taken with the same meter, so the
meter's offset cancels, and the baseline is the replica's zero-signal level.

1. Enable: apply vdd, vdd12 and ibias, then take te high with tclk running at 500 MHz. The
   generator leaves its seed on the third rising tclk edge after te rises.
2. Pattern: keep tclk running and wait 10 us before the first reading. The detector's sense nodes
   settle through their 5.4 Mohm bias within 1 to 2 us of the pattern's start (testpin bench).
3. Read the baseline: set tsel low and read tpin once it has settled (within 1 mV 140 ns after
   tsel switches, with a 1 Mohm, 100 pF meter).
4. Read the peak: set tsel high and read tpin after the same wait.
5. Subtract and scale: the swing is K (peak - baseline) with K = -5.60 (the peak lies below the
   baseline). K is fixed by the design and is the same at every corner.
6. Return to mission mode by taking te low. The generator is preset to its seed at once, and its
   outputs stay static.

The swing can also be read in mission mode with the bench's own 500 Mb/s pattern on inp and inn,
which is how the test-pin rows above were measured (0.37 to 1.77 Vpp true swing). In test mode the
output swing is 1.35 Vpp at slow and up to 2.18 Vpp at fast (section 4).

## 9. Behavioural model

models/ms_driver.va (OpenVAF) models the driver as input offset, a tanh compression and the
transfer function gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), driving a current into two 50 ohm
back terminations. At each corner the model bench fits it to the transistors: gain, poles and zero
to |Sdd21| from 0.2 GHz to 6 dB below the 1 GHz gain, holding the 1 GHz gain and the 3-dB point;
the knee and the offset to the DC transfer of the whole driver. The fitted parameters of the run of
section 4 are given in the table.

| corner    | gain (V/V) | fp1 = fp2 (GHz) | fz (GHz) | vknee (mV) | fit rms (dB) | model / transistor bandwidth (GHz) |
|-----------|------------|-----------------|----------|------------|--------------|------------------------------------|
| tt        | 3.632      | 4.59            | 2.42     | 361        | 0.28         | 10.16 / 10.26                      |
| slow      | 3.334      | 4.50            | 2.66     | 391        | 0.22         | 8.71 / 8.81                        |
| slow_cold | 3.805      | 4.54            | 2.61     | 331        | 0.30         | 9.08 / 9.24                        |
| fast      | 3.706      | 4.53            | 2.13     | 360        | 0.42         | 11.31 / 11.43                      |
| fast_hot  | 3.291      | 4.44            | 2.11     | 431        | 0.45         | 10.95 / 11.11                      |

The fit always lands on two equal real poles. The offset of the nominal DC transfer is below 0.1 uV
at every corner, so the model's offset parameter is set by the user (section 4 gives the spread
over mismatch). Above the fit band the lines' cut-off falls much faster than two poles: at 20 GHz
the transistors fall much further below their 1 GHz gain than the model does. Eyes at 25 Gb/s on
the model are therefore optimistic.

`make model-records` (2026-12-22) fits the model at slow and runs PRBS15 through it: at 16 Gb/s the
eye is 1.51 V high with 1.69 Vpp of mean swing (the transistors' PRBS7 eye at slow is 1.61 V), and
at 25 Gb/s 1.03 V with 1.45 Vpp (70.9% open).

![model and transistors, slow](model_sdd21.png)
![DC transfer and the model's tanh, slow](model_transfer.png)
![model eye, PRBS15 at 16 Gb/s, slow](model_eye16g.png)
![model eye, PRBS15 at 25 Gb/s, slow](model_eye25g.png)

## 10. Logic and layout

The test-mode generator, rtl/ms_prbs7.sv, has 11 flip-flops. Its testbench checks it in Verilator
against an independent PRBS7 model (release on the third edge, period 127, the all-zero escape, te
toggled mid-pattern, te near a clock edge), and a reset test in Icarus finds no unknown output
after te = 0. Through the kit's stock OpenROAD flow at 500 MHz with slow and fast Liberty and a 5%
derate it routes with no violation; the worst setup slack is 0.632 ns (slow) and the worst hold
slack 0.077 ns (fast).

The gain cell is drawn in Magic (layout/ms_gcell.tcl): 16,950 um2, DRC clean and LVS matched in the
run of section 4, with the pair common-centroid (ABBA) and dummies at the ends. The whole driver
places it four times as its capacitance extraction. On its own it holds its two rows through 64 ones
and after a static input, and both planted slips of the drawn cell fail one of them.

![drawn gain cell](ms_gcell_layout.png)

## 11. Limits and open rows

Every row of the specification and every row of the project's own is met in the run of section 4.
The pending list carries what is not built yet: the planted layout slip that LVS cannot see (three
drawn slips that LVS passes were tried, and none moves a row past its limit).

At the crossed corner ss, 3.135 V, 100 C with the passives at bcs, which the specification's ranges
allow but the five corners do not hold, the gain at 1 GHz is 9.61 dB (`make crossed`, extracted,
2026-12-22); the other four crossings read 10.40 to 11.95 dB, and the static edge 1.229 to 1.243 V.
The buffer's loop at the five crossings keeps a phase margin of 65.4 to 91.2 degrees and moves the
centre by at most 0.73 mV for a 0.3 mA load (same run, schematic).
