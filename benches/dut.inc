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
* swing code (3: the specified 1.6 Vpp driver, 0: the least swing), static 1.2 V CMOS from the host's
* registers, so each pin follows vdd12: a bench sets swing, or takes code 3
.param swing=3
esw1 swing1 0 vdd12 0 {floor(swing/2 + 0.01)}
esw0 swing0 0 vdd12 0 {swing - 2*floor(swing/2 + 0.01)}
* the driver; inputs, te, tclk, tsel and the output load are each bench's own
xdut inp inn outp outn tpin te tclk tsel swing1 swing0 ibias vdd vdd12 0 moorstack
* DC meter on the test pin: 1 Mohm parallel 100 pF
rmeter tpin 0 1meg
cmeter tpin 0 100p
