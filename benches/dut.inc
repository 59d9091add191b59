* MoorStack bench core, included by every transistor bench: supplies from the corner ({vdd}, {vdd12}),
* the bench bias current, the whole driver, and the test pin's meter. Inputs, te, tclk, tsel and the
* output load are each bench's own.
.include ../spice/moorstack.spice
.include ../build/netlists/cells.spice
.param vdd=3.3 vdd12=1.2
vvdd vdd 0 {vdd}
vvdd12 vdd12 0 {vdd12}
* bench bias current: 100 uA into the pin
iibias vdd ibias 100u
xdut inp inn outp outn tpin te tclk tsel ibias vdd vdd12 0 moorstack
* DC meter on the test pin: 1 Mohm parallel 100 pF
rmeter tpin 0 1meg
cmeter tpin 0 100p
