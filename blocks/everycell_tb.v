// Testbench of everycell (issue 6): a netlist (RTL, synthesized or routed) against the
// vectors of blocks/everycell_model.py ("RLAB_Y_QQQQ_TT": RESET_B, IN_LV, I0, I1 applied at
// the falling edge; Y checked before the rising edge; Q and T after it).  RESET_B low is
// applied asynchronously at the falling edge.  "SIM PASS" or "SIM FAIL" + $fatal.  +VEC=<file>
`timescale 1ns / 1ps
`default_nettype wire
module everycell_tb;
  reg CLK = 0, RESET_B = 1, IN_LV = 0, I0 = 0, I1 = 0;
  wire [3:0] Q;
  wire Y;
  wire [1:0] T;
  reg [10:0] vec [0:16383];
  reg [10:0] v;
  integer n, i, errors, checked;
  reg [1023:0] vecfile;
`ifdef USE_POWER_PINS
  supply1 VPWR; supply0 VGND; supply1 LVPWR;
  everycell dut (.CLK(CLK), .RESET_B(RESET_B), .IN_LV(IN_LV), .I0(I0), .I1(I1), .Q(Q), .Y(Y), .T(T),
                 .VPWR(VPWR), .VGND(VGND), .LVPWR(LVPWR));
`else
  everycell dut (.CLK(CLK), .RESET_B(RESET_B), .IN_LV(IN_LV), .I0(I0), .I1(I1), .Q(Q), .Y(Y), .T(T));
`endif
  initial begin
    if (!$value$plusargs("VEC=%s", vecfile)) begin $display("SIM FAIL: no +VEC="); $fatal(1); end
    for (i = 0; i < 16384; i = i + 1) vec[i] = 11'bx;
    $readmemb(vecfile, vec);
    n = 0;
    while (n < 16384 && vec[n] !== 11'bx) n = n + 1;
    if (n < 100) begin $display("SIM FAIL: only %0d vectors", n); $fatal(1); end
    errors = 0; checked = 0;
    for (i = 0; i < n; i = i + 1) begin
      v = vec[i];
      #5 {RESET_B, IN_LV, I0, I1} = v[10:7];
      #4 checked = checked + 1;
      if (Y !== v[6]) begin
        errors = errors + 1;
        if (errors < 20) $display("MISMATCH vec %0d: Y=%b expected %b", i, Y, v[6]);
      end
      #1 CLK = 1;
      #4 checked = checked + 1;
      if ({Q, T} !== v[5:0]) begin
        errors = errors + 1;
        if (errors < 20) $display("MISMATCH vec %0d: Q=%b T=%b expected Q=%b T=%b", i, Q, T, v[5:2], v[1:0]);
      end
      #1 CLK = 0;
    end
    if (errors == 0 && checked > 0) $display("SIM PASS %0d vectors %0d checks", n, checked);
    else begin $display("SIM FAIL %0d errors in %0d checks", errors, checked); $fatal(1); end
    $finish;
  end
endmodule
