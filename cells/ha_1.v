// ha_1: COUT = A & B, SUM = A ^ B
module ha_1 (A, B, COUT, SUM);
  input  A, B;
  output COUT, SUM;
  assign COUT = A & B;
  assign SUM  = A ^ B;
endmodule
