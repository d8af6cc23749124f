/* two inverters, a block small enough for the short table */

module chain(a, y);
  input a;
  output y;
  wire n;
  sg13g2_inv_1 i1 (
    .A(a),
    .Y(n)
  );
  sg13g2_inv_1 i2 (
    .A(n),
    .Y(y)
  );
endmodule
