import os

import numpy as np

from waveform import (WaveformError, average, crossings, main, phase_shares, read_wrdata, require_length, span,
                      whole_periods)

SETTLED = 4e-6          # s left for the pin and the ring's first period
RUN_LENGTH = 38e-6      # s, as in the deck, so that 2 whole periods fit at any phase down to 88 kHz
LEAST_PERIODS = 2
LEVEL_POINTS = 1001     # grid points of a settled level
PLATE_BAND = 0.2        # share of the mid level that a plate must cross by between its edges


def swing(time, plate, pin, edges):
    """Smallest per-period peak-to-peak swing, as a share of the mean pin voltage."""
    shares = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = span(time, left, right)
        shares.append((plate[inside].max() - plate[inside].min()) / average(time, pin, left, right))
    return min(shares)


def settled_level(time, value, left, right):
    """Median over the middle half of [left, right], on a uniform grid, clear of the edges' spikes."""
    grid = np.linspace(left + 0.25 * (right - left), right - 0.25 * (right - left), LEVEL_POINTS)
    return float(np.median(np.interp(grid, time, value)))


def settled_swing(time, plate, pin, start, stop):
    """Smallest swing between the settled high and low levels of a plate over each of its periods
    in [start, stop], as a share of the mean pin voltage of that period."""
    level = 0.5 * average(time, pin, start, stop)
    band = PLATE_BAND * level
    rises = crossings(time, plate, level, +1, band=band)
    falls = crossings(time, plate, level, -1, band=band)
    rises = rises[(rises >= start) & (rises <= stop)]
    shares = []
    for left, right in zip(rises[:-1], rises[1:]):
        middle = falls[(falls > left) & (falls < right)]
        if len(middle) != 1:
            raise WaveformError(f"a plate period from {left * 1e6:.3f} us has {len(middle)} falling edges")
        high = settled_level(time, plate, left, middle[0])
        low = settled_level(time, plate, middle[0], right)
        shares.append((high - low) / average(time, pin, left, right))
    if not shares:
        raise WaveformError("a plate completes no whole period while the ring runs")
    return min(shares)


def measure(directory):
    wave = read_wrdata(os.path.join(directory, "oscillator.dat"),
                       ["vin", "vlo", "clk", "ring", "p1", "p2"])
    time, pin = wave["time"], wave["vin"]
    require_length(time, RUN_LENGTH)
    begin = time[0] + SETTLED

    # RING PERIODS
    ring_level = 0.5 * average(time, wave["vlo"], begin, time[-1])
    ring_edges = crossings(time, wave["ring"], ring_level, +1, band=0.2 * ring_level)
    start, stop, periods = whole_periods(ring_edges, begin, time[-1], LEAST_PERIODS)
    edges = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]

    # CLOCK
    clock_level = 0.5 * average(time, pin, start, stop)
    inside = span(time, start, stop)
    transitions = (len(crossings(time[inside], wave["clk"][inside], clock_level, +1))
                   + len(crossings(time[inside], wave["clk"][inside], clock_level, -1)))
    if transitions == 0:
        raise WaveformError("the clock does not switch while the ring runs")

    # PHASE OVERLAP
    shares = phase_shares(time, wave["p1"], wave["p2"], pin, start, stop)

    return {
        "freq_khz": 1e-3 * periods / (stop - start),
        "swing_pct": 100 * min(settled_swing(time, wave[plate], pin, start, stop) for plate in ["p1", "p2"]),
        "clk_swing_pct": 100 * swing(time, wave["clk"], pin, edges),
        "transitions_per_period": transitions / periods,
        "both_high_pct": 100 * shares["both_high"],
        "neither_low_pct": 100 * shares["neither_low"],
        "both_low_pct": 100 * shares["both_low"],
        "vin_pin": average(time, pin, start, stop),
    }


if __name__ == "__main__":
    main(measure)
