* transfer: DC transfer of the whole driver about vg1
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
* KLU with pivrel 0.01: the default solver lost this operating point at slow_cold with the gate-line
* buffer in place, and pivrel 0.1 lost it at tt where the C library's exp and log run without FMA (a
* NaN in the gmin steps; checked at five corners with and without GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA)
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.01

*** Force
* common mode and differential EMF, 50 ohm a side, DC-coupled
vcm cm 0 dc {0.51*vdd}
vdm dm 0 dc 0
bsp sp 0 v = v(cm) + v(dm)/2
bsn sn 0 v = v(cm) - v(dm)/2
rsp sp inp 50
rsn sn inn 50
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load
* AC-coupled: at DC the chokes carry the stacks' currents alone
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
* the common mode moves to the vg1 of a first operating point at 0.51 vdd, so the sweep does not
* pull the ladder
op
let vg1 = v(xdut.vg1)
set vg1s = "$&vg1"
alter vcm dc = $vg1s
dc vdm -1.6 1.6 0.05
* the stacks' summed pair-current imbalance
let idiff = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let vpin = v(inp) - v(inn)
write transfer.raw vpin idiff
.endc
.end
