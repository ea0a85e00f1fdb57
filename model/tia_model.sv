// ------------------------------------------------------------------------------
// tia_model.sv  real-number model of the timing channel
// ------------------------------------------------------------------------------

// ------------------------------------------------------------------------------
// Channel
// ------------------------------------------------------------------------------
// Signals are changes from the quiescent point. The sensor draws current out of
// the input, tia_out rises and out falls.
module tia_model;

  localparam real DT      = 2e-12;     // s, integration step
  localparam real T_RISE  = 0.5e-9;    // s, sensor triangle
  localparam real T_WIDTH = 1.3e-9;
  localparam real PI      = 3.14159265358979;
  localparam int  ORDER   = 4;         // poles of the loop

  // loop: rf (1 + loop_zero s) / (1 + b1 s + ... + b4 s^4), each b_k linear in cdet
  real rf;                // ohm, enabled legs at DC
  real loop_zero;         // s
  real b_0[1:ORDER];      // s^k
  real b_c[1:ORDER];      // s^k/F

  // slow part of a stage: (1 - share) x + share x / (1 + s slow_tau)
  // follower: fol_gain (x + fol_curvature x^2) / (1 + s fol_tau), with its slow part
  real fol_gain, fol_tau, fol_curvature, fol_share, fol_slow_tau;

  // gain stage: -gain (x + curvature x^2) / (1 + s gain_tau), with its slow
  // part, x behind the coupling high-pass of coupling_tau
  real gain, gain_tau, coupling_tau, curvature, gain_share, gain_slow_tau;

  // output noise: one-pole Gaussian process
  real noise_rms, noise_tau;

  // state, w[k] the k-th derivative of the loop's denominator state
  real w[0:ORDER-1];
  real v_tia, v_fol, v_gate, v_out, fol_slow, gain_slow, noise, noise_decay;
  integer seed;

  // ----------------------------------------------------------------------------
  // Sensor
  // ----------------------------------------------------------------------------
  function automatic real sensor(input real charge, input real t);
    real peak;
    peak = 2.0 * charge / T_WIDTH;
    if (t < 0.0 || t >= T_WIDTH) return 0.0;
    if (t < T_RISE) return peak * t / T_RISE;
    return peak * (T_WIDTH - t) / (T_WIDTH - T_RISE);
  endfunction

  // ----------------------------------------------------------------------------
  // Noise source
  // ----------------------------------------------------------------------------
  // open interval (0, 1) from the signed 32-bit $random
  function automatic real uniform();
    return ($itor($random(seed)) + 2147483648.5) / 4294967296.0;
  endfunction

  // Box-Muller, both values of each pair used
  real spare;
  bit  has_spare = 0;

  function automatic real gauss();
    real radius, angle;
    if (has_spare) begin
      has_spare = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    has_spare = 1;
    return radius * $cos(angle);
  endfunction

  // ----------------------------------------------------------------------------
  // Time step
  // ----------------------------------------------------------------------------
  task automatic clear();
    for (int k = 0; k < ORDER; k++) w[k] = 0.0;
    v_tia = 0.0; v_fol = 0.0; v_gate = 0.0; v_out = 0.0; fol_slow = 0.0; gain_slow = 0.0;
    noise_decay = $exp(-DT / noise_tau);
    noise = gauss();
  endtask

  // Highest loop coefficient that is not zero at this cdet
  function automatic int loop_order(input real cdet);
    for (int k = ORDER; k >= 2; k--)
      if (b_0[k] + b_c[k] * cdet != 0.0) return k;
    return 0;
  endfunction

  task automatic step(input real i_in, input real cdet);
    real b[1:ORDER];
    real v_fol_next, x, drive;
    int order;

    // loop, sum b_k w^(k) + w = rf i and v = w + loop_zero w'. The highest
    // derivative is updated first and each lower one from the new value above
    // it, as semi-implicit Euler, which keeps the lightly damped pair stable.
    order = loop_order(cdet);
    if (order == 0) $fatal(1, "model: the loop has no second-order term at %g F", cdet);
    for (int k = 1; k <= ORDER; k++) b[k] = b_0[k] + b_c[k] * cdet;
    drive = rf * i_in - w[0];
    for (int k = 1; k < order; k++) drive = drive - b[k] * w[k];
    w[order - 1] = w[order - 1] + DT * drive / b[order];
    for (int k = order - 2; k >= 0; k--) w[k] = w[k] + DT * w[k + 1];
    v_tia = w[0] + loop_zero * w[1];

    // follower
    x = v_tia + fol_curvature * v_tia * v_tia;
    fol_slow = fol_slow + DT * (x - fol_slow) / fol_slow_tau;
    x = (1.0 - fol_share) * x + fol_share * fol_slow;
    v_fol_next = v_fol + DT * (fol_gain * x - v_fol) / fol_tau;

    // coupling capacitor and gate bias
    v_gate = v_gate + (v_fol_next - v_fol) - DT * v_gate / coupling_tau;
    v_fol  = v_fol_next;

    // gain stage
    x = v_gate + curvature * v_gate * v_gate;
    gain_slow = gain_slow + DT * (x - gain_slow) / gain_slow_tau;
    x = (1.0 - gain_share) * x + gain_share * gain_slow;
    v_out = v_out + DT * (-gain * x - v_out) / gain_tau;

    // noise of unit variance, correlation exp(-t / noise_tau)
    noise = noise_decay * noise + $sqrt(1.0 - noise_decay * noise_decay) * gauss();
  endtask

  function automatic real noisy_out();
    return v_out + noise_rms * noise;
  endfunction

