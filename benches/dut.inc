* dut.inc: bench core, the driver with supplies, bias and meter
* ----------------------------------------------------------------------------------------------
.include ../spice/moorstack.spice
.include ../build/netlists/cells.spice
* supplies, set by each corner
.param vdd=3.3 vdd12=1.2
vvdd vdd 0 {vdd}
vvdd12 vdd12 0 {vdd12}
* bench bias current: 100 uA into the pin
iibias vdd ibias 100u
* the driver; inputs, te, tclk, tsel and the output load are each bench's own
xdut inp inn outp outn tpin te tclk tsel ibias vdd vdd12 0 moorstack
* DC meter on the test pin: 1 Mohm parallel 100 pF
rmeter tpin 0 1meg
cmeter tpin 0 100p
