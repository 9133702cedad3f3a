// pri_1: GNT = REQ & GI, GO = GI & !REQ
module pri_1 (REQ, GI, GNT, GO);
  input  REQ, GI;
  output GNT, GO;
  assign GNT = REQ & GI;
  assign GO  = GI & ~REQ;
endmodule
