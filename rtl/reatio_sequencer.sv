`timescale 1ns / 1ps

// Reatio clk-domain sequencer

module reatio_sequencer (
    input  logic        clk,
    input  logic        arst_n,
    input  logic        fine,
    input  logic [3:0]  finished,
    input  logic [47:0] count1,
    input  logic [47:0] count2,
    output logic        run,
    output logic        fine_held,
    output logic        stop,
    output logic        done,
    output logic [15:0] r1,
    output logic [15:0] r2
);

  logic [1:0]  reset_sync;
  logic        rst_n;
  logic        start_clk;
  logic        conversion_clk;
  logic [1:0]  finished_sync;
  logic        all_finished;
  logic [1:0]  timer_low;
  logic [2:0]  timer_mid;
  logic [6:0]  timer_high;
  logic        timer_mid_clk;
  logic        timer_high_clk;
  logic        timer_expired;
  logic        finish_clk;
  logic        stop_clk;
  logic        timed_out;
  logic        done_clk;
  logic [15:0] sum1;
  logic [15:0] sum2;

  // The reset synchronizer, run and the fine sample share one gate that
  // closes once run is high, so none of them is clocked after the start.
  sg13g2_lgcp_1 start_gate (.GCLK(start_clk), .CLK(clk), .GATE(~run));

  // release reset
  always_ff @(posedge start_clk or negedge arst_n)
    if (!arst_n) reset_sync <= 2'b00;
    else         reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // sample fine and start the count domains
  always_ff @(posedge start_clk or negedge rst_n)
    if (!rst_n) begin
      run       <= 1'b0;
      fine_held <= 1'b0;
    end else begin
      run       <= 1'b1;
      fine_held <= fine;
    end

  // clock the conversion until done
  sg13g2_lgcp_1 conversion_gate (.GCLK(conversion_clk), .CLK(clk), .GATE(run & ~done));

  // The finished flags only rise, so their AND has no glitch and one
  // two-flop synchronizer serves all four domains.
  always_ff @(posedge conversion_clk or negedge rst_n)
    if (!rst_n) finished_sync <= 2'b00;
    else        finished_sync <= {finished_sync[0], &finished};

  assign all_finished = finished_sync[1];

  // time out at 400 or 3000 clk cycles
  always_ff @(posedge conversion_clk or negedge rst_n)
    if (!rst_n) timer_low <= 2'd0;
    else        timer_low <= timer_low + 2'd1;

  sg13g2_lgcp_1 timer_mid_gate  (.GCLK(timer_mid_clk),  .CLK(conversion_clk), .GATE(&timer_low));
  sg13g2_lgcp_1 timer_high_gate (.GCLK(timer_high_clk), .CLK(timer_mid_clk),  .GATE(&timer_mid));

  always_ff @(posedge timer_mid_clk or negedge rst_n)
    if (!rst_n) timer_mid <= 3'd0;
    else        timer_mid <= timer_mid + 3'd1;

  always_ff @(posedge timer_high_clk or negedge rst_n)
    if (!rst_n) timer_high <= 7'd0;
    else        timer_high <= timer_high + 7'd1;

  assign timer_expired = {timer_high, timer_mid, timer_low} >= (fine_held ? 12'd3000 : 12'd400);

  // stop the rings, then present the codes one cycle later
  sg13g2_lgcp_1 finish_gate (.GCLK(finish_clk), .CLK(conversion_clk), .GATE(all_finished | timer_expired));
  sg13g2_lgcp_1 stop_gate   (.GCLK(stop_clk),   .CLK(finish_clk),     .GATE(~stop));
  sg13g2_lgcp_1 done_gate   (.GCLK(done_clk),   .CLK(finish_clk),     .GATE(stop));

  always_ff @(posedge stop_clk or negedge rst_n)
    if (!rst_n) begin
      stop      <= 1'b0;
      timed_out <= 1'b0;
    end else begin
      stop      <= 1'b1;
      timed_out <= ~all_finished;
    end

  // sum the domains
  assign sum1 = 16'(count1[11:0]) + 16'(count1[23:12]) + 16'(count1[35:24]) + 16'(count1[47:36]);
  assign sum2 = 16'(count2[11:0]) + 16'(count2[23:12]) + 16'(count2[35:24]) + 16'(count2[47:36]);

  always_ff @(posedge done_clk or negedge rst_n)
    if (!rst_n) begin
      done <= 1'b0;
      r1   <= 16'd0;
      r2   <= 16'd0;
    end else begin
      done <= 1'b1;
      r1   <= timed_out ? 16'hffff : sum1;
      r2   <= timed_out ? 16'hffff : sum2;
    end

endmodule
