* stress64: every sg13_lv device's largest |Vgs|, |Vgd|, |Vds| through 64 consecutive ones at 16 Gb/s
* Pattern (build/stim/stress64.inc, meas/stim.py): 127 bits of PRBS7 lead-in from 1 ns, 64 ones,
* 64 zeros, then PRBS7 again for 80 bits (5 ns after the run). Input 600 mVpp differential through
* 50 ohm and 100 nF DC blocks; output AC-coupled into 2 x 50 ohm; mission mode. The row holds it at
* 3.465 V on every corner. Figures (meas/stress.py): vmax_lv_v (whole run from 2 ns), vmax_leadin_v,
* vmax_run_v (the 64 ones and 64 zeros), vmax_after_v (the 5 ns after), vjunction_v; and a line that
* names the worst device, its terminal pair and the time.

*** Include
.include dut.inc
.include ../build/stim/stress64.inc

*** Options and parameters
.option method=gear reltol=1e-4 abstol=1e-10 interp
.param ain=0.6

*** Force
rsp sp spr 50
rsn sn snr 50
cbp spr inp 100n
cbn snr inn 100n
vte te 0 0
vtclk tclk 0 0
vtsel tsel 0 {vdd12}

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
listing e > listing.txt
save allv
tran 2p 22n
write stress64.raw allv
.endc
.end
