* gbuf_loop: the gate-line buffer's loop gain and a load step
* ----------------------------------------------------------------------------------------------

*** Include
.include ../spice/ms_lumped.spice
.include ../spice/ms_lines.spice
.include ../build/netlists/cells.spice

*** Options and parameters
.option method=gear reltol=1e-4 abstol=1e-10
.param vdd=3.3 vdd12=1.2 iload=0.3m cblock=100n

*** Supplies and bias
vvdd vdd 0 {vdd}
vvdd12 vdd12 0 {vdd12}
iibias vdd ibias 100u
* swing code 3 (both pins on vdd12)
xbias ibias vt vg1 vg2 vg3 vbn vdd vdd12 0 imb vdd12 vdd12 itrim ms_bias

*** Buffer and its load
* The gate side of the driver as in the top level: pads, mux, line, four cells, termination. The
* cells' drains sit on vdd, because only the line's common mode loads the buffer.
xlip inp imp ms_lind lval=0.55n
xlin inn imn ms_lind lval=0.55n
ximux imp imn prbsp prbsn te glp gln gcm imb vdd vdd12 0 ms_imux
xgline glp gln g1p g2p g3p g4p g1n g2n g3n g4n gep gen ms_gline
xgterm gep gen gcm 0 ms_gterm
xcell1 g1p g1n vdd vdd vg2 vg3 vt 0 ms_gcell
xcell2 g2p g2n vdd vdd vg2 vg3 vt 0 ms_gcell
xcell3 g3p g3n vdd vdd vg2 vg3 vt 0 ms_gcell
xcell4 g4p g4n vdd vdd vg2 vg3 vt 0 ms_gcell
* The loop is opened at the feedback gate: a series source, 0 V at DC, so the operating point and
* the transient are those of the closed loop. The gate draws no current, so T = -v(gcm)/v(fb).
xgbuf vg1 fb gcm vdd 0 ms_gbuf
vinj fb gcm dc 0 ac 1

*** Force
* mission mode, the logic's outputs low; the input at rest on the bench's 100 nF blocks
vte te 0 0
vprbsp prbsp 0 0
vprbsn prbsn 0 0
rsp inp_s 0 50
rsn inn_s 0 50
cbp inp_s inp {cblock}
cbn inn_s inn {cblock}
* load step at 1 us: the centre sinks iload in 10 ns
iload gcm 0 pwl(0 0 1u 0 1.01u {iload})

*** Control
.control
save gcm fb vg1
ac dec 20 10k 10g
let loop = -v(gcm)/v(fb)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac loop_dc_db find mag at=10k
meas ac ugf_hz when mag=0 fall=1
meas ac ph_ugf find ph at=ugf_hz
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
* gain margin: the largest loop gain wherever the phase is past -180 degrees
let past = ph lt -180
let mag_past = mag*past - 1000*(1 - past)
let gm_db = -vecmax(mag_past)
print loop_dc_db ugf_mhz pm_deg gm_db

tran 1n 4u 0 5n
meas tran v_before avg v(gcm) from=0.5u to=1u
meas tran v_after avg v(gcm) from=3.5u to=4u
meas tran v_low min v(gcm) from=1u to=4u
let step_mv = (v_after - v_before)*1000
let dip_mv = (v_low - v_before)*1000
let offset_mv = (v_before - v(vg1)[0])*1000
print step_mv dip_mv offset_mv
.endc
.end
