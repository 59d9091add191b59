* cellstatic: one drawn gain cell, static input and its first edge
* ----------------------------------------------------------------------------------------------

*** Include
.include ../spice/ms_lumped.spice
.include ../build/netlists/ms_bias.spice
.include ../build/netlists/ms_gterm.spice
.include ../build/netlists/ms_gbuf.spice
.include ../build/netlists/ms_gcell.spice

*** Options and parameters
.option method=gear reltol=1e-4 abstol=1e-10
.param vdd=3.465 vdd12=1.2

*** Supplies
vvdd vdd 0 {vdd}
vvdd12 vdd12 0 {vdd12}

*** Bias
iibias vdd ibias 100u
* the mux's offset current (imb) has no mux here: it returns to vdd
* swing code 3 (both pins on vdd12)
xbias ibias vt vg1 vg2 vg3 vbn vdd vdd12 0 vdd vdd12 vdd12 itrim ms_bias

*** Force
* gates DC-coupled to the buffered centre +/- 0.3 V through 50 ohm, flipped at 1 ns with a 15 ps
* edge; sources on the ladder's own vg1 would pull it down through the termination by the buffer's
* offset over 50 ohm
vsp sp gcm pwl(0 0.3 1n 0.3 1.015n -0.3)
vsn sn gcm pwl(0 -0.3 1n -0.3 1.015n 0.3)
rsp sp gp 50
rsn sn gn 50
* the termination centre held at vg1 by the gate-line buffer, as in the driver
xgterm gp gn gcm 0 ms_gterm
xgbuf vg1 gcm gcm vdd 0 ms_gbuf

*** Cell and load
xcell gp gn dp dn vg2 vg3 vt 0 ms_gcell
* each drain on its own choke, AC-coupled into 100 ohm, as in cellstress
xchp vdd dp ms_choke
xchn vdd dn ms_choke
cop dp op 100n
con dn on 100n
rop op 0 100
ron on 0 100

*** Control
.control
* the cell is read from its own device listing
listing e > listing.txt
* the nets of the cell's devices (meas/stress.py reads every terminal of every device)
save gp gn dp dn vg2 vg3 vt xcell.s xcell.st xcell.x1p xcell.x1n xcell.x2p xcell.x2n
+ xcell.g2p xcell.g2n xcell.g3p xcell.g3n xcell.vcm
* Steps of at most 20 ps after the edge, which sets its own. Every computed point is written,
* because ngspice's interp drops points once a step is longer than the print step.
tran 2p 14n 0 20p
write cellstatic.raw
.endc
.end
