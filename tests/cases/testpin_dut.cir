* testpin_dut: case deck for meas/testpin.py (raw written by tests/cases/make_cases.py), not the IP
* A behavioural driver (gain 2.667, 8 GHz pole, 2.5 V common mode) and a behavioural stand-in for
* the detector: |p - n| averaged over 5 ns, 0.1 V/V of it added to a 0.3 V baseline while tsel is
* 1, to the pin through 2 ns.  So peak - baseline is about 0.1 x Vpp/2 and K = 20 reads Vpp.
* Four segments of 300 ns from t0 = 20 ns at 0.4, 0.8, 1.2 and 1.6 Vpp output; tsel is 1 for the
* first 220 ns of each segment, 0 for the last 80 ns.
.param ain1=0.075 ain2=0.15 ain3=0.225 ain4=0.3
.include testpin_prbs7.inc
e1 a 0 sp sn 2.667
r1 a b 25
c1 b 0 0.8p
vcm cm 0 2.5
eop op cm b 0 0.5
eon on cm b 0 -0.5
vtsel tsel 0 PWL(0 1 240n 1 240.1n 0 320n 0 320.1n 1 540n 1 540.1n 0 620n 0 620.1n 1
+ 840n 1 840.1n 0 920n 0 920.1n 1 1140n 1 1140.1n 0)
bdet det 0 v = abs(v(op) - v(on))
rdet det avg 1k
cdet avg 0 5p
bpk pk 0 v = 0.3 + 0.1 * v(avg) * v(tsel)
rpin pk tpin 1k
cpin tpin 0 2p
.control
set num_threads=1
tran 0.5n 1220n 0 20p
linearize v(op) v(on) v(tpin)
set filetype=binary
write testpin_out.raw v(op) v(on) v(tpin)
.endc
.end
