// buf_2: X = A
module buf_2 (A, X);
  input  A;
  output X;
  assign X = A;
endmodule
