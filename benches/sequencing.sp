* sequencing: supply and bias order, up and down (design review R8, R22)
* ----------------------------------------------------------------------------------------------

*** Include
* the bench's own supplies, so not dut.inc
.include ../spice/moorstack.spice
.include ../build/netlists/cells.spice

*** Parameters
* cblock = 1n gives DC blocks that settle within the hold, so that the supply order alone is seen
* (make sequencing runs both); down = 1 runs the orders backwards from a settled driver; tramp is
* each supply's ramp time
.param vdd=3.3 vdd12=1.2 order=3 cblock=100n down=0 tramp=100u swing=3

*** Options
.option method=gear reltol=1e-4 abstol=1e-10

*** Supplies and bias
* two steps, each a ramp of tramp (100 us), with the first group held alone to 201 us
* order   first step, from 1 us     second step, from 201 us
*   1     vdd, ibias                vdd12
*   2     vdd, vdd12                ibias
*   3     vdd                       vdd12, ibias
*   4     vdd12, ibias              vdd (the reverse order)
* Power-down takes the same groups in reverse: the second group falls first. Its operating point
* is the running driver, so the 100 nF blocks start charged.
.param late_vdd   = {order == 4 ? 1 : 0}
.param late_vdd12 = {order == 1 || order == 3 ? 1 : 0}
.param late_ibias = {order == 2 || order == 3 ? 1 : 0}
.param tvdd   = {abs(late_vdd - down) > 0.5 ? 201u : 1u}
.param tvdd12 = {abs(late_vdd12 - down) > 0.5 ? 201u : 1u}
.param tibias = {abs(late_ibias - down) > 0.5 ? 201u : 1u}
.param on0 = {down > 0.5 ? 1 : 0}
vvdd vdd 0 pwl(0 {on0*vdd} {tvdd} {on0*vdd} {tvdd+tramp} {(1-on0)*vdd})
vvdd12 vdd12 0 pwl(0 {on0*vdd12} {tvdd12} {on0*vdd12} {tvdd12+tramp} {(1-on0)*vdd12})
iibias vdd ibias pwl(0 {on0*100u} {tibias} {on0*100u} {tibias+tramp} {(1-on0)*100u})
* the swing pins come from the host's 1.2 V registers, so they follow vdd12 (low while it is off)
esw1 swing1 0 vdd12 0 {floor(swing/2 + 0.01)}
esw0 swing0 0 vdd12 0 {swing - 2*floor(swing/2 + 0.01)}
* trim code 0: every trim pin low
xdut inp inn outp outn tpin te tclk tsel swing1 swing0 0 0 0 0 0 0 ibias vdd vdd12 0 moorstack
rmeter tpin 0 1meg
cmeter tpin 0 100p

*** Force
* quiet input on its DC blocks, which charge as the supplies rise (and discharge as they fall)
rsp inp_s 0 50
rsn inn_s 0 50
cbp inp_s inp {cblock}
cbn inn_s inn {cblock}
* mission mode, tsel following vdd12
vte te_s 0 0
rte te_s te 50
vtclk tclk_s 0 0
rtclk tclk_s tclk 50
vtsel tsel_s 0 pwl(0 {on0*vdd12} {tvdd12} {on0*vdd12} {tvdd12+tramp} {(1-on0)*vdd12})
rtsel tsel_s tsel 50

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

*** Control
.control
listing e > listing.txt
save allv
tran 100n 350u
write sequencing.raw allv
.endc
.end
