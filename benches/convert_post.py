import os

import numpy as np

from waveform import (WaveformError, average, crossings, line_drift, main, peak_to_peak, read_wrdata,
                      require_length, whole_periods)

LEAD_IN = 20e-6         # s left for the start, which the settled table puts within a millivolt
LEAST_PERIODS = 6


def measure(directory):
    wave = read_wrdata(os.path.join(directory, "convert.dat"),
                       ["vin", "vout", "clk", "full", "ipin", "iout", "runtime"])
    time = wave["time"]
    require_length(time, wave["runtime"][0])
    pin = wave["vin"]
    begin = time[0] + LEAD_IN

    # WINDOW
    level = 0.5 * average(time, pin, begin, time[-1])
    edges = crossings(time, wave["clk"], level, +1, band=0.2 * level)
    start, stop, periods = whole_periods(edges, begin, time[-1], LEAST_PERIODS)
    window = edges[(edges >= start) & (edges <= stop)]

    # OUTPUT LIMIT
    # A held pump repeats a limit cycle, so with two holds or more the window spans whole cycles
    # from the first hold, which needs no lead-in, and the drift comes from the cycles' averages.
    # With one hold the window runs from the first clock period to the hold. Its input power is then
    # an upper bound of the cycle's, because the rest of the cycle is held and draws less, and its
    # drift is the rise of that burst.
    holds = crossings(time, wave["full"], level, +1, band=0.2 * level)
    bound = 0.0
    if len(holds) >= 2:
        start, stop = holds[0], holds[-1]
        if len(holds) >= 3:
            change = line_drift(time, wave["vout"], holds)
        else:
            change = float(np.interp(stop, time, wave["vout"]) - np.interp(start, time, wave["vout"]))
    elif len(holds) == 1:
        start, stop, periods = whole_periods(edges, time[0], holds[0], 1)
        window = edges[(edges >= start) & (edges <= stop)]
        change = float(np.interp(stop, time, wave["vout"]) - np.interp(start, time, wave["vout"]))
        bound = 1.0
    else:
        change = line_drift(time, wave["vout"], window)

    # POWER
    vout = average(time, wave["vout"], start, stop)
    pin_power = average(time, pin * wave["ipin"], start, stop)
    pout_power = average(time, wave["vout"] * wave["iout"], start, stop)
    if pin_power <= 0:
        raise WaveformError(f"input power {pin_power:.3e} W is not positive")
    held = average(time, (wave["full"] > level).astype(float), start, stop)

    return {
        "vout": vout,
        "pin_nw": pin_power * 1e9,
        "pout_nw": max(pout_power, 0.0) * 1e9,
        "efficiency_pct": 100 * max(pout_power, 0.0) / pin_power,
        "vin_pin": average(time, pin, start, stop),
        "pin_ripple_mv": 1e3 * peak_to_peak(time, pin, start, stop),
        "freq_khz": 1e-3 * periods / (window[-1] - window[0]),
        "vout_drift_mv": 1e3 * change,
        "vout_max": float(np.max(wave["vout"])),
        "held_pct": 100 * held,
        "limit_cycles": max(len(holds) - 1, 0),
        "pin_bound": bound,
        "periods": periods,
    }


if __name__ == "__main__":
    main(measure)
