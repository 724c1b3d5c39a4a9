import os
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from signals import trapezoid

sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import records  # noqa: E402
from waveform import WaveformError  # noqa: E402


# CLOCK PERIODS AND MEANS

def periods_run(write_run, frequency=200e3, length=40e-6, iout=300e-9):
    time = np.linspace(0, length, 40001)
    pin = np.full_like(time, 0.37)
    clock = trapezoid(time, frequency, 0.0, 0.37, 20e-9, delay=1e-6)
    # the output current settles by 10 nA a period towards iout, the pin current is five times it
    # and 400 nA more
    out = iout - 10e-9 * np.exp(-time * frequency)
    return write_run("case.dat", {"time": time, "vin": pin, "clk": clock, "full": np.zeros_like(time),
                                  "ipin": 5 * out + 400e-9, "iout": out})


def test_last_periods_gives_the_clock_and_the_means(write_run):
    point = characterise.last_periods(periods_run(write_run), "case", 2)
    assert point["freq"] == pytest.approx(200e3, rel=1e-3)
    assert point["iout"] == pytest.approx(300e-9, rel=1e-3)
    assert point["ipin"] - 5 * point["iout"] == pytest.approx(400e-9, rel=1e-3)
    assert point["vpin"] == pytest.approx(0.37)
    assert 0 < point["drift"] < 1e-9
    assert point["held"] == 0


def test_last_periods_refuses_a_run_with_too_few_periods(write_run):
    with pytest.raises(characterise.TooFewEdges):
        characterise.last_periods(periods_run(write_run, frequency=50e3, length=40e-6), "case", 2)


def test_last_periods_refuses_a_missing_run(tmp_path):
    with pytest.raises(WaveformError):
        characterise.last_periods(str(tmp_path), "case", 2)


# FLYING CAPACITORS

def test_flying_capacitors_are_read_per_node():
    nodes = characterise.flying_capacitors(os.path.join(CASES, "core_capacitors.spice"))
    assert sorted(nodes) == ["a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4"]
    assert nodes["a1"] == ["l=48.3u w=48.3u"] * 2
    assert nodes["b4"] == ["l=24.15u w=24.15u", "l=48.3u w=48.3u"]


def test_flying_capacitors_refuse_a_netlist_without_a_node():
    with pytest.raises(characterise.CharacterisationError):
        characterise.flying_capacitors(os.path.join(CASES, "core_capacitors_missing.spice"))


# PUMP FIT

KNOWN = [1.1, 0.05, 4.5, 0.04]        # alpha, drop, log10 of the switch resistance at the lowest pin, slope
PIN_LOW = 0.28
FLYING = 14e-12


def pump_points(order=1):
    points = []
    for pin, freq in [(0.28, 200e3), (0.33, 230e3), (0.37, 236e3), (0.42, 224e3), (0.47, 201e3)]:
        for vout in (1.1, 1.3, 1.6):
            iout = float(characterise.pump_current(KNOWN, pin, freq, vout, FLYING, PIN_LOW))
            points.append({"vpin": pin, "freq": freq, "vout": vout, "iout": iout, "ipin": 5 * iout + 400e-9})
    return points[::order]


def held_points():
    return [{"vpin": pin, "freq": 230e3, "ipin": 100e-9 + 200e-9 * (pin - 0.45), "iout": -3e-9}
            for pin in (0.30, 0.40, 0.50, 0.60)]


@pytest.mark.parametrize("order", [1, -1])
def test_fit_recovers_the_pump_in_either_order(order):
    found = characterise.fit(pump_points(order), held_points(), FLYING)
    assert found["alpha"] == pytest.approx(KNOWN[0], rel=1e-3)
    assert found["switch_drop"] == pytest.approx(KNOWN[1], rel=1e-2)
    assert found["switch_resistance"] == pytest.approx(10 ** KNOWN[2], rel=1e-2)
    assert found["pin_low"] == PIN_LOW
    assert found["switch_slope"] == pytest.approx(KNOWN[3], rel=1e-2)
    assert found["quiescent"][0] == pytest.approx(400e-9, rel=1e-6)
    assert found["pump_error"] < 1e-4


def test_pump_current_falls_as_vout_rises_and_rises_with_the_pin():
    def current(pin, vout):
        return characterise.pump_current(KNOWN, pin, 236e3, vout, FLYING, PIN_LOW)
    assert current(0.37, 1.5) > current(0.37, 1.7)
    assert current(0.40, 1.7) > current(0.37, 1.7)
    # the ideal pump's resistance, N / (2 f C), with a switch of 1 ohm
    ideal = characterise.output_resistance([1.0, 0.0, 0.0, 0.05], 0.4, 250e3, FLYING, PIN_LOW)
    assert ideal == pytest.approx(4 / (2 * 250e3 * FLYING) + 4 * np.exp(-0.12 / 0.05))


# PARAMETER FILES

def test_parameters_refuse_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "PARAMETERS", str(tmp_path))
    (tmp_path / "tt.txt").write_text("+alpha=1.1\n+flying=fourteen\n")
    with pytest.raises(records.RecordError):
        records.corner_parameters("tt")


def test_parameters_refuse_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "PARAMETERS", str(tmp_path))
    with pytest.raises(records.RecordError):
        records.corner_parameters("ss_cold")


def test_trace_refuses_a_short_file(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time vout vin_pin\n1e-3 0.5 0.3\n")
    with pytest.raises(records.RecordError):
        records.read_trace(str(path))


# LIMIT STATE AT A HELD VOUT

BENCH = characterise.limit_post.Ramps(1.5, 2.05, 1.65, 2.0)


def limit_wave(trip):
    """The limit bench's slow rise with one stack net at half of vout and full rising at trip."""
    post = characterise.limit_post
    time = np.linspace(0, BENCH.rise2 + post.HOLD, 20001)
    start = BENCH.fall1 + post.HOLD
    vout = np.where(time < start, BENCH.bottom, np.minimum(BENCH.bottom + post.SLOW * (time - start), BENCH.top))
    pin = np.full_like(time, 0.40)
    return {"time": time, "vin": pin, "full": np.where(vout > trip, pin, 0.0), "xlim.stack1": 0.5 * vout}


@pytest.mark.parametrize("vout", [1.60, 1.73])
def test_released_state_follows_the_slow_rise(vout):
    state = {"upper": 1.7615, "wave": limit_wave(1.7615), "nets": ["xlim.stack1", "full"], "running": {},
             "ramps": BENCH}
    found = characterise.released(state, vout)
    assert found["xlim.stack1"] == pytest.approx(0.5 * vout, abs=2e-3)
    assert found["full"] == 0.0


def test_released_state_below_the_bench_is_the_running_state():
    state = {"upper": 1.7615, "wave": limit_wave(1.7615), "nets": ["xlim.stack1"], "running": {"xlim.stack1": 0.7},
             "ramps": BENCH}
    assert characterise.released(state, BENCH.bottom - 0.10) == {"xlim.stack1": 0.7}


def test_released_state_refuses_a_held_level():
    state = {"upper": 1.7615, "wave": limit_wave(1.70), "nets": ["xlim.stack1"], "running": {}, "ramps": BENCH}
    with pytest.raises(characterise.CharacterisationError):
        characterise.released(state, 1.75)
    with pytest.raises(characterise.CharacterisationError):
        characterise.released(state, 1.80)
