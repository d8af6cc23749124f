/* an always-on top block around a block that d_cosim replaces */

module inner(a, b, y);
  input a;
  input b;
  output y;
  wire unused;
  sg13g2_nand2_1 g (
    .A(a),
    .B(b),
    .Y(y)
  );
  sg13g2_inv_1 i (
    .A(a),
    .Y(unused)
  );
endmodule

module outer(p, q, r, s);
  input p;
  input q;
  output r;
  output s;
  wire t;
  wire u;
  sg13g2_inv_1 keep (
    .A(t),
    .Y(r)
  );
  sg13g2_inv_1 unread (
    .A(q),
    .Y(s)
  );
  sg13g2_inv_1 drive (
    .A(q),
    .Y(u)
  );
  inner core (
    .a(p),
    .b(u),
    .y(t)
  );
endmodule
