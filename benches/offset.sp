* offset: input-referred offset before trim, one mismatch sample a run
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
* KLU with pivrel 0.01: the default solver fell back to a transient operating point at slow_cold where
* the C library's exp and log run without FMA (checked at five corners with and without
* GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA; the offsets agree to 1 uV)
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.01

*** Force
* The DC-coupled sources start at the ladder's 0.51 vdd, so that they do not pull vg1.
vip sp 0 dc {0.51*vdd}
vin sn 0 dc {0.51*vdd}
rsp sp inp 50
rsn sn inn 50
* mission mode
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load
* AC-coupled, so the choke currents are the stacks' currents alone
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

*** Control
.control
* ngspice starts a new plot at each op, so the numbers are carried in variables between them
op
let vg1 = v(xdut.vg1)
* inputs at vg1 +/- 1 mV, then -/+ 1 mV
let vhi = vg1 + 1e-3
let vlo = vg1 - 1e-3
set vg1s = "$&vg1"
set vhis = "$&vhi"
set vlos = "$&vlo"
alter vip dc = $vhis
alter vin dc = $vlos
op
* choke-current difference and gate voltage of the first cell
let ia = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let va = v(xdut.g1p) - v(xdut.g1n)
set ias = "$&ia"
set vas = "$&va"
alter vip dc = $vlos
alter vin dc = $vhis
op
let ib = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let vb = v(xdut.g1p) - v(xdut.g1n)
* Gm summed over the cells, referred to the first cell's gates
let gm = ($ias - ib)/($vas - vb)
* current difference at zero differential gate voltage, on the line through the two points
let i0 = ib - gm*vb
* offset referred to the input (design review R7)
let offset_mv = -1000*i0/gm
let gm_ms = abs(1000*gm)
let vg1_v = $vg1s
print offset_mv gm_ms vg1_v
.endc
.end
