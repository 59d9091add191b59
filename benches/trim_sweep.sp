* trim_sweep: range, step and step nonlinearity of the offset trim
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
* KLU at pivrel 0.01, as offset and transfer, whose operating points it keeps at every corner
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.01

*** Force
* the application's input: 50 ohm sources through the bench's 100 nF blocks, at rest. rcp and rcn
* short the blocks for the DC-coupled step (altered to 1 mohm), with each source at the ladder's
* 0.51 vdd so that it does not pull vg1.
vip sp 0 {0.51*vdd}
vin sn 0 {0.51*vdd}
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
rcp spr inp 1e12
rcn snr inn 1e12
* mission mode
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

*** Control
.control
* every code, AC-coupled: the first cell's gate differential
dc vtrim -31 31 1
let vg = 1000*(v(xdut.g1p) - v(xdut.g1n))
* code and gate differential (mV) for the datasheet's curve
wrdata trim_sweep.txt vg
let steps = vg[1,62] - vg[0,61]
let step_mv = (vg[62] - vg[0])/62
let dnl = steps/step_mv - 1
let dnl_max = maximum(dnl)
let dnl_min = minimum(dnl)
let range_pos_mv = vg[62] - vg[31]
let range_neg_mv = vg[0] - vg[31]
let reach = vector(2)
let reach[0] = range_pos_mv
let reach[1] = -range_neg_mv
let range_min_mv = minimum(reach)
let dnl_worst = maximum(abs(dnl))
set step_ac = "$&step_mv"
set dnl_lo = "$&dnl_min"
set dnl_hi = "$&dnl_max"
set range_hi = "$&range_pos_mv"
set range_lo = "$&range_neg_mv"
set range_least = "$&range_min_mv"
set dnl_abs = "$&dnl_worst"

* full scale each way, DC-coupled
alter rcp = 1e-3
alter rcn = 1e-3
alter vtrim dc = 31
op
let vtop = v(xdut.g1p) - v(xdut.g1n)
set vtops = "$&vtop"
alter vtrim dc = -31
op
let vbot = v(xdut.g1p) - v(xdut.g1n)
let step_dc_mv = 1000*($vtops - vbot)/62
let step_ac_mv = $step_ac
let range_pos_mv = $range_hi
let range_neg_mv = $range_lo
let dnl_min = $dnl_lo
let dnl_max = $dnl_hi
let range_min_mv = $range_least
let dnl_worst = $dnl_abs
print step_ac_mv step_dc_mv range_pos_mv range_neg_mv range_min_mv dnl_min dnl_max dnl_worst
.endc
.end
