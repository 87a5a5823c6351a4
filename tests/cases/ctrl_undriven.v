// output z is declared but nothing drives it
module ud(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
