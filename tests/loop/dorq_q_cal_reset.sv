`timescale 1ns / 1ps

module dorq_q_cal_reset;

  localparam int SETTLE = 256;
  localparam int HOLD = 6;
  localparam int ONSET = 12;
  localparam int SEARCH = (ONSET + 1) * SETTLE + 1;
  localparam int RESTART = HOLD + 4 * SETTLE + 17;
  localparam int RERUN = RESTART + 2 + SEARCH + 20;
  localparam int CLOCKS = RERUN + 1 + SEARCH + 20;

  logic       clk;
  logic       rst_n;
  logic       cal_start;
  logic       osc;
  logic [3:0] q;
  logic       done;
  logic       no_onset;
  logic       replica_en;

  int unknown = 0;
  int samples = 0;

  // no parameter override, so the same instance serves the RTL and the gate-level netlist
  dorq_q_cal dut (
    .clk(clk),
    .rst_n(rst_n),
    .cal_start(cal_start),
    .osc(osc),
    .q(q),
    .done(done),
    .no_onset(no_onset),
    .replica_en(replica_en)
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
      @(q or replica_en);
      #26.3 osc = replica_en && q >= ONSET;
    end
  end

  // cal_start, unknown for the first four clocks of reset, then once in mid-search and once after done
  initial begin
    #43 cal_start = 1'b0;
  end

  initial begin
    @(negedge rst_n);
    for (int cycle = 1; cycle <= CLOCKS; cycle++) begin
      @(posedge clk);
      #1;
      samples++;
      if (^{q, done, no_onset, replica_en} === 1'bx) begin
        unknown++;
        $display("unknown output at %0t ns, clock %0d: q %b, done %b, no_onset %b, replica_en %b",
                 $realtime, cycle, q, done, no_onset, replica_en);
      end
      if (cycle == HOLD)
        #4 rst_n = 1'b1;
      if (cycle == RESTART || cycle == RERUN)
        #4 cal_start = 1'b1;
      if (cycle == RESTART + 2 || cycle == RERUN + 1)
        #4 cal_start = 1'b0;
      if (cycle == RESTART || cycle == RERUN || cycle == CLOCKS)
        $display("clock %0d: q %0d, done %b, no_onset %b, replica_en %b", cycle, q, done, no_onset, replica_en);
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $display("reset test finished");
    $finish;
  end

endmodule
