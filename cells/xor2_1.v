// xor2_1: X = A ^ B
module xor2_1 (A, B, X);
  input  A, B;
  output X;
  assign X = A ^ B;
endmodule
