* prbs16g: the whole driver at 16 Gb/s, PRBS7, 600 mVpp
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc
* 254 bits of PRBS7 from 1 ns, 15 ps edges
.include ../build/stim/prbs16g.inc

*** Options and parameters
* KLU, because ngspice's default solver took up to four times as long on each step of the driver.
* pivrel 0.1, because with the gate-line buffer holding the termination centre KLU's default
* pivoting fell back to a transient operating point at several corners (gmin and source stepping).
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1
.param ain=0.6

*** Force
* EMF +/-0.3 V a side through 50 ohm and DC blocks: 600 mVpp differential at the matched input
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
* mission mode
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

*** Control
.control
* The logic's XSPICE devices make ngspice lower trtol to 1 for the whole circuit. The analog circuit
* keeps ngspice's default of 7, since the lower value only adds steps.
set xtrtol=7
save v(op) v(on) v(vdd) v(vdd12) i(vvdd) i(vvdd12)
* steps of at most 3 ps, since tran 1p alone caps every step at 1 ps
tran 1p 17n 0 3p
* mean power from both supplies over the pattern (after the first 2 ns)
let pwr = -(v(vdd)*i(vvdd) + v(vdd12)*i(vvdd12))
meas tran pwr_avg avg pwr from=3n to=17n
let power_mw = pwr_avg*1000
print power_mw
write prbs16g.raw v(op) v(on)
.endc
.end
