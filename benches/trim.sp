* trim: offset trim search, one mismatch sample a run
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
* KLU at pivrel 0.01, as offset and transfer, whose operating points it keeps at every corner
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.01

*** Force
* the application's input: 50 ohm sources through the bench's 100 nF blocks, at rest
vip sp 0 0
vin sn 0 0
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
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
* ngspice starts a new plot at each op, so the numbers are carried in variables between them.
* The imbalance is the choke-current difference, the step the first cell's gate differential.

* untrimmed
alter vtrim dc = 0
op
let ia = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let va = v(xdut.g1p) - v(xdut.g1n)
set i0s = "$&ia"
set v0s = "$&va"

* codes +1 and -1
alter vtrim dc = 1
op
let ia = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let va = v(xdut.g1p) - v(xdut.g1n)
set ips = "$&ia"
set vps = "$&va"
alter vtrim dc = -1
op
let ia = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let va = v(xdut.g1p) - v(xdut.g1n)
set ims = "$&ia"
set vms = "$&va"

* Gm and the step's size from codes +1 and -1. The code takes its sign from the datasheet (a
* positive code raises the gate differential), so a DAC wired the wrong way round doubles the offset.
let gm = ($ips - $ims)/($vps - $vms)
let step_signed = ($vps - $vms)/2
let step = abs(step_signed)
let offset_mv = -1000*$i0s/gm
let code = floor(-$i0s/(gm*step) + 0.5)
if code > 31
  let code = 31
end
if code < -31
  let code = -31
end
set codes = "$&code"
set gms = "$&gm"
set steps = "$&step_signed"
set offs = "$&offset_mv"

* trimmed
alter vtrim dc = $codes
op
let ia = (v(xdut.xchp.m) - v(xdut.dbp))/0.5 - (v(xdut.xchn.m) - v(xdut.dbn))/0.5
let residual_mv = -1000*ia/$gms
let offset_mv = $offs
let trim_code = $codes
let step_mv = 1000*$steps
let gm_ms = 1000*$gms
print offset_mv trim_code residual_mv step_mv gm_ms
.endc
.end
