import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


# READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveformError(f"{path}: the first line is not a vector header")
        lines = handle.readlines()
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        rows.append(fields)
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        bad = next(number for number, fields in enumerate(rows, start=2) if not _numbers(fields))
        raise WaveformError(f"{path}:{bad}: unparsed line: {' '.join(rows[bad - 2])}") from None
    if len(rows) < 3:
        raise WaveformError(f"{path}: {len(rows)} samples, too few")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ["time"] + list(names) if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")
    return {name: columns[name.lower()] for name in ["time"] + list(names)}


def _numbers(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def require_length(time, length):
    """A run that ended early (a failed transient) must not give figures."""
    if time[-1] < 0.999 * length:
        raise WaveformError(f"the run ended at {time[-1] * 1e6:.1f} us, short of {length * 1e6:.0f} us")


# EDGES

def crossings(time, value, level, direction, band=0.0):
    """Interpolated times where value crosses level, rising (+1) or falling (-1).

    With band > 0 a crossing counts only once the signal has been on the far side
    of level by more than band since the last one, so slow or noisy edges count once.
    """
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    signed = direction * (np.asarray(value, dtype=float) - level)
    candidates = np.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0] + 1
    if band > 0:
        armed = np.nonzero(signed < -band)[0]
        kept, last = [], -1
        for index in candidates:
            # an arming sample since the last kept crossing
            position = np.searchsorted(armed, last, side="right")
            if position < len(armed) and armed[position] < index:
                kept.append(index)
                last = index
        candidates = np.array(kept, dtype=int)
    before, after = signed[candidates - 1], signed[candidates]
    fraction = -before / (after - before)
    return time[candidates - 1] + fraction * (time[candidates] - time[candidates - 1])


def first_reach(time, value, level):
    """Interpolated time at which value first reaches level, or None."""
    above = np.nonzero(np.asarray(value) >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def span(time, left, right):
    """Index slice of the samples in [left, right]."""
    return slice(np.searchsorted(time, left, side="left"), np.searchsorted(time, right, side="right"))


def whole_periods(edges, start, stop, least):
    """First and last of the edges in [start, stop], spanning a whole number of periods."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) - 1 < least:
        raise WaveformError(f"{max(len(inside) - 1, 0)} whole clock periods between "
                            f"{start * 1e6:.1f} and {stop * 1e6:.1f} us, need {least}")
    return inside[0], inside[-1], len(inside) - 1


# AVERAGES

def _value_at(time, value, when):
    return float(np.interp(when, time, value))


def average(time, value, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"average over {start:.3e} to {stop:.3e} s lies outside the run")
    inner = span(time, start, stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([_value_at(time, value, start)], value[inner], [_value_at(time, value, stop)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def interval_averages(time, value, bounds):
    return np.array([average(time, value, left, right) for left, right in zip(bounds[:-1], bounds[1:])])


def line_drift(time, value, edges):
    """Signed change across [edges[0], edges[-1]] of a straight line through the averages of value
    between consecutive edges, so that ripple within each interval does not tilt it."""
    means = interval_averages(time, value, edges)
    centres = 0.5 * (edges[:-1] + edges[1:])
    slope = np.polyfit(centres - edges[0], means, 1)[0]
    return float(slope * (edges[-1] - edges[0]))


def negative_charge(time, current, start, stop):
    """Charge carried by the negative part of current over [start, stop], as a positive number."""
    return -average(time, np.minimum(current, 0.0), start, stop) * (stop - start)


def phase_shares(time, plate1, plate2, pin, start, stop, points=200001):
    """Shares of [start, stop] with both plates above half the pin, with neither below a tenth
    of it, and with both below half of it."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"phase window {start:.3e} to {stop:.3e} s lies outside the run")
    grid = np.linspace(start, stop, points)
    first, second, supply = (np.interp(grid, time, wave) for wave in (plate1, plate2, pin))
    return {
        "both_high": float(np.mean((first > 0.5 * supply) & (second > 0.5 * supply))),
        "neither_low": float(np.mean((first > 0.1 * supply) & (second > 0.1 * supply))),
        "both_low": float(np.mean((first < 0.5 * supply) & (second < 0.5 * supply))),
    }


def peak_to_peak(time, value, start, stop):
    inner = span(time, start, stop)
    if inner.stop <= inner.start:
        raise WaveformError("no samples in the peak-to-peak window")
    return float(np.max(value[inner]) - np.min(value[inner]))


# OUTPUT

def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise WaveformError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measure(directory) and print its figures; any fault exits non-zero."""
    try:
        directory = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
        if not directory:
            raise WaveformError("no run folder: set SIGNOFF_DIR or give it as the argument")
        report(measure(directory))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
