* testmode_exit: te falls after a long test
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
* KLU, because ngspice's default solver took up to four times as long on each step of the driver.
* pivrel 0.1, because with the gate-line buffer holding the termination centre KLU's default
* pivoting fell back to a transient operating point at several corners (gmin and source stepping).
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1

*** Force
* quiet input on its DC blocks
rsp inp_s 0 50
rsn inn_s 0 50
cbp inp_s inp 100n
cbn inn_s inn 100n
* The operating point is solved with te low: the pins sit at vg1 in either mode, so it already holds
* the blocks as a long test leaves them. With te high at time zero the logic's outputs are not
* complementary, both open-drain devices sit off and the divider lifts vg1 to 2.36 V (tt).
* te up at 2 ns and down at 60 ns, then 60 ns of mission mode
vte te_s 0 pwl(0 0 2n 0 2.05n {vdd12} 60n {vdd12} 60.05n 0)
rte te_s te 50
vtclk tclk_s 0 pulse(0 {vdd12} 5n 50p 50p 0.95n 2n)
rtclk tclk_s tclk 50
vtsel tsel_s 0 {vdd12}
rtsel tsel_s tsel 50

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
* Steps of at most 50 ps between the edges, which set their own. Every computed point is written,
* because ngspice's interp drops points once a step is longer than the print step.
tran 5p 120n 0 50p
* Gate line and pins against vg1 after the exit. The pins are held at vg1 through 10 kohm in test
* mode, so their DC blocks must still be charged and not pull the line (second review, case 2).
meas tran vg1_end avg v(xdut.vg1) from=100n to=120n
meas tran glp_end avg v(xdut.glp) from=100n to=120n
meas tran gln_end avg v(xdut.gln) from=100n to=120n
meas tran inp_end avg v(inp) from=100n to=120n
meas tran inn_end avg v(inn) from=100n to=120n
let gline_shift_mv = ((glp_end + gln_end)/2 - vg1_end)*1000
let pin_shift_mv = ((inp_end + inn_end)/2 - vg1_end)*1000
print gline_shift_mv pin_shift_mv
write testmode_exit.raw allv
.endc
.end
