// constants: y = ~(a & 1) through a tie-high, z = 0 through a tie-low
module cst(a, y, z);
  input a;
  output y;
  output z;
  assign z = 1'h0;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .B(1'h1),
    .Y(y)
  );
endmodule
