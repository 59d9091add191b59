* model_eye: the Verilog-A driver model through a PRBS record, 600 mVpp differential input
* EMF +-0.3 V a side through 50 ohm and 100 nF, as the prbs16g bench drives the transistors; output
* AC-coupled into 2 x 50 ohm. meas/model.py writes model.inc (the card fitted at this corner),
* stim.inc (meas/stim.py) and record.inc (.param tstep, tstop, tmax) beside the deck.

.control
pre_osdi ms_driver.osdi
.endc

*** Include
.include model.inc
.include stim.inc
.include record.inc

*** Driver
.param vdd=3.3 ain=0.6
vvdd vdd 0 {vdd}
ndrv inp inn outp outn vdd 0 ms_driver_fit

*** Force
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
