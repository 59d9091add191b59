* testmode_entry: te raised with tclk low, then PRBS7 at 500 Mb/s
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
* operating point in mission mode (te and tclk low, the seed preset); te rises at 2 ns while every
* lv device is watched (second review, case 1)
vte te_s 0 pwl(0 0 2n 0 2.05n {vdd12})
rte te_s te 50
* The first tclk edge comes at 7 ns, so the pattern starts after the logic's two-flop release.
vtclk tclk_s 0 pulse(0 {vdd12} 7n 50p 50p 0.95n 2n)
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
tran 5p 60n 0 50p
write testmode_entry.raw allv
.endc
.end
