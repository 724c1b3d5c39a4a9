import itertools
import os

import numpy as np

from device_voltage import CORE_NETS, core_voltages
from waveform import WaveformError, average, crossings, line_drift, main, read_wrdata

DELAY = 300e-6          # s from the event to the window
WINDOW = 100e-6         # s
STILL = 1e-6            # V, a source that moves less is at rest
GRID = 10001            # points of the uniform grid that the drift line is fitted on
LEAST_PERIODS = 4       # plate periods in the window below which vout is taken as free of ripple
PLATE_BAND = 0.2        # share of the mid level that plate 1 must cross by between its edges
STAGE4 = ["a4", "b4", "s3", "vout"]


def event_time(time, source):
    """Start of the return edge after a dropout to 0 V, or else start of the first move of the source."""
    low = np.nonzero(source <= STILL)[0]
    if len(low):
        if low[-1] == len(time) - 1:
            raise WaveformError("the source never returns from 0 V")
        return float(time[low[-1]])
    moved = np.nonzero(np.abs(source - source[0]) > STILL)[0]
    if len(moved) == 0:
        raise WaveformError("the source never steps")
    return float(time[moved[0] - 1])


def drift(time, value, start, stop, edges=()):
    """Rise across [start, stop] of a straight line fitted to value: to its means over the whole
    periods between edges, so that the pump's ripple does not tilt the line, or, with fewer than
    LEAST_PERIODS of them, to value itself on a uniform grid."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) > LEAST_PERIODS:
        return line_drift(time, value, edges) * (stop - start) / (edges[-1] - edges[0])
    centres = np.linspace(start, stop, GRID)
    slope = np.polyfit(centres - start, np.interp(centres, time, value), 1)[0]
    return float(slope * (stop - start))


def largest_spread(wave, names):
    """Largest voltage between any two of the named nets over the run."""
    return max(float(np.max(np.abs(wave[first] - wave[second]))) for first, second in itertools.combinations(names, 2))


def measure(directory):
    wave = read_wrdata(os.path.join(directory, "return.dat"), ["source", "vin", "vout", "ipin"] + CORE_NETS)
    time = wave["time"]
    start = event_time(time, wave["source"]) + DELAY
    stop = start + WINDOW
    if time[-1] < stop - 1e-9:
        raise WaveformError(f"the run ended at {time[-1] * 1e6:.1f} us, before the window closed at {stop * 1e6:.1f} us")
    stop = min(stop, time[-1])
    level = 0.5 * average(time, wave["vin"], start, stop)
    edges = crossings(time, wave["p1"], level, +1, band=PLATE_BAND * level)

    figures = {
        "ipin_ua": 1e6 * average(time, wave["ipin"], start, stop),
        "pin_v": average(time, wave["vin"], start, stop),
        "vout_v": average(time, wave["vout"], start, stop),
        "vout_drift_mv": 1e3 * drift(time, wave["vout"], start, stop, edges),
        "stage4_max_v": largest_spread(wave, STAGE4),
    }
    figures.update(core_voltages(wave))
    return figures


if __name__ == "__main__":
    main(measure)
