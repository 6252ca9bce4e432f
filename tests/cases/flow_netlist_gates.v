module cisvel_loop (clk, step, hold_n, loop_clk, step_clk);
  input clk;
  input step;
  input hold_n;
  output loop_clk;
  output step_clk;

 sg13g2_lgcp_1 \loop_gate.gate  (.GATE(hold_n),
    .GCLK(loop_clk),
    .CLK(clk));
 sg13g2_lgcp_1 \step_gate.gate  (.GATE(step),
    .GCLK(step_clk),
    .CLK(clk));
endmodule
