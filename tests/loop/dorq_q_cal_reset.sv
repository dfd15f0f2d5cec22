`timescale 1ns / 1ps

module dorq_q_cal_reset;

  localparam int SETTLE = 64;
  localparam int HOLD = 6;
  localparam int ONSET = 12;
  localparam int CLOCKS = HOLD + 17 * SETTLE;

  logic       clk;
  logic       rst_n;
  logic       osc;
  logic [3:0] q;
  logic       done;
  logic       no_onset;

  int unknown = 0;
  int samples = 0;

  // no parameter override, so the same instance serves the RTL and the gate-level netlist
  dorq_q_cal dut (
    .clk(clk),
    .rst_n(rst_n),
    .osc(osc),
    .q(q),
    .done(done),
    .no_onset(no_onset)
  );

  // inputs stay unknown until driven
  initial begin
    #3 rst_n = 1'b0;
    #2 clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // replica, driven from the third clock of reset
  initial begin
    #33 osc = 1'b0;
    forever begin
      @(q);
      #26.3 osc = q >= ONSET;
    end
  end

  initial begin
    @(negedge rst_n);
    for (int cycle = 1; cycle <= CLOCKS; cycle++) begin
      @(posedge clk);
      #1;
      samples++;
      if (^{q, done, no_onset} === 1'bx) begin
        unknown++;
        $display("unknown output at %0t ns, clock %0d: q %b, done %b, no_onset %b",
                 $realtime, cycle, q, done, no_onset);
      end
      if (cycle == HOLD)
        #4 rst_n = 1'b1;
    end

    $display("final q %0d, done %b, no_onset %b", q, done, no_onset);
    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $display("reset test finished");
    $finish;
  end

endmodule
