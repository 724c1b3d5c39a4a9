import numpy as np
import pytest

import convert_post
from signals import trapezoid
from waveform import WaveformError

FREQUENCY = 200e3


def convert_run(write_run, pin_current=1.5e-6, length=100e-6, slope=0.0, full=None, vout=None):
    time = np.linspace(0, length, int(length / 10e-9) + 1)
    return write_run("convert.dat", {
        "time": time,
        "vin": 0.38 + 0.005 * np.sin(2 * np.pi * FREQUENCY * time),
        "vout": 1.5 + slope * (time - length) if vout is None else vout(time),
        "clk": trapezoid(time, FREQUENCY, 0.0, 0.38, 20e-9),
        "full": np.zeros_like(time) if full is None else full(time),
        "ipin": np.full_like(time, pin_current),
        "iout": np.full_like(time, 200e-9),
        "runtime": np.full_like(time, 100e-6),
    })


def test_convert_known_answer(write_run):
    figures = convert_post.measure(convert_run(write_run))
    assert figures["vout"] == pytest.approx(1.5, rel=1e-4)
    assert figures["pin_nw"] == pytest.approx(0.38 * 1.5e-6 * 1e9, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 1.5 * 0.2 / (0.38 * 1.5), rel=1e-3)
    assert figures["pin_ripple_mv"] == pytest.approx(10.0, rel=1e-2)
    assert figures["freq_khz"] == pytest.approx(200.0, rel=1e-4)
    assert figures["vout_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["held_pct"] == 0
    assert figures["limit_cycles"] == 0


@pytest.mark.parametrize("slope", [20.0, -20.0])
def test_convert_drift_keeps_its_size_and_sign(write_run, slope):
    figures = convert_post.measure(convert_run(write_run, slope=slope))
    window = figures["periods"] / FREQUENCY
    assert figures["vout_drift_mv"] == pytest.approx(1e3 * slope * window, rel=1e-3)


def test_convert_reads_whole_limit_cycles(write_run):
    # held for the first 10 us of every 30 us, from 25 us on; vout a sawtooth that repeats with it
    def full(time):
        return 0.38 * ((time >= 25e-6) & (np.mod(time - 25e-6, 30e-6) < 10e-6))

    def vout(time):
        return 1.85 - 0.03 * np.mod(time - 25e-6, 30e-6) / 30e-6

    figures = convert_post.measure(convert_run(write_run, full=full, vout=vout))
    assert figures["limit_cycles"] == 2
    assert figures["held_pct"] == pytest.approx(100 / 3, rel=1e-2)
    assert figures["vout_drift_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["vout"] == pytest.approx(1.835, rel=1e-4)
    assert figures["vout_max"] == pytest.approx(1.85, rel=1e-4)


def test_convert_rejects_power_flowing_out_of_the_pin(write_run):
    with pytest.raises(WaveformError):
        convert_post.measure(convert_run(write_run, pin_current=-1e-6))


def test_convert_fails_on_a_run_that_ended_early(write_run):
    with pytest.raises(WaveformError, match="ended"):
        convert_post.measure(convert_run(write_run, length=60e-6))


def test_convert_fails_without_its_file(tmp_path):
    with pytest.raises(WaveformError):
        convert_post.measure(str(tmp_path))


def test_convert_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "convert.dat").write_text(" time vin vout clk full ipin iout\n 0 0.4 1.5 0 0 1e-6 2e-7\n 1e-9 0.4 1.5 x\n")
    with pytest.raises(WaveformError):
        convert_post.measure(str(tmp_path))


def test_convert_bounds_the_power_of_a_single_burst(write_run):
    # released at the start, held from 42 us on: the window ends at the last clock edge before it
    def full(time):
        return 0.38 * (time >= 42e-6)

    def vout(time):
        return 1.70 + 0.05 * np.minimum(time, 42e-6) / 42e-6

    figures = convert_post.measure(convert_run(write_run, full=full, vout=vout))
    assert figures["pin_bound"] == 1
    assert figures["periods"] == 8
    assert figures["vout_drift_mv"] == pytest.approx(50 * 40 / 42, rel=1e-3)
    assert figures["vout_max"] == pytest.approx(1.75, rel=1e-4)
