import os

import numpy as np
import pytest

from conftest import CASES
from signals import trapezoid
from waveform import (WaveformError, average, crossings, line_drift, negative_charge, peak_to_peak,
                      phase_shares, read_wrdata, whole_periods)


# READING

def test_reads_named_columns(write_run):
    folder = write_run("a.dat", {"time": [0.0, 1.0, 2.0], "vin": [0.1, 0.2, 0.3], "vout": [1.0, 1.1, 1.2]})
    wave = read_wrdata(os.path.join(folder, "a.dat"), ["vout", "vin"])
    assert list(wave["vin"]) == [0.1, 0.2, 0.3]
    assert list(wave["vout"]) == [1.0, 1.1, 1.2]


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "no_header.dat", "absent.dat"])
def test_bad_files_fail(case):
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, case), ["vin", "vout"])


def test_missing_vector_fails(write_run):
    folder = write_run("a.dat", {"time": [0.0, 1.0, 2.0], "vin": [0.1, 0.2, 0.3]})
    with pytest.raises(WaveformError, match="no vector vout"):
        read_wrdata(os.path.join(folder, "a.dat"), ["vin", "vout"])


def test_time_must_increase(write_run):
    folder = write_run("a.dat", {"time": [0.0, 2.0, 1.0], "vin": [0.1, 0.2, 0.3]})
    with pytest.raises(WaveformError, match="increase"):
        read_wrdata(os.path.join(folder, "a.dat"), ["vin"])


# EDGES

def test_rising_and_falling_edges_of_a_clock():
    time = np.linspace(0, 20e-6, 20001)
    clock = trapezoid(time, 250e3, 0.0, 0.4, 40e-9, delay=1e-6)
    rising = crossings(time, clock, 0.2, +1)
    falling = crossings(time, clock, 0.2, -1)
    assert rising[0] == pytest.approx(1e-6 + 20e-9, abs=2e-9)
    assert falling[0] == pytest.approx(3e-6 + 20e-9, abs=2e-9)
    assert np.diff(rising) == pytest.approx(4e-6, abs=2e-9)
    assert len(rising) == 5


def test_band_counts_a_noisy_edge_once():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.5, 0.0, 1.0) + 0.02 * np.sin(2 * np.pi * 300 * time)
    assert len(crossings(time, value, 0.5, +1)) == 1
    noisy = np.interp(time, [0, 0.49, 0.5, 0.51, 0.52, 1], [0, 0.45, 0.55, 0.45, 0.6, 1])
    assert len(crossings(time, noisy, 0.5, +1)) == 2
    assert len(crossings(time, noisy, 0.5, +1, band=0.1)) == 1


def test_whole_periods_needs_enough_edges():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert whole_periods(edges, 1.5, 4.0, 2) == (2.0, 4.0, 2)
    with pytest.raises(WaveformError):
        whole_periods(edges, 1.5, 4.0, 3)


# AVERAGES

def test_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10, 11)
    assert average(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(WaveformError):
        average(time, time, -1.0, 5.0)


def test_negative_charge_takes_only_the_reverse_part():
    time = np.linspace(0, 4e-6, 40001)
    current = np.where(np.mod(time, 2e-6) < 1e-6, 1e-6, -0.25e-6)
    assert negative_charge(time, current, 0, 2e-6) == pytest.approx(0.25e-12, rel=1e-3)
    assert negative_charge(time, -current, 0, 2e-6) == pytest.approx(1e-12, rel=1e-3)


def test_peak_to_peak():
    time = np.linspace(0, 1, 101)
    assert peak_to_peak(time, 0.38 + 0.005 * np.sin(2 * np.pi * 3 * time), 0, 1) == pytest.approx(0.01, rel=1e-3)


def test_phase_shares_outside_the_run_fail():
    time = np.linspace(0, 10e-6, 101)
    flat = np.full_like(time, 0.4)
    with pytest.raises(WaveformError, match="outside"):
        phase_shares(time, flat, flat, flat, 5e-6, 20e-6)


@pytest.mark.parametrize("slope", [3.0, -3.0])
def test_line_drift_ignores_ripple_and_keeps_the_sign(slope):
    time = np.linspace(0, 100e-6, 100001)
    edges = np.arange(0, 100.1e-6, 5e-6)
    value = 1.5 + slope * time + 0.01 * np.sin(2 * np.pi * time / 5e-6)
    assert line_drift(time, value, edges) == pytest.approx(slope * 100e-6, rel=1e-3)
