* swing_steps: output swing and its steps at each swing code
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
* KLU at pivrel 0.01, as transfer and testpin: four cold operating points a run (one a code)
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.01
.param ain=0.6

*** Force
* 600 mVpp through 50 ohm and DC blocks, as prbs16g: four ones and four zeros at 16 Gb/s (a 2 GHz
* square, so each level settles within its 250 ps), from 1 ns, 15 ps edges centred on the bit
* boundaries; 0 before 1 ns, so the blocks charge to the pattern's mean at the operating point
vsp sp 0 pwl(
+ 0.0000n 0  1.0000n 0  1.0075n {ain/2}  1.2425n {ain/2}
+ 1.2575n {-ain/2}  1.4925n {-ain/2}  1.5075n {ain/2}  1.7425n {ain/2}
+ 1.7575n {-ain/2}  1.9925n {-ain/2}  2.0075n {ain/2}  2.2425n {ain/2}
+ 2.2575n {-ain/2}  2.4925n {-ain/2}  2.5075n {ain/2}  2.7425n {ain/2}
+ 2.7575n {-ain/2}  2.9925n {-ain/2}  3.0075n {ain/2}  3.2425n {ain/2}
+ 3.2575n {-ain/2})
vsn sn 0 pwl(
+ 0.0000n 0  1.0000n 0  1.0075n {-ain/2}  1.2425n {-ain/2}
+ 1.2575n {ain/2}  1.4925n {ain/2}  1.5075n {-ain/2}  1.7425n {-ain/2}
+ 1.7575n {ain/2}  1.9925n {ain/2}  2.0075n {-ain/2}  2.2425n {-ain/2}
+ 2.2575n {ain/2}  2.4925n {ain/2}  2.5075n {-ain/2}  2.7425n {-ain/2}
+ 2.7575n {ain/2}  2.9925n {ain/2}  3.0075n {-ain/2}  3.2425n {-ain/2}
+ 3.2575n {ain/2})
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
* The logic's XSPICE devices make ngspice lower trtol to 1 for the whole circuit. The analog circuit
* keeps ngspice's default of 7, since the lower value only adds steps.
set xtrtol=7
save v(op) v(on) v(vdd) v(vdd12) i(vvdd) i(vvdd12)
* Each code is its own operating point (alterparam, reset): the code pins are static, and the
* switched share's 10 us filter is no part of the swing. The swing is the mean of the differential
* output over the middle 150 ps of the fourth high level less that of the fourth low level, timed
* from the output's own rising edge (0.2 V), so the line's delay needs no guess.
foreach code 3 2 1 0
  alterparam swing = $code
  reset
  tran 1p 3.3n 0 3p
  let vd = v(op) - v(on)
  meas tran tc when vd=0.2 rise=4
  let th1 = tc + 50p
  let th2 = tc + 200p
  let tl1 = tc + 300p
  let tl2 = tc + 450p
  meas tran vhi avg vd from=$&th1 to=$&th2
  meas tran vlo avg vd from=$&tl1 to=$&tl2
  let pwr = -(v(vdd)*i(vvdd) + v(vdd12)*i(vvdd12))
  meas tran pwr_avg avg pwr from=2n to=3n
  set sw$code = "$&vhi"
  set swl$code = "$&vlo"
  set pw$code = "$&pwr_avg"
end
* differential swing peak to peak (V), power (mW) and the three steps (dB)
let swing_code3_vpp = $sw3 - $swl3
let swing_code2_vpp = $sw2 - $swl2
let swing_code1_vpp = $sw1 - $swl1
let swing_code0_vpp = $sw0 - $swl0
let ratio_code2 = swing_code2_vpp / swing_code3_vpp
let ratio_code1 = swing_code1_vpp / swing_code3_vpp
let ratio_code0 = swing_code0_vpp / swing_code3_vpp
let power_code3_mw = $pw3 * 1000
let power_code2_mw = $pw2 * 1000
let power_code1_mw = $pw1 * 1000
let power_code0_mw = $pw0 * 1000
let step_32_db = 20*log10(swing_code3_vpp / swing_code2_vpp)
let step_21_db = 20*log10(swing_code2_vpp / swing_code1_vpp)
let step_10_db = 20*log10(swing_code1_vpp / swing_code0_vpp)
let steps = vector(3)
let steps[0] = step_32_db
let steps[1] = step_21_db
let steps[2] = step_10_db
let step_min_db = minimum(steps)
let step_max_db = maximum(steps)
print swing_code3_vpp swing_code2_vpp swing_code1_vpp swing_code0_vpp
print ratio_code2 ratio_code1 ratio_code0
print power_code3_mw power_code2_mw power_code1_mw power_code0_mw
print step_32_db step_21_db step_10_db step_min_db step_max_db
.endc
.end
