* ms_logic -- MoorStack test-mode logic: PRBS7 generator (rtl/ms_prbs7.sv, co-simulated by
* d_cosim with Verilator) and the kit stdcell buffers that drive the input mux's open-drain gates.
*
* Pins
*   te     in   1.2 V CMOS  1: PRBS7 runs; 0: seed preset, outputs static (mission mode)
*   tclk   in   1.2 V CMOS  500 MHz tester clock, one bit per rising edge
*   prbsp  out  vdd12/vss   the PRBS7 bit, into the gate of one hv open-drain device of the mux
*   prbsn  out  vdd12/vss   its complement, same load
*   vdd12  supply 1.2 V +/-5 %
*   vss    ground; the bridges below are referred to node 0, so vss is node 0 in every deck
* Parameter
*   vlogic  high level of the bridge outputs into the first buffer (default 1.2 V; a deck at
*           another vdd12 passes its value so the first gate sees a full swing)
*
* The model file path is written with $ROOT, which the sign-off tool replaces with the project's
* root; build it with `make logic` (mk/logic.mk). For a hand run, substitute $ROOT in a copy.
* Needs the kit's MOS models (.lib cornerMOSlv.lib mos_xx) in the deck.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt ms_logic te tclk prbsp prbsn vdd12 vss vlogic=1.2

* --- inputs: analog to digital ------------------------------------------------------------
* CMOS input levels held over vdd12 = 1.14 to 1.26 V: VIL = 0.3 x 1.14 = 0.34 V at the low
* supply, VIH = 0.7 x 1.26 = 0.88 V at the high one. The bridge's thresholds sit inside that
* window, 0.48 V and 0.72 V (40 % and 60 % of 1.2 V); between them its output is unknown,
* which the two-state Verilator model ignores, so a rising input is taken at 0.72 V and a
* falling one at 0.48 V (a 0.24 V hysteresis against ringing on the tester lines).
* 10 ps bridge delay, set explicitly (the XSPICE default is 1 ns).
abr_in [te tclk] [te_d tclk_d] ms_logic_adc
.model ms_logic_adc adc_bridge (in_low=0.48 in_high=0.72 rise_delay=10p fall_delay=10p)

* --- PRBS7 generator: rtl/ms_prbs7.sv, built by make logic --------------------------------
* One input vector {te, clk} and one output vector {prbsb, prbs}: the shim maps a vector's
* first element to its MSB, so [te_d tclk_d] -> in[1:0] and [prbsb_d prbs_d] <- out[1:0].
* delay = 50 ps from a clk edge to the outputs (the model's, not a flop timing figure; the
* d_cosim default is 1 ns).
* sim_args: every register starts from a random value drawn from seed 7 (design review R6;
* needs the shim built by mk/logic.mk, the stock ngspice shim ignores sim_args). With te low
* from time zero, the preset acts at the first tclk edge: a two-state model sees no te edge.
* Seed 7 starts the synchroniser released and the LFSR at 7'h11, so with te high from time
* zero the pattern runs from there. A subckt parameter cannot set the seed (it is not
* substituted inside the quoted string); another start needs another seed here.
acosim [te_d tclk_d] [prbsb_d prbs_d] ms_prbs7_vl
.model ms_prbs7_vl d_cosim (simulation="$ROOT/build/logic/ms_prbs7.so" delay=50p
+ sim_args=["+verilator+rand+reset+2" "+verilator+seed+7"])

* --- outputs: digital to analog -----------------------------------------------------------
* 30 ps edges, set explicitly (the XSPICE default is 1 ns); they only drive the gates of the
* first stdcell buffer, which sets the real edge from here on.
abr_out [prbs_d prbsb_d] [prbs_a prbsb_a] ms_logic_dac
.model ms_logic_dac dac_bridge (out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ input_load=1f t_rise=30p t_fall=30p)

* --- output drivers: kit stdcells on vdd12, one identical chain a side --------------------
* Load: the gate of the mux's open-drain hv nMOS (400 um / 0.45 um, 0.86 pF) and its wire, and
* nothing else, so the buffers carry no DC and never see a node above vdd12 (R11, R15).
* Two inverters, an inv_1 into two inv_16: the inv_1 output carries sixteen times its own input,
* so the bridge's fast edge kicks it little above vdd12, and the slow edge that it hands on keeps
* the inv_16 outputs within the rail too. A copy of benches/logic_cosim.sp with the hv gates as load
* (schematic, 30 ps bridge edges; a kit dfrbp_1 drives its Q into an inv_1 in 36/30 ps at ff):
* largest lv |Vds| 1.271 V at ff, 1.26 V, 0 C, against 1.313 V for inv_1, inv_4, two inv_16 and
* 1.320 V for a buf_4 into four buf_16 (the kit flop's own inner nodes reach 1.48 V there).
* Edges at the hv gates 230/180 ps (ff) to 370/300 ps (ss, 1.14 V, 100 C), against 2 ns bits.
xp0  prbs_b  prbs_a  vdd12 vss sg13g2_inv_1
xp1  prbsp   prbs_b  vdd12 vss sg13g2_inv_16
xp2  prbsp   prbs_b  vdd12 vss sg13g2_inv_16
xn0  prbsb_b prbsb_a vdd12 vss sg13g2_inv_1
xn1  prbsn   prbsb_b vdd12 vss sg13g2_inv_16
xn2  prbsn   prbsb_b vdd12 vss sg13g2_inv_16

.ends ms_logic
