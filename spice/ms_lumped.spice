* MoorStack lumped models: the line inductors and the drain chokes, outside the drawn cells
* (the specification: inductors and the choke are lumped models with a Q of 10).

* Line inductor: L in series with R = 2 pi (8 GHz) L / 10, a Q of 10 at 8 GHz.
.subckt ms_lind a b lval=0.75n
l1 a m {lval}
r1 m b {2*3.14159265*8e9*lval/10}
.ends ms_lind

* Drain choke: L in parallel with R = 10 x 2 pi (100 MHz) L (Q 10 there), with 0.5 ohm in series,
* because a series resistance for Q 10 would drop volts of DC at 20 mA.
* 20 uH, not the plan's 1 uH: L / 25 ohm = 0.8 us, so a 14 ns run of PRBS7 at 500 Mb/s droops 1.7%
* rather than 30% (second review of the plan, case 4); a 64-bit run at 16 Gb/s droops 0.5%.
.subckt ms_choke a b lval=20u
l1 a m {lval}
r1 a m {10*2*3.14159265*100e6*lval}
r2 m b 0.5
.ends ms_choke
