// inv_4: Y = !A
module inv_4 (A, Y);
  input  A;
  output Y;
  assign Y = ~A;
endmodule
