* ms_logic.spice: test-mode PRBS7 logic and its stdcell buffers
* ----------------------------------------------------------------------------------------------

*** Include
* the deck must also load the kit's MOS models (cornerMOSlv.lib)
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

*** Logic
* The bridges are referred to node 0, so vss must be node 0 in every deck. A deck at another vdd12
* passes it as vlogic, so that the first buffer sees a full swing.
.subckt ms_logic te tclk prbsp prbsn vdd12 vss vlogic=1.2

* inputs, analog to digital
* The thresholds, 0.48 V and 0.72 V, sit inside the CMOS window over vdd12 = 1.14 to 1.26 V
* (VIL 0.3 x 1.14 = 0.34 V, VIH 0.7 x 1.26 = 0.88 V). The two-state model ignores the unknown band
* between them, so they act as a 0.24 V hysteresis against ringing on the tester lines.
* The 10 ps delay is set, because the XSPICE default is 1 ns.
abr_in [te tclk] [te_d tclk_d] ms_logic_adc
.model ms_logic_adc adc_bridge (in_low=0.48 in_high=0.72 rise_delay=10p fall_delay=10p)

* PRBS7 generator, rtl/ms_prbs7.sv
* The shim maps a vector's first element to its MSB: [te_d tclk_d] -> in[1:0] and
* [prbsb_d prbs_d] <- out[1:0].
* delay: 50 ps from a clk edge to the outputs, the model's and not a flop timing (default 1 ns)
* Every register starts from a random value drawn from seed 7 (design review R6), set in the
* shim that mk/logic.mk builds. The model line carries no sim_args vector, because a vector
* parameter makes ngspice lowercase the whole line, the library's path too. With te low from
* time zero the preset acts at the first tclk edge, because a two-state model sees no te edge.
* Seed 7 starts the synchroniser released and the LFSR at 7'h11.
acosim [te_d tclk_d] [prbsb_d prbs_d] ms_prbs7_vl
* signoff replaces $ROOT with the project's root; for a hand run, substitute it in a copy
.model ms_prbs7_vl d_cosim (simulation="$ROOT/build/logic/ms_prbs7.so" delay=50p)

* outputs, digital to analog
* 30 ps edges, set because the XSPICE default is 1 ns; the first buffer sets the real edge
abr_out [prbs_d prbsb_d] [prbs_a prbsb_a] ms_logic_dac
.model ms_logic_dac dac_bridge (out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ input_load=1f t_rise=30p t_fall=30p)

* output drivers, kit stdcells on vdd12, one chain a side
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
