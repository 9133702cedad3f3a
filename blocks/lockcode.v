// lockcode: locking-code logic of the PVT detector (issue 6; reference 001, section III.B,
// eq. 1-5).  A 6-bit up/down counter `count` (wraps at both ends) and the decoder
//   D[5:0] = max((count >> 2) - 2, 0)        (count/4 - 2, a 2-bit shift, clamped at 0)
// D is combinational from the registered count (one flop stage: count).
// EN and DN come from the 1.8 V domain through thickhop__lsup_1 level shifters
// (LVPWR is a supply pin: it is connected by the P&R flow, not in this netlist).
// The counter is structural (DN through a buf_2): six thickhop__incdec_1 slices (S = A ^ CI,
// CO = CI & (A ^ DN); CI0 = EN) into six thickhop__dfrtp_1 flops.
module lockcode (
    input  wire       CLK,
    input  wire       RESET_B,
    input  wire       EN,
    input  wire       DN,
    output wire [5:0] D
);
  wire en_h, dn_h, dn_b;
  thickhop__lsup_1 u_ls_en (.A(EN), .X(en_h));
  thickhop__lsup_1 u_ls_dn (.A(DN), .X(dn_h));
  // the shifter's output stage is minimal (least leakage); DN fans out to six incdec_1
  // slices, so it is buffered (unbuffered: 4.05 ns at ss 100 C, past the 4.0 ns limit)
  thickhop__buf_2  u_buf_dn (.A(dn_h), .X(dn_b));

  wire [5:0] count;
  wire [5:0] nxt;
  wire [6:0] c;
  assign c[0] = en_h;
  genvar i;
  generate
    for (i = 0; i < 6; i = i + 1) begin : g_cnt
      thickhop__incdec_1 u_id (.A(count[i]), .CI(c[i]), .DN(dn_b), .S(nxt[i]), .CO(c[i+1]));
      thickhop__dfrtp_1  u_ff (.D(nxt[i]), .CLK(CLK), .RESET_B(RESET_B), .Q(count[i]));
    end
  endgenerate

  // decoder (behavioural; mapped by Yosys/ABC)
  wire [3:0] q4 = count[5:2];
  assign D = (q4 >= 4'd2) ? {2'b00, q4 - 4'd2} : 6'd0;
endmodule
