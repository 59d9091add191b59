* pdet_block: test-pin detector with its select and the pin's meter
* ----------------------------------------------------------------------------------------------

*** Include
.include ../build/netlists/ms_pdet.spice
.include ../build/netlists/ms_omux.spice
.include ../meas/testpin_k.txt
* PRBS7 at 500 Mb/s, 50 ps edges, from 10 ns: only the first segment is used
.include ../build/stim/testpin.inc

*** Options and parameters
.option method=gear reltol=1e-4 abstol=1e-10
.param vdd=3.3 vdd12=1.2
* only > 0 runs that swing alone (the mismatch sweep)
.param ain1=0.2 ain2=0 ain3=0 ain4=0 tselhi=0 sic=0.2 only=0
.csparam kfix={testpin_k}
.csparam vtselhi={vdd12}
.csparam onlyv={only}

*** Force
Vdd12 vdd12 0 {vdd12}
* vbn made as the bias block makes it (20 uA into a 2 um / 1 um diode) from its own source, so that
* i(Vdd12) is the block's current alone
Vref vref 0 {vdd12}
Ibn vref vbn 20u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
* Each line is vdd plus its half of the stimulus (sp or sn) through 25 ohm, the line's source impedance
* (back termination and load). ain1 = vpp / 2, so the true differential swing is vpp, set at the
* sources; the detector's 48 fF a side does not move the settled levels.
Vdc vdc 0 {vdd}
Ep dps vdc sp 0 1
En dns vdc sn 0 1
Rp dps dp 25
Rn dns dn 25
* tsel and the meter as in the driver's bench
Vtsel tsel_s 0 pwl(0 0 80n 0 80.1n {tselhi})
Rtsel tsel_s tsel 50

*** DUT
X1 dp dn vpk vbase vbn vdd12 0 ms_pdet
X2 vpk vbase tsel tpin vdd12 0 ms_omux
Rm tpin 0 1meg
Cm tpin 0 100p
.ic v(x1.sp)={sic} v(x1.sn)={sic}

*** Control
.control
save v(tpin) v(x1.sp) v(x1.sn) v(x1.vb) i(Vdd12)
op
let vbop = v(x1.vb)
set vbops = "$&vbop"
set v12s = "$&vtselhi"
set kfs = "$&kfix"
set idmax = 0
set errmax = 0
set onlys = "$&onlyv"
set i = 0
* swings, each taken as in testpin
foreach vpps 0.3 0.4 0.8 1.2 1.6 2.0
  let i = $i + 1
  set i = "$&i"
  let skip = 0
  if $onlys > 0 & abs($vpps - $onlys) > 1e-6
    let skip = 1
  end
  if skip = 0
    let amp = $vpps/2
    set amps = "$&amp"

    * first pass: the sense nodes' common-mode shift. The lines' common mode is fixed here, so the
    * shift needs no correction for it.
    alterparam ain1=$amps
    alterparam tselhi=0
    alterparam sic=$vbops
    reset
    tran 50p 60n 0 50p
    let cm = (v(x1.sp) + v(x1.sn))/2
    let scm = 1
    meas tran scm avg cm from=15n to=60n
    let vbm = 1
    meas tran vbm avg v(x1.vb) from=15n to=60n
    if scm > 0.99 | vbm > 0.99
      echo "pdet_block: first-pass measurement failed at $vpps Vpp"
      quit 1
    end
    let icv = $vbops - (scm - vbm)
    set icvs = "$&icv"

    * read pass from vb less that shift: baseline over 60 to 80 ns, peak over 220 to 260 ns
    alterparam tselhi=$v12s
    alterparam sic=$icvs
    reset
    tran 50p 260n 0 50p
    let bs = -1e30
    meas tran bs avg v(tpin) from=60n to=80n
    let pk = -1e30
    meas tran pk avg v(tpin) from=220n to=260n
    let idd = -1e30
    meas tran idd avg i(Vdd12) from=30n to=260n
    let cm = (v(x1.sp) + v(x1.sn))/2
    let rcm = 1
    meas tran rcm avg cm from=30n to=260n
    let rvb = 1
    meas tran rvb avg v(x1.vb) from=30n to=260n
    if bs < -1e29 | pk < -1e29 | idd < -1e29 | rcm > 0.99 | rvb > 0.99
      echo "pdet_block: read-pass measurement failed at $vpps Vpp"
      quit 1
    end
    let hi = pk + 1m
    let tset = -1e30
    meas tran tset when v(tpin)=hi fall=last
    if tset < -1e29
      echo "pdet_block: settling measurement failed at $vpps Vpp"
      quit 1
    end
    * figures of this swing, K from meas/testpin_k.txt
    let rd = pk - bs
    let ratio = $kfs*rd/$vpps
    let kk = $vpps/rd
    let resid = 1000*(rcm - rvb)
    let sns = 1e9*(tset - 80n)
    let iua = -1e6*idd
    echo "read_v_$i = $&rd"
    echo "ratio_$i = $&ratio"
    echo "k_$i = $&kk"
    echo "resid_mv_$i = $&resid"
    echo "settle_ns_$i = $&sns"
    let err = 100*abs(ratio - 1)
    let em = $errmax
    * error over 0.4 to 1.6 Vpp
    if $vpps > 0.35 & $vpps < 1.65 & err > em
      set errmax = "$&err"
    end
    let idm = $idmax
    if iua > idm
      set idmax = "$&iua"
    end
  end
end
echo "error_pct = $errmax"
echo "idd_ua = $idmax"
.endc
.end
