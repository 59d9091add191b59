* sequencing: supply and bias order (design review R8)
* ----------------------------------------------------------------------------------------------

*** Include
* the bench's own supplies, so not dut.inc
.include ../spice/moorstack.spice
.include ../build/netlists/cells.spice

*** Parameters
* cblock = 1n gives DC blocks that settle within the hold, so that the supply order alone is seen
* (make sequencing runs both)
.param vdd=3.3 vdd12=1.2 order=3 cblock=100n

*** Options
.option method=gear reltol=1e-4 abstol=1e-10

*** Supplies and bias
* two steps, each a 100 us ramp, with the first group held alone to 201 us
* order   first step, 1 to 101 us   second step, 201 to 301 us
*   1     vdd, ibias                vdd12
*   2     vdd, vdd12                ibias
*   3     vdd                       vdd12, ibias
*   4     vdd12, ibias              vdd (the reverse order)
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
* quiet input on its DC blocks, which charge as the supplies rise
rsp inp_s 0 50
rsn inn_s 0 50
cbp inp_s inp {cblock}
cbn inn_s inn {cblock}
* mission mode, tsel following vdd12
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

*** Control
.control
listing e > listing.txt
save allv
tran 100n 350u
write sequencing.raw allv
.endc
.end
