* model_ac: the Verilog-A driver model as a four-port
* ----------------------------------------------------------------------------------------------

* the compiled model must load before the netlist is read
.control
pre_osdi ms_driver.osdi
.endc

*** Include
* the card fitted at this corner, written by meas/model.py beside the compiled model
.include model.inc

*** Driver
.param vdd=3.3
vvdd vdd 0 {vdd}
ndrv inp inn outp outn vdd 0 ms_driver_fit

*** Ports
* 1 inp, 2 inn, 3 outp, 4 outn, as the ac bench runs the transistors
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50
cb1 p1 inp 100n
cb2 p2 inn 100n
cb3 p3 outp 100n
cb4 p4 outn 100n

.control
sp dec 20 10meg 50g
write model_ac.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
