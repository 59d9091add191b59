* model_eye: the Verilog-A driver model through a PRBS record
* ----------------------------------------------------------------------------------------------

* the compiled model must load before the netlist is read
.control
pre_osdi ms_driver.osdi
.endc

*** Include
* written by meas/model.py: the fitted card, the stimulus (meas/stim.py) and tstep, tstop, tmax
.include model.inc
.include stim.inc
.include record.inc

*** Driver
.param vdd=3.3 ain=0.6
vvdd vdd 0 {vdd}
ndrv inp inn outp outn vdd 0 ms_driver_fit

*** Force
* EMF +-0.3 V a side through 50 ohm and 100 nF: 600 mVpp differential, as prbs16g
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.tran {tstep} {tstop} 0 {tmax}

.control
run
write model_eye.raw v(op) v(on)
.endc
.end
