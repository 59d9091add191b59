* code_change: a swing-code change after a static input, 3.465 V
* ----------------------------------------------------------------------------------------------

*** Include
* the bench's own swing pins (a step in time), so not dut.inc
.include ../spice/moorstack.spice
.include ../build/netlists/cells.spice

*** Options and parameters
* KLU at pivrel 0.01, as transfer and testpin
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.01
* cfrom: the code before the change (3 or 0), the code after is the other; tcode: the change (1 ns
* edges on both pins); tedge: the first opposite edge after the change, where the drains' common
* mode stands furthest from its settled value: 1.1 us after 3 to 0 (the lift, +61 mV) and 5.8 us
* after 0 to 3 (the dip, -25 mV), from 30 us runs at fast_hot, where the current step is largest.
* make code-change-scan (2026-12-22) puts these delays within 0.5 mV of the peak lift at fast and
* slow_cold and within 2 mV of the dip at fast; at slow_cold the dip is 9 mV at 21 us against 1 mV here.
.param vdd=3.3 vdd12=1.2 cfrom=3 tcode=10n
.param tedge={cfrom > 1.5 ? 1.1u : 5.8u}
.param swfrom = {cfrom > 1.5 ? 1 : 0}

*** Supplies, bias and the driver
vvdd vdd 0 {vdd}
vvdd12 vdd12 0 {vdd12}
iibias vdd ibias 100u
vsw1 swing1 0 pwl(0 {swfrom*vdd12} {tcode} {swfrom*vdd12} {tcode+1n} {(1-swfrom)*vdd12})
vsw0 swing0 0 pwl(0 {swfrom*vdd12} {tcode} {swfrom*vdd12} {tcode+1n} {(1-swfrom)*vdd12})
* trim code 0: every trim pin low
xdut inp inn outp outn tpin te tclk tsel swing1 swing0 0 0 0 0 0 0 ibias vdd vdd12 0 moorstack
rmeter tpin 0 1meg
cmeter tpin 0 100p

*** Force
* As static: the input is DC-coupled at one bit (vg1 +/- 0.3 V EMF through 50 ohm, halved by the
* termination), so that the operating point is the state after an infinitely long run at the old
* code. It flips at tcode + tedge.
.param vg1n={0.51*vdd}
.param tflip={tcode + tedge}
vsp sp 0 pwl(0 {vg1n+0.3} {tflip} {vg1n+0.3} {tflip+15p} {vg1n-0.3})
vsn sn 0 pwl(0 {vg1n-0.3} {tflip} {vg1n-0.3} {tflip+15p} {vg1n+0.3})
rsp sp inp 50
rsn sn inn 50
* mission mode
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

*** Analysis
* Steps of at most 5 ns through the code change (the switched share's 10 us filter and the chokes'
* 0.4 us), then the edge sets its own, and 300 ns of relaxation after it.
.tran 2p {tcode + tedge + 300n} 0 5n
* the drains' common mode at the back termination (V): settled, and its highest and lowest before
* the edge (the lift is cmhi - cm0, the dip cmlo - cm0)
.meas tran cm0 find par('(v(xdut.dbp) + v(xdut.dbn))/2') at={tcode}
.meas tran cmhi max par('(v(xdut.dbp) + v(xdut.dbn))/2') from={tcode} to={tcode + tedge}
.meas tran cmlo min par('(v(xdut.dbp) + v(xdut.dbn))/2') from={tcode} to={tcode + tedge}

*** Control
.control
* The logic's XSPICE devices make ngspice lower trtol to 1 for the whole circuit. The analog circuit
* keeps ngspice's default of 7, since the lower value only adds steps.
set xtrtol=7
listing e > listing.txt
save allv
run
write code_change.raw allv
.endc
.end
