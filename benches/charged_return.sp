* charged_return: data after charged input blocks, 3.465 V
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc
* a one from time 0, then 64 zeros from 0.5 ns, 127 bits of PRBS7, 64 ones and 32 zeros, 30 ps edges
.include ../build/stim/charged_return.inc

*** Options and parameters
* KLU at pivrel 0.1, as stress64, and no interp, so that the raw file keeps every step of a peak
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1
.param ain=0.6

*** Force
* 600 mVpp differential through 50 ohm and the datasheet's 100 nF DC blocks. The operating point is
* solved with the source at its one, so each block holds the one's level less vg1, which is the
* state after an idle of tens of microseconds (the blocks' 100 nF x 100 ohm is 10 us). A zero then
* puts the pins 0.3 V a side from vg1, twice the excursion of running data, and a one puts them
* back at vg1.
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
tran 2p 18.5n
write charged_return.raw allv
.endc
.end
