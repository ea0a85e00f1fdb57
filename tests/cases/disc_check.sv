// ------------------------------------------------------------------------------
// disc_check.sv  model discriminator on known triangles
// ------------------------------------------------------------------------------
module disc_check;

  localparam real STEP = 1e-12;
  real overdrives[0:15] = '{8, 9, 10, 12, 16, 20, 24, 32, 48, 64, 96, 128, 192, 256, 320, 400};   // mV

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

  // table sampled from a known curve, or flat
  task automatic fill(input bit flat);
    real overdrive;
    for (int k = 0; k < $size(overdrives); k++) begin
      overdrive = overdrives[k];
      discriminator.table_overdrive[k] = overdrive * 1e-3;
      discriminator.table_delay[discriminator.LEAD][k] =
        flat ? 1e-9 : 1e-9 + 2e-9 * $pow(overdrive, -0.5) - 10e-12 * $ln(overdrive);
      discriminator.table_delay[discriminator.TRAIL][k] =
        flat ? 1.2e-9 : 1.2e-9 - 1e-9 * $pow(overdrive, -0.8) + 20e-12 * $ln(overdrive);
    end
    discriminator.points = $size(overdrives);
  endtask

  initial begin
    discriminator.threshold = 10e-3;
    discriminator.hysteresis = 2e-3;

    // fixed delays
    fill(1);
    run("fixed20", 20e-3);
    run("fixed80", 80e-3);

    // delays that fall with the overdrive, and the table's ends
    fill(0);
    run("curve20", 20e-3);
    run("curve40", 40e-3);
    run("curve80", 80e-3);
    run("curve320", 320e-3);
    run("low14", 14e-3);
    run("high600", 600e-3);

    // a pulse that never reaches the threshold
    run("small", 8e-3);
    $finish;
  end

endmodule
