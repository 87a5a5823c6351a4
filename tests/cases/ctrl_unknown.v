// a cell the kit does not have
module unk(a, y);
  input a;
  output y;
  sg13g2_inv_3 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
