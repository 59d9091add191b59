* pdet_block: block bench of the test-pin detector, ms_pdet with ms_omux, at tt (design review R1, R9)
* The drain lines dp, dn: 3.3 V DC plus -/+ a times a hand-written 500 Mb/s pattern, each through 25 ohm
* (the line's source impedance) with 50 ps edges; a = 0.1, 0.2, 0.3, 0.4 V a side, i.e. 0.4, 0.8, 1.2, 1.6 Vpp
* differential (the true swing, 4 a, set at the sources; the detector's 55 fF a side does not change the
* settled levels). tsel is 1 (peak to tpin) until 300 ns, then 0 (baseline); tpin carries the meter,
* 1 Mohm parallel 100 pF. vbn is made as the bias block makes it: 20 uA into a 2 um / 1 um diode, from its
* own source, so that i(Vdd12) is the block's current alone.
* Settled start: the sense nodes are AC-coupled and their mean settles through the bias element in 0.6 us
* (1.6 Vpp, seen in a 6 us run) to about 25 us (0.4 Vpp, hand), as it does before a tester reads; a 600 ns
* run from the plain operating
* point would read the first-microsecond state instead (the hold node's first fall couples into the sense
* nodes through the followers' gates). So each amplitude runs twice: a 130 ns first pass from an estimate of
* the settled hold node, then the 600 ns run with .ic on the hold node h1 and the sense nodes corrected by
* the first pass's offset of the sense mean from vb. The run checks the result: the sense mean must sit
* within 3 mV of vb (printed as mean_off_mv_*), or the bench fails. At tt, 1.6 Vpp, the 6 us run from the plain
* operating point settled at a sense mean 0.54 mV below vb and a peak 1.3 mV below this start's.
* Corners by hand: change the three .lib lines, vdd12v and temp (ss: mos_ss res_wcs cap_wcs, 1.14 V, 100 C;
* ff: mos_ff res_bcs cap_bcs, 1.26 V, 0 C); kfix stays the tt value.
* Figures: read_v_* (vpk - vbase on tpin), ratio_* (reading / true with K = kfix), error_pct (largest
* |ratio - 1| in %), k_here (K from this run's 0.8 Vpp point), settle_ns_* (tpin within 1 mV of the
* baseline after tsel falls), idd_ua (largest mean vdd12 current), mean_off_mv_*.
* Needs: the kit's ngspice start-up file beside the deck (or SPICE_USERINIT_DIR), PDK=ihp-sg13g2, and the
* netlists from make netlists (build/netlists/ms_pdet.spice, ms_omux.spice).

*** Include
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlists/ms_pdet.spice
.include ../build/netlists/ms_omux.spice

*** Options
.option temp=27
.option method=gear reltol=1e-4

*** Parameters
* kfix: K of the datasheet, from the 0.8 Vpp point at tt (this deck's k_here at tt); negative: vpk < vbase
.param vdd12v=1.2 vdc=3.3 a=0.2 kfix=-6.00
.csparam kfixv={kfix}
* start values, set by the control block before each run
.param h1ic=0.5 sic=0.2

*** Force
Vdd12 vdd12 0 {vdd12v}
Vref vref 0 1.2
Ibn vref vbn 20u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
* pattern, 40 bits at 2 ns, repeated (r=): 1111111 0 1 00 11 0000000 1 0 1 00 111 0 1 000 11 0 1 0 1 0
* (20 ones, 20 zeros, a run of 7 of each; first edge at 0.1 ns), levels +1 / -1, 50 ps edges
Vpat pat 0 PWL(
+ 0n 0 0.075n 0 0.125n 1 14.075n 1 14.125n -1 16.075n -1
+ 16.125n 1 18.075n 1 18.125n -1 22.075n -1 22.125n 1 26.075n 1
+ 26.125n -1 40.075n -1 40.125n 1 42.075n 1 42.125n -1 44.075n -1
+ 44.125n 1 46.075n 1 46.125n -1 50.075n -1 50.125n 1 56.075n 1
+ 56.125n -1 58.075n -1 58.125n 1 60.075n 1 60.125n -1 66.075n -1
+ 66.125n 1 70.075n 1 70.125n -1 72.075n -1 72.125n 1 74.075n 1
+ 74.125n -1 76.075n -1 76.125n 1 78.075n 1 78.125n -1 80.075n -1
+ 80.125n 1 94.075n 1 94.125n -1 96.075n -1 96.125n 1 98.075n 1
+ 98.125n -1 102.075n -1 102.125n 1 106.075n 1 106.125n -1 120.075n -1
+ 120.125n 1 122.075n 1 122.125n -1 124.075n -1 124.125n 1 126.075n 1
+ 126.125n -1 130.075n -1 130.125n 1 136.075n 1 136.125n -1 138.075n -1
+ 138.125n 1 140.075n 1 140.125n -1 146.075n -1 146.125n 1 150.075n 1
+ 150.125n -1 152.075n -1 152.125n 1 154.075n 1 154.125n -1 156.075n -1
+ 156.125n 1 158.075n 1 158.125n -1 160.075n -1
+ ) r=80.075n
Vdc vdc 0 {vdc}
Ep dps vdc pat 0 {a}
En dns vdc pat 0 {-a}
Rp dps dp 25
Rn dns dn 25
* tsel: 1 (peak) until 300 ns, then 0 (baseline), 100 ps edges through 50 ohm
Vtsel tsels 0 PULSE({vdd12v} 0 300n 100p 100p 1u 2u)
Rtsel tsels tsel 50

*** DUT
X1 dp dn vpk vbase vbn vdd12 0 ms_pdet
X2 vpk vbase tsel tpin vdd12 0 ms_omux
* the meter on the test pin
Rm tpin 0 1meg
Cm tpin 0 100p
.ic v(x1.h1)={h1ic} v(x1.sp)={sic} v(x1.sn)={sic}

.save v(tpin) v(vpk) v(vbase) v(dp) v(dn) v(x1.sp) v(x1.sn) v(x1.h1) v(x1.h1r) v(x1.vb) i(Vdd12)

.control
set num_threads=1
op
let vb0 = v(x1.vb)
let h1r0 = v(x1.h1r)
set vb0s = "$&vb0"
set h1r0s = "$&h1r0"
set kfs = "$&kfixv"
set fails = 0
set idmax = 0
foreach i 1 2 3 4
  let av = 0.1*$i
  set avs = "$&av"
  * first pass: from the hold node's estimate (replica level minus 0.68 a), 130 ns
  let h1e = $h1r0s - 0.68*av
  set h1es = "$&h1e"
  alterparam a=$avs
  alterparam h1ic=$h1es
  alterparam sic=$vb0s
  reset
  tran 10p 130n 0 20p
  let h1m = -1e30
  meas tran h1m avg v(x1.h1) from=70n to=130n
  let smp = -1e30
  meas tran smp avg v(x1.sp) from=70n to=130n
  let smn = -1e30
  meas tran smn avg v(x1.sn) from=70n to=130n
  if h1m < -1e29 | smp < -1e29 | smn < -1e29
    echo "pdet_block: first-pass measurement failed at a = $avs"
    quit 1
  end
  let d1 = (smp + smn)/2 - $vb0s
  let h1n = h1m - d1
  let sn1 = $vb0s - d1
  set h1ns = "$&h1n"
  set sn1s = "$&sn1"
  * second pass: the settled start, 600 ns, tsel falls at 300 ns
  alterparam h1ic=$h1ns
  alterparam sic=$sn1s
  reset
  tran 10p 600n 0 20p
  let pk = -1e30
  meas tran pk avg v(tpin) from=280n to=300n
  let bs = -1e30
  meas tran bs avg v(tpin) from=580n to=600n
  let idd = -1e30
  meas tran idd avg i(Vdd12) from=100n to=600n
  let smp2 = -1e30
  meas tran smp2 avg v(x1.sp) from=200n to=300n
  let smn2 = -1e30
  meas tran smn2 avg v(x1.sn) from=200n to=300n
  if pk < -1e29 | bs < -1e29 | idd < -1e29 | smp2 < -1e29 | smn2 < -1e29
    echo "pdet_block: measurement failed at a = $avs"
    quit 1
  end
  let lo = bs - 1m
  let tset = -1e30
  meas tran tset when v(tpin)=lo rise=last
  if tset < -1e29
    echo "pdet_block: settling measurement failed at a = $avs"
    quit 1
  end
  let moff = 1000*((smp2 + smn2)/2 - $vb0s)
  if abs(moff) > 3
    echo "pdet_block: the sense mean is not settled at a = $avs ($&moff mV from vb)"
    quit 1
  end
  let rd = pk - bs
  let sns = 1e9*(tset - 300n)
  let iua = -1e6*idd
  set rd_$i = "$&rd"
  set ts_$i = "$&sns"
  set mo_$i = "$&moff"
  let idm = $idmax
  if iua > idm
    set idmax = "$&iua"
  end
end
* figures, K fixed (kfix) and K from this run's 0.8 Vpp point
let kh = 0.8/$rd_2
let r1 = $kfs*$rd_1/0.4
let r2 = $kfs*$rd_2/0.8
let r3 = $kfs*$rd_3/1.2
let r4 = $kfs*$rd_4/1.6
let e1 = 100*abs(r1 - 1)
let e2 = 100*abs(r2 - 1)
let e3 = 100*abs(r3 - 1)
let e4 = 100*abs(r4 - 1)
let em = e1
if e2 > em
  let em = e2
end
if e3 > em
  let em = e3
end
if e4 > em
  let em = e4
end
echo "read_v_0p4 = $rd_1"
echo "read_v_0p8 = $rd_2"
echo "read_v_1p2 = $rd_3"
echo "read_v_1p6 = $rd_4"
echo "ratio_0p4 = $&r1"
echo "ratio_0p8 = $&r2"
echo "ratio_1p2 = $&r3"
echo "ratio_1p6 = $&r4"
echo "error_pct = $&em"
echo "k_here = $&kh"
echo "settle_ns_0p4 = $ts_1"
echo "settle_ns_0p8 = $ts_2"
echo "settle_ns_1p2 = $ts_3"
echo "settle_ns_1p6 = $ts_4"
echo "idd_ua = $idmax"
echo "mean_off_mv_0p4 = $mo_1"
echo "mean_off_mv_0p8 = $mo_2"
echo "mean_off_mv_1p2 = $mo_3"
echo "mean_off_mv_1p6 = $mo_4"
.endc
.end
