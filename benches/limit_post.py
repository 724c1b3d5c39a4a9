import os
import re

import numpy as np

from waveform import WaveformError, average, crossings, main, read_wrdata, require_length, span

CELL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "malup_lim.spice")
PORTS = {"vin": "vin", "vout": "vout", "ibias": "ibias", "full": "full", "vss": None}

# RAMPS, as in the deck
FAST, SLOW, SETTLE = 3e3, 1e3, 0.25e3   # V/s, the pump's slope, a third and a twelfth of it
START, HOLD = 20e-6, 10e-6
LEVELS = ["bottom", "top", "near", "far"]   # V, the deck's levels, which it prints on nodes of these names


class Ramps:
    """The deck's timetable for its levels: vout between bottom and top, settling from near to far."""

    def __init__(self, bottom, top, near, far):
        if not bottom < near < far < top:
            raise WaveformError(f"ramp levels {bottom}, {near}, {far}, {top} V are not in rising order")
        self.bottom, self.top, self.near, self.far = bottom, top, near, far
        self.rise1 = START + (top - bottom) / FAST
        self.fall1 = self.rise1 + HOLD + (top - bottom) / FAST
        self.rise2 = self.fall1 + HOLD + (top - bottom) / SLOW
        self.fall2 = self.rise2 + HOLD + (top - bottom) / SLOW
        self.start3 = self.fall2 + HOLD
        self.rise3 = self.start3 + (near - bottom) / FAST + (far - near) / SETTLE + (top - far) / FAST
        self.fall3 = self.rise3 + HOLD + (top - far) / FAST + (far - near) / SETTLE + (near - bottom) / FAST
        self.dropout = self.fall3 + 30e-6
        self.empty = self.dropout + 310e-6      # vout at 0 V from here, the pin ramps from 10 us later
        self.run_length = self.empty + 90e-6


def ramps(wave):
    """The timetable of a run, from the level nodes that the deck prints."""
    return Ramps(*(float(wave[name][0]) for name in LEVELS))


BELOW = (12e-3, 2e-3)      # V under the upper threshold, window of the current reading


def devices(path=None):
    """Drain, gate, source and bulk nets of every MOS in the cell, with the cell's ports mapped to
    the bench's nets (None for ground) and inner nets named as ngspice saves them."""
    path = path or CELL
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such cell file")
    found = []
    for line in open(path):
        fields = line.split(";")[0].split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and re.match(r"sg13_lv_[np]mos$", fields[5]):
            found.append((fields[0], [PORTS[net] if net in PORTS else f"xlim.{net}" for net in fields[1:5]]))
    if not found:
        raise WaveformError(f"{path}: no MOS devices")
    return found


def stress(wave, found):
    """Largest gate-oxide (|Vgs|, |Vgd|) and drain-source voltage over the run, with the device."""
    def node(net):
        return np.zeros_like(wave["time"]) if net is None else wave[net]
    gate_worst, drain_worst = (0.0, ""), (0.0, "")
    for name, (drain, gate, source, _) in found:
        vd, vg, vs = node(drain), node(gate), node(source)
        oxide = max(np.max(np.abs(vg - vs)), np.max(np.abs(vg - vd)))
        channel = np.max(np.abs(vd - vs))
        if oxide > gate_worst[0]:
            gate_worst = (float(oxide), name)
        if channel > drain_worst[0]:
            drain_worst = (float(channel), name)
    return gate_worst, drain_worst


def switch(time, full, pin, left, right, direction):
    """The one time in [left, right] at which full crosses half the pin in the given direction."""
    inside = span(time, left, right)
    level = 0.5 * average(time, pin, left, right)
    wanted = crossings(time[inside], full[inside], level, direction, band=0.1 * level)
    other = crossings(time[inside], full[inside], level, -direction, band=0.1 * level)
    edge = "rises" if direction > 0 else "falls"
    if len(wanted) != 1 or len(other) != 0:
        raise WaveformError(f"full {edge} {len(wanted)} times and switches back {len(other)} times between "
                            f"{left * 1e6:.0f} and {right * 1e6:.0f} us, expected once and never")
    return float(wanted[0])


