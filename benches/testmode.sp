* testmode: the production test mode through the whole IP. te rises at 20 ns; tclk runs at 500 MHz
* from the start; the co-simulated PRBS7 logic (rtl/ms_prbs7.sv in d_cosim, starting from a random
* state, design review R6) drives the input mux through the kit's stdcell buffers. The bench input
* pins are left on their 100 nF DC blocks to a quiet 50 ohm source. tsel is 1 (peak) until 300 ns,
* then 0 (baseline), so both readings of the test pin are printed (R9).
* Figures: bit_errors (meas/eye.py against PRBS7, 500 Mb/s), swing_vpp, eye_height_v; tpin_peak_v and
* tpin_base_v (the pin at the end of each window); vg1_v, the gate line's mean DC (gline_dc_v) and
* the first cell's tail current (tail_ma), as design review R5 asks.

*** Include
.include dut.inc

*** Options
.option method=gear reltol=1e-4 abstol=1e-10

*** Force
* quiet bench source on the data pins (50 ohm, DC-blocked)
rsp inp_s 0 50
rsn inn_s 0 50
cbp inp_s inp 100n
cbn inn_s inn 100n
* te: low for 20 ns (seed preset), then high; tclk: 500 MHz, 50 ps edges, through 50 ohm
vte te_s 0 pwl(0 0 20n 0 20.05n {vdd12})
rte te_s te 50
vtclk tclk_s 0 pulse(0 {vdd12} 1n 50p 50p 0.95n 2n)
rtclk tclk_s tclk 50
vtsel tsel_s 0 pwl(0 {vdd12} 300n {vdd12} 300.05n 0)
rtsel tsel_s tsel 50

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
save v(op) v(on) v(tpin) v(xdut.vg1) v(xdut.glp) v(xdut.gln) @n.xdut.xcell1.xmt.nsg13_lv_nmos[ids]
tran 10p 400n
meas tran tpin_peak_v avg v(tpin) from=280n to=300n
meas tran tpin_base_v avg v(tpin) from=380n to=400n
meas tran vg1_v avg v(xdut.vg1) from=100n to=300n
meas tran glp_dc avg v(xdut.glp) from=100n to=300n
meas tran gln_dc avg v(xdut.gln) from=100n to=300n
meas tran tail_a avg @n.xdut.xcell1.xmt.nsg13_lv_nmos[ids] from=100n to=300n
let gline_dc_v = (glp_dc + gln_dc)/2
let tail_ma = tail_a*1000
print gline_dc_v tail_ma
write testmode.raw v(op) v(on) v(tpin)
.endc
.end
