* testmode_exit: te falls after a long test, with the bench's 100 nF DC blocks on the inputs
* Second review of the plan, case 2: while the mux looks away, each input pin is held at vg1 through
* 10 kohm, so its DC block must still be charged when the mission gates close again. The pins sit
* at vg1 through those 10 kohm in either mode, so the operating point, solved in mission mode with
* te low, already holds the blocks as a long test leaves them. An operating point with te high is
* not used: the logic's outputs are not complementary at DC, both open-drain devices then sit off
* and the divider lifts vg1 to 2.36 V (this bench with te high at time zero, tt, signoff sim).
* te rises at 2 ns, tclk runs at 500 MHz from 5 ns, te falls at 60 ns in 50 ps and the bench watches
* 60 ns of mission mode. Bench source quiet, 50 ohm; output AC-coupled into 2 x 50 ohm. The row
* holds it at 3.465 V.
* Figures (meas/stress.py): vmax_lv_v from time zero, vmax_test_v, vmax_exit_v, group figures and
* vjunction_v; a line names the worst device. From the deck: gline_shift_mv, the gate line's mean
* from 100 to 120 ns less vg1 (the pull that a discharged block would give), and pin_shift_mv, the
* input pins' mean less vg1 over the same span.

*** Include
.include dut.inc

*** Options
.option method=gear reltol=1e-4 abstol=1e-10 interp

*** Force
rsp inp_s 0 50
rsn inn_s 0 50
cbp inp_s inp 100n
cbn inn_s inn 100n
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

.control
listing e > listing.txt
save allv
tran 5p 120n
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
