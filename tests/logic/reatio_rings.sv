`timescale 1ns / 1fs

// Behavioural rings and prescaler

module reatio_ring_model #(
    parameter bit PARK = 1'b0
) (
    input  logic enable,
    output logic out
);

  real half_period   = 35.0;
  real start_delay   = 20.0;
  real first_stretch = 1.5;
  bit  stuck         = 1'b0;

  initial out = PARK;

  // The first half period is stretched as in a ring that starts from rest.
  always @(posedge enable) begin : oscillate
    #(start_delay);
    if (!stuck) begin
      out = ~out;
      #(half_period * first_stretch);
      forever begin
        out = ~out;
        #(half_period);
      end
    end
  end

  always @(negedge enable) begin
    disable oscillate;
    out = PARK;
  end

endmodule

// Johnson divide-by-four with four phase drivers, all low while parked
module reatio_johnson (
    input  logic cro,
    input  logic enable,
    output logic q1,
    output logic q2,
    output logic q1b,
    output logic q2b
);

  logic first;
  logic second;

  initial begin
    first  = 1'b0;
    second = 1'b0;
  end

  always @(posedge cro or negedge enable)
    if (!enable) begin
      first  <= 1'b0;
      second <= 1'b0;
    end else begin
      first  <= ~second;
      second <= first;
    end

  assign q1  = first;
  assign q2  = second;
  assign q1b = enable & ~first;
  assign q2b = enable & ~second;

endmodule
