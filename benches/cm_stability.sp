* cm_stability: common-mode kicks on the inputs and on the stacked gates of one cell
* Second review of the plan, case 3: mu sees the differential two-port only, so a common-mode mode
* of the gate line, the tails or a stack's gate networks must be shown to decay in time. Mission
* mode, bench input quiet (50 ohm, 100 nF DC blocks), output AC-coupled into 2 x 50 ohm.
* Kick 1 at 1 ns: both bench sources step 0.3 V in 30 ps and return after 200 ps (common mode only).
* Kick 2 at 11 ns: a 1 V, 30 ps bench edge through 0.15 pF of cmim into both G2 nodes of cell 2
* (G2 carries 0.77 pF of C_i2, so 50 fF moved the drain line by under 5 mV).
* Kick 3 at 21 ns: the same into both G3 nodes of cell 2.
* Each kick is watched for 10 ns. For each observed common mode v, with v_end its value 10 ns after
* the kick: decay = max |v - v_end| over the last 2 ns / max |v - v_end| over the first 2 ns.
* Figures: cm_decay_ratio (the largest decay), each decay and first excursion (mV), kick_min_mv
* (the smallest first excursion: a decay read off a common mode that hardly moved is noise, and a
* driver that is off moves its drain line by well under a millivolt), and vdd12_draw_ma, the mean
* current drawn from vdd12 in mission mode (R15: positive, a draw).

*** Include
.include dut.inc

*** Options
.option method=gear reltol=1e-4 abstol=1e-10

*** Force
vsp sp 0 pwl(0 0 1n 0 1.03n 0.3 1.2n 0.3 1.23n 0)
vsn sn 0 pwl(0 0 1n 0 1.03n 0.3 1.2n 0.3 1.23n 0)
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
vte te 0 0
vtclk tclk 0 0
vtsel tsel_s 0 {vdd12}
rtsel tsel_s tsel 50

*** Kicks into cell 2 from a 50 ohm bench source: 0.15 pF of cmim a G2 node, 50 fF a G3 node
vk2 k2s 0 pwl(0 0 11n 0 11.03n 1)
rk2 k2s k2 50
xck2p k2 xdut.xcell2.g2p cap_cmim w=12.5e-6 l=12.5e-6 m=1
xck2n k2 xdut.xcell2.g2n cap_cmim w=12.5e-6 l=12.5e-6 m=1
vk3 k3s 0 pwl(0 0 21n 0 21.03n 1)
rk3 k3s k3 50
xck3p k3 xdut.xcell2.g3p cap_cmim w=7.2e-6 l=7.2e-6 m=1
xck3n k3 xdut.xcell2.g3n cap_cmim w=7.2e-6 l=7.2e-6 m=1

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
save v(xdut.gep) v(xdut.gen) v(outp) v(outn) v(xdut.xcell2.g2p) v(xdut.xcell2.g2n)
+ v(xdut.xcell2.g3p) v(xdut.xcell2.g3n) i(vvdd12)
tran 5p 31n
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

meas tran ivdd12_a avg i(vvdd12) from=0.5n to=31n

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
let kicks = vector(6)
let kicks[0] = kick_input_gate_mv
let kicks[1] = kick_input_drain_mv
let kicks[2] = kick_g2_mv
let kicks[3] = kick_g2_drain_mv
let kicks[4] = kick_g3_mv
let kicks[5] = kick_g3_drain_mv
let kick_min_mv = vecmin(kicks)
let vdd12_draw_ma = -ivdd12_a*1000
print decay_input_gate decay_input_drain decay_g2 decay_g2_drain decay_g3 decay_g3_drain
print kick_input_gate_mv kick_input_drain_mv kick_g2_mv kick_g2_drain_mv kick_g3_mv kick_g3_drain_mv
print cm_decay_ratio kick_min_mv vdd12_draw_ma
.endc
.end
