package malup_pkg;

  localparam int STAGES = 4;
  localparam real SOURCE_RESISTANCE = 20.0e3;
  localparam real LOAD_KNEE = 0.05;         // the benches' load falls linearly to zero below 50 mV

  // FITTED PARAMETERS
  // Polynomials in the pin voltage are written about PIN_CENTRE, the middle of the characterised range.
  localparam real PIN_CENTRE = 0.45;

  typedef struct {
    real freq[4];           // clock frequency (Hz), a cubic
    real quiescent[3];      // pin current beyond the pump's (N+1) Iout while it runs (A)
    real held_pin[3];       // pin current while the output limit holds the drive (A)
    real held_out[3];       // current into vout while held, the limit's own and the stages' back flow (A)
    real alpha;             // gain of each stage over the average pin
    real switch_drop;       // loss of each stage (V)
    real switch_resistance; // each stage's resistance beyond 1 / (2 f C) at pin_low (ohm)
    real switch_slope;      // pin rise that divides it by e (V)
    real flying;            // flying capacitance of each branch (F)
    real reservoir;         // pin capacitance (F)
    real upper;             // output limit holds the drive above this (V)
    real lower;             // and releases it below this (V)
    real pin_low;           // lowest pin of the pump's characterisation (V)
  } params_t;

  function automatic real quadratic(real coefficient[3], real vpin);
    real offset = vpin - PIN_CENTRE;
    return coefficient[0] + coefficient[1] * offset + coefficient[2] * offset * offset;
  endfunction

  // Below the lowest characterised pin the model stops the clock rather than run it on a curve taken
  // outside its range, so a heavy load holds the pin there.
  function automatic real clock_frequency(params_t p, real vpin);
    real offset = vpin - PIN_CENTRE;
    real f = p.freq[0] + offset * (p.freq[1] + offset * (p.freq[2] + offset * p.freq[3]));
    return vpin >= p.pin_low ? f : 0.0;
  endfunction

  // The switches' gates swing with the pin, so their resistance falls steeply as it rises.
  function automatic real output_resistance(params_t p, real f, real vpin);
    return STAGES / (2.0 * f * p.flying) + STAGES * p.switch_resistance * $exp(-(vpin - p.pin_low) / p.switch_slope);
  endfunction

  function automatic real open_voltage(params_t p, real vpin);
    return (STAGES + 1) * p.alpha * vpin - STAGES * p.switch_drop;
  endfunction

  function automatic real load_current(real iload, real vout);
    real share = vout > LOAD_KNEE ? 1.0 : (vout > 0.0 ? vout / LOAD_KNEE : 0.0);
    return iload * share;
  endfunction

endpackage
