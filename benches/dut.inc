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
* offset trim code, -31 to 31 (trim[5] high for a negative code), static 1.2 V CMOS like the swing
* code: a bench sets trim, or takes 0. The code is a source, so a search can alter it without a reset.
.param trim=0
vtrim tcode 0 {trim}
btrim5 trim5 0 v = v(vdd12) * u(-v(tcode) - 0.5)
btrim4 trim4 0 v = v(vdd12) * (floor((min(abs(v(tcode)), 31) + 0.25)/16) - 2*floor((min(abs(v(tcode)), 31) + 0.25)/32))
btrim3 trim3 0 v = v(vdd12) * (floor((min(abs(v(tcode)), 31) + 0.25)/8) - 2*floor((min(abs(v(tcode)), 31) + 0.25)/16))
btrim2 trim2 0 v = v(vdd12) * (floor((min(abs(v(tcode)), 31) + 0.25)/4) - 2*floor((min(abs(v(tcode)), 31) + 0.25)/8))
btrim1 trim1 0 v = v(vdd12) * (floor((min(abs(v(tcode)), 31) + 0.25)/2) - 2*floor((min(abs(v(tcode)), 31) + 0.25)/4))
btrim0 trim0 0 v = v(vdd12) * (floor(min(abs(v(tcode)), 31) + 0.25) - 2*floor((min(abs(v(tcode)), 31) + 0.25)/2))
* the driver; inputs, te, tclk, tsel and the output load are each bench's own
xdut inp inn outp outn tpin te tclk tsel swing1 swing0 trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd vdd12 0
+ moorstack
* DC meter on the test pin: 1 Mohm parallel 100 pF
rmeter tpin 0 1meg
cmeter tpin 0 100p
