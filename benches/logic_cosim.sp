* logic_cosim: PRBS7 logic with its stdcell drivers, co-simulated
* ----------------------------------------------------------------------------------------------

*** Include
* needs build/logic/ms_prbs7.so (make logic); signoff replaces $ROOT
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ms_logic.spice

*** Options
.option method=gear reltol=1e-4

*** Force
vdd12 vdd12 0 1.2
* tester clock: 500 MHz, 50 ps edges, 50 ohm source
vclk  tclk_s 0 pulse(0 1.2 0.25n 50p 50p 0.95n 2n)
rclk  tclk_s tclk 50
* test enable: low for 20 ns, then high with a 50 ps edge, 50 ohm source. Its 50 % point at 20.025 ns
* reaches the synchroniser at the edges of bits 10 and 11; the LFSR shifts from bit 12 on, and bits
* 12 to 18 are the seed's 7 ones.
vte   te_s 0 pwl(0 0 20n 0 20.05n 1.2)
rte   te_s te 50
* loads: 250 ohm to 0.6 V, the rppd divider's resistance to its mid-level node
vmid  mid 0 0.6
rlp   prbsp mid 250
rln   prbsn mid 250

*** DUT
xlogic te tclk prbsp prbsn vdd12 0 ms_logic

*** Saves
.save v(prbsp) v(prbsn) v(tclk) v(te)

*** Control
* each check prints its count; any failure exits with status 1
.control
set num_threads=1
tran 5p 300n
if length(time) lt 2
  echo "logic_cosim: FAIL no transient result"
  quit 1
end

* levels and edges, on the transient itself
* levels with te low (1 to 19 ns: prbsp high, prbsn low); edges 10-90 % of that swing, first
* ones after 38 ns (bit 19, the first change after the seed's ones, then onwards)
* a failed measurement keeps its -1 and fails the deck
let vhi = -1
let vlo = -1
let tr_p = -1
let tf_p = -1
let tr_n = -1
let tf_n = -1
let tclk_e = -1
let tp_e = -1
let tn_e = -1
meas tran vhi avg v(prbsp) from=1n to=19n
meas tran vlo avg v(prbsn) from=1n to=19n
let l10 = vlo + 0.1 * (vhi - vlo)
let l90 = vlo + 0.9 * (vhi - vlo)
meas tran tr_p trig v(prbsp) val=$&l10 rise=1 td=38n targ v(prbsp) val=$&l90 rise=1 td=38n
meas tran tf_p trig v(prbsp) val=$&l90 fall=1 td=38n targ v(prbsp) val=$&l10 fall=1 td=38n
meas tran tr_n trig v(prbsn) val=$&l10 rise=1 td=38n targ v(prbsn) val=$&l90 rise=1 td=38n
meas tran tf_n trig v(prbsn) val=$&l90 fall=1 td=38n targ v(prbsn) val=$&l10 fall=1 td=38n
meas tran tclk_e when v(tclk)=0.6 rise=20
meas tran tp_e when v(prbsp)=0.6 cross=1 td=38n
meas tran tn_e when v(prbsn)=0.6 cross=1 td=38n
let skew = tp_e - tn_e
let dly = tp_e - tclk_e
echo "levels: high $&vhi V, low $&vlo V (250 ohm to 0.6 V)"
echo "edges: prbsp rise $&tr_p fall $&tf_p, prbsn rise $&tr_n fall $&tf_n (s, 10-90 %)"
echo "first change (bit 19): prbsp - prbsn skew at 0.6 V $&skew s, tclk edge 20 to prbsp $&dly s"
let nedge = 0
if vhi lt 0.9 or vlo lt 0 or vlo gt 0.3
  echo "levels: a measurement failed or is out of range"
  let nedge = nedge + 1
end
if tr_p le 0 or tf_p le 0 or tr_n le 0 or tf_n le 0 or tclk_e le 0 or tp_e le 0 or tn_e le 0
  echo "edges: a measurement failed"
  let nedge = nedge + 1
end
if tr_p ge 100e-12 or tf_p ge 100e-12 or tr_n ge 100e-12 or tf_n ge 100e-12
  echo "edges: one is 100 ps or slower"
  let nedge = nedge + 1
end
* vectors belong to a plot and linearize makes a new one: carry the count in a variable
set nedge = "$&nedge"

* bits at their centres, on a 5 ps grid
* Bit k is launched by the tclk edge at 0.275 ns + 2 ns k (50 % point) and sampled 1.3 ns later, at
* its centre, because the outputs switch about 0.25 ns after the clock edge.
linearize v(prbsp) v(prbsn)
let fails = $nedge
let vp = v(prbsp)
let vn = v(prbsn)
let bitp = vector(149)
let k = 0
while k lt 149
  let idx = (1.575e-9 + 2e-9 * k) / 5e-12
  let bitp[k] = vp[idx] gt 0.6
  let k = k + 1
end

* static: prbsp high and prbsn low at full level while te is low
let nstatic = 0
let k = 1
while k lt 10
  let idx = (1.575e-9 + 2e-9 * k) / 5e-12
  if vp[idx] lt 0.9 or vn[idx] gt 0.3
    let nstatic = nstatic + 1
  end
  let k = k + 1
end
echo "static: $&nstatic errors in bits 1 to 9 (te low)"
if nstatic gt 0
  let fails = fails + 1
end

* compl: one output above 0.9 V and the other below 0.3 V at every bit centre
let ncompl = 0
let k = 1
while k lt 149
  let idx = (1.575e-9 + 2e-9 * k) / 5e-12
  let okp = (vp[idx] gt 0.9) and (vn[idx] lt 0.3)
  let okn = (vn[idx] gt 0.9) and (vp[idx] lt 0.3)
  if okp + okn lt 0.5
    let ncompl = ncompl + 1
  end
  let k = k + 1
end
echo "compl: $&ncompl errors in bits 1 to 148"
if ncompl gt 0
  let fails = fails + 1
end

* toggles after the release
let ntog = 0
let k = 13
while k lt 149
  if bitp[k] ne bitp[k - 1]
    let ntog = ntog + 1
  end
  let k = k + 1
end
echo "toggles: $&ntog changes of prbsp in bits 12 to 148"
if ntog lt 1
  let fails = fails + 1
end

* recur: bit k = bit(k-7) xor bit(k-6) from bit 19. x^7 + x^6 + 1 is primitive, so a nonzero sequence
* that obeys it has period 127, and one whole period (bits 19 to 145) holds 64 ones.
let nrec = 0
let k = 19
while k lt 149
  let x = bitp[k - 7] + bitp[k - 6]
  let x = x - 2 * (x gt 1.5)
  if bitp[k] ne x
    let nrec = nrec + 1
  end
  let k = k + 1
end
echo "recur: $&nrec errors in bits 19 to 148"
if nrec gt 0
  let fails = fails + 1
end
let nones = 0
let k = 19
while k lt 146
  let nones = nones + bitp[k]
  let k = k + 1
end
echo "ones: $&nones in bits 19 to 145 (64 expected)"
if nones ne 64
  let fails = fails + 1
end

* bit head, for the reader
let k = 12
set head = ""
while k lt 45
  let b = bitp[k]
  set head = "$head$&b"
  let k = k + 1
end
echo "bits 12 to 44 of prbsp: $head"

if fails gt 0
  echo "logic_cosim: FAIL ($&fails checks)"
  quit 1
end
echo "logic_cosim: PASS"
quit 0
.endc
.end
