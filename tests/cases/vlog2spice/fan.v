/* seven inverters, nets of fanout 1, 2 and 4 */

module fan(a, y1, y2, y3, y4, y5);
  input a;
  output y1;
  output y2;
  output y3;
  output y4;
  output y5;
  wire n;
  wire m;
  sg13g2_inv_1 d (
    .A(a),
    .Y(n)
  );
  sg13g2_inv_1 e (
    .A(a),
    .Y(m)
  );
  sg13g2_inv_1 f1 (
    .A(n),
    .Y(y1)
  );
  sg13g2_inv_1 f2 (
    .A(n),
    .Y(y2)
  );
  sg13g2_inv_1 f3 (
    .A(n),
    .Y(y3)
  );
  sg13g2_inv_1 f4 (
    .A(n),
    .Y(y4)
  );
  sg13g2_inv_1 g (
    .A(m),
    .Y(y5)
  );
endmodule
