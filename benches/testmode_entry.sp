* testmode_entry: te raised while tclk is low, then the PRBS7 pattern at 500 Mb/s
* Second review of the plan, case 1, for test mode: the mission gates open, the hv test path closes
* and the divider starts to drive the gate line while every lv device is watched. The operating
* point is mission mode (te and tclk low, the logic's seed preset). te rises at 2 ns in 50 ps; tclk
* stays low until its first rising edge at 7 ns and runs at 500 MHz from there, so the pattern
* starts after the logic's two-flop release. Bench input quiet on its 50 ohm source and 100 nF DC
* blocks; output AC-coupled into 2 x 50 ohm. The row holds it at 3.465 V.
* Figures (meas/stress.py): vmax_lv_v from time zero, vmax_entry_v (0 to 10 ns), vmax_pattern_v
* (10 to 60 ns), group figures and vjunction_v; a line names the worst device.

*** Include
.include dut.inc

*** Options
.option method=gear reltol=1e-4 abstol=1e-10 interp

*** Force
rsp inp_s 0 50
rsn inn_s 0 50
cbp inp_s inp 100n
cbn inn_s inn 100n
vte te_s 0 pwl(0 0 2n 0 2.05n {vdd12})
rte te_s te 50
vtclk tclk_s 0 pulse(0 {vdd12} 7n 50p 50p 0.95n 2n)
rtclk tclk_s tclk 50
vtsel tsel_s 0 {vdd12}
rtsel tsel_s tsel 50

*** Load
cop outp op 100n
con outn on 100n
rop op 0 50
ron on 0 50

.control
listing e > listing.txt
save allv
tran 5p 60n
write testmode_entry.raw allv
.endc
.end
