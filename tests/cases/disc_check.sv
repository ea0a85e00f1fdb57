// ------------------------------------------------------------------------------
// disc_check.sv  model discriminator on known triangles
// ------------------------------------------------------------------------------
module disc_check;

  localparam real STEP = 1e-12;

  leading_edge discriminator();

  // triangle of depth size: down over 1 ns from 1 ns, back over 2 ns
  function automatic real triangle(input real size, input real t);
    if (t < 1e-9) return 0.0;
    if (t < 2e-9) return size * (t - 1e-9) / 1e-9;
    if (t < 4e-9) return size * (4e-9 - t) / 2e-9;
    return 0.0;
  endfunction

  task automatic run(input string name, input real size);
    discriminator.clear();
    for (int k = 0; k < 6000; k++) discriminator.sample(k * STEP, triangle(size, k * STEP));
    $display("%s_done = %0d", name, discriminator.done);
    $display("%s_leading = %.9g", name, discriminator.leading() * 1e12);
    $display("%s_tot = %.9g", name, (discriminator.trailing() - discriminator.leading()) * 1e12);
  endtask

  initial begin
    discriminator.threshold = 10e-3;
    discriminator.hysteresis = 2e-3;

    // fixed delays
    discriminator.lead_t0 = 1e-9;   discriminator.lead_k = 0.0;  discriminator.lead_power = 1.0;  discriminator.lead_slope = 0.0;
    discriminator.trail_t0 = 1.2e-9; discriminator.trail_k = 0.0; discriminator.trail_power = 1.0; discriminator.trail_slope = 0.0;
    run("fixed20", 20e-3);
    run("fixed80", 80e-3);

    // delays that fall with the overdrive
    discriminator.lead_k = 2e-9;  discriminator.lead_power = 0.5;  discriminator.lead_slope = -10e-12;
    discriminator.trail_k = -1e-9; discriminator.trail_power = 0.8; discriminator.trail_slope = 20e-12;
    run("curve20", 20e-3);
    run("curve40", 40e-3);
    run("curve80", 80e-3);
    run("curve320", 320e-3);

    // a pulse that never reaches the threshold
    run("small", 8e-3);
    $finish;
  end

endmodule
