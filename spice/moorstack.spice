* moorstack.spice: the whole driver, top level
* ----------------------------------------------------------------------------------------------

*** Include
* the lines, chokes and logic; the leaf cells come from make netlists
.include ms_lumped.spice
.include ms_lines.spice
.include ms_logic.spice

*** Top level
* te, tclk, tsel, swing[1:0] and trim[5:0] are 1.2 V CMOS; vss is the grounded substrate
.subckt moorstack inp inn outp outn tpin te tclk tsel swing1 swing0 trim5 trim4 trim3 trim2 trim1 trim0
+ ibias vdd vdd12 vss
* bias: tails (scaled by the swing code), ladder, detector, mux and trim bias
xbias ibias vt vg1 vg2 vg3 vbn vdd vdd12 vss imb swing1 swing0 itrim ms_bias
* logic: PRBS7 from d_cosim through kit stdcell buffers (test mode)
xlogic te tclk prbsp prbsn vdd12 vss ms_logic
* pad to mux: a half section, so the mux is a line tap of its own (design review R16)
xlip inp imp ms_lind lval=0.55n
xlin inn imn ms_lind lval=0.55n
* input mux: bench pair (te = 0) or divided PRBS7 (te = 1) onto the gate line
* Its vg1 port (the pins' bias resistors, the mission pMOS wells) takes the buffered centre, so the
* ladder's vg1 tap drives gates only and the pins cannot pull it down at power-up.
ximux imp imn prbsp prbsn te glp gln gcm imb vdd vdd12 vss ms_imux
* gate line and its termination at the far end, whose centre the buffer holds at vg1
xgline glp gln g1p g2p g3p g4p g1n g2n g3n g4n gep gen ms_gline
xgterm gep gen gcm vss ms_gterm
xgbuf vg1 gcm gcm vdd vss ms_gbuf
* offset trim: sinks from gep or gen, so the termination turns it into a gate differential
xtrim itrim trim5 trim4 trim3 trim2 trim1 trim0 gep gen vdd12 vss ms_trim
* four gain cells: four instances, so each draws its own mismatch
xcell1 g1p g1n d1p d1n vg2 vg3 vt vss ms_gcell
xcell2 g2p g2n d2p d2n vg2 vg3 vt vss ms_gcell
xcell3 g3p g3n d3p d3n vg2 vg3 vt vss ms_gcell
xcell4 g4p g4n d4p d4n vg2 vg3 vt vss ms_gcell
* drain line: back termination and chokes at the near end, outputs at the far end
xchp vdd dbp ms_choke
xchn vdd dbn ms_choke
xdterm dbp dbn vdd vss ms_dterm
xdline dbp dbn d1p d2p d3p d4p d1n d2n d3n d4n outp outn vss ms_dline
* test block: detector on the output end, output mux to the pin
xpdet outp outn vpk vbase vbn vdd12 vss ms_pdet
xomux vpk vbase tsel tpin vdd12 vss ms_omux
.ends moorstack
