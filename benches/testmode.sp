* testmode: the production test mode through the whole IP
* ----------------------------------------------------------------------------------------------

*** Include
* the PRBS7 logic, co-simulated from a random state (design review R6), drives the mux through
* the kit's stdcell buffers
.include dut.inc

*** Options
* KLU, because ngspice's default solver took up to four times as long on each step of the driver.
* pivrel 0.1, because with the gate-line buffer holding the termination centre KLU's default
* pivoting fell back to a transient operating point at several corners (gmin and source stepping).
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1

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
* tsel: peak until 300 ns, then baseline, so both readings are printed (design review R9)
vtsel tsel_s 0 pwl(0 {vdd12} 300n {vdd12} 300.05n 0)
rtsel tsel_s tsel 50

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
save v(op) v(on) v(tpin) v(xdut.vg1) v(xdut.glp) v(xdut.gln) @n.xdut.xcell1.xmt.nsg13_lv_nmos[ids] i(vvdd12)

* mux on resistance and its line-side and pin-side capacitance at the mission operating point
* (mission gates and test gate: intrinsic, overlap and junction terms, wire loads excluded)
op
let gn = @n.xdut.ximux.xtmnp.nsg13_lv_nmos[gds]
let gp = @n.xdut.ximux.xtmpp.nsg13_lv_pmos[gds]
let mux_ron_ohm = 1/(gn + gp)
let cl_n = @n.xdut.ximux.xtmnp.nsg13_lv_nmos[css] + @n.xdut.ximux.xtmnp.nsg13_lv_nmos[cgsol] + @n.xdut.ximux.xtmnp.nsg13_lv_nmos[cjs]
let cl_p = @n.xdut.ximux.xtmpp.nsg13_lv_pmos[cdd] + @n.xdut.ximux.xtmpp.nsg13_lv_pmos[cgdol] + @n.xdut.ximux.xtmpp.nsg13_lv_pmos[cjd]
let cl_t = @n.xdut.ximux.xttp.nsg13_hv_nmos[css] + @n.xdut.ximux.xttp.nsg13_hv_nmos[cgsol] + @n.xdut.ximux.xttp.nsg13_hv_nmos[cjs]
let cp_n = @n.xdut.ximux.xtmnp.nsg13_lv_nmos[cdd] + @n.xdut.ximux.xtmnp.nsg13_lv_nmos[cgdol] + @n.xdut.ximux.xtmnp.nsg13_lv_nmos[cjd]
let cp_p = @n.xdut.ximux.xtmpp.nsg13_lv_pmos[css] + @n.xdut.ximux.xtmpp.nsg13_lv_pmos[cgsol] + @n.xdut.ximux.xtmpp.nsg13_lv_pmos[cjs]
let mux_cline_ff = (cl_n + cl_p + cl_t)*1e15
let mux_cpin_ff = (cp_n + cp_p)*1e15
print mux_ron_ohm mux_cline_ff mux_cpin_ff

* test mode. The edges set their own steps, and 50 ps between them is enough for 2 ns bits (a 10 ps
* cap tripled the time points).
tran 10p 400n 0 50p
meas tran tpin_peak_v avg v(tpin) from=280n to=300n
meas tran tpin_base_v avg v(tpin) from=380n to=400n
* gate line, its offset from vg1 and the first tail (design review R5)
meas tran vg1_v avg v(xdut.vg1) from=100n to=300n
meas tran glp_dc avg v(xdut.glp) from=100n to=300n
meas tran gln_dc avg v(xdut.gln) from=100n to=300n
meas tran glp_max max v(xdut.glp) from=100n to=300n
meas tran glp_min min v(xdut.glp) from=100n to=300n
meas tran tail_a avg @n.xdut.xcell1.xmt.nsg13_lv_nmos[ids] from=100n to=300n
meas tran ivdd12_a avg i(vvdd12) from=100n to=300n
let gline_dc_v = (glp_dc + gln_dc)/2
let gline_offset_mv = (gline_dc_v - vg1_v)*1000
let gline_swing_vpp = glp_max - glp_min
let tail_ma = tail_a*1000
* positive, a draw (design review R15)
let vdd12_draw_ma = -ivdd12_a*1000
print gline_dc_v gline_offset_mv gline_swing_vpp tail_ma vdd12_draw_ma
write testmode.raw v(op) v(on) v(tpin)
.endc
.end
