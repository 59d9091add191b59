* sequencing: supply and bias order (design review R8)
* The supplies come up in two steps, each a 100 us ramp: the first group from 1 to 101 us, held
* alone to 201 us, then the second group from 201 to 301 us, watched to 350 us.
* order selects the groups:
*   1  vdd and ibias first, vdd12 at 0 until the second step
*   2  vdd and vdd12 first, ibias at 0 until the second step
*   3  vdd alone first, vdd12 and ibias at 0 until the second step
*   4  vdd12 and ibias first, vdd at 0 until the second step (the reverse order)
* Mission mode: te and tclk low, tsel follows vdd12. Bench input quiet on its 50 ohm source and
* DC blocks (cblock, 100 nF as on every bench), output AC-coupled into 2 x 50 ohm, so the blocks
* charge as the supplies rise. cblock = 1n gives blocks that settle within the hold, so that the
* supply order alone is seen (make sequencing runs both).
* The row holds it at 3.465 V. Figures (meas/stress.py): vmax_lv_v from time zero, vmax_first_v
* (first group up, second at 0), vmax_second_v, group figures, vjunction_v; a line names the worst
* device. The supplies are the bench's own here, so this deck does not include dut.inc.

*** Include
.include ../spice/moorstack.spice
.include ../build/netlists/cells.spice
.param vdd=3.3 vdd12=1.2 order=3 cblock=100n

*** Options
.option method=gear reltol=1e-4 abstol=1e-10

*** Supplies and bias, by order
.param tvdd   = {order == 4 ? 201u : 1u}
.param tvdd12 = {order == 1 || order == 3 ? 201u : 1u}
.param tibias = {order == 2 || order == 3 ? 201u : 1u}
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+100u} {vdd})
vvdd12 vdd12 0 pwl(0 0 {tvdd12} 0 {tvdd12+100u} {vdd12})
iibias vdd ibias pwl(0 0 {tibias} 0 {tibias+100u} 100u)
xdut inp inn outp outn tpin te tclk tsel ibias vdd vdd12 0 moorstack
rmeter tpin 0 1meg
cmeter tpin 0 100p

*** Force
rsp inp_s 0 50
rsn inn_s 0 50
cbp inp_s inp {cblock}
cbn inn_s inn {cblock}
vte te_s 0 0
rte te_s te 50
vtclk tclk_s 0 0
rtclk tclk_s tclk 50
vtsel tsel_s 0 pwl(0 0 {tvdd12} 0 {tvdd12+100u} {vdd12})
rtsel tsel_s tsel 50

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
listing e > listing.txt
save allv
tran 100n 350u
write sequencing.raw allv
.endc
.end