endmodule

// ------------------------------------------------------------------------------
// Constant-fraction timing
// ------------------------------------------------------------------------------
// The crossing is the last rise through the fraction of the peak before the
// peak itself, so noise ahead of the pulse cannot trigger it.
module constant_fraction #(parameter int SIZE = 4096);

  real trace[0:SIZE-1];

  // crossing time in samples, -1 when there is none
  function automatic real crossing(input int count, input real fraction, input real polarity);
    int top, k;
    real level, above, below;
    top = 0;
    for (k = 1; k < count; k++)
      if (polarity * trace[k] > polarity * trace[top]) top = k;
    level = fraction * polarity * trace[top];
    if (level <= 0.0) return -1.0;
    for (k = top; k > 0; k--) begin
      above = polarity * trace[k];
      below = polarity * trace[k - 1];
      if (below < level && above >= level)
        return (k - 1) + (level - below) / (above - below);
    end
    return -1.0;
  endfunction

endmodule

// ------------------------------------------------------------------------------
// Leading-edge discriminator
// ------------------------------------------------------------------------------
// Samples of out go in one at a time, as changes from its baseline. hit rises
// a delay after out falls through the threshold, and falls a delay after out
// rises back through the release level. Both delays follow the pulse's
// overdrive, its peak beyond the threshold, so the edges are only known once
// the pulse has passed its peak. The delays come from a table of the block
// run, one row an overdrive.
module leading_edge;

  localparam int TABLE_SIZE = 64;
  localparam int LEAD       = 0;
  localparam int TRAIL      = 1;

  real threshold, hysteresis;                 // V
  real table_overdrive[0:TABLE_SIZE-1];       // V, rising
  real table_delay[0:1][0:TABLE_SIZE-1];      // s, LEAD and TRAIL rows
  int  points;

  // state
  real trip_time, release_time, peak, last_time, last_level;
  bit  started, over, done;

  // delay linear in ln(od) between points, held at the end values outside
  function automatic real delay(input int side, input real overdrive);
    real share;
    if (overdrive <= table_overdrive[0]) return table_delay[side][0];
    for (int k = 1; k < points; k++)
      if (overdrive <= table_overdrive[k]) begin
        share = $ln(overdrive / table_overdrive[k - 1]) / $ln(table_overdrive[k] / table_overdrive[k - 1]);
        return table_delay[side][k - 1] + share * (table_delay[side][k] - table_delay[side][k - 1]);
      end
    return table_delay[side][points - 1];
  endfunction

  task automatic clear();
    started = 0; over = 0; done = 0;
    trip_time = 0.0; release_time = 0.0; peak = 0.0;
  endtask

  // level is the pulse's depth below the baseline, -out
  task automatic sample(input real t, input real level);
    real release_level;
    release_level = threshold - hysteresis;
    if (started && !done) begin
      if (!over && level >= threshold) begin
        trip_time = last_time + (t - last_time) * (threshold - last_level) / (level - last_level);
        over = 1;
      end
      if (over && level > peak) peak = level;
      if (over && level < release_level) begin
        release_time = last_time + (t - last_time) * (last_level - release_level) / (last_level - level);
        done = 1;
      end
    end
    started = 1;
    last_time = t;
    last_level = level;
  endtask

  function automatic real overdrive();
    return peak - threshold;
  endfunction

  function automatic real leading();
    return trip_time + delay(LEAD, overdrive());
  endfunction

  function automatic real trailing();
    return release_time + delay(TRAIL, overdrive());
  endfunction

endmodule
