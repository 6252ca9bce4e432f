// ---------------------------------------------------------------------------
// cisvel_model.sv  --  real-number start-up model of the macro
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// ===========================================================================
// Oscillator, bank, detector, squarer and supply
// ===========================================================================

module cisvel_xo_model (
  input  logic        en,
  input  logic [62:0] t,
  input  logic        deten,
  output logic        clk,
  output logic        det,
  output real         amplitude,
  output real         frequency,
  output real         idd
);

  localparam int CODES  = 64;
  localparam int POINTS = 32;
  localparam real PI    = 3.14159265358979;

  // ---- parameters ---------------------------------------------------------

  real vdd;
  real lm;
  real rm;
  real initial_current;
  real wake;
  real trip;
  real squarer_minimum;
  real step;
  int  nominal;
  real regulator_lag;

  real current_sleep;
  real current_analog;
  real current_detector;

  // per code, at small signal and at the trip amplitude
  real rn_small [CODES];
  real rn_trip  [CODES];
  real gain_small [CODES];
  real gain_trip  [CODES];
  real frequency_small [CODES];
  real frequency_trip  [CODES];
  real swing [CODES];

  // nominal code against amplitude, from small signal to past the settled point
  int  curve_points;
  real curve_amplitude [POINTS];
  real curve_rn        [POINTS];
  real curve_gain      [POINTS];
  real curve_frequency [POINTS];
  real curve_swing     [POINTS];
  real curve_supply    [POINTS];
  real curve_phase     [POINTS];

  // squarer against XO's amplitude, from zero; the delay holds below the minimum
  int  squarer_points;
  real squarer_amplitude [POINTS];
  real squarer_delay     [POINTS];
  real squarer_current   [POINTS];

  // ---- state --------------------------------------------------------------

  real    motional;       // motional current envelope, A peak
  real    growth;         // d ln(Im)/dt, 1/s
  real    rn;             // |RN| at the present code and amplitude, ohm
  real    regulated;      // XI amplitude as the regulator has followed it, V
  real    crystal;        // frequency at XO, Hz
  real    swing_amplitude; // XO amplitude, V
  real    delay;          // squarer delay, s
  real    charge;         // supply charge since EN, C
  realtime enabled_at;    // ns
  int     code;
  logic   running = 1'b0;
  bit     loaded  = 1'b0;

  // ---- parameter file -----------------------------------------------------

  localparam int SCALARS = 13;
  localparam int TABLES  = 17;

  bit scalar_seen [SCALARS];
  bit row_seen    [TABLES][CODES];

  string scalar_names [SCALARS] = '{
    "vdd", "lm", "rm", "initial_current", "wake", "trip", "squarer_minimum", "step",
    "nominal", "current_sleep", "current_analog", "current_detector", "regulator_lag"};

  // tables 0..6 run over every code, 7..13 over the nominal curve, 14..16 the squarer
  string table_names [TABLES] = '{
    "rn_small", "rn_trip", "gain_small", "gain_trip", "frequency_small", "frequency_trip", "swing",
    "curve_amplitude", "curve_rn", "curve_gain", "curve_frequency", "curve_swing", "curve_supply",
    "curve_phase",
    "squarer_amplitude", "squarer_delay", "squarer_current"};

  function automatic int scalar_id(input string name);
    for (int i = 0; i < SCALARS; i++)
      if (name == scalar_names[i]) return i;
    return -1;
  endfunction

  function automatic int table_id(input string name);
    for (int i = 0; i < TABLES; i++)
      if (name == table_names[i]) return i;
    return -1;
  endfunction

  function automatic bit is_number(input string text);
    real value;
    return $sscanf(text, "%f", value) == 1;
  endfunction

  function automatic bit is_index(input string text);
    if (text.len() == 0 || text.len() > 2) return 0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 0;
    return 1;
  endfunction

  task automatic fail(input string message);
    $display("FAIL cisvel_xo_model: %s", message);
    $fatal(1);
  endtask

  task automatic set_scalar(input int id, input string text);
    real value;
    value = text.atoreal();
    case (id)
      0:  vdd = value;
      1:  lm = value;
      2:  rm = value;
      3:  initial_current = value;
      4:  wake = value;
      5:  trip = value;
      6:  squarer_minimum = value;
      7:  step = value;
      8:  nominal = text.atoi();
      9:  current_sleep = value;
      10: current_analog = value;
      11: current_detector = value;
      12: regulator_lag = value;
    endcase
  endtask

  task automatic set_row(input int id, input int index, input real value);
    case (id)
      0:  rn_small[index] = value;
      1:  rn_trip[index] = value;
      2:  gain_small[index] = value;
      3:  gain_trip[index] = value;
      4:  frequency_small[index] = value;
      5:  frequency_trip[index] = value;
      6:  swing[index] = value;
      7:  curve_amplitude[index] = value;
      8:  curve_rn[index] = value;
      9:  curve_gain[index] = value;
      10: curve_frequency[index] = value;
      11: curve_swing[index] = value;
      12: curve_supply[index] = value;
      13: curve_phase[index] = value;
      14: squarer_amplitude[index] = value;
      15: squarer_delay[index] = value;
      16: squarer_current[index] = value;
    endcase
  endtask

  // Rows 0..n-1 of tables first..last, which must agree and have no gap.
  task automatic table_rows(input int first, input int last, output int rows);
    rows = 0;
    while (rows < CODES && row_seen[first][rows]) rows++;
    for (int id = first; id <= last; id++)
      for (int k = 0; k < CODES; k++)
        if (row_seen[id][k] != (k < rows))
          fail($sformatf("%s: row %0d missing or beyond its companions", table_names[id], k));
  endtask

  task automatic read_parameters();
    string path, line, name, first, second, extra;
    int    fh, count, id, index, limit;

    if (!$value$plusargs("params=%s", path)) fail("no +params=FILE");
    fh = $fopen(path, "r");
    if (fh == 0) fail({"cannot read ", path});

    while ($fgets(line, fh)) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      name = "";
      first = "";
      second = "";
      extra = "";
      count = $sscanf(line, "%s %s %s %s", name, first, second, extra);
      if (count <= 0 || name == "") continue;

      if (count == 2) begin
        id = scalar_id(name);
        if (id < 0) fail({"unknown parameter: ", name});
        if (!is_number(first)) fail({"not a number: ", line});
        if (scalar_seen[id]) fail({"given twice: ", name});
        set_scalar(id, first);
        scalar_seen[id] = 1;
      end else if (count == 3) begin
        id = table_id(name);
        if (id < 0) fail({"unknown table: ", name});
        if (!is_index(first) || !is_number(second)) fail({"not an index and a number: ", line});
        index = first.atoi();
        limit = id < 7 ? CODES : POINTS;
        if (index >= limit) fail({"index beyond the table: ", line});
        if (row_seen[id][index]) fail({"given twice: ", line});
        set_row(id, index, second.atoreal());
        row_seen[id][index] = 1;
      end else
        fail({"expected name value or name index value: ", line});
    end
    $fclose(fh);

    // completeness and sense
    for (int i = 0; i < SCALARS; i++)
      if (!scalar_seen[i]) fail({"missing parameter: ", scalar_names[i]});
    for (int i = 0; i < 7; i++)
      for (int c = 0; c < CODES; c++)
        if (!row_seen[i][c]) fail($sformatf("%s has no code %0d", table_names[i], c));
    table_rows(7, 13, curve_points);
    table_rows(14, 16, squarer_points);

    if (lm <= 0 || rm <= 0 || initial_current <= 0 || trip <= 0 || step <= 0 || vdd <= 0)
      fail("lm, rm, initial_current, trip, step and vdd must be positive");
    if (regulator_lag < 0) fail("regulator_lag must not be negative");
    if (nominal < 0 || nominal >= CODES) fail("nominal code outside the bank");
    for (int c = 0; c < CODES; c++)
      if (gain_small[c] <= 0 || gain_trip[c] <= 0 || frequency_small[c] <= 0
          || frequency_trip[c] <= 0 || swing[c] <= 0)
        fail($sformatf("gain, frequency and swing of code %0d must be positive", c));
    if (curve_points == 1 || squarer_points < 2) fail("a table needs at least two points");
    if (squarer_amplitude[0] != 0.0) fail("the squarer table must start at zero amplitude");
    for (int k = 1; k < curve_points; k++)
      if (curve_amplitude[k] <= curve_amplitude[k - 1]) fail("curve_amplitude must rise");
    for (int k = 1; k < squarer_points; k++)
      if (squarer_amplitude[k] <= squarer_amplitude[k - 1]) fail("squarer_amplitude must rise");
    if (curve_points > 0 && (curve_amplitude[0] > 0.0 || curve_amplitude[curve_points - 1] <= trip))
      fail("the nominal curve must run from zero amplitude past the trip");
  endtask

  // ---- amplitude dependence -----------------------------------------------

  // Linear in amplitude between the points of a table, held beyond its ends.
  // Tables 0..3, 6 and 7 are the nominal curve's rn, gain, frequency, swing,
  // supply and XO's phase, 4 and 5 the squarer's delay and current against
  // XO's amplitude.
  function automatic real lookup(input int which, input real v);
    int  count;
    bit  squarer;
    real x0, x1, y0, y1;
    squarer = which == 4 || which == 5;
    count = squarer ? squarer_points : curve_points;
    for (int k = 0; k < count; k++) begin
      x1 = squarer ? squarer_amplitude[k] : curve_amplitude[k];
      case (which)
        0:       y1 = curve_rn[k];
        1:       y1 = curve_gain[k];
        2:       y1 = curve_frequency[k];
        3:       y1 = curve_swing[k];
        4:       y1 = squarer_delay[k];
        5:       y1 = squarer_current[k];
        6:       y1 = curve_supply[k];
        default: y1 = curve_phase[k];
      endcase
      if (v <= x1) return k == 0 ? y1 : y0 + (y1 - y0) * (v - x0) / (x1 - x0);
      x0 = x1;
      y0 = y1;
    end
    return y0;
  endfunction

  // Up to the trip amplitude a code goes from its small-signal value to its
  // trip value in the square of the amplitude v, as the core's third-order
  // term compresses it. Beyond the trip it follows the nominal code's curve
  // in proportion, which holds the value where no curve was given. The
  // nominal curve carries the regulator, so it is read at the regulator's
  // lagging amplitude vr.
  function automatic real at_amplitude(input real at_zero, input real at_trip, input real v,
                                       input real vr, input int which);
    if (v <= trip) return at_zero + (at_trip - at_zero) * (v / trip) * (v / trip);
    if (curve_points == 0) return at_trip;
    return at_trip * lookup(which, vr) / lookup(which, trip);
  endfunction

  function automatic real rn_at(input int c, input real v, input real vr);
    if (c == nominal && curve_points > 0) return lookup(0, vr);
    return at_amplitude(rn_small[c], rn_trip[c], v, vr, 0);
  endfunction

  function automatic real gain_at(input int c, input real v, input real vr);
    if (c == nominal && curve_points > 0) return lookup(1, vr);
    return at_amplitude(gain_small[c], gain_trip[c], v, vr, 1);
  endfunction

  function automatic real frequency_at(input int c, input real v, input real vr);
    if (c == nominal && curve_points > 0) return lookup(2, vr);
    return at_amplitude(frequency_small[c], frequency_trip[c], v, vr, 2);
  endfunction

  // XO's amplitude over XI's
  function automatic real swing_at(input int c, input real v, input real vr);
    if (c == nominal && curve_points > 0) return lookup(3, vr);
    return at_amplitude(swing[c], swing[c], v, vr, 3);
  endfunction

  // Core, bias and regulator supply over its value at rest
  function automatic real supply_at(input real vr);
    if (curve_points == 0) return 0.0;
    return lookup(6, vr) - curve_supply[0];
  endfunction

  // ---- envelope -----------------------------------------------------------

  initial begin
    read_parameters();
    loaded = 1'b1;
    motional = initial_current;
    code = 0;
    amplitude = motional * gain_at(0, 0.0, 0.0);
    regulated = amplitude;
    rn = rn_at(0, amplitude, regulated);
    crystal = frequency_at(0, amplitude, regulated);
    frequency = crystal;
    swing_amplitude = amplitude * swing_at(0, amplitude, regulated);
    delay = lookup(4, swing_amplitude);
    growth = 0.0;
    charge = 0.0;
    idd = current_sleep;
    det = 1'b0;
  end

  always @(posedge en) begin
    enabled_at = $realtime;
    charge = 0.0;
  end

  // d Im/dt = Im (|RN| - Rm) / (2 Lm), taken exactly over each step
  initial begin
    real previous_delay;
    real previous_phase;
    real phase;
    real turn;
    int  previous_code;
    real follow;
    wait (loaded);
    follow = regulator_lag > 0.0 ? 1.0 - $exp(-step / regulator_lag) : 1.0;
    phase = 0.0;
    previous_code = -1;
    forever begin
      #(step * 1e9);
      code = $countones(t);

      if (!en) begin
        motional = initial_current;
        growth = 0.0;
      end else if ($realtime - enabled_at >= wake * 1e9) begin
        rn = rn_at(code, amplitude, regulated);
        growth = (rn - rm) / (2.0 * lm);
        motional = motional * $exp(growth * step);
      end else
        growth = 0.0;

      amplitude = motional * gain_at(code, amplitude, regulated);
      regulated = regulated + (amplitude - regulated) * follow;
      crystal = frequency_at(code, amplitude, regulated);
      swing_amplitude = amplitude * swing_at(code, amplitude, regulated);

      // The squarer's delay moves with the amplitude, and at the nominal code
      // XO's phase against the motional current turns as the core's Gm
      // falls, so the clock runs off the crystal's frequency by both rates
      // while the envelope moves.
      previous_delay = delay;
      delay = lookup(4, swing_amplitude);
      previous_phase = phase;
      phase = code == nominal && curve_points > 0 ? lookup(7, regulated) : 0.0;
      turn = code == nominal && previous_code == nominal ? (phase - previous_phase) / (2.0 * PI * step) : 0.0;
      previous_code = code;
      frequency = crystal * (1.0 - (delay - previous_delay) / step) + turn;

      running = en && swing_amplitude >= squarer_minimum;
      det = en && deten && amplitude >= trip;

      // supply by phase
      if (!en)
        idd = current_sleep;
      else
        idd = current_analog + supply_at(regulated) + lookup(5, swing_amplitude)
              + (deten ? current_detector : 0.0);
      if (en) charge = charge + idd * step;
    end
  end

  // ---- clock --------------------------------------------------------------

  // Edges are placed on a running phase so that the 1 ps grid does not bias
  // the period.
  initial begin
    realtime next_edge;
    clk = 1'b0;
    forever begin
      wait (running);
      next_edge = $realtime;
      while (running) begin
        next_edge = next_edge + 0.5e9 / frequency;
        #(next_edge - $realtime);
        if (running) clk = !clk;
      end
      clk = 1'b0;
    end
  end

