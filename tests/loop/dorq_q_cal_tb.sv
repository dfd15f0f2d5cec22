`timescale 1ns / 1ps

module dorq_q_cal_tb;

  localparam int SETTLE = 64;
  localparam int HOLD = 5;
  localparam int WINDOW = 17 * SETTLE;
  localparam int RESET_TRIALS = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       osc = 1'b0;
  logic [3:0] q;
  logic       done;
  logic       no_onset;

  int      onset = 16;
  realtime onset_delay = 33.7;
  int      seed = 20261;
  int      failures = 0;
  int      checks = 0;

  dorq_q_cal #(.SETTLE(SETTLE)) dut (
    .clk(clk),
    .rst_n(rst_n),
    .osc(osc),
    .q(q),
    .done(done),
    .no_onset(no_onset)
  );

  always #5 clk = ~clk;

  // behavioural replica
  logic above;
  assign above = onset < 16 && q >= onset;

  always begin
    wait (above === 1'b1);
    fork : start_up
      #(onset_delay) osc = 1'b1;
      wait (above !== 1'b1);
    join_any
    disable start_up;
    wait (above !== 1'b1);
    osc = 1'b0;
  end

  function automatic void check(logic ok, string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ns, onset %0d: %s (q %0d, done %b, no_onset %b)",
               $realtime, onset, what, q, done, no_onset);
    end
  endfunction

  // new onset and replica delay, chosen while reset is held
  task automatic begin_trial(input int new_onset);
    rst_n = 1'b0;
    onset = new_onset;
    onset_delay = 10.0 * $dist_uniform(seed, 2, 5) + 0.1 * $dist_uniform(seed, 5, 95);
    repeat (HOLD) @(posedge clk);
    #2.5;
  endtask

  // release reset and watch the search, cut short at clock stop when stop is nonzero
  task automatic search(input int stop);
    int       code;
    logic     flag;
    int       bound;
    int       ended;
    logic [3:0] last_q;
    logic     last_done;

    code = onset > 15 ? 15 : onset;
    flag = onset > 15;
    bound = (code + 1) * SETTLE;
    ended = 0;
    last_q = 4'd0;
    last_done = 1'b0;

    @(negedge clk) rst_n = 1'b1;
    for (int cycle = 1; cycle <= (stop > 0 ? stop : WINDOW); cycle++) begin
      @(posedge clk);
      #1;
      check(q <= code, "q passed the onset code");
      check(q >= last_q, "q stepped down");
      check(done === (cycle >= bound), "done early or late");
      check(no_onset === (done && flag), "no_onset wrong");
      check(!last_done || q === last_q, "q moved after done");
      if (done === 1'b1 && ended == 0) ended = cycle;
      last_q = q;
      last_done = done;
    end

    if (stop == 0) begin
      check(q === code, "wrong code held");
      check(done === 1'b1, "done low at the end");
      check(no_onset === flag, "wrong no_onset at the end");
      check(ended > 0 && ended <= bound, "search not ended in time");
      $display("onset %0d: q %0d, no_onset %b, search %0d clocks", onset, q, no_onset, ended);
    end
  endtask

  // the first reset comes after time 0, so that its falling edge reaches the block
  initial begin
    int stop;

    #1;

    // onset sweep
    for (int code = 0; code <= 16; code++) begin
      begin_trial(code);
      search(0);
    end

    // resets in mid-search, at clocks drawn from a fixed seed
    for (int trial = 0; trial < RESET_TRIALS; trial++) begin
      begin_trial($dist_uniform(seed, 0, 16));
      stop = $dist_uniform(seed, 1, ((onset > 15 ? 15 : onset) + 2) * SETTLE);
      search(stop);
      #2.3 rst_n = 1'b0;
      #0.5;
      check(q === 4'd0 && done === 1'b0 && no_onset === 1'b0, "outputs not cleared by reset");
      $display("reset after %0d clocks at onset %0d", stop, onset);
      begin_trial($dist_uniform(seed, 0, 16));
      search(0);
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("loop bench finished");
    $finish;
  end

endmodule
