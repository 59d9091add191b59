* eye_dut: case deck for meas/eye.py (raw written by tests/cases/make_cases.py), not the IP
* A behavioural non-inverting differential driver: gain 2.667 (600 mVpp in, ain = 0.3, 1.6 Vpp
* out), one pole at 8 GHz (25 ohm, 0.8 pF), an ideal 90 ps line, outputs about 2.5 V common mode.
* eye_swapped.raw is the same deck with the output pair crossed at the output (swap = -1).
.include params.inc
.param ain=0.3
.include eye_prbs7.inc
e1 a 0 sp sn 2.667
r1 a b 25
c1 b 0 0.8p
e2 x 0 b 0 1
t1 x 0 c 0 z0=50 td=90p
rt c 0 50
vcm cm 0 2.5
eop op cm c 0 {0.5*swap}
eon on cm c 0 {-0.5*swap}
.control
set num_threads=1
tran 4p 11n 0 1p
linearize v(op) v(on)
set filetype=binary
write eye_out.raw v(op) v(on)
.endc
.end
