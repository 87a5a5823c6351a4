// an output port that is an alias of an input port: not expressible in a subcircuit
module sh(a, y, z);
  input a;
  output y;
  output z;
  assign z = a;
  sg13g2_inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
