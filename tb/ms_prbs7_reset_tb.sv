// =============================================================================================
// ms_prbs7_reset_tb.sv: PRBS7 outputs known after te = 0 (Icarus)
// =============================================================================================

`timescale 1ns/1ps

module ms_prbs7_reset_tb;

  localparam realtime HALF     = 1.0;      // tclk at 500 MHz
  localparam realtime SAMPLE   = 0.25;
  localparam realtime TE_LOW   = 20.2;     // te falls in the two power-ups with te high
  localparam realtime TE_HIGH  = 60.2;     // te rises again everywhere
  localparam realtime END      = 400.0;

  // Four power-ups, each its own device, all registers X at time zero:
  //   0  te low from time zero, tclk stopped
  //   1  te low from time zero, tclk running
  //   2  te high from time zero, tclk running, te falls at TE_LOW with tclk running
  //   3  te high from time zero, tclk running, stopped before te falls at TE_LOW
  localparam int CASES = 4;

  logic             clk;
  logic [CASES-1:0] te;
  logic [CASES-1:0] run;
  logic [CASES-1:0] armed;                 // te = 0 has been applied
  logic [1:0]       out [CASES];

  for (genvar k = 0; k < CASES; k++) begin : g_case
    ms_prbs7 dut (.in({te[k], clk & run[k]}), .out(out[k]));
  end

  // ---- Stimulus ----

  initial begin
    clk = 1'b0;
    forever #HALF clk = ~clk;
  end

  initial begin
    te    = 4'b1100;
    run   = 4'b1110;
    armed = 4'b0011;
    #(TE_LOW - 5.0);
    run[3] = 1'b0;
    #5.0;
    te[3:2]    = 2'b00;
    armed[3:2] = 2'b11;
    #(TE_HIGH - TE_LOW);
    te  = 4'b1111;
    run = 4'b1111;
  end

  // ---- Unknown outputs ----

  // Samples fall between the stimulus edges (whole nanoseconds and .2), so each reads settled
  // outputs. A case counts from the first sample after its te = 0 to the end of the run.
  int unknown [CASES];
  int before_low = 0;

  initial begin
    for (int k = 0; k < CASES; k++) unknown[k] = 0;
    #0.05;
    while ($realtime < END) begin
      for (int k = 0; k < CASES; k++)
        if ($isunknown(out[k])) begin
          if (armed[k]) unknown[k]++;
          else          before_low++;
        end
      #SAMPLE;
    end

    // The power-ups with te high must start unknown, or this simulator is not four-state.
    if (before_low == 0)
      $fatal(1, "reset: no unknown output with te high at power-up, before te falls");

    $display("te low from time zero, tclk stopped:  %0d unknown samples", unknown[0]);
    $display("te low from time zero, tclk running:  %0d unknown samples", unknown[1]);
    $display("te low after power-up, tclk running:  %0d unknown samples", unknown[2]);
    $display("te low after power-up, tclk stopped:  %0d unknown samples", unknown[3]);
    $display("te high at power-up, before it falls: %0d unknown samples (not counted)", before_low);
    $display("unknown_outputs = %0d", unknown[0] + unknown[1] + unknown[2] + unknown[3]);
    $finish;
  end

endmodule
