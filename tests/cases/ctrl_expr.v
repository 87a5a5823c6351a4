// an assign with an operator is logic, not an alias
module ex(a, y);
  input a;
  output y;
  wire n;
  assign n = ~a;
  sg13g2_buf_1 _0_ (
    .A(n),
    .X(y)
  );
endmodule
