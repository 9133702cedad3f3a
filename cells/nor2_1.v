// nor2_1: Y = !(A | B)
module nor2_1 (A, B, Y);
  input  A, B;
  output Y;
  assign Y = ~(A | B);
endmodule
