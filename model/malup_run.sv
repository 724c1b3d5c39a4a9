// Runs the model at one source voltage and load and prints its figures as "name = value". The
// stopped figures give the time with the pin below the model's range, where its clock stops.
//   +mode=settle  from vout_start until the window averages of vout stop moving
//   +mode=charge  from vout_start until vout reaches 1.2 V, with the times at 1.0 and 1.2 V
module malup_run;
  import malup_pkg::*;

  localparam real WINDOW = 5.0e-3;       // s, at least
  localparam int MAX_WINDOWS = 40;
  localparam real SETTLED = 0.1e-3;      // V between window averages
  localparam real CHARGE_LIMIT = 20.0;   // s of model time
  localparam real FIRST_LEVEL = 1.0;
  localparam real SECOND_LEVEL = 1.2;
  localparam real TRACE_STEP = 0.5e-3;     // s

  logic cycle = 1'b0;
  logic reset = 1'b1;
  params_t p;
  real vsource, iload, cstore, vout_start;
  real vout, vpin, freq, period, elapsed, pin_energy, out_energy;
  logic held;
  string mode;

  malup dut (.*);

  task automatic step();
    #1 cycle = 1'b1;
    #1 cycle = 1'b0;
  endtask

  function automatic real argument(string name, real fallback, bit required);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    if (required) begin
      $display("error: +%s is not given", name);
      $fatal(1);
    end
    return fallback;
  endfunction

  // SETTLE
  task automatic settle();
    real start_time, start_pin, start_out, sum_vout, sum_pin, sum_freq, sum_held, running_time, stopped_time;
    real last_mean = 0.0, last_change = 1.0, mean = 0.0, change = 1.0;
    int window, cycles;
    logic was_held;
    for (window = 0; window < MAX_WINDOWS; window++) begin
      start_time = elapsed;
      start_pin = pin_energy;
      start_out = out_energy;
      sum_vout = 0.0;
      sum_pin = 0.0;
      sum_freq = 0.0;
      sum_held = 0.0;
      running_time = 0.0;
      stopped_time = 0.0;
      // In the skip mode a window ends where the limit next holds, so that it spans whole cycles.
      cycles = 0;
      forever begin
        was_held = held;
        step();
        sum_vout += vout * period;
        sum_pin += vpin * period;
        sum_held += held ? period : 0.0;
        if (freq > 0.0) begin
          sum_freq += 1.0;
          running_time += period;
        end else begin
          stopped_time += period;
        end
        if (held && !was_held) cycles++;
        if (elapsed - start_time >= WINDOW && (cycles == 0 || (held && !was_held))) break;
      end
      mean = sum_vout / (elapsed - start_time);
      change = mean - last_mean;
      if (window >= 2 && change * change < SETTLED * SETTLED && last_change * last_change < SETTLED * SETTLED) break;
      last_mean = mean;
      last_change = change;
    end
    if (window == MAX_WINDOWS) begin
      $display("error: vout still moves by %.3f mV a window after %0d windows", 1e3 * change, MAX_WINDOWS);
      $fatal(1);
    end
    $display("vout = %.6f", mean);
    $display("vout_drift_mv = %.6f", 1e3 * change);
    $display("vin_pin = %.6f", sum_pin / (elapsed - start_time));
    $display("freq_khz = %.6f", running_time > 0.0 ? 1e-3 * sum_freq / running_time : 0.0);
    $display("pin_nw = %.6f", 1e9 * (pin_energy - start_pin) / (elapsed - start_time));
    $display("pout_nw = %.6f", 1e9 * (out_energy - start_out) / (elapsed - start_time));
    $display("efficiency_pct = %.6f", 100.0 * (out_energy - start_out) / (pin_energy - start_pin));
    $display("held_pct = %.6f", 100.0 * sum_held / (elapsed - start_time));
    $display("stopped_pct = %.6f", 100.0 * stopped_time / (elapsed - start_time));
    $display("model_time_ms = %.6f", 1e3 * elapsed);
  endtask

  // CHARGE
  task automatic charge();
    real first = -1.0, second = -1.0, next_sample = 0.0, stopped = 0.0;
    int trace = 0;
    string path;
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) begin
        $display("error: cannot write %s", path);
        $fatal(1);
      end
      $fdisplay(trace, "time vout vin_pin");
    end
    while (elapsed < CHARGE_LIMIT && second < 0.0) begin
      step();
      if (freq == 0.0) stopped += period;
      if (trace != 0 && elapsed >= next_sample) begin
        $fdisplay(trace, "%.6e %.6f %.6f", elapsed, vout, vpin);
        next_sample = elapsed + TRACE_STEP;
      end
      if (first < 0.0 && vout >= FIRST_LEVEL) first = elapsed;
      if (second < 0.0 && vout >= SECOND_LEVEL) second = elapsed;
    end
    if (trace != 0) $fclose(trace);
    $display("reached_1v0 = %0d", first >= 0.0);
    $display("reached_1v2 = %0d", second >= 0.0);
    if (first >= 0.0) $display("t_1v0_ms = %.6f", 1e3 * first);
    if (second >= 0.0) $display("t_1v2_ms = %.6f", 1e3 * second);
    $display("stopped_ms = %.6f", 1e3 * stopped);
    $display("vout_end = %.6f", vout);
    $display("vin_pin_end = %.6f", vpin);
    $display("model_time_ms = %.6f", 1e3 * elapsed);
  endtask

  initial begin
    for (int index = 0; index < 4; index++) p.freq[index] = argument($sformatf("freq%0d", index), 0.0, 1);
    for (int index = 0; index < 3; index++) begin
      p.quiescent[index] = argument($sformatf("quiescent%0d", index), 0.0, 1);
      p.held_pin[index] = argument($sformatf("held_pin%0d", index), 0.0, 1);
      p.held_out[index] = argument($sformatf("held_out%0d", index), 0.0, 1);
    end
    p.alpha = argument("alpha", 0.0, 1);
    p.switch_drop = argument("switch_drop", 0.0, 1);
    p.switch_resistance = argument("switch_resistance", 0.0, 1);
    p.switch_slope = argument("switch_slope", 0.0, 1);
    p.flying = argument("flying", 0.0, 1);
    p.reservoir = argument("reservoir", 0.0, 1);
    p.upper = argument("upper", 0.0, 1);
    p.lower = argument("lower", 0.0, 1);
    p.pin_low = argument("pin_low", 0.0, 1);
    vsource = argument("vsource", 0.0, 1);
    iload = argument("iload", 0.0, 1);
    cstore = argument("cstore", 0.0, 1);
    vout_start = argument("vout_start", 0.0, 0);
    if (p.flying <= 0.0 || p.reservoir <= 0.0 || p.switch_slope <= 0.0 || cstore <= 0.0 || p.lower >= p.upper || p.freq[0] <= 0.0) begin
      $display("error: a capacitance, the clock or the limit's thresholds are out of order");
      $fatal(1);
    end
    if (!$value$plusargs("mode=%s", mode)) mode = "";

    step();
    reset = 1'b0;
    if (mode == "settle") settle();
    else if (mode == "charge") charge();
    else begin
      $display("error: +mode is settle or charge, not '%s'", mode);
      $fatal(1);
    end
    $finish;
  end

endmodule