endmodule

// ===========================================================================
// Macro: oscillator model and the loop logic
// ===========================================================================

module cisvel_model;

  // sample interval (s), start-up band, and the growth rate (1/s) below
  // which the envelope counts as settled
  localparam real SAMPLE  = 0.1e-6;
  localparam real BAND    = 20e-6;
  localparam real SETTLED = 10.0;

  logic        en;
  logic        clk;
  logic        det;
  logic        deten;
  logic        rdy;
  logic [5:0]  trim;
  logic [62:0] t;
  real         amplitude;
  real         frequency;
  real         idd;

  cisvel_xo_model oscillator (.*);
  cisvel_loop loop (.clk, .en, .porb(1'b1), .det, .trim, .t, .rdy, .deten);

  // ---- run ----------------------------------------------------------------

  real     limit;
  real     enable_time = 1e-6;
  real     record_interval = 0.5e-6;
  string   record_path;
  int      record_file = 0;
  int      trim_code;
  real     times [$];
  real     frequencies [$];
  real     charges [$];
  bit      clocked [$];
  real     detect_at = -1.0;
  real     ready_at = -1.0;
  real     now;
  real     next_record;
  real     final_frequency;
  real     startup;
  real     energy;
  int      last_outside;

  always @(posedge det) if (detect_at < 0) detect_at = $realtime * 1e-9;
  always @(posedge rdy) if (ready_at < 0) ready_at = $realtime * 1e-9;

  initial begin
    if (!$value$plusargs("limit_us=%f", limit)) limit = 5000.0;
    limit = limit * 1e-6;
    wait (oscillator.loaded);
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = oscillator.nominal;
    if (trim_code < 0 || trim_code > 63) begin
      $display("FAIL cisvel_model: trim %0d outside the bank", trim_code);
      $fatal(1);
    end
    trim = trim_code[5:0];

    // EN starts unknown and falls, so the loop's asynchronous reset sees an edge
    #1 en = 1'b0;
    if ($value$plusargs("record=%s", record_path)) begin
      record_file = $fopen(record_path, "w");
      if (record_file == 0) begin
        $display("FAIL cisvel_model: cannot write %s", record_path);
        $fatal(1);
      end
      $fdisplay(record_file, "# start-up record of the model: time from EN (s), XI amplitude (V),");
      $fdisplay(record_file, "# bank code, clock frequency (Hz) and supply current (A)");
      $fdisplay(record_file, "time amplitude code frequency idd");
    end

    #(enable_time * 1e9);
    en = 1'b1;
    next_record = enable_time + record_interval;

    // sample until the code is the trim code and the envelope has settled
    forever begin
      #(SAMPLE * 1e9);
      now = $realtime * 1e-9;
      times.push_back(now);
      frequencies.push_back(frequency);
      charges.push_back(oscillator.charge);
      clocked.push_back(oscillator.running);
      if (record_file != 0 && now >= next_record - 1e-12) begin
        $fdisplay(record_file, "%.4e %.6e %0d %.6f %.6e", now - enable_time,
                  amplitude, oscillator.code, frequency, idd);
        next_record = next_record + record_interval;
      end
      if (rdy && oscillator.code == trim_code && oscillator.running
          && oscillator.growth < SETTLED && oscillator.growth > -SETTLED)
        break;
      if (now - enable_time > limit) begin
        $display("FAIL cisvel_model: not settled %.0f us after EN (code %0d, rdy %b, amplitude %.4f V)",
                 limit * 1e6, oscillator.code, rdy, amplitude);
        $fatal(1);
      end
    end
    if (record_file != 0) $fclose(record_file);

    // start-up: EN to the last sample outside the band around the final frequency
    final_frequency = frequencies[$];
    last_outside = 0;
    foreach (times[i])
      if (!clocked[i] || (frequencies[i] - final_frequency) > BAND * final_frequency
          || (final_frequency - frequencies[i]) > BAND * final_frequency)
        last_outside = i;
    startup = times[last_outside] - enable_time;
    energy = oscillator.vdd * charges[last_outside];

    $display("startup_us = %.3f", startup * 1e6);
    $display("energy_nj = %.4f", energy * 1e9);
    $display("detect_us = %.3f", detect_at < 0 ? -1.0 : (detect_at - enable_time) * 1e6);
    $display("rdy_us = %.3f", ready_at < 0 ? -1.0 : (ready_at - enable_time) * 1e6);
    $display("settled_us = %.3f", (now - enable_time) * 1e6);
    $display("final_code = %0d", oscillator.code);
    $display("final_frequency_hz = %.3f", final_frequency);
    $display("final_amplitude_v = %.5f", amplitude);
    $finish;
  end

endmodule
