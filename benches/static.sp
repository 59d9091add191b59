* static: the input held static, then the first opposite edge, 3.465 V
* ----------------------------------------------------------------------------------------------
* The pins are DC-coupled through 50 ohm to vg1 -/+ 0.15 V (the 600 mVpp input held at one bit), so
* the operating point is the state after an infinitely long run: gate networks settled, chokes
* carrying the whole on-side current. At 1 ns the input flips (15 ps edge). The choke of the side
* that turns off then drives its current into 25 ohm and lifts that drain by about 0.9 V, decaying
* over L / 25 ohm = 0.8 us, so the run goes on for 300 ns: longer than every gate network's time
* constant (phase relax), where a ladder-referenced gate would have let its share go.

*** Include
.include dut.inc

*** Options
.option method=gear reltol=1e-4 abstol=1e-10

*** Force: DC-coupled, vg1 +/- 0.3 V EMF through 50 ohm; the 50 ohm gate-line termination halves it
.param vg1n={0.48*vdd}
vsp sp 0 pwl(0 {vg1n+0.3} 1n {vg1n+0.3} 1.015n {vg1n-0.3})
vsn sn 0 pwl(0 {vg1n-0.3} 1n {vg1n-0.3} 1.015n {vg1n+0.3})
rsp sp inp 50
rsn sn inn 50
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
listing e > listing.txt
save allv
tran 2p 300n 0 20p
write static.raw allv
.endc
.end
