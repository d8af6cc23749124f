`timescale 1ns / 1ps

// Reatio shared counter

module reatio_counter (
    input  logic        clk,
    input  logic        run,
    input  logic [3:0]  capture,
    output logic [11:0] count
);

  logic [1:0]  reset_sync;
  logic        rst_n;
  logic [1:0]  count_low;
  logic [2:0]  count_mid;
  logic [6:0]  count_high;
  logic        mid_clk;
  logic        high_clk;

  // The reset synchronizer shares the counter's carry clock, which runs every
  // cycle while the counter is held in reset and every fourth cycle after.
  sg13g2_lgcp_1 mid_gate (.GCLK(mid_clk), .CLK(clk), .GATE(~rst_n | (&count_low)));

  // release reset
  always_ff @(posedge mid_clk or negedge run)
    if (!run) reset_sync <= 2'b00;
    else      reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // count every cycle in the two low bits
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count_low <= 2'd0;
    else        count_low <= count_low + 2'd1;

  // count the middle bits on the low carry and the upper bits on the middle carry
  always_ff @(posedge mid_clk or negedge rst_n)
    if (!rst_n) count_mid <= 3'd0;
    else        count_mid <= count_mid + 3'd1;

  sg13g2_lgcp_1 high_gate (.GCLK(high_clk), .CLK(mid_clk), .GATE(&count_mid));

  always_ff @(posedge high_clk or negedge rst_n)
    if (!rst_n) count_high <= 7'd0;
    else        count_high <= count_high + 7'd1;

  // Show the count to the capture registers only while a domain captures, so
  // their D pins stay still. A domain's own request is high through its
  // capture, so the other domains' requests cannot disturb it.
  assign count = {count_high, count_mid, count_low} & {12{|capture}};

endmodule
