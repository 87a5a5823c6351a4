// sg13g2_inv_1 has no pin B
module bp(a, y);
  input a;
  output y;
  sg13g2_inv_1 _0_ (
    .A(a),
    .B(a),
    .Y(y)
  );
endmodule
