// ------------------------------------------------------------------------------
// tia_model_run.sv  pulses, charge sweep and timing run of the model
// ------------------------------------------------------------------------------
// +params=FILE      `name value` lines of one corner
// +comparator=FILE  levels and delay table of the discriminator
// +charges=FILE     one charge (C) a line, the timing run's events
// +walk=FILE        leading edge and ToT of each event
// +job=swing        gate swing at 40 fC on 1.8 pF, for the curvature fit
// +job=all          model_pulses.dat, model_sweep.dat and model_events.dat
// +job=shape        model_shape.dat, 10 fC on 1.8 pF with the discriminator as load
// +job=walk         the +walk table over the +charges events
module tia_model_run;

  localparam real DT             = 2e-12;
  localparam real CDET_MAIN      = 1.8e-12;
  localparam real FRACTION       = 0.3;
  localparam int  PULSE_SAMPLES  = 10000;   // 20 ns, tail of the largest Cdet
  localparam int  EVENT_SAMPLES  = 1250;    // 2.5 ns, edge and peak
  localparam int  PULSE_DECIMATE = 5;       // 10 ps rows in model_pulses.dat
  localparam int  NOISE_SEED     = 20261;
  localparam int  WALK_SAMPLES   = 5000;    // 10 ns, longest wait for the release
  localparam int  FEWEST_DELAYS  = 5;       // points of the comparator's delay table

  tia_model channel();
  constant_fraction #(.SIZE(PULSE_SAMPLES)) clean();
  constant_fraction #(.SIZE(EVENT_SAMPLES)) noisy();
  leading_edge discriminator();

  // gain stage with the discriminator's input as its load
  real loaded_gain, loaded_gain_tau, loaded_coupling_tau, loaded_gain_share, loaded_gain_slow_tau;

  real cdets[0:2] = '{0.5e-12, 1.8e-12, 3.8e-12};
  real pulses[0:2][0:PULSE_SAMPLES-1];

  string params_path, charges_path, comparator_path, walk_path;
  logic [8*8-1:0] job;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------
  // The name is a byte vector, because Icarus does not match a string type
  // in a case statement.
  task automatic load(input string path);
    integer fd;
    logic [27:0] seen;
    logic [8*24-1:0] name;
    real value;
    int lines;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: no parameter file %s", path);
    seen = '0;
    lines = 0;
    while ($fscanf(fd, "%s %f", name, value) == 2) begin
      lines = lines + 1;
      case (name)
        "rf":           begin channel.rf = value;           seen[0] = 1; end
        "b1_0":         begin channel.b_0[1] = value;       seen[1] = 1; end
        "b1_c":         begin channel.b_c[1] = value;       seen[2] = 1; end
        "b2_0":         begin channel.b_0[2] = value;       seen[3] = 1; end
        "b2_c":         begin channel.b_c[2] = value;       seen[4] = 1; end
        "b3_0":         begin channel.b_0[3] = value;       seen[17] = 1; end
        "b3_c":         begin channel.b_c[3] = value;       seen[18] = 1; end
        "b4_0":         begin channel.b_0[4] = value;       seen[19] = 1; end
        "b4_c":         begin channel.b_c[4] = value;       seen[20] = 1; end
        "loop_zero":    begin channel.loop_zero = value;    seen[21] = 1; end
        "fol_share":    begin channel.fol_share = value;    seen[22] = 1; end
        "fol_slow_tau": begin channel.fol_slow_tau = value; seen[23] = 1; end
        "gain_share":   begin channel.gain_share = value;   seen[24] = 1; end
        "gain_slow_tau": begin channel.gain_slow_tau = value; seen[25] = 1; end
        "loaded_gain_share": begin loaded_gain_share = value; seen[26] = 1; end
        "loaded_gain_slow_tau": begin loaded_gain_slow_tau = value; seen[27] = 1; end
        "fol_gain":     begin channel.fol_gain = value;     seen[5] = 1; end
        "fol_tau":      begin channel.fol_tau = value;      seen[6] = 1; end
        "gain":         begin channel.gain = value;         seen[7] = 1; end
        "gain_tau":     begin channel.gain_tau = value;     seen[8] = 1; end
        "coupling_tau": begin channel.coupling_tau = value; seen[9] = 1; end
        "curvature":    begin channel.curvature = value;    seen[10] = 1; end
        "noise_rms":    begin channel.noise_rms = value;    seen[11] = 1; end
        "noise_tau":    begin channel.noise_tau = value;    seen[12] = 1; end
        "fol_curvature": begin channel.fol_curvature = value; seen[13] = 1; end
        "loaded_gain":  begin loaded_gain = value;          seen[14] = 1; end
        "loaded_gain_tau": begin loaded_gain_tau = value;   seen[15] = 1; end
        "loaded_coupling_tau": begin loaded_coupling_tau = value; seen[16] = 1; end
        default: $fatal(1, "model: unknown parameter %s in %s", name, path);
      endcase
    end
    if (!$feof(fd)) $fatal(1, "model: unparsed line in %s", path);
    $fclose(fd);
    if (seen !== '1) $fatal(1, "model: parameters missing in %s (found %b)", path, seen);
    if (lines != $bits(seen)) $fatal(1, "model: a parameter stands twice in %s", path);
    if (channel.fol_slow_tau <= 0.0 || channel.gain_slow_tau <= 0.0 || loaded_gain_slow_tau <= 0.0)
      $fatal(1, "model: a slow time constant is not positive in %s", path);
  endtask

  // `threshold` and `hysteresis` lines, then `delay overdrive leading trailing`
  // lines, one a point of the tables
  task automatic load_comparator(input string path);
    integer fd;
    logic [1:0] seen;
    logic [8*24-1:0] name;
    real value, overdrive, lead, trail;
    int n;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: no comparator file %s", path);
    seen = '0;
    n = 0;
    while ($fscanf(fd, "%s", name) == 1) begin
      case (name)
        "threshold": begin
          if ($fscanf(fd, "%f", value) != 1 || seen[0]) $fatal(1, "model: bad or second threshold in %s", path);
          discriminator.threshold = value;
          seen[0] = 1;
        end
        "hysteresis": begin
          if ($fscanf(fd, "%f", value) != 1 || seen[1]) $fatal(1, "model: bad or second hysteresis in %s", path);
          discriminator.hysteresis = value;
          seen[1] = 1;
        end
        "delay": begin
          if ($fscanf(fd, "%f %f %f", overdrive, lead, trail) != 3)
            $fatal(1, "model: delay line %0d in %s is not three numbers", n + 1, path);
          if (n == discriminator.TABLE_SIZE) $fatal(1, "model: more than %0d delays in %s", n, path);
          discriminator.table_overdrive[n] = overdrive;
          discriminator.table_delay[discriminator.LEAD][n] = lead;
          discriminator.table_delay[discriminator.TRAIL][n] = trail;
          n = n + 1;
        end
        default: $fatal(1, "model: unknown comparator entry %0s in %s", name, path);
      endcase
    end
    if (!$feof(fd)) $fatal(1, "model: unparsed line in %s", path);
    $fclose(fd);
    if (seen !== '1) $fatal(1, "model: threshold or hysteresis missing in %s", path);
    if (discriminator.threshold <= 0.0 || discriminator.hysteresis < 0.0 ||
        discriminator.hysteresis >= discriminator.threshold)
      $fatal(1, "model: threshold %g V and hysteresis %g V in %s", discriminator.threshold,
             discriminator.hysteresis, path);

    // delay table
    if (n < FEWEST_DELAYS) $fatal(1, "model: %0d delays in %s, fewer than %0d", n, path, FEWEST_DELAYS);
    for (int k = 0; k < n; k++) begin
      overdrive = discriminator.table_overdrive[k];
      lead = discriminator.table_delay[discriminator.LEAD][k];
      trail = discriminator.table_delay[discriminator.TRAIL][k];
      if (!(overdrive > 0.0) || (k > 0 && !(overdrive > discriminator.table_overdrive[k - 1])))
        $fatal(1, "model: overdrives in %s must be positive and rise (%g V at line %0d)", path, overdrive, k + 1);
      if (!(lead > 0.0 && lead - lead == 0.0 && trail > 0.0 && trail - trail == 0.0))
        $fatal(1, "model: delays at %g V in %s are not finite and positive", overdrive, path);
    end
    discriminator.points = n;
  endtask

  // The discriminator's input pair loads out far less than the modelled
  // 100 fF, so its runs take the gain stage as fitted with that load.
  task automatic load_discriminator();
    channel.gain = loaded_gain;
    channel.gain_tau = loaded_gain_tau;
    channel.coupling_tau = loaded_coupling_tau;
    channel.gain_share = loaded_gain_share;
    channel.gain_slow_tau = loaded_gain_slow_tau;
  endtask

  // ----------------------------------------------------------------------------
  // One pulse
  // ----------------------------------------------------------------------------
  // Fills clean.trace, and noisy.trace when events are run. Returns the
  // largest excursion of the gate (swing) or of out (peak).
  task automatic pulse(input real charge, input real cdet, input int count, input bit with_noise,
                       output real gate_peak, output real out_peak);
    gate_peak = 0.0;
    out_peak = 0.0;
    channel.clear();
    for (int k = 0; k < count; k++) begin
      channel.step(channel.sensor(charge, k * DT), cdet);
      clean.trace[k] = channel.v_out;
      if (with_noise) noisy.trace[k] = channel.noisy_out();
      if (channel.v_gate > gate_peak) gate_peak = channel.v_gate;
      if (-channel.v_out > out_peak) out_peak = -channel.v_out;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Jobs
  // ----------------------------------------------------------------------------
  task automatic swing();
    real gate_peak, out_peak;
    pulse(40e-15, CDET_MAIN, EVENT_SAMPLES, 0, gate_peak, out_peak);
    $display("gate_swing_v = %.9g", gate_peak);
  endtask

  task automatic write_pulses();
    integer fd;
    real gate_peak, out_peak;
    for (int c = 0; c < 3; c++) begin
      pulse(10e-15, cdets[c], PULSE_SAMPLES, 0, gate_peak, out_peak);
      for (int k = 0; k < PULSE_SAMPLES; k++) pulses[c][k] = clean.trace[k];
      $display("peak%0d_mv = %.9g", c, out_peak * 1e3);
    end
    fd = $fopen("model_pulses.dat", "w");
    $fdisplay(fd, "time_ns out0_mv out1_mv out2_mv");
    for (int k = 0; k < PULSE_SAMPLES; k += PULSE_DECIMATE)
      $fdisplay(fd, "%.6g %.6g %.6g %.6g", k * DT * 1e9, pulses[0][k] * 1e3, pulses[1][k] * 1e3, pulses[2][k] * 1e3);
    $fclose(fd);
  endtask

  task automatic write_sweep();
    integer fd;
    real gate_peak, out_peak, when;
    fd = $fopen("model_sweep.dat", "w");
    $fdisplay(fd, "charge_fc peak_mv crossing_ps");
    for (int q = 3; q <= 40; q++) begin
      pulse(q * 1e-15, CDET_MAIN, EVENT_SAMPLES, 0, gate_peak, out_peak);
      when = clean.crossing(EVENT_SAMPLES, FRACTION, -1.0);
      if (when < 0.0) $fatal(1, "model: no crossing at %0d fC", q);
      $fdisplay(fd, "%0d %.9g %.9g", q, out_peak * 1e3, when * DT * 1e12);
    end
    $fclose(fd);
  endtask

  task automatic write_events(input string path);
    integer source, fd, events;
    real charge, gate_peak, out_peak, clean_time, noisy_time;
    source = $fopen(path, "r");
    if (source == 0) $fatal(1, "model: no charge file %s", path);
    fd = $fopen("model_events.dat", "w");
    $fdisplay(fd, "charge_fc clean_ps noisy_ps");
    events = 0;
    while ($fscanf(source, "%f", charge) == 1) begin
      pulse(charge, CDET_MAIN, EVENT_SAMPLES, 1, gate_peak, out_peak);
      clean_time = clean.crossing(EVENT_SAMPLES, FRACTION, -1.0);
      noisy_time = noisy.crossing(EVENT_SAMPLES, FRACTION, -1.0);
      if (clean_time < 0.0 || noisy_time < 0.0) $fatal(1, "model: no crossing at %g C", charge);
      $fdisplay(fd, "%.6g %.9g %.9g", charge * 1e15, clean_time * DT * 1e12, noisy_time * DT * 1e12);
      events = events + 1;
    end
    if (!$feof(source)) $fatal(1, "model: unparsed line in %s", path);
    $fclose(source);
    $fclose(fd);
    $display("events = %0d", events);
  endtask

  task automatic write_shape();
    integer fd;
    real gate_peak, out_peak;
    pulse(10e-15, CDET_MAIN, PULSE_SAMPLES, 0, gate_peak, out_peak);
    fd = $fopen("model_shape.dat", "w");
    $fdisplay(fd, "time_ns out_mv");
    for (int k = 0; k < PULSE_SAMPLES; k += PULSE_DECIMATE)
      $fdisplay(fd, "%.6g %.9g", k * DT * 1e9, clean.trace[k] * 1e3);
    $fclose(fd);
    $display("shape_peak_mv = %.9g", out_peak * 1e3);
  endtask

  // Each event runs without noise until out is back above the release level
  task automatic write_walk(input string source_path, input string path);
    integer source, fd, events, k;
    real charge;
    source = $fopen(source_path, "r");
    if (source == 0) $fatal(1, "model: no charge file %s", source_path);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model: cannot write %s", path);
    $fdisplay(fd, "charge_fc peak_mv leading_ps tot_ps");
    events = 0;
    while ($fscanf(source, "%f", charge) == 1) begin
      channel.clear();
      discriminator.clear();
      for (k = 0; k < WALK_SAMPLES && !discriminator.done; k++) begin
        channel.step(channel.sensor(charge, k * DT), CDET_MAIN);
        discriminator.sample(k * DT, -channel.v_out);
      end
      if (!discriminator.done) $fatal(1, "model: no complete hit at %g C", charge);
      $fdisplay(fd, "%.6g %.9g %.9g %.9g", charge * 1e15, discriminator.peak * 1e3,
                discriminator.leading() * 1e12, (discriminator.trailing() - discriminator.leading()) * 1e12);
      events = events + 1;
    end
    if (!$feof(source)) $fatal(1, "model: unparsed line in %s", source_path);
    $fclose(source);
    $fclose(fd);
    $display("walk_events = %0d", events);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: +params=FILE is missing");
    if (!$value$plusargs("job=%s", job)) $fatal(1, "model: +job= is missing");
    load(params_path);
    channel.seed = NOISE_SEED;

    case (job)
      "swing": swing();
      "all": begin
        if (!$value$plusargs("charges=%s", charges_path)) $fatal(1, "model: +charges=FILE is missing");
        write_pulses();
        write_sweep();
        write_events(charges_path);
      end
      "shape": begin
        load_discriminator();
        write_shape();
      end
      "walk": begin
        if (!$value$plusargs("comparator=%s", comparator_path)) $fatal(1, "model: +comparator=FILE is missing");
        if (!$value$plusargs("charges=%s", charges_path)) $fatal(1, "model: +charges=FILE is missing");
        if (!$value$plusargs("walk=%s", walk_path)) $fatal(1, "model: +walk=FILE is missing");
        load_comparator(comparator_path);
        load_discriminator();
        write_walk(charges_path, walk_path);
      end
      default: $fatal(1, "model: unknown job %s", job);
    endcase
    $finish;
  end

endmodule
