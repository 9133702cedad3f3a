// inv_1: Y = !A
module inv_1 (A, Y);
  input  A;
  output Y;
  assign Y = ~A;
endmodule
