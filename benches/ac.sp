* ac: small-signal S-parameters of the whole driver
* ----------------------------------------------------------------------------------------------

*** Include
.include dut.inc

*** Options
.option method=gear reltol=1e-4 abstol=1e-10

*** Force
* four 50 ohm ports (1 inp, 2 inn, 3 outp, 4 outn) behind the bench's DC blocks
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50
cb1 p1 inp 100n
cb2 p2 inn 100n
cb3 p3 outp 100n
cb4 p4 outn 100n
* mission mode
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Control
.control
* first cell's M1 and tail at the operating point (design review R4)
op
let gm1 = @n.xdut.xcell1.xm1p.nsg13_lv_nmos[gm]
let id1 = @n.xdut.xcell1.xm1p.nsg13_lv_nmos[ids]
let gm_m1_ms = gm1*1000
let gmid_m1 = gm1/id1
let id_tail_ma = @n.xdut.xcell1.xmt.nsg13_lv_nmos[ids]*1000
print gm_m1_ms gmid_m1 id_tail_ma
* S-parameters
sp dec 20 10meg 50g
write ac.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
