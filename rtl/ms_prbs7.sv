// =============================================================================================
// ms_prbs7.sv: test-mode PRBS7 generator, x^7 + x^6 + 1
// =============================================================================================
// Note that a comment line must not begin with the simulator's name, which
// it reads as a pragma.

`timescale 1ns/1ps

// One input vector {te, clk} and one output vector {prbsb, prbs}, because
// ngspice's vlnggen (the d_cosim build script) reorders separate ports.
module ms_prbs7 (
  input  logic [1:0] in,
  output logic [1:0] out
);

  localparam logic [6:0] SEED = 7'h7F;

  logic te, clk;
  assign te  = in[1];
  assign clk = in[0];

  // Preset synchroniser: cleared asynchronously by te = 0, released after
  // two rising clk edges with te = 1. te comes from the tester, asynchronous
  // to tclk, and a release near a clk edge would leave some LFSR flops preset
  // and others shifted (a recovery violation). The second flop gives the
  // first, which may go metastable, a whole tclk period (2 ns) to settle.
  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge te)
    if (!te) sync_q <= 2'b00;
    else     sync_q <= {sync_q[0], 1'b1};

  // te = 0 presets the LFSR and output flops asynchronously, so the seed
  // loads with tclk stopped and the outputs are static in mission mode. A
  // two-state simulator sees no te edge when te is low from time zero, so
  // there the preset acts at the first rising clk edge (design review R6).
  logic preset_n;  // active-low preset of the LFSR and output flops
  assign preset_n = sync_q[1];

  // All-zero escape: the XOR feedback never leaves the all-zero state, which
  // can arise at power-up with te already high, after an upset, or from an
  // arbitrary start in simulation. A 1 is fed in that state only, and the
  // state is not in the 127-state cycle, so the sequence is unchanged.
  // Fibonacci LFSR: shift left, feedback = s[6] ^ s[5] (taps 7 and 6).
  logic [6:0] lfsr_q;
  logic       fb;
  assign fb = (lfsr_q[6] ^ lfsr_q[5]) | (lfsr_q == 7'd0);  // all-zero escape

  always_ff @(posedge clk or negedge preset_n)
    if (!preset_n) lfsr_q <= SEED;
    else        lfsr_q <= {lfsr_q[5:0], fb};

  // Output flops: the bit and its complement, preset to the seed's MSB. Both
  // come straight from flops clocked together, so the stdcell buffers
  // downstream see two edges that start at the same instant.
  logic prbs_q, prbsb_q;
  always_ff @(posedge clk or negedge preset_n)
    if (!preset_n) begin
      prbs_q  <= SEED[6];
      prbsb_q <= ~SEED[6];
    end else begin
      prbs_q  <= lfsr_q[6];
      prbsb_q <= ~lfsr_q[6];
    end

  assign out = {prbsb_q, prbs_q};

endmodule
