// truncated in the middle of an instance
module inv1(a, y);
  input a;
  output y;
  sg13g2_inv_1 _0_ (
    .A(a),
