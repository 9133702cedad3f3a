// inv_2: Y = !A
module inv_2 (A, Y);
  input  A;
  output Y;
  assign Y = ~A;
endmodule
