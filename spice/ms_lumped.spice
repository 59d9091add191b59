* ms_lumped.spice: line inductors and drain chokes, outside the drawn cells
* ----------------------------------------------------------------------------------------------

*** Line inductor
* a Q of 10 from 1 to 10 GHz (design review R13)
* A series R alone gives Q proportional to f (1.25 at 1 GHz for Q 10 at 8 GHz), so the loss is a
* skin-effect ladder: a series R and two parallel RL sections whose R takes over as f rises. Fitted
* per nH (least squares on Q = 10 over 1 to 10 GHz): Q 9.90, 9.97, 10.03, 9.97, 10.10 at 1, 2, 4, 8,
* 10 GHz; the inductance falls from lval at DC to 0.85 lval at 10 GHz, as a real spiral's does.
.subckt ms_lind a b lval=1n
l0 a m1 {0.7794*lval}
r0 m1 m2 {0.3050*lval/1n}
l1 m2 m3 {0.0994*lval}
r1 m2 m3 {1.2566*lval/1n}
l2 m3 b  {0.1212*lval}
r2 m3 b  {8.5344*lval/1n}
.ends ms_lind

*** Drain choke
* L in parallel with R = 10 x 2 pi (100 MHz) L (Q 10 there), with 0.5 ohm in series, because a series
* resistance for Q 10 would drop volts of DC at 20 mA.
* 20 uH rather than 1 uH: L / 25 ohm = 0.8 us, so a 14 ns run of PRBS7 at 500 Mb/s droops 1.7% rather
* than 30% (second review, case 4); a 64-bit run at 16 Gb/s droops 0.5%.
.subckt ms_choke a b lval=20u
l1 a m {lval}
r1 a m {10*2*3.14159265*100e6*lval}
r2 m b 0.5
.ends ms_choke