def measure(directory):
    found = devices()
    nets = sorted({net for _, terminals in found for net in terminals if net is not None} | {"ivin", "ivout"})
    wave = read_wrdata(os.path.join(directory, "limit.dat"), nets + LEVELS)
    time, pin, vout, full = wave["time"], wave["vin"], wave["vout"], wave["full"]
    bench = ramps(wave)
    require_length(time, bench.run_length)

    # THRESHOLDS
    crossing = {}
    for name, left, right, direction in [("upper_fast", START, bench.rise1, 1),
                                         ("lower_fast", bench.rise1 + HOLD, bench.fall1, -1),
                                         ("upper_slow", bench.fall1 + HOLD, bench.rise2, 1),
                                         ("lower_slow", bench.rise2 + HOLD, bench.fall2, -1),
                                         ("upper", bench.start3, bench.rise3, 1),
                                         ("lower", bench.rise3 + HOLD, bench.fall3, -1)]:
        when = switch(time, full, pin, left, right, direction)
        crossing[name] = (when, float(np.interp(when, time, vout)))
    upper, lower = crossing["upper"][1], crossing["lower"][1]

    # RESPONSE
    # A delay d reads a threshold late by slope times d, so the pump's slope against the settling
    # ramp gives the delay, and the slow ramp against the settling ramp the drift left.
    delay_up = (crossing["upper_fast"][1] - upper) / (FAST - SETTLE)
    delay_down = (lower - crossing["lower_fast"][1]) / (FAST - SETTLE)

    # OWN CURRENT
    rising = span(time, bench.start3, crossing["upper"][0])
    low_edge = np.interp(upper - BELOW[0], vout[rising], time[rising])
    high_edge = np.interp(upper - BELOW[1], vout[rising], time[rising])

    # LEVELS
    high_window = (bench.rise2, bench.rise2 + HOLD)
    low_window = (bench.fall1 + HOLD, bench.fall1 + HOLD + 0.1 / SLOW)
    full_high = average(time, full, *high_window) / average(time, pin, *high_window)
    low_samples = span(time, *low_window)
    full_low = np.max(np.abs(full[low_samples])) / average(time, pin, *low_window)

    # START-UP WITH VOUT EMPTY
    empty = span(time, bench.empty, time[-1])
    startup = np.max(full[empty]) / pin[-1]

    # RATINGS
    (gate_v, _), (drain_v, _) = stress(wave, found)

    ivout = average(time, wave["ivout"], low_edge, high_edge)
    ivin = average(time, wave["ivin"], low_edge, high_edge)

    return {
        "upper_v": upper,
        "lower_v": lower,
        "hysteresis_mv": 1e3 * (upper - lower),
        "upper_fast_v": crossing["upper_fast"][1],
        "lower_fast_v": crossing["lower_fast"][1],
        "upper_drift_mv": 1e3 * (crossing["upper_slow"][1] - upper),
        "lower_drift_mv": 1e3 * (lower - crossing["lower_slow"][1]),
        "delay_up_us": 1e6 * delay_up,
        "delay_down_us": 1e6 * delay_down,
        "response_us": 1e6 * max(abs(delay_up), abs(delay_down)),
        "ivout_na": 1e9 * ivout,
        "ivin_na": 1e9 * ivin,
        "itotal_na": 1e9 * (ivout + ivin),
        "full_high_pct": 100 * full_high,
        "full_low_pct": 100 * full_low,
        "startup_full_pct": 100 * max(startup, 0.0),
        "gate_stress_v": gate_v,
        "drain_stress_v": drain_v,
    }


if __name__ == "__main__":
    main(measure)
