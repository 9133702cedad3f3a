// mux2_1: X = S ? A1 : A0
module mux2_1 (A0, A1, S, X);
  input  A0, A1, S;
  output X;
  assign X = S ? A1 : A0;
endmodule
