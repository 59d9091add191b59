* testpin: the test pin's reading against the true output swing, bench input at 500 Mb/s (R1, R9)
* Four segments of 450 ns in one run (build/stim/testpin.inc, meas/stim.py: PRBS7, 50 ps edges, from
* 10 ns), each at its own input amplitude ain1..ain4, chosen to give about 0.4, 0.8, 1.2 and 1.6 Vpp
* (and above) at the output. In each segment tsel is 1 (peak to the pin) for 250 ns (125 bits), then
* 0 (baseline) for 200 ns, so both readings are taken in the run (the output mux settles to 1 mV in
* 73 to 141 ns with the meter's 100 pF, block bench of ms_omux). Input through 50 ohm and 100 nF DC
* blocks; output AC-coupled into 2 x 50 ohm; mission mode (te = 0); the pin's meter is in dut.inc.
* Figures (meas/testpin.py, one fixed K): swing_k_vpp, reading_k_vpp, ratio_k, error_pct,
* swing_min_vpp, swing_max_vpp.

*** Include
.include dut.inc
.include ../build/stim/testpin.inc

*** Options and parameters
.option method=gear reltol=1e-4 abstol=1e-10
.param ain1=0.10 ain2=0.22 ain3=0.34 ain4=1.0

*** Force
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
vte te 0 0
vtclk tclk 0 0
* tsel: 1 for the first 250 ns of each 450 ns segment (from 10 ns), 0 for the last 200 ns
vtsel tsel_s 0 pwl(0 {vdd12} 260n {vdd12} 261n 0 460n 0 461n {vdd12} 710n {vdd12} 711n 0
+ 910n 0 911n {vdd12} 1160n {vdd12} 1161n 0 1360n 0 1361n {vdd12} 1610n {vdd12} 1611n 0)
rtsel tsel_s tsel 50

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
save v(op) v(on) v(tpin)
tran 20p 1810n
write testpin.raw v(op) v(on) v(tpin)
.endc
.end
