`timescale 1ns / 1ps

// Reatio switched-rail control

module reatio_ctrl (
    input  logic        arst_n,
    input  logic        fine,
    input  logic        clk,
    input  logic        q1,
    input  logic        q2,
    input  logic        q1b,
    input  logic        q2b,
    input  logic        rro1,
    input  logic        rro2,
    output logic        stop,
    output logic        done,
    output logic [15:0] r1,
    output logic [15:0] r2
);

  logic        run;
  logic        fine_held;
  logic [3:0]  domain_clk;
  logic [3:0]  capture_clk;
  logic [3:0]  armed;
  logic [3:0]  capture;
  logic [3:0]  finished;
  logic [11:0] count;
  logic        rro1_gated;
  logic        rro2_gated;
  logic [47:0] count1;
  logic [47:0] count2;

  // Sample on the rising edges of the four phases. The shared counter moves on
  // q1, so every domain captures on q1b or q2b, where it has settled.
  assign domain_clk  = {q2b, q1b, q2, q1};
  assign capture_clk = {q2b, q1b, q2b, q1b};

  // count compared-ring periods once for all four domains
  reatio_counter counter (.clk(q1), .run(run), .capture(capture), .count(count));

  // pass the references once every domain has armed
  reatio_gate gate (
      .armed(armed), .rro1(rro1), .rro2(rro2),
      .rro1_gated(rro1_gated), .rro2_gated(rro2_gated)
  );

  for (genvar i = 0; i < 4; i++) begin : domain
    reatio_domain sampler (
        .clk(domain_clk[i]), .capture_clk(capture_clk[i]), .run(run), .fine(fine_held),
        .rro1(rro1_gated), .rro2(rro2_gated), .count(count),
        .armed(armed[i]), .capture(capture[i]), .finished(finished[i]),
        .count1(count1[12*i +: 12]), .count2(count2[12*i +: 12])
    );
  end

  reatio_sequencer sequencer (
      .clk(clk), .arst_n(arst_n), .fine(fine),
      .finished(finished), .count1(count1), .count2(count2),
      .run(run), .fine_held(fine_held),
      .stop(stop), .done(done), .r1(r1), .r2(r2)
  );

endmodule
