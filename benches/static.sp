* static: input held static, then the first opposite edge, 3.465 V
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
* KLU, because ngspice's default solver took up to four times as long on each step of the driver.
* pivrel 0.1, because with the gate-line buffer holding the termination centre KLU's default
* pivoting fell back to a transient operating point at several corners (gmin and source stepping).
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1

*** Force
* The input is DC-coupled at one bit (vg1 +/- 0.3 V EMF through 50 ohm, halved by the termination),
* so that the operating point is the state after an infinitely long run. It flips at 1 ns.
.param vg1n={0.51*vdd}
vsp sp 0 pwl(0 {vg1n+0.3} 1n {vg1n+0.3} 1.015n {vg1n-0.3})
vsn sn 0 pwl(0 {vg1n-0.3} 1n {vg1n-0.3} 1.015n {vg1n+0.3})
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

*** Control
.control
* The logic's XSPICE devices make ngspice lower trtol to 1 for the whole circuit. The analog circuit
* keeps ngspice's default of 7, since the lower value only adds steps.
set xtrtol=7
listing e > listing.txt
save allv
* The turned-off side's choke lifts its drain by about 0.9 V, decaying over L / 25 ohm = 0.8 us, so the
* run lasts 300 ns: longer than every gate network's time constant, where a ladder-referenced gate
* would have let its share go. The edge sets its own steps, and the slow relaxation needs no more
* than 100 ps.
tran 2p 300n 0 100p
write static.raw allv
.endc
.end
