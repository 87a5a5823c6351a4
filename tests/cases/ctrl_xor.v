// x = p ^ q, pins listed in reverse of the kit's order
module xor1(p, q, x);
  input p;
  input q;
  output x;
  sg13g2_xor2_1 u0 (
    .B(q),
    .A(p),
    .X(x)
  );
endmodule
