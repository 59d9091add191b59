* cellstress: one drawn gain cell through 64 ones at 16 Gb/s
* ----------------------------------------------------------------------------------------------

*** Include
.include ../spice/ms_lumped.spice
.include ../build/netlists/ms_bias.spice
.include ../build/netlists/ms_gterm.spice
.include ../build/netlists/ms_gbuf.spice
.include ../build/netlists/ms_gcell.spice
.include ../build/stim/cellstress.inc

*** Options and parameters
.option method=gear reltol=1e-4 abstol=1e-10 interp
.param vdd=3.465 vdd12=1.2 ain=0.6

*** Supplies
vvdd vdd 0 {vdd}
vvdd12 vdd12 0 {vdd12}

*** Bias
iibias vdd ibias 100u
* the mux's offset current (imb) has no mux here: it returns to vdd
* swing code 3 (both pins on vdd12)
xbias ibias vt vg1 vg2 vg3 vbn vdd vdd12 0 vdd vdd12 vdd12 itrim ms_bias

*** Force
* stress64's pattern without the lead-in, through 50 ohm and 100 nF, terminated as at the gate
* line's far end: +/-0.15 V a gate
rsp sp spr 50
rsn sn snr 50
cbp spr gp 100n
cbn snr gn 100n
* the termination centre held at vg1 by the gate-line buffer, as in the driver
xgterm gp gn gcm 0 ms_gterm
xgbuf vg1 gcm gcm vdd 0 ms_gbuf

*** Cell and load
xcell gp gn dp dn vg2 vg3 vt 0 ms_gcell
* Each drain has its own choke and is AC-coupled into 100 ohm, so the cell's 12 to 13 mA tail swings
* its drains by about +/-0.47 V, as the four cells swing their 25 ohm drain line (design review, R19).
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
tran 2p 14n
write cellstress.raw
.endc
.end
