* rc_raw: case deck for meas/test_rawfile.py (the test runs it with ngspice), not the IP
* An RC low-pass (1 kohm, 1 pF: tau 1 ns) driven by a PWL step, written as binary and ascii raw
* files, real (tran) and complex (ac), and a file of two plots.
v1 a 0 dc 0 ac 1 pwl(0 0 1n 0 1.1n 1 3n 1 3.1n 0)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 0.05n 5n
set filetype=binary
write tran_bin.raw v(a) v(b) i(v1)
set filetype=ascii
write tran_asc.raw v(a) v(b) i(v1)
ac dec 5 1meg 10g
set filetype=binary
write ac_bin.raw v(a) v(b)
set filetype=ascii
write ac_asc.raw v(a) v(b)
* two plots in one file: the ac plot, then the tran plot appended
set filetype=binary
write two_bin.raw v(b)
setplot tran1
set appendwrite
write two_bin.raw v(b)
.endc
.end
