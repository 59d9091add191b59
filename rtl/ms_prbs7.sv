// ms_prbs7 -- MoorStack test-mode pattern generator: PRBS7, x^7 + x^6 + 1.
//
// One input vector and one output vector, because ngspice's vlnggen (the
// d_cosim build script for Verilator) reorders separate ports.
//   in[1]  te    1: test mode, PRBS runs; 0: seed 7'h7F preset, outputs static
//   in[0]  clk   tclk, the 500 MHz tester clock (held low in mission mode)
//   out[0] prbs  the PRBS7 bit, one bit per rising clk edge
//   out[1] prbsb its complement
// Both outputs come straight from flops clocked together, so the stdcell
// buffers downstream see two edges that start at the same instant.
//
// Reset scheme (design review R6):
// - te = 0 presets the LFSR and the output flops asynchronously, so the seed
//   loads with tclk stopped and the outputs are static in mission mode.
//   (A two-state simulator sees no te edge when te is low from time zero;
//   there the preset acts at the first rising clk edge. A comment line must
//   not begin with the simulator's name: it reads that as a pragma.)
// - te comes from the tester, asynchronous to tclk. Its rising edge releases
//   the preset through two synchroniser flops (te high is seen after two
//   rising clk edges): a release close to a clk edge would otherwise leave some
//   LFSR flops preset and others shifted (a recovery violation, and the first
//   flop may go metastable); the second flop gives that flop a whole tclk
//   period (2 ns) to settle before the LFSR sees the release.
// - The all-zero state is the one state the XOR feedback never leaves. It
//   cannot arise from the preset, but can at power-up with te already high,
//   after an upset, or from an arbitrary initial state in simulation. Feeding
//   a 1 when the register is all zero escapes it on the next edge; the zero
//   state is not in the 127-state cycle, so the sequence is unchanged.

`timescale 1ns/1ps

module ms_prbs7 (
  input  logic [1:0] in,
  output logic [1:0] out
);

  localparam logic [6:0] SEED = 7'h7F;

  logic te, clk;
  assign te  = in[1];
  assign clk = in[0];

  // Preset synchroniser: cleared asynchronously by te = 0, released after
  // two rising clk edges with te = 1.
  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge te)
    if (!te) sync_q <= 2'b00;
    else     sync_q <= {sync_q[0], 1'b1};

  logic preset_n;  // active-low preset of the LFSR and output flops
  assign preset_n = sync_q[1];

  // Fibonacci LFSR: shift left, feedback = s[6] ^ s[5] (taps 7 and 6).
  logic [6:0] lfsr_q;
  logic       fb;
  assign fb = (lfsr_q[6] ^ lfsr_q[5]) | (lfsr_q == 7'd0);  // all-zero escape

  always_ff @(posedge clk or negedge preset_n)
    if (!preset_n) lfsr_q <= SEED;
    else        lfsr_q <= {lfsr_q[5:0], fb};

  // Output flops: the bit and its complement, preset to the seed's MSB.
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
