// dfrtp_1: rising-edge D flip-flop, asynchronous active-low reset
module dfrtp_1 (D, CLK, RESET_B, Q);
  input  D, CLK, RESET_B;
  output Q;
  reg    Q;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
endmodule
