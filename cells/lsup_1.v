// lsup_1: level up-shifter, X = A (A in the LVPWR domain, X in the VPWR domain)
module lsup_1 (A, X);
  input  A;
  output X;
  assign X = A;
endmodule
