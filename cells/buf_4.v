// buf_4: X = A
module buf_4 (A, X);
  input  A;
  output X;
  assign X = A;
endmodule
