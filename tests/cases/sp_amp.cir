* sp_amp: case deck for meas/sparam.py (raw files written by tests/cases/make_cases.py), not the IP:
* a differential amplifier of controlled sources, four 50 ohm ports (1 inp, 2 inn, 3 outp, 4 outn).
* Analytic answer, per side (Z0 = 50 ohm):
*   Sdd21 = 2 gd Zx (1 + Sdd11), Zx = 25 ohm || cout; at low frequency 50 gd (gd 89.34 mS: 13 dB)
*   Scc21 = gc Zx (1 + Scc11); at low frequency 25 gc
*   Sdd11 = (Zi - 50)/(Zi + 50) with Zi = 50 || cin || rdiff/2; Scc11 the same without rdiff
* The parameters come from params.inc, written by make_cases.py for each case.
.include params.inc
vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 inn 0 dc 0 ac 1 portnum 2 z0 50
vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
vp4 outn 0 dc 0 ac 1 portnum 4 z0 50
* input: 50 ohm a side to ground, a shunt cap, and a resistor across the pair (differential only)
rinp inp 0 50
rinn inn 0 50
cinp inp 0 {cin}
cinn inn 0 {cin}
rdif inp inn {rdiff}
* differential transconductance, non-inverting: gd (v(inp) - v(inn)) into outp, out of outn
gdp 0 outp inp inn {gd}
gdn 0 outn inn inp {gd}
* common-mode transconductance: gc (v(inp) + v(inn))/2 into each output
gcp1 0 outp inp 0 {gc/2}
gcp2 0 outp inn 0 {gc/2}
gcn1 0 outn inp 0 {gc/2}
gcn2 0 outn inn 0 {gc/2}
* output: 50 ohm a side to ground and a shunt cap (the pole)
routp outp 0 50
routn outn 0 50
coutp outp 0 {cout}
coutn outn 0 {cout}
.control
set num_threads=1
sp dec 10 10meg 50g
set filetype=binary
write sp_out.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
