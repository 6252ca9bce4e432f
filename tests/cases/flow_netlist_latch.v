module cisvel_loop (clk, step, hold_n, loop_clk, step_clk);
  input clk;
  input step;
  input hold_n;
  output loop_clk;
  output step_clk;
  wire latched;

 sg13g2_lgcp_1 \loop_gate.gate  (.GATE(hold_n),
    .GCLK(loop_clk),
    .CLK(clk));
 sg13g2_dllrq_1 \step_gate.enable_latched$_DLATCH_N_  (.D(step),
    .GATE_N(clk),
    .RESET_B(1'b1),
    .Q(latched));
 sg13g2_and2_1 _1_ (.A(clk),
    .B(latched),
    .X(step_clk));
endmodule
