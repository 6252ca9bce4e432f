// ---------------------------------------------------------------------------
// logic_bench.sv  --  self-checking testbench of the loop around the model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_bench;

  localparam real HALF_PERIOD = 20.8335;
  localparam int  NOM         = 41;

  // Pins and bench controls
  logic        en              = 1'b1;
  logic        porb            = 1'b1;
  logic [5:0]  trim            = 6'd0;
  logic        bench_clk       = 1'b0;
  logic        use_bench_clock = 1'b1;
  logic        det_forced      = 1'b1;
  logic        det_level       = 1'b0;
  logic        glitch          = 1'b0;
  logic        clk;
  logic        det;
  logic        model_clk;
  logic        model_det;
  logic        model_det_late;
  logic [62:0] t;
  logic        rdy;
  logic        deten;
  real         amplitude;
  real         frequency;
  real         idd;

  // Counts
  int    checks   = 0;
  int    failures = 0;
  string case_name = "";
  int    edge_count = 0;
  int    base = 0;
  int    loop_edges = 0;
  int    step_edges = 0;

  always #HALF_PERIOD bench_clk = !bench_clk;

  // ===========================================================================
  // Model and loop
  // ===========================================================================

  cisvel_xo_model xo (
    .en        (en),
    .t         (t),
    .deten     (deten),
    .clk       (model_clk),
    .det       (model_det),
    .amplitude (amplitude),
    .frequency (frequency),
    .idd       (idd)
  );

  // The model may switch DET on a clock edge. A 1 ps delay keeps it off the
  // edge, so the loop and the bench see the same sample.
  assign #0.001 model_det_late = model_det;

  assign clk = use_bench_clock ? bench_clk : model_clk;
  assign det = det_forced ? ((det_level & deten) | glitch) : model_det_late;

  cisvel_loop loop (
    .clk   (clk),
    .en    (en),
    .porb  (porb),
    .det   (det),
    .trim  (trim),
    .t     (t),
    .rdy   (rdy),
    .deten (deten)
  );

  always @(posedge clk) edge_count++;
  always @(posedge loop.loop_clk) loop_edges++;
  always @(posedge loop.step_clk) step_edges++;

  // ===========================================================================
  // Checks
  // ===========================================================================

  function automatic logic [62:0] ones(input int count);
    return (63'd1 << count) - 63'd1;
  endfunction

  function automatic int edges();
    return edge_count - base;
  endfunction

  function automatic string state();
    string unknown = "";
    if (^t === 1'bx) unknown = " and x";
    return $sformatf("edge %0d, t %0d ones%s, rdy %b, deten %b", edges(), $countones(t), unknown,
                     rdy, deten);
  endfunction

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s (%s)", case_name, what, state());
    end
  endtask

  task automatic expect_code(input int code, input string what);
    check(t === ones(code), $sformatf("code %0d %s", code, what));
  endtask

  task automatic expect_ready(input logic level, input string what);
    check(rdy === level && deten === !level, $sformatf("RDY %b and DETEN %b %s", level, !level, what));
  endtask

  // Bench-clock cases: edges count from the release of EN or PORB, and every
  // wait ends 1 ns after the edge named.
  task automatic after_edge(input int count);
    if (edges() >= count) begin
      check(1'b0, $sformatf("sequence already past edge %0d", count));
    end else begin
      repeat (count - edges()) @(posedge clk);
      #1;
    end
  endtask

  task automatic at_negedge();
    @(negedge clk);
  endtask

  // EN low for 4 cycles, then released at a falling clock edge
  task automatic restart(input int code, input logic level);
    use_bench_clock = 1'b1;
    det_forced = 1'b1;
    glitch = 1'b0;
    at_negedge();
    en = 1'b0;
    porb = 1'b1;
    #1;
    check(t === '0 && rdy === 1'b0 && deten === 1'b0, "outputs cleared with EN low");
    repeat (4) at_negedge();
    trim = code;
    det_level = level;
    en = 1'b1;
    base = edge_count;
    #1;
    check(deten === 1'b1 && rdy === 1'b0 && t === '0, "DETEN high and code 0 as EN rises");
  endtask

  // The edge after which RDY is registered on a ramp with DET high from EN
  function automatic int ready_edge(input int code);
    return (code == 0) ? 6 : 8 * code + 3;
  endfunction

  // Code, RDY and DETEN at every edge of a ramp with DET high from EN
  task automatic ramp_schedule(input int code, input int last);
    int  expected;
    bit  ready;
    int  wrong = 0;
    int  first = 0;
    for (int e = 1; e <= last; e++) begin
      after_edge(e);
      expected = (e < 10) ? 0 : (e - 2) / 8;
      if (expected > code) expected = code;
      ready = (e >= ready_edge(code));
      if (t !== ones(expected) || rdy !== ready || deten !== !ready) begin
        if (wrong == 0) first = e;
        wrong++;
      end
    end
    check(wrong == 0, $sformatf("schedule of the ramp to %0d at every edge up to %0d (first miss at edge %0d)",
                                code, last, first));
  endtask

  // ===========================================================================
  // Bench-clock cases with DET set by the bench
  // ===========================================================================

  task automatic ramp_exact(input int code);
    int steps;
    case_name = $sformatf("ramp to %0d, DET high", code);
    restart(code, 1'b1);
    steps = step_edges;
    if (code >= 3) begin
      after_edge(9);
      expect_code(0, "after edge 9");
      after_edge(10);
      expect_code(1, "after edge 10");
      after_edge(17);
      expect_code(1, "after edge 17");
      after_edge(18);
      expect_code(2, "after edge 18");
      after_edge(8 * code + 1);
      expect_code(code - 1, $sformatf("after edge %0d", 8 * code + 1));
      after_edge(8 * code + 2);
      expect_code(code, $sformatf("after edge %0d", 8 * code + 2));
      expect_ready(1'b0, $sformatf("after edge %0d", 8 * code + 2));
      after_edge(8 * code + 3);
      expect_ready(1'b1, $sformatf("after edge %0d", 8 * code + 3));
    end else begin
      ramp_schedule(code, ready_edge(code) + 2);
    end
    check(step_edges - steps == code, $sformatf("%0d step clock pulses on the ramp", code));
  endtask

  task automatic clock_gated_at_ready();
    int count;
    case_name = "clock gated while RDY holds";
    restart(NOM, 1'b1);
    ramp_schedule(NOM, ready_edge(NOM) + 1);
    count = loop_edges;
    after_edge(ready_edge(NOM) + 101);
    check(loop_edges == count, "no loop clock edge in the 100 edges after RDY");
    expect_code(NOM, "100 edges after RDY");
    expect_ready(1'b1, "100 edges after RDY");
  endtask

  task automatic hold_without_det();
    case_name = "hold while DET is low";
    restart(NOM, 1'b1);
    after_edge(40);
    at_negedge();
    det_level = 1'b0;
    after_edge(42);
    expect_code(5, "after edge 42, DET sampled high at edge 40");
    after_edge(60);
    at_negedge();
    det_level = 1'b1;
    after_edge(65);
    expect_code(5, "after edge 65, DET low from edge 41 to 60");
    after_edge(66);
    expect_code(6, "after edge 66, DET high again from edge 61");

    // One missed sample two edges before a slot
    after_edge(71);
    at_negedge();
    det_level = 1'b0;
    after_edge(72);
    at_negedge();
    det_level = 1'b1;
    after_edge(74);
    expect_code(6, "after edge 74, DET missed at edge 72 only");
    after_edge(82);
    expect_code(7, "after edge 82");

    // One missed sample off the slot
    after_edge(88);
    at_negedge();
    det_level = 1'b0;
    after_edge(89);
    at_negedge();
    det_level = 1'b1;
    after_edge(90);
    expect_code(8, "after edge 90, DET missed at edge 89 only");
    after_edge(98);
    expect_code(9, "after edge 98");
  endtask

  task automatic ready_needs_det();
    case_name = "TRIM 0, DET low";
    restart(0, 1'b0);
    after_edge(200);
    expect_code(0, "after edge 200");
    expect_ready(1'b0, "after edge 200 without DET");
    at_negedge();
    det_level = 1'b1;
    after_edge(203);
    expect_ready(1'b0, "after edge 203, DET high from edge 201");
    after_edge(204);
    expect_ready(1'b1, "after edge 204");
    expect_code(0, "after edge 204");

    case_name = "TRIM 3, DET low";
    restart(3, 1'b0);
    after_edge(200);
    expect_code(0, "after edge 200 without DET");
    expect_ready(1'b0, "after edge 200 without DET");
  endtask

  // Ramp to 10, TRIM lowered to 6 with DET low, then raised to 9
  task automatic trim_moved();
    int count;
    case_name = "TRIM lowered after RDY";
    restart(10, 1'b1);
    ramp_schedule(10, 83);
    after_edge(120);
    at_negedge();
    trim = 6'd6;
    det_level = 1'b0;
    count = loop_edges;
    after_edge(121);
    check(loop_edges == count + 1, "loop clock running again at edge 121");
    expect_ready(1'b0, "after edge 121");
    after_edge(126);
    expect_code(10, "after edge 126");
    after_edge(127);
    expect_code(9, "after edge 127 without DET");
    after_edge(135);
    expect_code(8, "after edge 135");
    after_edge(143);
    expect_code(7, "after edge 143");
    after_edge(151);
    expect_code(6, "after edge 151");
    expect_ready(1'b0, "after edge 151");
    after_edge(152);
    expect_ready(1'b1, "after edge 152");
    count = loop_edges;
    after_edge(200);
    check(loop_edges == count, "loop clock stopped from edge 153 to 200");

    case_name = "TRIM raised after RDY";
    at_negedge();
    trim = 6'd9;
    det_level = 1'b1;
    after_edge(201);
    expect_ready(1'b0, "after edge 201");
    after_edge(206);
    expect_code(6, "after edge 206");
    after_edge(207);
    expect_code(7, "after edge 207");
    after_edge(215);
    expect_code(8, "after edge 215");
    after_edge(223);
    expect_code(9, "after edge 223");
    expect_ready(1'b0, "after edge 223");
    after_edge(224);
    expect_ready(1'b1, "after edge 224");
  endtask

  // EN or PORB low for 5 cycles, either mid-ramp or after RDY
  task automatic reset_pin(input bit use_porb, input bit after_ready);
    int    steps;
    string pin = "EN";
    string phase = "mid-ramp";
    if (use_porb) pin = "PORB";
    if (after_ready) phase = "after RDY";
    case_name = {pin, " low ", phase};
    restart(8, 1'b1);
    after_edge(after_ready ? 100 : 50);
    if (after_ready)
      expect_ready(1'b1, "after edge 100");
    else
      expect_code(6, "after edge 50");
    at_negedge();
    if (use_porb) porb = 1'b0;
    else en = 1'b0;
    #1;
    check(t === '0 && rdy === 1'b0 && deten === 1'b0, "outputs cleared at once");
    steps = step_edges;
    repeat (5) at_negedge();
    check(t === '0 && rdy === 1'b0 && deten === 1'b0 && step_edges == steps,
          "outputs held cleared for 5 cycles");
    porb = 1'b1;
    en = 1'b1;
    base = edge_count;
    #1;
    check(deten === 1'b1, "DETEN high at release");
    ramp_schedule(8, ready_edge(8) + 2);
  endtask

  task automatic power_on_reset();
    case_name = "EN high through the power-on reset";
    use_bench_clock = 1'b1;
    det_forced = 1'b1;
    at_negedge();
    en = 1'b1;
    porb = 1'b0;
    trim = 6'd7;
    det_level = 1'b1;
    #1;
    check(t === '0 && rdy === 1'b0 && deten === 1'b0, "outputs cleared while PORB is low");
    repeat (6) at_negedge();
    porb = 1'b1;
    base = edge_count;
    ramp_schedule(7, ready_edge(7) + 2);
  endtask

  // DET high from 5 ns before an edge to 5 ns after it
  task automatic straddle(input int count);
    after_edge(count - 1);
    at_negedge();
    #(HALF_PERIOD - 5.0);
    glitch = 1'b1;
    #10;
    glitch = 1'b0;
  endtask

  task automatic det_glitch_cases();
    case_name = "DET glitch between edges, TRIM 0";
    restart(0, 1'b0);
    after_edge(20);
    at_negedge();
    #5;
    glitch = 1'b1;
    #10;
    glitch = 1'b0;
    after_edge(30);
    #4;
    glitch = 1'b1;
    #10;
    glitch = 1'b0;
    after_edge(60);
    expect_ready(1'b0, "after edge 60, glitches inside the cycles after edges 20 and 30");

    case_name = "DET glitch across an edge, TRIM 0";
    straddle(70);
    after_edge(72);
    expect_ready(1'b0, "after edge 72, glitch across edge 70");
    after_edge(73);
    expect_ready(1'b1, "after edge 73");

    case_name = "DET glitch across an edge, TRIM 5";
    restart(5, 1'b0);
    straddle(16);
    after_edge(17);
    expect_code(0, "after edge 17, glitch across edge 16");
    after_edge(18);
    expect_code(1, "after edge 18");
    straddle(27);
    after_edge(60);
    expect_code(1, "after edge 60, glitch across edge 27 off the slot");
    expect_ready(1'b0, "after edge 60");
  endtask

  // Registers wake at random (supply cut), then PORB pulses
  int seed = 20240;

  logic [62:0] wake_t;
  logic [5:0]  wake_code;
  logic [2:0]  wake_prescale;
  logic [1:0]  wake_reset_sync;
  logic [1:0]  wake_det_sync;
  logic        wake_det_seen;
  logic        wake_rdy;
  logic        wake_loop_gate;
  logic        wake_step_gate;

  task automatic random_power_up(input int draw);
    case_name = $sformatf("random power-up %0d", draw);
    use_bench_clock = 1'b1;
    det_forced = 1'b1;
    glitch = 1'b0;
    at_negedge();
    en = 1'b1;
    porb = 1'b1;
    trim = 6'd12;
    det_level = 1'b1;
    wake_t          = {$random(seed), $random(seed)};
    wake_code       = $random(seed);
    wake_prescale   = $random(seed);
    wake_reset_sync = $random(seed);
    wake_det_sync   = $random(seed);
    wake_det_seen   = $random(seed);
    wake_rdy        = $random(seed);
    wake_loop_gate  = $random(seed);
    wake_step_gate  = $random(seed);

    // First draw: code at TRIM with RDY set, both clock gates closed and the
    // reset released, so nothing moves until a reset
    if (draw == 0) begin
      wake_code       = 6'd12;
      wake_rdy        = 1'b1;
      wake_loop_gate  = 1'b0;
      wake_step_gate  = 1'b0;
      wake_reset_sync = 2'b11;
    end

    // States are placed while the clock is high, when the gate latches hold
    // their own value as they would on waking.
    @(posedge clk);
    #1;

    force loop.t                         = wake_t;
    force loop.code                      = wake_code;
    force loop.prescale                  = wake_prescale;
    force loop.reset_sync                = wake_reset_sync;
    force loop.det_sync                  = wake_det_sync;
    force loop.det_seen                  = wake_det_seen;
    force loop.rdy                       = wake_rdy;
    force loop.loop_gate.enable_latched  = wake_loop_gate;
    force loop.step_gate.enable_latched  = wake_step_gate;
    #1;
    release loop.t;
    release loop.code;
    release loop.prescale;
    release loop.reset_sync;
    release loop.det_sync;
    release loop.det_seen;
    release loop.rdy;
    release loop.loop_gate.enable_latched;
    release loop.step_gate.enable_latched;
    check(t === wake_t, "random thermometer in place before the reset");
    repeat (40) at_negedge();
    if (draw == 0)
      check(t === wake_t && rdy === 1'b1, "random thermometer held for 40 cycles without a reset");

    porb = 1'b0;
    #1;
    check(t === '0 && rdy === 1'b0 && deten === 1'b0, "outputs cleared by PORB");
    repeat (3) at_negedge();
    porb = 1'b1;
    base = edge_count;
    ramp_schedule(12, ready_edge(12) + 2);
  endtask

  // ===========================================================================
  // Model cases: the model's clock and DET
  // ===========================================================================

  // The loop's own rules, applied to the DET samples it was given: a step at
  // every eighth edge from edge 10, on DET sampled two edges before while the
  // code is below TRIM, or without DET while it is above; RDY on the edge
  // after the code equals TRIM once a sample three edges back was high.
  task automatic model_ramp(input int code, input realtime limit);
    bit      samples [$];
    int      expected = 0;
    bit      seen = 1'b0;
    bit      ready = 1'b0;
    int      e = 0;
    int      wrong = 0;
    int      first = 0;
    int      count;
    realtime start;
    bit      timed_out = 1'b0;

    case_name = $sformatf("model ramp to %0d", code);
    use_bench_clock = 1'b0;
    det_forced = 1'b0;
    en = 1'b0;
    porb = 1'b1;
    trim = code;
    #100;
    en = 1'b1;
    start = $realtime;
    #1;
    check(deten === 1'b1 && rdy === 1'b0 && t === '0, "DETEN high and code 0 as EN rises");

    samples.push_back(1'b0);
    while (!ready && !timed_out) begin
      fork : next_edge
        @(posedge clk);
        #(limit - ($realtime - start)) timed_out = 1'b1;
      join_any
      disable next_edge;
      if (timed_out) break;
      e++;
      samples.push_back(e >= 3 ? (det === 1'b1) : 1'b0);
      if (e >= 6 && samples[e - 3]) seen = 1'b1;
      ready = seen && expected == code;
      if (e >= 10 && (e - 2) % 8 == 0) begin
        if (expected < code && samples[e - 2]) expected++;
        else if (expected > code) expected--;
      end
      #1;
      if (t !== ones(expected) || rdy !== ready || deten !== !ready) begin
        if (wrong == 0) begin
          first = e;
          $display("%s: first miss at edge %0d, expected code %0d rdy %b (%s)",
                   case_name, e, expected, ready, state());
        end
        wrong++;
      end
    end

    check(!timed_out, $sformatf("RDY within %0.0f us", limit / 1000.0));
    check(wrong == 0, $sformatf("code, RDY and DETEN follow the DET samples at every edge (first miss at edge %0d)", first));
    expect_code(code, "at RDY");
    $display("%s: RDY at %0.2f us, edge %0d", case_name, ($realtime - start) / 1000.0, e);

    // The model's clock stops if its oscillator dies, so the wait is bounded.
    count = loop_edges;
    timed_out = 1'b0;
    fork : after_ready
      repeat (100) @(posedge clk);
      #(100 * 8 * HALF_PERIOD) timed_out = 1'b1;
    join_any
    disable after_ready;
    #1;
    check(!timed_out, "model clock running for 100 edges after RDY");
    check(loop_edges == count, "no loop clock edge in the 100 edges after RDY");
    expect_ready(1'b1, "100 edges after RDY");
    check(det === 1'b0, "DET low with DETEN low");
  endtask

  // ===========================================================================
  // Sequence
  // ===========================================================================

  initial begin
    string group;
    if (!$value$plusargs("case=%s", group)) $fatal(1, "no +case given");

    // Power-on reset pulse
    // The RTL resets on an edge of the run input, which a level held from
    // time 0 does not give.
    #1;
    porb = 1'b0;
    #10;

    if (group == "exact") begin
      ramp_exact(NOM);
      ramp_exact(0);
      ramp_exact(63);
      ramp_exact(1);
      clock_gated_at_ready();
      hold_without_det();
      ready_needs_det();
      trim_moved();
      reset_pin(1'b0, 1'b0);
      reset_pin(1'b0, 1'b1);
      reset_pin(1'b1, 1'b0);
      reset_pin(1'b1, 1'b1);
      power_on_reset();
      det_glitch_cases();
      for (int draw = 0; draw < 8; draw++) random_power_up(draw);
    end else if (group == "model_nom") begin
      model_ramp(NOM, 2.0e6);
    end else if (group == "model_zero") begin
      model_ramp(0, 2.0e6);
    end else if (group == "model_top") begin
      model_ramp(63, 3.0e6);
    end else begin
      $fatal(1, "unknown case group %s", group);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic bench done");
    $finish;
  end

endmodule
