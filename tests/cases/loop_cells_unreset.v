// ---------------------------------------------------------------------------
// loop_cells_unreset.v  --  loop stand-in with one register never reset
// ---------------------------------------------------------------------------

module cisvel_loop (clk, en, porb, det, trim, t, rdy, deten);

  input clk;
  input en;
  input porb;
  input det;
  input [5:0] trim;
  output [62:0] t;
  output rdy;
  output deten;

  wire run_n;
  wire ready_n;
  wire high;
  wire low;

  sg13g2_tiehi tie_high (.L_HI(high));
  sg13g2_tielo tie_low (.L_LO(low));
  sg13g2_and2_1 run (.A(en), .B(porb), .X(run_n));
  sg13g2_dfrbpq_1 ready (.CLK(clk), .D(det), .RESET_B(run_n), .Q(rdy));
  sg13g2_inv_1 invert (.A(rdy), .Y(ready_n));
  sg13g2_and2_1 enable (.A(run_n), .B(ready_n), .X(deten));

  // Reset tied off, so only a clock edge makes t[0] known
  sg13g2_dfrbpq_1 unreset (.CLK(clk), .D(low), .RESET_B(high), .Q(t[0]));

  assign t[62:1] = {62{low}};

endmodule
