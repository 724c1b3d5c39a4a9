// Real-number model of the MALUP macro, one step a pump clock period:
//   Cpin dVpin/dt = (Vsource - Vpin) / Rs - Ipin
//   Cout dVout/dt = ((N+1) alpha Vpin - N Vsw - Vout) / Rout - Iload,  Rout = N / (2 f C) + N Rsw(Vpin)
//   Ipin = (N+1) Ipump + Iq(Vpin)
// with the drive held above the output limit's upper threshold and released below its lower one.
module malup
  import malup_pkg::*;
(
  input  logic    cycle,
  input  logic    reset,
  input  params_t p,
  input  real     vsource,
  input  real     iload,
  input  real     cstore,      // everything on vout (F)
  input  real     vout_start,
  output real     vout,
  output real     vpin,
  output real     freq,        // clock of the last step, 0 while it stops (Hz)
  output real     period,      // length of the last step (s)
  output real     elapsed,     // model time (s)
  output logic    held,
  output real     pin_energy,  // into the pin (J)
  output real     out_energy   // into the load (J)
);

  // While the pin is below the clock's range the model steps by IDLE_STEP, the blocks' own draw is
  // left out, and only the reservoir moves.
  localparam real IDLE_STEP = 1.0e-6;

  always @(posedge cycle) begin
    automatic real f, dt, r_out, i_pump, i_pin, i_drain, g_pin, pin_target, out_target, vpin_next, vout_next;
    if (reset) begin
      vout <= vout_start;
      vpin <= vsource;
      freq <= 0.0;
      period <= 0.0;
      elapsed <= 0.0;
      held <= 1'b0;
      pin_energy <= 0.0;
      out_energy <= 0.0;
    end else begin

      // CLOCK
      f = clock_frequency(p, vpin);
      dt = f > 0.0 ? 1.0 / f : IDLE_STEP;
      i_drain = load_current(iload, vout);

      // PUMP
      r_out = f > 0.0 ? output_resistance(p, f, vpin) : 0.0;
      if (f > 0.0 && !held) begin
        i_pump = (open_voltage(p, vpin) - vout) / r_out;
        i_pin = (STAGES + 1) * i_pump + quadratic(p.quiescent, vpin);
        g_pin = 1.0 / SOURCE_RESISTANCE + (STAGES + 1) * (STAGES + 1) * p.alpha / r_out;
      end else if (f > 0.0) begin
        i_pump = quadratic(p.held_out, vpin);
        i_pin = quadratic(p.held_pin, vpin);
        g_pin = 1.0 / SOURCE_RESISTANCE;
      end else begin
        i_pump = 0.0;
        i_pin = 0.0;
        g_pin = 1.0 / SOURCE_RESISTANCE;
      end

      // RESERVOIR
      // Each step is far longer than the pin's time constant at high load, so both nodes move on
      // their exact exponential towards the step's target rather than by a forward difference.
      pin_target = vpin + ((vsource - vpin) / SOURCE_RESISTANCE - i_pin) / g_pin;
      vpin_next = pin_target + (vpin - pin_target) * $exp(-g_pin * dt / p.reservoir);

      // OUTPUT
      if (f > 0.0 && !held) begin
        out_target = open_voltage(p, vpin) - r_out * i_drain;
        vout_next = out_target + (vout - out_target) * $exp(-dt / (r_out * cstore));
      end else begin
        vout_next = vout + (i_pump - i_drain) * dt / cstore;
      end

      // OUTPUT LIMIT
      if (vout_next >= p.upper) held <= 1'b1;
      else if (vout_next <= p.lower) held <= 1'b0;

      pin_energy <= pin_energy + vpin * i_pin * dt;
      out_energy <= out_energy + vout * i_drain * dt;
      vpin <= vpin_next;
      vout <= vout_next;
      freq <= f;
      period <= dt;
      elapsed <= elapsed + dt;
    end
  end

endmodule
