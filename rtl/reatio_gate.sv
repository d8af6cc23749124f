`timescale 1ns / 1ps

// Reatio reference gates

module reatio_gate (
    input  logic [3:0] armed,
    input  logic       rro1,
    input  logic       rro2,
    output logic       rro1_gated,
    output logic       rro2_gated
);

  logic all_armed;

  // The armed flags only rise, so their AND has no glitch. Each gate's latch
  // opens while its reference is low, so the first gated edge is a whole edge
  // and every domain takes it as edge 1.
  assign all_armed = &armed;

  sg13g2_lgcp_1 rro1_gate (.GCLK(rro1_gated), .CLK(rro1), .GATE(all_armed));
  sg13g2_lgcp_1 rro2_gate (.GCLK(rro2_gated), .CLK(rro2), .GATE(all_armed));

endmodule
