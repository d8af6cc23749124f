`timescale 1ns / 1fs

// Reatio reset testbench

module reatio_reset_tb;

  logic        en;
  logic        rail_good;
  logic        fine = 1'b0;
  logic        clk = 1'b0;
  logic        cro;
  logic        q1;
  logic        q2;
  logic        q1b;
  logic        q2b;
  logic        rro1;
  logic        rro2;
  logic        stop;
  logic        done;
  logic [15:0] r1;
  logic [15:0] r2;

  int unknown_outputs = 0;

  // host clock, 50 MHz
  always #10 clk = ~clk;

  // Leave en and rail_good unknown for the first nanosecond and then drive
  // them low, as at power-up. The host clock is gated off while they are low,
  // so this falling edge is what resets the clk domain, and at time 0 it would
  // race the logic's own processes.
  initial begin
    en = 1'bx;
    rail_good = 1'bx;
    #1;
    en = 1'b0;
    rail_good = 1'b0;
  end

  logic ring_enable;

  assign ring_enable = en & rail_good & ~stop;

  reatio_ring_model cro_ring  (.enable(ring_enable), .out(cro));
  reatio_ring_model rro1_ring (.enable(ring_enable), .out(rro1));
  reatio_ring_model rro2_ring (.enable(ring_enable), .out(rro2));
  reatio_johnson prescaler (.cro(cro), .enable(ring_enable), .q1(q1), .q2(q2), .q1b(q1b), .q2b(q2b));

  reatio_logic dut (
      .en(en), .rail_good(rail_good), .fine(fine), .clk(clk),
      .q1(q1), .q2(q2), .q1b(q1b), .q2b(q2b), .rro1(rro1), .rro2(rro2),
      .stop(stop), .done(done), .r1(r1), .r2(r2)
  );

  // count unknown bits of the outputs and of the switched-rail outputs
  task automatic count_unknown(string point);
    logic [67:0] outputs;
    int          unknown;

    outputs = {stop, done, r1, r2, dut.ctrl_stop, dut.ctrl_done, dut.ctrl_r1, dut.ctrl_r2};
    unknown = 0;
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    unknown_outputs += unknown;
    $display("check %s: %0d unknown of 68", point, unknown);
  endtask

  initial begin
    cro_ring.half_period  = 0.8333;
    cro_ring.start_delay  = 2.0;
    cro_ring.first_stretch = 1.0;
    rro1_ring.half_period = 35.0;
    rro2_ring.half_period = 65.0;

    // power up with en low
    #500;
    count_unknown("power_up_en_low");

    // raise en and run a conversion
    en = 1'b1;
    #20 rail_good = 1'b1;
    #200;
    count_unknown("en_high_counting");
    wait (done === 1'b1);
    #100;
    count_unknown("en_high_done");

    // lower en
    en = 1'b0;
    #300 rail_good = 1'b0;
    #200;
    count_unknown("en_low_again");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // give up on a conversion that never ends
  initial begin
    #100000;
    $display("reset testbench ran out of time");
    $finish;
  end

endmodule
