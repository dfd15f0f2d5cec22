module dorq_q_cal #(
  parameter int SETTLE = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_start,
  input  logic       osc,
  output logic [3:0] q,
  output logic       done,
  output logic       no_onset,
  output logic       replica_en
);

  localparam int COUNT_BITS = SETTLE > 1 ? $clog2(SETTLE) : 1;

  logic                  osc_meta;
  logic                  osc_sync;
  logic [COUNT_BITS-1:0] count;

  // two-flop synchroniser, osc has no timing relation to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      osc_meta <= 1'b0;
      osc_sync <= 1'b0;
    end else begin
      osc_meta <= osc;
      osc_sync <= osc_meta;
    end
  end

  // code search
  // cal_start comes from the receiver's calibration sequencer on clk, so it is timed as an ordinary
  // synchronous input and takes no synchroniser. While it is high the search is held at its start.
  // The count runs only while replica_en is high, so the first code also gets the whole settle count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q          <= 4'd0;
      done       <= 1'b0;
      no_onset   <= 1'b0;
      replica_en <= 1'b0;
      count      <= '0;
    end else if (cal_start) begin
      q          <= 4'd0;
      done       <= 1'b0;
      no_onset   <= 1'b0;
      replica_en <= 1'b1;
      count      <= '0;
    end else if (!replica_en) begin
      if (!done) begin
        replica_en <= 1'b1;
      end
    end else if (count != COUNT_BITS'(SETTLE - 1)) begin
      count <= count + 1'b1;
    end else begin
      count <= '0;
      if (osc_sync) begin
        done       <= 1'b1;
        replica_en <= 1'b0;
      end else if (q == 4'd15) begin
        done       <= 1'b1;
        no_onset   <= 1'b1;
        replica_en <= 1'b0;
      end else begin
        q <= q + 1'b1;
      end
    end
  end

endmodule
