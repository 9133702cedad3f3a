// incdec_1: up/down counter slice. S = A ^ CI; CO = CI & (A ^ DN):
// carries on A=1 counting up (DN=0), borrows on A=0 counting down (DN=1).
module incdec_1 (A, CI, DN, S, CO);
  input  A, CI, DN;
  output S, CO;
  assign S  = A ^ CI;
  assign CO = CI & (A ^ DN);
endmodule
