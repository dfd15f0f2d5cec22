`timescale 1ns / 1ps

module dorq_q_cal_tb;

  localparam int SETTLE = 256;
  localparam real PERIOD = 10.0;
  localparam int HOLD = 12;
  localparam int LINGER = SETTLE + 8;
  localparam int RESET_TRIALS = 8;
  localparam int CAL_TRIALS = 8;

  // replica tank near onset
  localparam real Q_LOADED = 6.5;
  localparam real OMEGA = 2.0 * 3.141592653589793 * 2.4;  // rad/ns
  localparam real THRESHOLD_OVER_NOISE = 400.0;
  localparam real FALL = 80.0;
  localparam real NEVER = 1.0e12;

  // The replica answers a code or enable edge 1.35 ns late and its flag delays are rounded to 0.1 ns,
  // so a flag edge always lies 0.05 ns off the 0.1 ns grid of the clock, reset and cal_start edges.
  localparam real LAG = 1.35;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_start = 1'b0;
  logic       osc = 1'b0;
  logic [3:0] q;
  logic       done;
  logic       no_onset;
  logic       replica_en;

  real     r [0:15];
  int      seed = 20261;
  int      failures = 0;
  int      checks = 0;
  int      passed_over = 0;
  string   trial = "start";

  realtime search_start;
  int      expected_code;
  logic    expected_none;
  int      expected_bound;

  // no parameter override, so the settle count checked is the one built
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

  always #5 clk = ~clk;

  function automatic real flag_delay(input real ratio);
    real delay;
    delay = 2.0 * Q_LOADED / (OMEGA * (ratio - 1.0)) * $ln(THRESHOLD_OVER_NOISE);
    return $floor(delay * 10.0 + 0.5) / 10.0;
  endfunction

  function automatic int onset_code();
    for (int code = 0; code < 16; code++)
      if (r[code] > 1.0) return code;
    return 16;
  endfunction

  // behavioural replica
  // It oscillates only with its tail on (replica_en) at a code whose r is above 1. Its flag rises
  // ln(400) growth time constants of 2 Q / (w (r - 1)) after the code or enable edge, and falls FALL
  // after the tail stops.
  realtime due = NEVER;
  logic    due_level = 1'b0;
  int      version = 0;
  int      seen;

  always @(q or replica_en) begin
    if (replica_en === 1'b1 && !$isunknown(q) && r[q] > 1.0) begin
      if (osc === 1'b1) begin
        due = NEVER;
      end else begin
        due = $realtime + LAG + flag_delay(r[q]);
        due_level = 1'b1;
      end
    end else if (osc === 1'b1) begin
      if (due == NEVER || due_level) begin
        due = $realtime + LAG + FALL;
        due_level = 1'b0;
      end
    end else begin
      due = NEVER;
    end
    version++;
  end

  initial forever begin
    seen = version;
    if (due == NEVER) begin
      wait (version != seen);
    end else begin
      fork : timer
        #(due - $realtime);
        wait (version != seen);
      join_any
      disable timer;
      if (version == seen) begin
        osc = due_level;
        due = NEVER;
      end
    end
  end

  // replica tables
  // r rises 6 to 9% a code, and r - 1 at the onset code is `above` (below 1 by `above` at code 15 for no onset)
  task automatic set_replica(input int onset, input real above);
    r[onset < 16 ? onset : 15] = onset < 16 ? 1.0 + above : 1.0 - above;
    for (int code = (onset < 16 ? onset : 15) - 1; code >= 0; code--)
      r[code] = r[code + 1] / (1.0 + 0.0001 * $dist_uniform(seed, 600, 900));
    for (int code = onset + 1; code < 16; code++)
      r[code] = r[code - 1] * (1.0 + 0.0001 * $dist_uniform(seed, 600, 900));
  endtask

  // r - 1 from 0.05 to 5.5% on a log scale
  function automatic real drawn_above();
    return 0.0005 * $exp($ln(110.0) * $dist_uniform(seed, 0, 1000) / 1000.0);
  endfunction

  // r - 1 whose flag rises `clocks` after its code's window starts
  function automatic real above_for(input real clocks);
    return 2.0 * Q_LOADED / OMEGA * $ln(THRESHOLD_OVER_NOISE) / (clocks * PERIOD - LAG);
  endfunction

  task automatic scale_replica(input real factor);
    for (int code = 0; code < 16; code++)
      r[code] = r[code] * factor;
  endtask

  // expected search
  // Sampled at the end of a code's window, the synchronised flag shows the replica's flag of two clocks
  // earlier. A flag that rises in those two clocks is still high when the code steps up, so the next
  // code is held. The first code may carry a flag or a pending rise from before the search started.
  task automatic predict();
    realtime rise;
    logic    high;

    high = 1'b0;
    expected_code = 15;
    expected_none = 1'b1;
    for (int code = 0; code < 16; code++) begin
      if (!(r[code] > 1.0))
        rise = NEVER;
      else if (high || (code == 0 && osc === 1'b1))
        rise = -1.0;
      else if (code == 0)
        rise = due - search_start;
      else
        rise = LAG + flag_delay(r[code]);
      if (rise < (SETTLE - 2) * PERIOD) begin
        expected_code = code;
        expected_none = 1'b0;
        break;
      end
      high = rise < SETTLE * PERIOD;
    end
    expected_bound = (expected_code + 1) * SETTLE;
  endtask

  function automatic void check(logic ok, string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ns, %s: %s (q %0d, done %b, no_onset %b, replica_en %b, expected q %0d)",
               $realtime, trial, what, q, done, no_onset, replica_en, expected_code);
    end
  endfunction

  function automatic logic cleared();
    return q === 4'd0 && done === 1'b0 && no_onset === 1'b0 && replica_en === 1'b0;
  endfunction

  function automatic logic restarted();
    return q === 4'd0 && done === 1'b0 && no_onset === 1'b0 && replica_en === 1'b1;
  endfunction

  // reset, held longer than the flag takes to fall
  task automatic hold_reset();
    rst_n = 1'b0;
    #0.5;
    check(cleared(), "outputs not cleared by reset");
    repeat (HOLD) begin
      @(posedge clk);
      #1;
      check(cleared(), "outputs moved in reset");
    end
  endtask

  // release at a falling edge, the first rising edge raises replica_en and starts the first window
  task automatic release_reset();
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk);
    search_start = $realtime;
    #1;
    check(restarted(), "replica_en not raised after reset");
    predict();
  endtask

  // cal_start for `length` clocks, the first window starts at its last rising edge
  task automatic calibrate(input int length);
    @(negedge clk) cal_start = 1'b1;
    repeat (length) begin
      @(posedge clk);
      search_start = $realtime;
      #1;
      check(restarted(), "search not restarted by cal_start");
    end
    @(negedge clk) cal_start = 1'b0;
    predict();
  endtask

  // watch a search for `cut` clocks, or when cut is 0 until `linger` clocks after done
  task automatic watch(input int cut, input int linger);
    int onset;
    int last;

    onset = onset_code();
    last = cut > 0 ? cut : expected_bound + linger;
    for (int cycle = 1; cycle <= last; cycle++) begin
      @(posedge clk);
      #1;
      check(q === 4'(cycle < expected_bound ? cycle / SETTLE : expected_code), "q off its schedule");
      check(done === (cycle >= expected_bound), "done early or late");
      check(no_onset === (cycle >= expected_bound && expected_none), "no_onset wrong");
      check(replica_en === (cycle < expected_bound), "replica_en wrong");
    end

    if (cut == 0) begin
      if (onset < 16 && (expected_code > onset || expected_none))
        passed_over++;
      $display("%s: onset %0d (r - 1 %.4f%%), q %0d, no_onset %b, search %0d clocks", trial, onset,
               onset < 16 ? 100.0 * (r[onset] - 1.0) : 100.0 * (r[15] - 1.0), q, no_onset, expected_bound);
    end
  endtask

  // the first reset comes after time 0, so that its falling edge reaches the block
  initial begin
    int   onset;
    int   cut;
    real  targets [0:3];
    int   lingers [0:CAL_TRIALS-1];
    int   lengths [0:CAL_TRIALS-1];

    #1;

    // onset sweep
    for (int code = 0; code <= 16; code++) begin
      $sformat(trial, "sweep %0d", code);
      hold_reset();
      set_replica(code, drawn_above());
      release_reset();
      watch(0, LINGER);
    end

    // slow starts, the flag rising before the synchroniser, inside it, after the sample and a window late
    targets = '{SETTLE - 2.4, SETTLE - 1.3, SETTLE + 0.6, 2.5 * SETTLE};
    for (int target = 0; target < 4; target++) begin
      for (int side = 0; side < 2; side++) begin
        $sformat(trial, "slow start %0d.%0d", target, side);
        hold_reset();
        set_replica(side == 0 ? $dist_uniform(seed, 0, 14) : 15, above_for(targets[target]));
        release_reset();
        watch(0, LINGER);
      end
    end

    // resets in mid-search
    for (int index = 0; index < RESET_TRIALS; index++) begin
      $sformat(trial, "reset %0d", index);
      hold_reset();
      set_replica($dist_uniform(seed, 0, 16), drawn_above());
      release_reset();
      onset = onset_code();
      cut = $dist_uniform(seed, 1, ((onset > 15 ? 15 : onset) + 2) * SETTLE);
      watch(cut, 0);
      #2.3 rst_n = 1'b0;
      #0.5;
      check(cleared(), "outputs not cleared by reset in mid-search");
      $display("%s: reset after %0d clocks at onset %0d", trial, cut, onset);
      hold_reset();
      set_replica($dist_uniform(seed, 0, 16), drawn_above());
      release_reset();
      watch(0, LINGER);
    end

    // cal_start in mid-search, in the first window, about the onset code's sample and anywhere
    for (int index = 0; index < CAL_TRIALS; index++) begin
      $sformat(trial, "cal_start in search %0d", index);
      hold_reset();
      set_replica($dist_uniform(seed, 0, 16), drawn_above());
      release_reset();
      case (index)
        0: cut = $dist_uniform(seed, 1, SETTLE - 1);
        1: cut = expected_bound - 1;
        2: cut = expected_bound - SETTLE + 1;
        default: cut = $dist_uniform(seed, 1, expected_bound - 1);
      endcase
      watch(cut, 0);
      calibrate($dist_uniform(seed, 1, 12));
      watch(0, LINGER);
    end

    // cal_start after done, the die warmer (r 8% lower) in every second trial
    lingers = '{1, 1, 3, 9, 40, 300, 2, 120};
    lengths = '{1, 12, 4, 1, 2, 1, 9, 5};
    for (int index = 0; index < CAL_TRIALS; index++) begin
      $sformat(trial, "cal_start after done %0d", index);
      hold_reset();
      set_replica(index < 2 ? 0 : index == 5 ? 16 : $dist_uniform(seed, 0, 16), drawn_above());
      release_reset();
      watch(0, lingers[index]);
      if (index % 2 == 1)
        scale_replica(0.92);
      calibrate(lengths[index]);
      watch(0, LINGER);
    end

    $display("passed_over = %0d", passed_over);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("loop bench finished");
    $finish;
  end

endmodule
