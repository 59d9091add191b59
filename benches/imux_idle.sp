* imux_idle: input mux after a 10 us idle input, then toggled, 3.465 V
* ----------------------------------------------------------------------------------------------

*** Include
.include ../spice/ms_lumped.spice
.include ../spice/ms_lines.spice
.include ../build/netlists/cells.spice

*** Options and parameters
* KLU with pivrel 0.1, as the driver's decks: the default solver lost the operating point at
* slow_cold with the gate-line buffer in place
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1
.param vdd=3.3 vdd12=1.2

*** Supplies and bias
vvdd vdd 0 {vdd}
vvdd12 vdd12 0 {vdd12}
iibias vdd ibias 100u
* swing code 3 (both pins on vdd12)
xbias ibias vt vg1 vg2 vg3 vbn vdd vdd12 0 imb vdd12 vdd12 itrim ms_bias

*** Mux and its load
* The mux between its pad half sections and the gate line with its four gain cells and termination.
* The cells' drains sit on vdd, their DC level in the driver, since only the mux is judged here.
xlip inp imp ms_lind lval=0.55n
xlin inn imn ms_lind lval=0.55n
ximux imp imn prbsp prbsn te glp gln gcm imb vdd vdd12 0 ms_imux
xgline glp gln g1p g2p g3p g4p g1n g2n g3n g4n gep gen ms_gline
xgterm gep gen gcm 0 ms_gterm
xgbuf vg1 gcm gcm vdd 0 ms_gbuf
xcell1 g1p g1n vdd vdd vg2 vg3 vt 0 ms_gcell
xcell2 g2p g2n vdd vdd vg2 vg3 vt 0 ms_gcell
xcell3 g3p g3n vdd vdd vg2 vg3 vt 0 ms_gcell
xcell4 g4p g4n vdd vdd vg2 vg3 vt 0 ms_gcell
* mission mode, the logic's outputs low
vte te 0 0
vprbsp prbsp 0 0
vprbsn prbsn 0 0

*** Force
* 600 mVpp differential through 50 ohm and the bench's 100 nF blocks: the input idles at one level
* for 10 us, then toggles every bit at 16 Gb/s for 4 ns (15 ps edges)
.param ta=10u tb=62.5p te=15p
vsp sp spt pwl(0 0 1n 0 {1n+te} 0.15)
vtp spt 0 pulse(0 -0.3 {ta} {te} {te} {tb-te} {2*tb})
vsn sn snt pwl(0 0 1n 0 {1n+te} -0.15)
vtn snt 0 pulse(0 0.3 {ta} {te} {te} {tb-te} {2*tb})
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n

*** Control
.control
listing e > listing.txt
* the mux's own nodes only: a 10 us record of every node runs to 170 MB
save imp imn glp gln vg1 gcm imb vdd te prbsp prbsn
+ ximux.dn ximux.dp ximux.en3 ximux.en3b ximux.en4b ximux.gnn ximux.gnp ximux.gpn ximux.gpp ximux.kd ximux.nbn ximux.nbp ximux.odn ximux.odp ximux.pbn ximux.pbp ximux.top ximux.vmh ximux.vml
* 10 ns steps at most through the idle (1 ns steps gave the same figures at fast)
tran 2p 10.004u 0 10n
write imux_idle.raw
.endc
.end
