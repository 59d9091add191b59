* offset: input-referred offset of the driver before trim, one mismatch sample a run (design review R7)
* The inputs are DC-coupled: each pin is driven through 50 ohm from a DC source, first at the ladder's
* 0.48 vdd, so that vg1 is not pulled (vg1 is then read from that operating point), then at
* vg1 +/- 1 mV and vg1 -/+ 1 mV. Gm is the change of the
* choke-current difference over the change of v(g1p) - v(g1n) at the first cell's gates; the offset
* is the choke-current difference at zero differential gate voltage over Gm (summed pair-current
* imbalance over summed transconductance), in mV referred to the input. Mission mode, no load current
* (the outputs are AC-coupled), so the choke currents are the stacks' currents alone.
* Figures: offset_mv, gm_ms (the summed Gm), vg1_v.

*** Include
.include dut.inc

*** Options
.option method=gear reltol=1e-4 abstol=1e-10

*** Force: DC-coupled sources through 50 ohm (no DC block), mission mode
vip sp 0 dc {0.48*vdd}
vin sn 0 dc {0.48*vdd}
rsp sp inp 50
rsn sn inn 50
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load: AC-coupled outputs into 2 x 50 ohm (no DC)
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
* ngspice starts a new plot at each op, so the numbers are carried in variables between them
op
let vg1 = v(xdut.vg1)
let vhi = vg1 + 1e-3
let vlo = vg1 - 1e-3
set vg1s = "$&vg1"
set vhis = "$&vhi"
set vlos = "$&vlo"
alter vip dc = $vhis
alter vin dc = $vlos
op
let ia = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let va = v(xdut.g1p) - v(xdut.g1n)
set ias = "$&ia"
set vas = "$&va"
alter vip dc = $vlos
alter vin dc = $vhis
op
let ib = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let vb = v(xdut.g1p) - v(xdut.g1n)
let gm = ($ias - ib)/($vas - vb)
* current difference at zero differential gate voltage, on the line through the two points
let i0 = ib - gm*vb
let offset_mv = -1000*i0/gm
let gm_ms = abs(1000*gm)
let vg1_v = $vg1s
print offset_mv gm_ms vg1_v
.endc
.end
