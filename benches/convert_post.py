import os

from waveform import (WaveformError, average, crossings, main, peak_to_peak, read_wrdata, require_length,
                      whole_periods)

SETTLED = 0.6           # share of the run left for settling
FALLING = -2.0          # mV, a larger fall across the window means vout started above its steady state
RUN_LENGTH = 0.25e-3    # s, as in the deck
LEAST_PERIODS = 8


def measure(directory):
    wave = read_wrdata(os.path.join(directory, "convert.dat"),
                       ["vin", "vout", "clk", "ipin", "iout"])
    time = wave["time"]
    require_length(time, RUN_LENGTH)
    pin = wave["vin"]
    pin_current = wave["ipin"]

    # WINDOW
    level = 0.5 * average(time, pin, time[0] + SETTLED * (time[-1] - time[0]), time[-1])
    edges = crossings(time, wave["clk"], level, +1, band=0.2 * level)
    start, stop, periods = whole_periods(edges, time[0] + SETTLED * (time[-1] - time[0]), time[-1],
                                         LEAST_PERIODS)
    middle = edges[(edges >= start) & (edges <= stop)][periods // 2]

    # SETTLING
    # The deck starts vout low, so an unsettled figure errs low; a falling one would err high.
    drift = 1e3 * (average(time, wave["vout"], middle, stop) - average(time, wave["vout"], start, middle))
    if drift < FALLING:
        raise WaveformError(f"vout falls by {-drift:.1f} mV across the window, so it has not settled from above")

    # POWER
    vout = average(time, wave["vout"], start, stop)
    pin_power = average(time, pin * pin_current, start, stop)
    pout_power = average(time, wave["vout"] * wave["iout"], start, stop)
    if pin_power <= 0:
        raise WaveformError(f"input power {pin_power:.3e} W is not positive")

    return {
        "vout": vout,
        "pin_nw": pin_power * 1e9,
        "pout_nw": max(pout_power, 0.0) * 1e9,
        "efficiency_pct": 100 * max(pout_power, 0.0) / pin_power,
        "vin_pin": average(time, pin, start, stop),
        "pin_ripple_mv": 1e3 * peak_to_peak(time, pin, start, stop),
        "freq_khz": 1e-3 * periods / (stop - start),
        "vout_rise_mv": max(drift, 0.0),
        "periods": periods,
    }


if __name__ == "__main__":
    main(measure)
