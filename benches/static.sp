* static: the input held static, then the first opposite edge (design review R3; second review of the
* plan, case 1). The pins are DC-coupled through 50 ohm to vg1 +/- 0.15 V (an EMF of +/- 0.3 V a side
* about vg1, the 600 mVpp input held at one bit), so the operating point is the state after an
* infinitely long run: gate networks settled to the ladder, chokes carrying the whole on-side current.
* At 1 ns the input flips (15 ps edge) and the bench watches 5 ns, the first edge after a static
* input, when the choke of the side that switches off drives its current into 25 ohm.
* Figures (meas/stress.py): vmax_lv_v over the whole run, vmax_static_v (the held state),
* vmax_edge_v (the 5 ns after the edge), vjunction_v; a line names the worst device.

*** Include
.include dut.inc

*** Options
.option method=gear reltol=1e-4 abstol=1e-10 interp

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
tran 2p 6n
write static.raw allv
.endc
.end
