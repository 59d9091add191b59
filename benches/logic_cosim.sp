* logic_cosim -- MoorStack: PRBS7 logic co-simulated (d_cosim, Verilator) with its stdcell drivers
*
* tt, vdd12 = 1.2 V. tclk 500 MHz through 50 ohm, 50 ps edges; te low for 20 ns, then high.
* prbsp and prbsn each into 250 ohm to 0.6 V (the rppd divider's resistance to its mid-level
* node). 300 ns: 10 bits with te low, then about 137 PRBS7 bits.
* Needs build/logic/ms_prbs7.so (make logic); $ROOT is replaced by the sign-off tool.
*
* Checks (.control), each printed with its count; exit status 1 on any failure:
*   static    with te low (bits 1 to 9) prbsp is high and prbsn low, both at full level
*   compl     at every bit centre one output is above 0.9 V and the other below 0.3 V
*   toggles   prbsp changes at bit centres after the release (count > 0)
*   recur     every bit from 19 on equals bit(k-7) xor bit(k-6): x^7 + x^6 + 1 is primitive,
*             so a nonzero sequence that obeys it has period 127
*   ones      64 ones in the 127 bits 19 to 145 (one whole period)
*   levels    with te low, prbsp above 0.9 V and prbsn below 0.3 V (averages over 1 to 19 ns)
*   edges     10-90 % rise and fall of prbsp and prbsn below 100 ps, each measurement found;
*             prbsp/prbsn skew and tclk-to-prbsp delay printed
* A failed measurement keeps its -1 start value and fails the deck.
* Bit k is launched by the tclk rising edge at 0.275 ns + 2 ns k (50 % point) and sampled
* 1.3 ns later, at its centre (the outputs switch about 0.25 ns after the clock edge).
* te rises at 20.025 ns: the synchroniser sees it at the edges of bits 10 and 11, the LFSR
* shifts from bit 12 on, and bits 12 to 18 are the seed's 7 ones.

* --- Include -------------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/ms_logic.spice

* --- OPTIONS -------------------------------------------------------------------------------
.option method=gear reltol=1e-4

* --- FORCE ---------------------------------------------------------------------------------
vdd12 vdd12 0 1.2
* tester clock: 500 MHz, 50 ps edges, 50 ohm source
vclk  tclk_s 0 pulse(0 1.2 0.25n 50p 50p 0.95n 2n)
rclk  tclk_s tclk 50
* test enable: low for 20 ns, then high with a 50 ps edge, 50 ohm source
vte   te_s 0 pwl(0 0 20n 0 20.05n 1.2)
rte   te_s te 50
* loads: 250 ohm to a 0.6 V mid-level node
vmid  mid 0 0.6
rlp   prbsp mid 250
rln   prbsn mid 250

* --- DUT -----------------------------------------------------------------------------------
xlogic te tclk prbsp prbsn vdd12 0 ms_logic

* --- saves ---------------------------------------------------------------------------------
.save v(prbsp) v(prbsn) v(tclk) v(te)

.control
set num_threads=1
tran 5p 300n
if length(time) lt 2
  echo "logic_cosim: FAIL no transient result"
  quit 1
end

* --- levels and edges, on the transient itself ---
* levels with te low (1 to 19 ns: prbsp high, prbsn low); edges 10-90 % of that swing, first
* ones after 38 ns (bit 19, the first change after the seed's ones, then onwards)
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

* --- bits at their centres, on a 5 ps grid ---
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

* static while te is low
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

* complementary at bit centres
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

* PRBS7 recurrence (x^7 + x^6 + 1) and one period's weight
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
