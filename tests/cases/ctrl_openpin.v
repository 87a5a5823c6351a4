// sg13g2_nand2_1 with pin B not connected
module op(a, y);
  input a;
  output y;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
