import os

import numpy as np

from device_voltage import CORE_NETS, core_voltages
from waveform import WaveformError, average, crossings, first_reach, interval_averages, main, read_wrdata, span

TARGET = 0.9            # V on vout
EARLY_WINDOW = 5e-6     # s, averaging window before the first clock edge
RESOLUTION = 1e-6       # V, the simulator's vntol: a smaller fall is no fall
FULL_SWING = 0.9        # share of the pin that a full-swing clock reaches (and 1 - this at the bottom)
BAND = 0.02             # V, hysteresis of the clock's mid-level crossings
EDGE_START = 0.0        # s, start of the Vin edge in the deck
EDGE_LENGTH = 50e-6     # s
RUN_LENGTH = 1.1e-3     # s, where the deck stops if vout never reaches TARGET
RISE_FROM = 0.3         # V, the climb over which the mean output current is taken
RISE_TO = 0.6           # V


def full_swing_edges(time, clock, pin):
    """Rising mid-level crossings of the clock that close a period of full swing."""
    edges = crossings(time, clock - 0.5 * pin, 0.0, +1, band=BAND)
    closed = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = span(time, left, right)
        ratio = clock[inside] / np.maximum(pin[inside], 1e-3)
        if ratio.max() >= FULL_SWING and ratio.min() <= 1 - FULL_SWING:
            closed.append(right)
    return edges, np.array(closed)


def largest_fall(time, vout, edges, stop):
    """Largest drop between consecutive clock-period averages of vout up to stop."""
    first = edges[0] if len(edges) else stop
    early = np.arange(time[0], first, EARLY_WINDOW)
    bounds = np.concatenate((early, [first] if first > early[-1] else [], edges[(edges > first) & (edges <= stop)]))
    if len(bounds) < 3:
        return 0.0
    means = interval_averages(time, vout, bounds)
    fall = float(np.max(means[:-1] - means[1:]))
    return fall if fall >= RESOLUTION else 0.0


def rise_current(time, vout, iout, stop):
    """Mean output current while vout climbs from RISE_FROM to RISE_TO, or to stop if it never gets there."""
    begin = first_reach(time, vout, RISE_FROM)
    if begin is None or begin >= stop:
        return 0.0
    end = first_reach(time, vout, RISE_TO)
    end = stop if end is None or end > stop else end
    return average(time, iout, begin, end) if end > begin else 0.0


def start_figures(wave, edge_start, run_length, edge_length=EDGE_LENGTH):
    """Figures of a start that begins with a Vin edge at edge_start, in a run that stops at most
    run_length after it."""
    time, pin, vout, clock, iref = (wave[name] for name in ["time", "vin", "vout", "clk", "iref"])

    # OUTPUT
    reached = crossings(time, vout, TARGET, +1)
    if len(reached) == 0 and time[-1] < edge_start + 0.999 * run_length:
        raise WaveformError(f"the run ended at {time[-1] * 1e6:.1f} us, before vout reached {TARGET} V")
    stop = reached[0] if len(reached) else time[-1]

    # CLOCK
    edges, closed = full_swing_edges(time, clock, pin)
    if len(closed) == 0:
        raise WaveformError("the clock never completed a full-swing period")
    t_osc = closed[0]
    periods = np.diff(edges[edges >= t_osc - 1e-12])
    missed = int(np.sum(periods > 1.5 * np.median(periods))) if len(periods) else 0

    # REFERENCE
    last = edges[-2:] if len(edges) >= 2 else None
    if last is None or last[1] - last[0] <= 0:
        raise WaveformError("too few clock edges to average the final reference current")
    final = average(time, iref, last[0], last[1])
    if final <= 0:
        raise WaveformError(f"final reference current {final:.3e} A is not positive")
    t_ref = first_reach(time, iref, 0.9 * final)
    if t_ref is None:
        raise WaveformError("the reference current never reached 90% of its final value")
    after = time >= t_ref

    figures = {
        "t_vout_us": 1e6 * (stop - edge_start),
        "vout_reached": 1.0 if len(reached) else 0.0,
        "t_ref_us": 1e6 * (t_ref - edge_start),
        "t_osc_us": 1e6 * (t_osc - edge_start),
        "vout_fall_mv": 1e3 * largest_fall(time, vout, edges, stop),
        "iout_rise_na": 1e9 * rise_current(time, vout, wave["iout"], stop),
        "iref_min_pct": 100 * float(np.min(iref[after])) / final,
        "iref_final_na": 1e9 * final,
        "missed_periods": missed,
        "vout_first_period_mv": 1e3 * float(np.interp(t_osc, time, vout)),
    }

    # A slow ramp can reach the target before its edge ends, and then there is no settled pin to report.
    if time[-1] > edge_start + edge_length:
        figures["pin_min_v"] = float(np.min(pin[time >= edge_start + edge_length]))
    return figures


def measure(directory):
    wave = read_wrdata(os.path.join(directory, "startup.dat"), ["vin", "vout", "clk", "iout", "iref"] + CORE_NETS)
    # a slow ramp outside CI sets both deck parameters
    edge = float(os.environ.get("SIGNOFF_EDGE", EDGE_LENGTH))
    length = float(os.environ.get("SIGNOFF_RUNTIME", RUN_LENGTH))
    figures = start_figures(wave, EDGE_START, length, edge)
    figures.update(core_voltages(wave))
    return figures


if __name__ == "__main__":
    main(measure)
