// Self-checking bench of the model against the closed forms of its own equations.
module malup_bench;
  import malup_pkg::*;

  logic cycle = 1'b0;
  logic reset = 1'b1;
  params_t p;
  real vsource, iload, cstore, vout_start;
  real vout, vpin, freq, period, elapsed, pin_energy, out_energy;
  logic held;
  int failures = 0;

  malup dut (.*);

  task automatic step();
    #1 cycle = 1'b1;
    #1 cycle = 1'b0;
  endtask

  task automatic start(real source, real load, real capacitance, real from);
    vsource = source;
    iload = load;
    cstore = capacitance;
    vout_start = from;
    reset = 1'b1;
    step();
    reset = 1'b0;
  endtask

  task automatic run_for(real length);
    real stop = elapsed + length;
    while (elapsed < stop) step();
  endtask

  task automatic check(string what, real got, real expected, real tolerance);
    if (got - expected > tolerance || expected - got > tolerance) begin
      $display("FAIL %s: %.6g, expected %.6g within %.3g", what, got, expected, tolerance);
      failures++;
    end else begin
      $display("pass %s: %.6g", what, got);
    end
  endtask

  // A flat clock and quiescent current, so that the steady state and the charge have closed forms.
  task automatic flat_parameters();
    p.freq = '{250.0e3, 0.0, 0.0, 0.0};
    p.quiescent = '{400.0e-9, 0.0, 0.0};
    p.held_pin = '{80.0e-9, 0.0, 0.0};
    p.held_out = '{-4.0e-9, 0.0, 0.0};
    p.alpha = 0.95;
    p.switch_drop = 0.03;
    p.switch_resistance = 40.0e3;
    p.switch_slope = 1.0e6;
    p.flying = 14.0e-12;
    p.reservoir = 45.0e-12;
    p.upper = 1.80;
    p.lower = 1.77;
    p.pin_low = 0.25;
  endtask

  real r_out, pin, settled, line, tau, target, first, low_source, high_source, light, heavy;
  real peak, bottom, start_pin, start_out;
  params_t sloped;
  int holds;
  logic was_held;

  initial begin
    flat_parameters();
    r_out = output_resistance(p, p.freq[0], 0.37);

    // STEADY STATE
    // The pump carries Iload, so the pin sits at Vs - Rs ((N+1) Iload + Iq) and vout on the line.
    start(0.40, 200.0e-9, 100.0e-12, 1.0);
    run_for(5.0e-3);
    pin = 0.40 - SOURCE_RESISTANCE * ((STAGES + 1) * 200.0e-9 + p.quiescent[0]);
    settled = open_voltage(p, pin) - r_out * 200.0e-9;
    check("steady pin (V)", vpin, pin, 1.0e-6);
    check("steady vout (V)", vout, settled, 1.0e-5);
    check("clock period (s)", period, 1.0 / p.freq[0], 1.0e-12);
    start_pin = pin_energy;
    start_out = out_energy;
    run_for(1.0e-3);
    check("efficiency", (out_energy - start_out) / (pin_energy - start_pin),
          settled * 200.0e-9 / (pin * ((STAGES + 1) * 200.0e-9 + p.quiescent[0])), 1.0e-4);
    check("open voltage at 0.37 V (V)", open_voltage(p, 0.37), 5 * 0.95 * 0.37 - 4 * 0.03, 1.0e-12);
    check("output resistance (ohm)", r_out, 4.0 / (2.0 * 250.0e3 * 14.0e-12) + 4 * 40.0e3, 1.0);
    sloped = p;
    sloped.freq = '{200.0e3, -1.0e5, 2.0e5, 3.0e6};
    check("cubic clock 0.1 V above the centre (Hz)", clock_frequency(sloped, PIN_CENTRE + 0.1),
          200.0e3 - 1.0e4 + 2.0e3 + 3.0e3, 1.0e-6);
    check("clock below the lowest pin (Hz)", clock_frequency(sloped, p.pin_low - 0.01), 0.0, 0.0);
    sloped.switch_slope = 0.05;
    check("output resistance 50 mV above the lowest pin (ohm)", output_resistance(sloped, 250.0e3, p.pin_low + 0.05),
          4.0 / (2.0 * 250.0e3 * 14.0e-12) + 4 * 40.0e3 * $exp(-1.0), 1.0);

    // CHARGE OF A LARGE STORE
    // The pin follows the pump's current, which makes the charge one exponential with the pump's
    // resistance and the source's reflected through (N+1)^2 alpha.
    start(0.40, 200.0e-9, 100.0e-9, 0.0);
    line = r_out + (STAGES + 1) * (STAGES + 1) * p.alpha * SOURCE_RESISTANCE;
    target = (STAGES + 1) * p.alpha * (0.40 - SOURCE_RESISTANCE * p.quiescent[0]) - STAGES * p.switch_drop
             - line * 200.0e-9;
    tau = line * 100.0e-9;
    first = -1.0;
    while (elapsed < 1.0 && first < 0.0) begin
      step();
      if (vout >= 1.0) first = elapsed;
    end
    check("time to 1.0 V on 100 nF (s)", first, tau * $ln(target / (target - 1.0)), 0.01 * tau * $ln(target / (target - 1.0)));

    // ORDER
    start(0.35, 200.0e-9, 100.0e-12, 1.0);
    run_for(5.0e-3);
    low_source = vout;
    start(0.45, 200.0e-9, 100.0e-12, 1.0);
    run_for(5.0e-3);
    high_source = vout;
    check("vout rise from 0.35 to 0.45 V source (V)", high_source - low_source, (STAGES + 1) * p.alpha * 0.10, 1.0e-4);
    start(0.40, 100.0e-9, 100.0e-12, 1.0);
    run_for(5.0e-3);
    light = vout;
    start(0.40, 300.0e-9, 100.0e-12, 1.0);
    run_for(5.0e-3);
    heavy = vout;
    check("vout fall from 100 to 300 nA (V)", light - heavy,
          200.0e-9 * (r_out + (STAGES + 1) * (STAGES + 1) * p.alpha * SOURCE_RESISTANCE), 1.0e-4);

    // OUTPUT LIMIT
    // Unloaded at 0.60 V the pump would reach 2.7 V, so the limit must cycle between its thresholds,
    // overshooting by no more than one clock period's step.
    start(0.60, 0.0, 100.0e-12, 1.5);
    run_for(2.0e-3);
    holds = 0;
    peak = 0.0;
    bottom = 10.0;
    while (elapsed < 12.0e-3) begin
      was_held = held;
      step();
      if (held && !was_held) holds++;
      if (vout > peak) peak = vout;
      if (vout < bottom) bottom = vout;
    end
    check("limit cycles in 10 ms", holds > 5 ? 1.0 : 0.0, 1.0, 0.0);
    check("lowest vout under the limit (V)", bottom, p.lower, 0.01);
    check("highest vout under the limit (V)", peak, p.upper, 0.06);

    // STOPPED CLOCK
    // Below the lowest characterised pin the clock stops and vout only drains.
    start(0.20, 100.0e-9, 100.0e-12, 1.0);
    run_for(100.0e-6);
    check("clock stopped at a 0.20 V source", freq, 0.0, 0.0);
    check("vout drained by 100 nA for 100 us (V)", vout, 1.0 - 100.0e-9 * 100.0e-6 / 100.0e-12, 2.0e-3);

    if (failures > 0) begin
      $display("model bench: %0d checks failed", failures);
      $fatal(1);
    end
    $display("model bench: all checks passed");
    $finish;
  end

endmodule
