* static_return: the data's return after a static input, 3.465 V
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options and parameters
* KLU at pivrel 0.1, as static
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1
* nret: bits of the opposite level before the data returns: 7 (the longest run of PRBS7) or 64 (the
* 64-ones row's run). tret: the return edge.
.param nret=7
.param tret={1n + nret*62.5p}

*** Force
* As static: the input is DC-coupled at one bit (vg1 +/- 0.3 V EMF through 50 ohm, halved by the
* termination), so that the operating point is the state after an infinitely long run. It flips at
* 1 ns and returns at tret, 15 ps edges.
.param vg1n={0.51*vdd}
vsp sp 0 pwl(0 {vg1n+0.3} 1n {vg1n+0.3} 1.015n {vg1n-0.3} {tret} {vg1n-0.3} {tret+15p} {vg1n+0.3})
vsn sn 0 pwl(0 {vg1n-0.3} 1n {vg1n-0.3} 1.015n {vg1n+0.3} {tret} {vg1n+0.3} {tret+15p} {vg1n-0.3})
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
* The first edge lifts the turned-off side's drain by about 1 V for L / 25 ohm = 0.8 us, and the
* return edge turns that side's M1 on under the lifted drain. The return restores the held state's
* currents, so the drain is back within about 0.2 ns and the stress peaks within 0.1 ns of the
* return edge; the run lasts 40 ns, 35 ns or more after it.
tran 2p 40n 0 100p
write static_return.raw allv
.endc
.end
