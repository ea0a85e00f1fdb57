// ------------------------------------------------------------------------------
// cfd_check.sv  constant-fraction crossings of known pulses
// ------------------------------------------------------------------------------
// Prints `name = crossing` in samples for the cases that test_model.py checks.
module cfd_check;

  localparam int SIZE = 2000;

  constant_fraction #(.SIZE(SIZE)) timing();

  // fast rise, slow fall: rises over 100 samples, falls over 400
  function automatic real shape(input real k);
    if (k < 0.0) return 0.0;
    if (k < 100.0) return k / 100.0;
    if (k < 500.0) return (500.0 - k) / 400.0;
    return 0.0;
  endfunction

  task automatic fill(input real size, input real start);
    for (int k = 0; k < SIZE; k++) timing.trace[k] = size * shape(k - start);
  endtask

  initial begin
    fill(-1.0, 200.0);
    $display("base = %.9g", timing.crossing(SIZE, 0.3, -1.0));
    fill(-7.5, 200.0);
    $display("scaled = %.9g", timing.crossing(SIZE, 0.3, -1.0));
    fill(-1.0, 237.0);
    $display("delayed = %.9g", timing.crossing(SIZE, 0.3, -1.0));
    fill(2.0, 200.0);
    $display("positive = %.9g", timing.crossing(SIZE, 0.3, 1.0));

    // an earlier spike above the level but below the peak
    fill(-1.0, 200.0);
    timing.trace[50] = -0.6;
    $display("spike = %.9g", timing.crossing(SIZE, 0.3, -1.0));

    // no pulse in the expected direction
    fill(1.0, 200.0);
    $display("wrong_sign = %.9g", timing.crossing(SIZE, 0.3, -1.0));
    $finish;
  end

endmodule
