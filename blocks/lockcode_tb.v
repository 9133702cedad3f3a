// Testbench of lockcode (issue 6): runs a netlist (RTL, synthesized or routed) against
// vectors written by blocks/lockcode_model.py.  Each vector "RDE_DDDDDD": RESET_B, EN,
// DN applied at the falling edge, D expected after the next rising edge.  RESET_B low
// is applied asynchronously mid-cycle (at the falling edge, before the rising one) and
// D is also checked while reset is held.  Prints "SIM PASS n" or "SIM FAIL"; $fatal
// exit code on any mismatch.  +VEC=<file>.
`timescale 1ns / 1ps
`default_nettype wire
module lockcode_tb;
  reg CLK = 0, RESET_B = 1, EN = 0, DN = 0;
  wire [5:0] D;
  reg [8:0] vec [0:4095];
  reg [8:0] v;
  integer n, i, errors, checked;
  reg [1023:0] vecfile;
`ifdef USE_POWER_PINS
  supply1 VPWR; supply0 VGND; supply1 LVPWR;
  lockcode dut (.CLK(CLK), .RESET_B(RESET_B), .EN(EN), .DN(DN), .D(D),
                .VPWR(VPWR), .VGND(VGND), .LVPWR(LVPWR));
`else
  lockcode dut (.CLK(CLK), .RESET_B(RESET_B), .EN(EN), .DN(DN), .D(D));
`endif
  initial begin
    if (!$value$plusargs("VEC=%s", vecfile)) begin
      $display("SIM FAIL: no +VEC="); $fatal(1);
    end
    for (i = 0; i < 4096; i = i + 1) vec[i] = 9'bx;
    $readmemb(vecfile, vec);
    n = 0;
    while (n < 4096 && vec[n] !== 9'bx) n = n + 1;
    if (n < 100) begin $display("SIM FAIL: only %0d vectors", n); $fatal(1); end
    errors = 0; checked = 0;
    for (i = 0; i < n; i = i + 1) begin
      v = vec[i];
      #5 {RESET_B, EN, DN} = v[8:6];        // falling-edge time: apply inputs
      #2 if (!RESET_B) begin                // async reset: D must be 0 already
        checked = checked + 1;
        if (D !== 6'd0) begin
          errors = errors + 1;
          $display("MISMATCH vec %0d (reset held): D=%b expected 000000", i, D);
        end
      end
      #3 CLK = 1;                            // rising edge
      #4 checked = checked + 1;
      if (D !== v[5:0]) begin
        errors = errors + 1;
        if (errors < 20) $display("MISMATCH vec %0d in=%b: D=%b expected %b", i, v[8:6], D, v[5:0]);
      end
      #1 CLK = 0;
    end
    if (errors == 0 && checked > 0) $display("SIM PASS %0d vectors %0d checks", n, checked);
    else begin $display("SIM FAIL %0d errors in %0d checks", errors, checked); $fatal(1); end
    $finish;
  end
endmodule
