import os

import numpy as np

from waveform import (WaveformError, average, crossings, main, phase_shares, read_wrdata, require_length, span,
                      whole_periods)

SETTLED = 4e-6          # s left for the pin and the ring's first period
RUN_LENGTH = 42e-6      # s, as in the deck, so that 2 whole periods fit at 80 kHz
LEAST_PERIODS = 2


def swing(time, plate, pin, edges):
    """Smallest per-period swing of a plate, as a share of the mean pin voltage."""
    shares = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = span(time, left, right)
        shares.append((plate[inside].max() - plate[inside].min()) / average(time, pin, left, right))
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
        "swing_pct": 100 * min(swing(time, wave["p1"], pin, edges), swing(time, wave["p2"], pin, edges)),
        "clk_swing_pct": 100 * swing(time, wave["clk"], pin, edges),
        "transitions_per_period": transitions / periods,
        "both_high_pct": 100 * shares["both_high"],
        "neither_low_pct": 100 * shares["neither_low"],
        "both_low_pct": 100 * shares["both_low"],
        "vin_pin": average(time, pin, start, stop),
    }


if __name__ == "__main__":
    main(measure)
