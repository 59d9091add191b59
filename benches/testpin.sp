* testpin: test-pin reading against the true output swing, 500 Mb/s
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc
* PRBS7, 50 ps edges, from 10 ns: only the first segment (125 bits, amplitude ain1) is used
.include ../build/stim/testpin.inc

*** Options and parameters
* KLU, because ngspice's default solver took up to four times as long on each step of the driver.
* pivrel 0.01: KLU's default pivoting lost the operating point at fast and slow_cold with the
* gate-line buffer in place, and the other decks' 0.1 stopped this one's passes at an edge
* (timestep too small at inp). reltol 5e-5: at 1e-4 the third pass at code 2, tt, stopped on the
* same error at an input edge (make swing-testpin; design notes, item 77).
.option method=gear reltol=5e-5 abstol=1e-10 klu pivrel=0.01
.param ain1=0.08 ain2=0 ain3=0 ain4=0
.param tselhi=0 sic=0.2
.csparam vtselhi={vdd12}

*** Force
* input through 50 ohm and DC blocks, mission mode
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
vte te 0 0
vtclk tclk 0 0
* tsel: 0 until 80 ns, then tselhi (1 in the read pass), 100 ps edge through 50 ohm
vtsel tsel_s 0 pwl(0 0 80n 0 80.1n {tselhi})
rtsel tsel_s tsel 50

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

*** Settled start of the sense nodes
* set to vb less the first pass's shift, as after a tester's wait
.ic v(xdut.xpdet.sp)={sic} v(xdut.xpdet.sn)={sic}

*** Control
.control
* The logic's XSPICE devices make ngspice lower trtol to 1 for the whole circuit. The analog circuit
* keeps ngspice's default of 7, since the lower value only adds steps.
set xtrtol=7
save v(op) v(on) v(tpin) v(outp) v(outn) v(xdut.xpdet.sp) v(xdut.xpdet.sn) v(xdut.xpdet.vb)
op
let lcmop = (v(outp) + v(outn))/2
set lcmops = "$&lcmop"
let vbop = v(xdut.xpdet.vb)
set vbops = "$&vbop"
set v12s = "$&vtselhi"

* Every pass steps at most 100 ps through the 2 ns bits, whose 50 ps edges set their own steps.

* gain pass: output swing per unit of ain1, as 2 mean |op - on| over 20 to 40 ns
alterparam ain1=0.08
alterparam tselhi=0
alterparam sic=$vbops
reset
tran 50p 40n 0 100p
let dabs = abs(v(op) - v(on))
let dmean = -1
meas tran dmean avg dabs from=20n to=40n
if dmean <= 0
  echo "testpin: the gain pass measured no output swing"
  quit 1
end
let gain = 2*dmean/0.08
set gains = "$&gain"
echo "gain_vpp_per_ain = $gains"

* Each ain1 is its target over that gain, so that the output lands near its target whatever the
* driver's gain (10 to 12 dB). The true swing that is judged is measured again at the bit centres.
set i = 0
foreach target 0.37 0.8 1.2 1.8
  let i = $i + 1
  set i = "$&i"
  let amp = $target/$gains
  set amps = "$&amp"

  * First pass, taken again once at a corrected amplitude if the swing misses its target by 5%. When
  * the signal starts, the followers' gate charge shifts the sense mean, which settles back to vb
  * through the 5.4 Mohm bias only in 1 to 2 us, so the shift is measured here (15 to 60 ns).
  set passes = 0
  set again = 1
  while $again > 0
    alterparam ain1=$amps
    alterparam tselhi=0
    alterparam sic=$vbops
    reset
    tran 50p 60n 0 100p
    let cm = (v(xdut.xpdet.sp) + v(xdut.xpdet.sn))/2
    let lcm = (v(outp) + v(outn))/2 - $lcmops
    let dsense = abs(v(xdut.xpdet.sp) - v(xdut.xpdet.sn))
    let dline = abs(v(outp) - v(outn))
    let dout = abs(v(op) - v(on))
    let scm = 1
    meas tran scm avg cm from=15n to=60n
    let vbm = 1
    meas tran vbm avg v(xdut.xpdet.vb) from=15n to=60n
    let lcmm = 1
    meas tran lcmm avg lcm from=15n to=60n
    let dsm = -1
    meas tran dsm avg dsense from=20n to=60n
    let dlm = -1
    meas tran dlm avg dline from=20n to=60n
    let dom = -1
    meas tran dom avg dout from=20n to=60n
    if scm > 0.99 | vbm > 0.99 | lcmm > 0.99 | dsm <= 0 | dlm <= 0 | dom <= 0
      echo "testpin: first-pass measurement failed at swing $i"
      quit 1
    end
    let np = $passes + 1
    set passes = "$&np"
    let miss = abs(2*dom/$target - 1)
    let again = 0
    if miss > 0.05 & $passes < 2
      let again = 1
      let amp = $amps*$target/(2*dom)
      set amps = "$&amp"
    end
    set again = "$&again"
  end
  * the sense mean's shift, less the share of the line's own common-mode step (k of this pass)
  let kpass = dsm/dlm
  let offs = scm - vbm - kpass*lcmm
  let icv = $vbops - offs
  set icvs = "$&icv"
  let offmv = 1000*offs
  set offmvs = "$&offmv"
  set kpasss = "$&kpass"

  * read pass from the settled start: baseline over 60 to 80 ns, peak over 220 to 260 ns
  alterparam tselhi=$v12s
  alterparam sic=$icvs
  reset
  tran 50p 260n 0 100p
  let cm = (v(xdut.xpdet.sp) + v(xdut.xpdet.sn))/2
  let rcm = 1
  meas tran rcm avg cm from=30n to=260n
  let rvb = 1
  meas tran rvb avg v(xdut.xpdet.vb) from=30n to=260n
  if rcm > 0.99 | rvb > 0.99
    echo "testpin: read-pass measurement failed at swing $i"
    quit 1
  end
  * what is left unsettled, mostly the line's common mode recovering after the pattern starts
  let resid = 1000*(rcm - rvb)
  echo "ain_$i = $amps"
  echo "sense_k_$i = $kpasss"
  echo "sense_offset_mv_$i = $offmvs"
  echo "sense_residual_mv_$i = $&resid"
  write testpin_{$i}.raw v(op) v(on) v(tpin)
end
.endc
.end
