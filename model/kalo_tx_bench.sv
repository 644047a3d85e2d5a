// ------------------------------------------------------------------------
// kalo_tx_bench.sv
// Lock, power, flip and PRBS figures of the model
// ------------------------------------------------------------------------

module kalo_tx_bench;

  localparam real PI             = 3.14159265358979323846;
  localparam real PULL_IN_START  = 160.0;     // ring degrees either side of lock
  localparam real PHASE_BAND     = 10.0;      // carrier degrees
  localparam real STEPS_PER_TAU  = 40.0;
  localparam real STEPS_PER_PULL = 50.0;      // per 1 / pull_rate
  localparam real SETTLE_WINDOW  = 10.0;      // tank time constants
  localparam int  PULL_IN_STEPS  = 2000000;
  localparam real TRACE_BEFORE   = 20e-9;
  localparam real TRACE_AFTER    = 60e-9;

  kalo_tx tx();

  // ---------------------------------------------------------------- parameter file
  localparam int PARAMETER_COUNT = 11;

  string names [PARAMETER_COUNT] = '{"f_ref_hz", "multiplication", "d_free", "lock_range",
                                     "i1_a", "h_peak_ohm", "f_tank_hz", "q_loaded",
                                     "r_load_ohm", "bit_rate", "prbs_bits"};
  real   values[PARAMETER_COUNT];
  bit    seen  [PARAMETER_COUNT];

  function automatic int setting_index(input string name);
    foreach (names[k])
      if (names[k] == name)
        return k;
    return -1;
  endfunction

  function automatic real setting(input string name);
    return values[setting_index(name)];
  endfunction

  task automatic read_parameters(input string path);
    int    file, fields, index, number;
    string line, name, extra;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      for (int c = 0; c < line.len(); c++)
        if (line[c] == "#") begin
          line = line.substr(0, c - 1);
          break;
        end

      name   = "";
      extra  = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "%s line %0d: expected a name and a number", path, number);

      index = setting_index(name);
      if (index < 0)
        $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "%s line %0d: %s given twice", path, number, name);
      values[index] = value;
      seen[index]   = 1;
    end
    $fclose(file);

    foreach (names[k])
      if (!seen[k])
        $fatal(1, "%s: parameter %s is missing", path, names[k]);
  endtask

  task automatic check_parameters();
    foreach (names[k])
      if (names[k] != "d_free" && !(values[k] > 0.0))
        $fatal(1, "parameter %s must be positive", names[k]);
    if (!(setting("d_free") > -1.0))
      $fatal(1, "parameter d_free must be above -1");
    if (setting("prbs_bits") != $floor(setting("prbs_bits")) || setting("prbs_bits") < 2.0)
      $fatal(1, "parameter prbs_bits must be a whole number of at least 2");
  endtask

  // ---------------------------------------------------------------- PRBS7, x^7 + x^6 + 1
  bit prbs [];

  task automatic make_prbs(input int count);
    bit [6:0] state;
    bit       next;
    state = 7'h7f;
    prbs  = new[count];
    for (int k = 0; k < count; k++) begin
      next    = state[6] ^ state[5];
      state   = {state[5:0], next};
      prbs[k] = next;
    end
  endtask

  // ---------------------------------------------------------------- helpers
  function automatic real wrap180(input real degrees);
    return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
  endfunction

  function automatic real circular_mean_deg(input real a_deg, input real b_deg);
    real x, y;
    x = $cos(a_deg * PI / 180.0) + $cos(b_deg * PI / 180.0);
    y = $sin(a_deg * PI / 180.0) + $sin(b_deg * PI / 180.0);
    return $atan2(y, x) * 180.0 / PI;
  endfunction

  // ---------------------------------------------------------------- pull-in
  // theta moves monotonically on a first-order phase flow and never
  // overshoots, so the first entry into the band is final.
  task automatic pull_in(input real start_deg, output real time_s);
    real band_deg;
    band_deg = PHASE_BAND / tx.multiplication;
    tx.theta = tx.theta_lock + start_deg * PI / 180.0;
    for (int k = 0; k < PULL_IN_STEPS; k++) begin
      if ($abs(wrap180((tx.theta - tx.theta_lock) * 180.0 / PI)) < band_deg) begin
        time_s = k * tx.step_s;
        return;
      end
      tx.ring_step();
    end
    $fatal(1, "ring not pulled in after %0d steps", PULL_IN_STEPS);
  endtask

  // ---------------------------------------------------------------- flip settling
  // The decaying part of the envelope starts at twice the new steady value,
  // and the phase is inside the band once it falls below sin(10 deg) of it
  // (2.4 tau). A window of 10 tau therefore holds the last exit.
  task automatic flip_settling(input bit from_data, output real time_s);
    real target_deg;
    int  window, last_outside;

    tx.settle_on(!from_data);
    target_deg = tx.carrier_phase_deg();
    window     = $ceil(SETTLE_WINDOW * tx.tau_s / tx.step_s);

    tx.settle_on(from_data);
    last_outside = -1;
    for (int k = 0; k <= window; k++) begin
      if ($abs(wrap180(tx.carrier_phase_deg() - target_deg)) >= PHASE_BAND)
        last_outside = k;
      tx.advance(!from_data);
    end
    if (last_outside >= window)
      $fatal(1, "carrier phase not settled within %0d steps of a flip", window);
    time_s = (last_outside + 1) * tx.step_s;
  endtask

  // ---------------------------------------------------------------- run
  string path, trace_path;
  real   bit_period, offset_deg, error_deg, sum_square, time_s, toggle_s;
  real   ahead_s, behind_s, from_zero_s, from_one_s, zero_deg, one_deg;
  int    bits, steps_per_bit, first_toggle, trace;

  initial begin
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file, give +params=PATH");
    read_parameters(path);
    check_parameters();

    tx.configure(setting("f_ref_hz"), setting("multiplication"), setting("d_free"),
                 setting("lock_range"), setting("i1_a"), setting("h_peak_ohm"),
                 setting("f_tank_hz"), setting("q_loaded"), setting("r_load_ohm"));

    $display("locked = %0d", tx.locked);
    $display("lock_range_pct = %.9g", 100.0 * tx.lock_range);
    if (!tx.locked)
      $finish(0);

    // Steps land on every bit edge and resolve both the tank and the pull
    bit_period    = 1.0 / setting("bit_rate");
    bits          = setting("prbs_bits");
    steps_per_bit = $ceil(bit_period / $min(tx.tau_s / STEPS_PER_TAU,
                                             1.0 / (STEPS_PER_PULL * tx.pull_rate)));
    tx.set_step(bit_period / steps_per_bit);

    // Pull-in from both sides
    pull_in(PULL_IN_START, ahead_s);
    pull_in(-PULL_IN_START, behind_s);
    $display("pull_in_ns = %.9g", $max(ahead_s, behind_s) * 1e9);

    // Steady power
    tx.settle_on(0);
    $display("pout_dbm = %.9g", tx.pout_dbm());

    // Flip settling both ways
    flip_settling(0, from_zero_s);
    flip_settling(1, from_one_s);
    $display("settle_ns = %.9g", $max(from_zero_s, from_one_s) * 1e9);

    // Steady offset
    tx.settle_on(0);
    zero_deg = tx.carrier_phase_deg();
    tx.settle_on(1);
    one_deg    = tx.carrier_phase_deg() - 180.0;
    offset_deg = circular_mean_deg(zero_deg, one_deg);

    // First toggle and trace file
    make_prbs(bits);
    first_toggle = -1;
    for (int b = 1; b < bits && first_toggle < 0; b++)
      if (prbs[b] != prbs[b - 1])
        first_toggle = b;
    toggle_s = first_toggle * bit_period;

    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      if (first_toggle < 0 || bits * bit_period < toggle_s + TRACE_AFTER)
        $fatal(1, "no data toggle in %0d bits with %g ns after it", bits, TRACE_AFTER * 1e9);
      trace = $fopen(trace_path, "w");
      if (trace == 0)
        $fatal(1, "cannot write trace file %s", trace_path);
      $fdisplay(trace, "time_ns,amplitude_v,phase_deg");
    end

    // PRBS record, starting locked and settled on the first bit. The ring
    // stays at its lock point through the record, so only the tank is
    // stepped. Once the tank has settled, every later sample of the bit
    // carries the same error, so the rest of the bit is counted at once
    // unless the trace needs it.
    tx.settle_on(prbs[0]);
    sum_square = 0.0;
    for (int b = 0; b < bits; b++)
      for (int k = 1; k <= steps_per_bit; k++) begin
        tx.tank_step(prbs[b]);
        time_s = b * bit_period + k * tx.step_s;

        error_deg   = wrap180(tx.carrier_phase_deg() - (prbs[b] ? 180.0 : 0.0) - offset_deg);
        sum_square += error_deg ** 2;

        // Phase folded to -90 to 270 degrees, so that data 1 reads 180
        if (trace != 0 && time_s >= toggle_s - TRACE_BEFORE && time_s <= toggle_s + TRACE_AFTER)
          $fdisplay(trace, "%.6f,%.9g,%.6f", (time_s - toggle_s) * 1e9, tx.amplitude_v(),
                    wrap180(tx.carrier_phase_deg() - offset_deg - 90.0) + 90.0);

        if (tx.tank_settled(prbs[b]) && (trace == 0 || time_s > toggle_s + TRACE_AFTER ||
                                         (b + 1) * bit_period < toggle_s - TRACE_BEFORE)) begin
          sum_square += (steps_per_bit - k) * error_deg ** 2;
          break;
        end
      end
    if (trace != 0)
      $fclose(trace);
    $display("phase_rms_deg = %.9g", $sqrt(sum_square / (bits * steps_per_bit)));

    $finish(0);
  end

endmodule
