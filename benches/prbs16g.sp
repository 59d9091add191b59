* prbs16g: the whole driver in mission mode, 16 Gb/s PRBS7, 600 mVpp differential input
* Figures: eye_height_v, swing_vpp, bit_errors (meas/eye.py), power_mw (mean, both supplies).
* Input: two PWL sources (build/stim/prbs16g.inc, meas/stim.py: 254 bits, 15 ps edges, from 1 ns),
* EMF +-0.3 V a side through 50 ohm and the bench's 100 nF DC blocks: 300 mVpp a side at the matched
* input, 600 mVpp differential. Output: AC-coupled (100 nF) into 2 x 50 ohm. te = tclk = 0, tsel = 1.

*** Include
.include dut.inc
.include ../build/stim/prbs16g.inc

*** Options and parameters
.option method=gear reltol=1e-4 abstol=1e-10
.param ain=0.6

*** Force
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50


.control
save v(op) v(on) v(vdd) v(vdd12) i(vvdd) i(vvdd12)
tran 1p 17n
* mean power from both supplies over the pattern (after the first 2 ns)
let pwr = -(v(vdd)*i(vvdd) + v(vdd12)*i(vvdd12))
meas tran pwr_avg avg pwr from=3n to=17n
let power_mw = pwr_avg*1000
print power_mw
write prbs16g.raw v(op) v(on)
.endc
.end
