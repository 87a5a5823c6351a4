/* two-cell chain: y = ~(a[0] & a[1]) buffered; pins listed out of kit order */
module chain(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  wire _0_;
  wire n1;
  sg13g2_nand2_1 _1_ (
    .Y(_0_),
    .B(a[1]),
    .A(a[0])
  );
  assign n1 = _0_;
  sg13g2_buf_1 _2_ (
    .X(y),
    .A(n1)
  );
endmodule
