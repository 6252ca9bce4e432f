// ---------------------------------------------------------------------------
// logic_reset.sv  --  reset test of the loop cell netlist
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// One netlist copy under one clock condition and one reset pin. Every copy
// starts with every flip-flop and latch unknown.
module logic_reset_lane #(
  parameter string NAME       = "running",
  parameter int    CLOCK_MODE = 0,      // 0 running, 1 held low, 2 held high
  parameter bit    USE_PORB   = 1'b0
) (
  input  logic bench_clk,
  input  logic reset_asserted,
  input  logic clock_released,
  input  logic det,
  input  logic sample,
  input  logic checking,
  output int   unknown_bits,
  output int   power_up_bits,
  output int   samples
);

  logic        clk;
  logic        en;
  logic        porb;
  logic [62:0] t;
  logic        rdy;
  logic        deten;

  always_comb begin
    if (CLOCK_MODE == 0 || clock_released)
      clk = bench_clk;
    else
      clk = (CLOCK_MODE == 2);
  end

  assign en   = USE_PORB ? 1'b1 : !reset_asserted;
  assign porb = USE_PORB ? !reset_asserted : 1'b1;

  cisvel_loop dut (
    .clk   (clk),
    .en    (en),
    .porb  (porb),
    .det   (det),
    .trim  (6'd5),
    .t     (t),
    .rdy   (rdy),
    .deten (deten)
  );

  function automatic int count_unknown();
    int count = 0;
    for (int i = 0; i < 63; i++)
      if (t[i] !== 1'b0 && t[i] !== 1'b1) count++;
    if (rdy !== 1'b0 && rdy !== 1'b1) count++;
    if (deten !== 1'b0 && deten !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    unknown_bits  = 0;
    power_up_bits = 0;
    samples       = 0;
  end

  // Power-up state
  always @(posedge sample)
    if (!checking) power_up_bits = count_unknown();

  // Known outputs from reset on
  always @(posedge sample)
    if (checking) begin
      int count;
      count = count_unknown();
      samples++;
      if (count > 0 && unknown_bits == 0)
        $display("unknown %s: %0d bits at %0t ps (t=%b rdy=%b deten=%b)",
                 NAME, count, $time, t, rdy, deten);
      unknown_bits += count;
    end

endmodule

module logic_reset;

  localparam real HALF_PERIOD = 20.833;

  logic bench_clk      = 1'b0;
  logic reset_asserted = 1'b0;
  logic clock_released = 1'b0;
  logic det            = 1'b0;
  logic sample         = 1'b0;
  logic checking       = 1'b0;

  int unknown_bits  [6];
  int power_up_bits [6];
  int samples       [6];

  always #HALF_PERIOD bench_clk = !bench_clk;

  // Lanes
  logic_reset_lane #("running EN",     0, 1'b0) running_en   (.unknown_bits(unknown_bits[0]), .power_up_bits(power_up_bits[0]), .samples(samples[0]), .*);
  logic_reset_lane #("running PORB",   0, 1'b1) running_porb (.unknown_bits(unknown_bits[1]), .power_up_bits(power_up_bits[1]), .samples(samples[1]), .*);
  logic_reset_lane #("stopped low EN", 1, 1'b0) low_en       (.unknown_bits(unknown_bits[2]), .power_up_bits(power_up_bits[2]), .samples(samples[2]), .*);
  logic_reset_lane #("stopped low PORB", 1, 1'b1) low_porb   (.unknown_bits(unknown_bits[3]), .power_up_bits(power_up_bits[3]), .samples(samples[3]), .*);
  logic_reset_lane #("stopped high EN", 2, 1'b0) high_en     (.unknown_bits(unknown_bits[4]), .power_up_bits(power_up_bits[4]), .samples(samples[4]), .*);
  logic_reset_lane #("stopped high PORB", 2, 1'b1) high_porb (.unknown_bits(unknown_bits[5]), .power_up_bits(power_up_bits[5]), .samples(samples[5]), .*);

  task automatic strobe();
    sample = 1'b1;
    #1;
    sample = 1'b0;
  endtask

  int total_unknown  = 0;
  int total_power_up = 0;
  int total_samples  = 0;
  int lanes_at_x     = 0;

  initial begin
    // Powered, no reset yet: registers unknown
    #200;
    strobe();

    // Reset asserted, then checked from here on
    reset_asserted = 1'b1;
    checking = 1'b1;
    #10;
    strobe();
    repeat (19) begin
      #10;
      strobe();
    end

    // Released, stopped clocks still stopped
    reset_asserted = 1'b0;
    repeat (50) begin
      #10;
      strobe();
    end

    // Every clock running, detector high, ramp to code 5 and hold
    clock_released = 1'b1;
    det = 1'b1;
    repeat (100) begin
      @(negedge bench_clk);
      strobe();
    end

    for (int i = 0; i < 6; i++) begin
      total_unknown  += unknown_bits[i];
      total_power_up += power_up_bits[i];
      total_samples  += samples[i];
      if (power_up_bits[i] > 0) lanes_at_x++;
    end

    // A copy that powers up known proves nothing about the reset.
    $display("power_up_x = %0d", total_power_up);
    $display("lanes_unknown_at_power_up = %0d", lanes_at_x);
    $display("reset_samples = %0d", total_samples);
    $display("reset_x = %0d", total_unknown);
    $display("reset test done");
    $finish;
  end

endmodule
