// ---------------------------------------------------------------------------
// cisvel_clock_gate.v  --  loop clock gate as the kit's gate cell
// ---------------------------------------------------------------------------

module cisvel_clock_gate (
  input  clk,
  input  enable,
  output gated
);

  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
