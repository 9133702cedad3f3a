// everycell (issue 6): a small registered datapath whose netlist holds every row cell of
// the thickhop library at least once, all instantiated structurally.  The flow adds
// tap, decap_4 and fill_1/2/4.  Model: blocks/everycell_model.py.
//   x0 = IN_LV through the level shifter (1.8 V domain input)
//   {c1,s1} = q0 + I0 (ha)          {c2,s2} = q1 + q2 + x0 (fa)
//   {co3,s3} = incdec(A=q3, CI=I1, DN=q0)        {gnt,go} = pri(REQ=q2, GI=I1)
//   x1 = s1 ^ s3 (xor2)   m = q3 ? c2 : c1 (mux2)   n1 = !(gnt & s2)   n2 = !(co3 | go)
//   d0 = buf_2(x1)  d1 = inv_2(n1)  d2 = inv_4(n2)  d3 = buf_4(inv_1(m))
//   Q <= d (dfrtp_1, async active-low reset)   Y = x1   T = {HI, LO} (conb_1)
module everycell (
    input  wire       CLK,
    input  wire       RESET_B,
    input  wire       IN_LV,
    input  wire       I0,
    input  wire       I1,
    output wire [3:0] Q,
    output wire       Y,
    output wire [1:0] T
);
  wire x0, c1, s1, c2, s2, co3, s3, gnt, go, x1, m, n1, n2, m_n, d0, d1, d2, d3;
  thickhop__lsup_1   u_ls  (.A(IN_LV), .X(x0));
  thickhop__ha_1     u_ha  (.A(Q[0]), .B(I0), .COUT(c1), .SUM(s1));
  thickhop__fa_1     u_fa  (.A(Q[1]), .B(Q[2]), .CIN(x0), .COUT(c2), .SUM(s2));
  thickhop__incdec_1 u_id  (.A(Q[3]), .CI(I1), .DN(Q[0]), .S(s3), .CO(co3));
  thickhop__pri_1    u_pri (.REQ(Q[2]), .GI(I1), .GNT(gnt), .GO(go));
  thickhop__xor2_1   u_xor (.A(s1), .B(s3), .X(x1));
  thickhop__mux2_1   u_mux (.A0(c1), .A1(c2), .S(Q[3]), .X(m));
  thickhop__nand2_1  u_nd  (.A(gnt), .B(s2), .Y(n1));
  thickhop__nor2_1   u_nr  (.A(co3), .B(go), .Y(n2));
  thickhop__inv_1    u_i1  (.A(m), .Y(m_n));
  thickhop__inv_2    u_i2  (.A(n1), .Y(d1));
  thickhop__inv_4    u_i4  (.A(n2), .Y(d2));
  thickhop__buf_2    u_b2  (.A(x1), .X(d0));
  thickhop__buf_4    u_b4  (.A(m_n), .X(d3));
  thickhop__dfrtp_1  u_q0  (.D(d0), .CLK(CLK), .RESET_B(RESET_B), .Q(Q[0]));
  thickhop__dfrtp_1  u_q1  (.D(d1), .CLK(CLK), .RESET_B(RESET_B), .Q(Q[1]));
  thickhop__dfrtp_1  u_q2  (.D(d2), .CLK(CLK), .RESET_B(RESET_B), .Q(Q[2]));
  thickhop__dfrtp_1  u_q3  (.D(d3), .CLK(CLK), .RESET_B(RESET_B), .Q(Q[3]));
  thickhop__conb_1   u_tie (.HI(T[1]), .LO(T[0]));
  assign Y = x1;
endmodule
