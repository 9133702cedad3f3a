// fa_1: COUT = maj(A, B, CIN), SUM = A ^ B ^ CIN
module fa_1 (A, B, CIN, COUT, SUM);
  input  A, B, CIN;
  output COUT, SUM;
  assign COUT = (A & B) | (CIN & (A | B));
  assign SUM  = A ^ B ^ CIN;
endmodule
