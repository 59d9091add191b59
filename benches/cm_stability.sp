* cm_stability: common-mode kicks on the inputs and one cell's gates
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
* KLU, because ngspice's default solver took up to four times as long on each step of the driver.
* pivrel 0.1, because with the gate-line buffer holding the termination centre KLU's default
* pivoting fell back to a transient operating point at several corners (gmin and source stepping).
.option method=gear reltol=1e-4 abstol=1e-10 klu pivrel=0.1

*** Force
* mu sees the differential two-port only, so the common modes of the gate line, the tails and a
* stack's gate networks are kicked and must decay in time (second review, case 3).
* kick 1 at 1 ns: both inputs up 0.3 V for 200 ps, 30 ps edges (common mode only)
vsp sp 0 pwl(0 0 1n 0 1.03n 0.3 1.2n 0.3 1.23n 0)
vsn sn 0 pwl(0 0 1n 0 1.03n 0.3 1.2n 0.3 1.23n 0)
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
* mission mode
vte te 0 0
vtclk tclk 0 0
vtsel tsel_s 0 {vdd12}
rtsel tsel_s tsel 50

*** Kicks into cell 2
* kick 2 at 11 ns: a 1 V, 30 ps edge through 0.15 pF into both G2 nodes. G2 takes 0.15 pF, because
* against its 0.77 pF of C_i2 a 50 fF kick moved the drain line by under 5 mV.
vk2 k2s 0 pwl(0 0 11n 0 11.03n 1)
rk2 k2s k2 50
xck2p k2 xdut.xcell2.g2p cap_cmim w=12.5e-6 l=12.5e-6 m=1
xck2n k2 xdut.xcell2.g2n cap_cmim w=12.5e-6 l=12.5e-6 m=1
* kick 3 at 21 ns: the same edge through 50 fF into both G3 nodes
vk3 k3s 0 pwl(0 0 21n 0 21.03n 1)
rk3 k3s k3 50
xck3p k3 xdut.xcell2.g3p cap_cmim w=7.2e-6 l=7.2e-6 m=1
xck3n k3 xdut.xcell2.g3n cap_cmim w=7.2e-6 l=7.2e-6 m=1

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
save v(xdut.gep) v(xdut.gen) v(outp) v(outn) v(xdut.xcell2.g2p) v(xdut.xcell2.g2n)
+ v(xdut.xcell2.g3p) v(xdut.xcell2.g3n) i(vvdd12)
tran 5p 31n

* observed common modes
let cm_gate = (v(xdut.gep) + v(xdut.gen))/2
let cm_drain = (v(outp) + v(outn))/2
let cm_g2 = (v(xdut.xcell2.g2p) + v(xdut.xcell2.g2n))/2
let cm_g3 = (v(xdut.xcell2.g3p) + v(xdut.xcell2.g3n))/2

* kick 1: gate line and drain line
meas tran e1g find cm_gate at=11n
meas tran e1d find cm_drain at=11n
let d1g = abs(cm_gate - e1g)
let d1d = abs(cm_drain - e1d)
meas tran a1g max d1g from=1n to=3n
meas tran b1g max d1g from=9n to=11n
meas tran a1d max d1d from=1n to=3n
meas tran b1d max d1d from=9n to=11n

* kick 2: G2 of cell 2 and drain line
meas tran e2g find cm_g2 at=21n
meas tran e2d find cm_drain at=21n
let d2g = abs(cm_g2 - e2g)
let d2d = abs(cm_drain - e2d)
meas tran a2g max d2g from=11n to=13n
meas tran b2g max d2g from=19n to=21n
meas tran a2d max d2d from=11n to=13n
meas tran b2d max d2d from=19n to=21n

* kick 3: G3 of cell 2 and drain line
meas tran e3g find cm_g3 at=31n
meas tran e3d find cm_drain at=31n
let d3g = abs(cm_g3 - e3g)
let d3d = abs(cm_drain - e3d)
meas tran a3g max d3g from=21n to=23n
meas tran b3g max d3g from=29n to=31n
meas tran a3d max d3d from=21n to=23n
meas tran b3d max d3d from=29n to=31n

* vdd12 current in mission mode
meas tran ivdd12_a avg i(vvdd12) from=0.5n to=31n

* decay: largest |v - v_end| in the last 2 ns over the first 2 ns, v_end 10 ns after the kick
let decay_input_gate = b1g/a1g
let decay_input_drain = b1d/a1d
let decay_g2 = b2g/a2g
let decay_g2_drain = b2d/a2d
let decay_g3 = b3g/a3g
let decay_g3_drain = b3d/a3d
let kick_input_gate_mv = a1g*1000
let kick_input_drain_mv = a1d*1000
let kick_g2_mv = a2g*1000
let kick_g2_drain_mv = a2d*1000
let kick_g3_mv = a3g*1000
let kick_g3_drain_mv = a3d*1000
let decays = vector(6)
let decays[0] = decay_input_gate
let decays[1] = decay_input_drain
let decays[2] = decay_g2
let decays[3] = decay_g2_drain
let decays[4] = decay_g3
let decays[5] = decay_g3_drain
let cm_decay_ratio = vecmax(decays)
* The smallest first excursion is printed, because a decay read off a common mode that hardly moved
* is noise, and a driver that is off moves its drain line by well under a millivolt.
let kicks = vector(6)
let kicks[0] = kick_input_gate_mv
let kicks[1] = kick_input_drain_mv
let kicks[2] = kick_g2_mv
let kicks[3] = kick_g2_drain_mv
let kicks[4] = kick_g3_mv
let kicks[5] = kick_g3_drain_mv
let kick_min_mv = vecmin(kicks)
* positive, a draw (design review R15)
let vdd12_draw_ma = -ivdd12_a*1000
print decay_input_gate decay_input_drain decay_g2 decay_g2_drain decay_g3 decay_g3_drain
print kick_input_gate_mv kick_input_drain_mv kick_g2_mv kick_g2_drain_mv kick_g3_mv kick_g3_drain_mv
print cm_decay_ratio kick_min_mv vdd12_draw_ma
.endc
.end
