* stress64: largest lv terminal voltages through 64 ones at 16 Gb/s
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc
* 127 bits of PRBS7 lead-in from 1 ns, 64 ones, 64 zeros, then 80 bits of PRBS7
.include ../build/stim/stress64.inc

*** Options and parameters
* KLU, because ngspice's default solver took up to four times as long on each step of the driver.
* pivrel 0.1, because with the gate-line buffer holding the termination centre KLU's default
* pivoting fell back to a transient operating point at several corners (gmin and source stepping).
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1 interp
.param ain=0.6

*** Force
* 600 mVpp differential through 50 ohm and DC blocks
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
listing e > listing.txt
save allv
tran 2p 22n
write stress64.raw allv
.endc
.end
