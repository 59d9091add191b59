// =============================================================================================
// ms_prbs7_tb.sv: self-checking PRBS7 testbench for Verilator
// =============================================================================================

`timescale 1ns/1ps

module ms_prbs7_tb;

  localparam realtime     HALF       = 1.0;    // tclk at 500 MHz
  localparam logic [6:0]  SEED       = 7'h7F;
  localparam int          PERIOD     = 127;
  localparam int          LENGTH     = 3 * PERIOD;
  localparam int          LATENCY    = 3;      // te seen after two edges, shift on the third
  localparam logic [15:0] FIRST_BITS = 16'b1111_1110_0000_0100;

  // ---- Device and clock ----

  logic       te  = 1'b0;
  logic       run = 1'b1;
  logic       clk;
  logic [1:0] out;

  ms_prbs7 dut (.in({te, clk}), .out(out));

  initial begin
    clk = 1'b0;
    forever #HALF clk = run ? ~clk : 1'b0;
  end

  // ---- Reference model ----

  // Bit history: the seed, most significant bit first, then b[n] = b[n-6] ^ b[n-7].
  bit reference [LENGTH + 8];

  task automatic load_reference(logic [6:0] seed);
    for (int n = 0; n < 7; n++) reference[n] = seed[6 - n];
    for (int n = 7; n < LENGTH + 8; n++) reference[n] = reference[n - 6] ^ reference[n - 7];
  endtask

  // register after k shifts: seven bits of history from b[k], b[k] in the top bit
  function automatic logic [6:0] reference_state(int k);
    logic [6:0] state;
    for (int i = 0; i < 7; i++) state[6 - i] = reference[k + i];
    return state;
  endfunction

  // output and register after the n-th rising edge with te high, for a first shift on edge start
  function automatic bit expected_bit(int n, int start);
    return n < start ? SEED[6] : reference[n - start];
  endfunction

  function automatic logic [6:0] expected_state(int n, int start);
    return n < start ? SEED : reference_state(n - start + 1);
  endfunction

  // ---- Checks ----

  int mismatches = 0;
  int failures   = 0;

  // Outputs are read at the falling edge, half a period after the rising edge that set them.
  task automatic next_edge();
    @(negedge clk);
  endtask

  task automatic check_bit(bit expected);
    if (out[0] !== expected) mismatches++;
    if (out[1] !== ~out[0])  mismatches++;
  endtask

  task automatic check_state(logic [6:0] expected);
    if (dut.lfsr_q !== expected) mismatches++;
  endtask

  task automatic check_seed();
    check_bit(SEED[6]);
    check_state(SEED);
  endtask

  // counts the shifts of 1 to PERIOD - 1 bits under which the pattern repeats, and the bits
  // that differ from the pattern PERIOD bits later
  task automatic check_period(const ref bit seen [LENGTH], input int length);
    for (int k = 0; k + PERIOD < length; k++)
      if (seen[k] != seen[k + PERIOD]) mismatches++;
    for (int shift = 1; shift < PERIOD; shift++) begin
      bit repeats = 1'b1;
      for (int k = 0; k < PERIOD; k++)
        if (seen[k] != seen[k + shift]) repeats = 1'b0;
      if (repeats) mismatches++;
    end
  endtask

  task automatic report(string name, string detail);
    $display("%-9s %0d mismatches, %s", {name, ":"}, mismatches, detail);
    failures  += mismatches;
    mismatches = 0;
  endtask

  // te low for one edge, then high from just after a falling edge
  task automatic restart();
    te = 1'b0;
    next_edge();
    te = 1'b1;
  endtask

  // ---- Cases ----

  // Registers start from Verilator's random values. A two-state simulator sees no te edge when
  // te is low from time zero, so the preset acts at the first rising edge: checks start there.
  task automatic case_release();
    int first_shift = 0;
    load_reference(SEED);

    repeat (8) begin
      next_edge();
      check_seed();
    end
    run = 1'b0;
    repeat (4) begin
      #(4 * HALF);
      check_seed();
    end
    run = 1'b1;

    next_edge();
    te = 1'b1;
    for (int n = 1; n <= 12; n++) begin
      next_edge();
      check_bit(expected_bit(n, LATENCY));
      check_state(expected_state(n, LATENCY));
      if (first_shift == 0 && dut.lfsr_q !== SEED) first_shift = n;
    end
    report("release", {$sformatf("first shift on rising edge %0d with te high (%0d expected)",
                                 first_shift, LATENCY), ", outputs static with te low"});
  endtask

  task automatic case_sequence();
    bit seen [LENGTH];
    load_reference(SEED);

    restart();
    repeat (LATENCY - 1) next_edge();
    for (int k = 0; k < LENGTH; k++) begin
      next_edge();
      check_bit(reference[k]);
      seen[k] = out[0];
    end

    for (int k = 0; k < 16; k++)
      if (seen[k] != FIRST_BITS[15 - k]) mismatches++;
    check_period(seen, LENGTH);
    report("sequence", $sformatf("%0d bits against the reference, period %0d", LENGTH, PERIOD));
  endtask

  // The register is forced to zero for 100 ps in a low half period, then released with the
  // zero kept, as an upset would leave it.
  task automatic case_escape();
    bit seen [LENGTH];
    load_reference(SEED);

    restart();
    repeat (LATENCY - 1 + 20) next_edge();
    #(HALF / 2);
    force dut.lfsr_q = 7'd0;
    #0.1;
    release dut.lfsr_q;
    check_state(7'd0);

    next_edge();
    check_bit(1'b0);
    check_state(7'h01);

    load_reference(7'h01);
    for (int k = 0; k < 2 * PERIOD; k++) begin
      next_edge();
      check_bit(reference[k]);
      seen[k] = out[0];
    end
    check_period(seen, 2 * PERIOD);
    report("escape", "zero left on the next edge, then the sequence from 7'h01");
  endtask

  task automatic case_toggle();
    load_reference(SEED);

    restart();
    repeat (LATENCY - 1 + 40) next_edge();
    #(HALF / 2);
    te = 1'b0;
    #0.1;
    check_seed();
    repeat (4) begin
      next_edge();
      check_seed();
    end

    te = 1'b1;
    for (int n = 1; n < LATENCY + 2 * PERIOD; n++) begin
      next_edge();
      check_bit(expected_bit(n, LATENCY));
      check_state(expected_state(n, LATENCY));
    end
    report("toggle", {"te low for four edges 40 bits into the pattern, seed at once, ",
                      "restart from its first bit"});
  endtask

  // te rises this far from a rising edge (negative: before it). The edge is counted as the first
  // with te high or not, so the first shift is on that edge's third or fourth successor.
  task automatic case_near_edge(realtime offset, output string start);
    int early = 0;
    int late  = 0;
    load_reference(SEED);

    te = 1'b0;
    repeat (2) next_edge();
    #(HALF + offset);
    te = 1'b1;

    for (int n = 1; n < LATENCY + 1 + PERIOD; n++) begin
      next_edge();
      if (out[0] !== expected_bit(n, LATENCY) || dut.lfsr_q !== expected_state(n, LATENCY))
        early++;
      if (out[0] !== expected_bit(n, LATENCY + 1) || dut.lfsr_q !== expected_state(n, LATENCY + 1))
        late++;
      if (out[1] !== ~out[0]) mismatches++;
    end

    if (early == 0)     start = "edge 3";
    else if (late == 0) start = "edge 4";
    else begin
      start = "neither";
      mismatches += early < late ? early : late;
    end
  endtask

  task automatic case_near_edges();
    realtime offsets [5] = '{-0.05, -0.001, 0.0, 0.001, 0.05};
    string   starts  [5];
    for (int i = 0; i < 5; i++) case_near_edge(offsets[i], starts[i]);
    report("near", {"te at -50, -1, 0, +1, +50 ps from an edge: first shift on ",
                    starts[0], ", ", starts[1], ", ", starts[2], ", ", starts[3], ", ", starts[4]});
  endtask

  initial begin
    case_release();
    case_sequence();
    case_escape();
    case_toggle();
    case_near_edges();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
