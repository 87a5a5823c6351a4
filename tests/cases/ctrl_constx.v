// an x constant cannot be tied
module cx(a, y);
  input a;
  output y;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .B(1'bx),
    .Y(y)
  );
endmodule
