import numpy as np
import pytest

import limit_post
from waveform import WaveformError

PIN = 0.4
NARROW = limit_post.Ramps(1.5, 2.05, 1.65, 2.0)     # the deck's own levels
WIDE = limit_post.Ramps(1.2, 2.6, 1.3, 2.45)        # the crossing runs' levels


def triangle(time, bench):
    near3 = bench.start3 + (bench.near - bench.bottom) / limit_post.FAST
    far3 = near3 + (bench.far - bench.near) / limit_post.SETTLE
    back3 = bench.rise3 + limit_post.HOLD + (bench.top - bench.far) / limit_post.FAST
    low3 = back3 + (bench.far - bench.near) / limit_post.SETTLE
    points = [(0, bench.bottom), (limit_post.START, bench.bottom), (bench.rise1, bench.top),
              (bench.rise1 + limit_post.HOLD, bench.top), (bench.fall1, bench.bottom),
              (bench.fall1 + limit_post.HOLD, bench.bottom), (bench.rise2, bench.top),
              (bench.rise2 + limit_post.HOLD, bench.top), (bench.fall2, bench.bottom),
              (bench.start3, bench.bottom), (near3, bench.near), (far3, bench.far),
              (bench.rise3, bench.top), (bench.rise3 + limit_post.HOLD, bench.top),
              (back3, bench.far), (low3, bench.near), (bench.fall3, bench.bottom),
              (bench.empty - 20e-6, bench.bottom), (bench.empty, 0.0), (1.0, 0.0)]
    return np.interp(time, *zip(*points))


def limit_run(write_run, upper=1.80, lower=1.77, delay_up=1e-6, delay_down=2e-6, bench=NARROW, short=0.0,
              glitch=False, startup_glitch=0.0):
    """full follows a comparator with the given thresholds and delays on the deck's triangle."""
    time = np.arange(0, bench.run_length - short + 1e-9, 0.1e-6)
    vout = triangle(time, bench)
    full = np.zeros_like(time)
    high = False
    for index, value in enumerate(triangle(time - delay_up, bench)):
        if not high and value >= upper and time[index] < bench.empty:
            high = True
        elif high and triangle(time[index] - delay_down, bench) <= lower:
            high = False
        full[index] = PIN if high else 0.0
    if glitch:
        full[(time > 100e-6) & (time < 101e-6)] = PIN
    full[time > bench.empty + 30e-6] = startup_glitch
    columns = {"time": time, "vin": np.full_like(time, PIN), "vout": vout, "full": full,
               "ibias": np.full_like(time, 0.13), "ivin": np.full_like(time, 0.2e-9),
               "ivout": np.full_like(time, 2.5e-9)}
    for name in limit_post.LEVELS:
        columns[name] = np.full_like(time, getattr(bench, name))
    for _, terminals in limit_post.devices():
        for net in terminals:
            if net is not None and net not in columns:
                columns[net] = np.zeros_like(time)
    return write_run("limit.dat", columns)


def test_limit_known_answer(write_run):
    figures = limit_post.measure(limit_run(write_run))
    # a 1 us delay reads 0.25 mV late on the settling ramp, 1 mV on the slow one and 3 mV on the fast one
    assert figures["upper_v"] == pytest.approx(1.80025, abs=1e-4)
    assert figures["upper_fast_v"] == pytest.approx(1.803, abs=3e-4)
    assert figures["lower_v"] == pytest.approx(1.7695, abs=1e-4)
    assert figures["lower_fast_v"] == pytest.approx(1.764, abs=3e-4)
    assert figures["hysteresis_mv"] == pytest.approx(30.75, abs=0.2)
    assert figures["upper_drift_mv"] == pytest.approx(0.75, abs=0.1)
    assert figures["lower_drift_mv"] == pytest.approx(1.5, abs=0.1)
    assert figures["delay_up_us"] == pytest.approx(1.0, abs=0.15)
    assert figures["delay_down_us"] == pytest.approx(2.0, abs=0.15)
    assert figures["response_us"] == pytest.approx(2.0, abs=0.15)
    assert figures["ivout_na"] == pytest.approx(2.5, rel=1e-6)
    assert figures["ivin_na"] == pytest.approx(0.2, rel=1e-6)
    assert figures["itotal_na"] == pytest.approx(2.7, rel=1e-6)
    assert figures["full_high_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["full_low_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["startup_full_pct"] == pytest.approx(0.0, abs=1e-6)
    # xpupper1 holds the whole of vout across its gate oxide and channel while its inner nets are 0 V
    assert figures["gate_stress_v"] == pytest.approx(NARROW.top, abs=1e-6)
    assert figures["drain_stress_v"] == pytest.approx(NARROW.top, abs=1e-6)


@pytest.mark.parametrize("delay_up, delay_down", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_limit_response_takes_the_slower_edge_in_either_order(write_run, delay_up, delay_down):
    figures = limit_post.measure(limit_run(write_run, delay_up=delay_up, delay_down=delay_down))
    assert figures["response_us"] == pytest.approx(3.0, abs=0.15)


def test_limit_reports_a_start_up_glitch(write_run):
    figures = limit_post.measure(limit_run(write_run, startup_glitch=0.1))
    assert figures["startup_full_pct"] == pytest.approx(25.0, rel=1e-6)


def test_limit_fails_on_a_second_switch_in_one_ramp(write_run):
    with pytest.raises(WaveformError, match="switches"):
        limit_post.measure(limit_run(write_run, glitch=True))


@pytest.mark.parametrize("upper, lower", [(2.30, 2.25), (1.37, 1.34)])
def test_limit_measures_thresholds_on_the_crossing_runs_levels(write_run, upper, lower):
    figures = limit_post.measure(limit_run(write_run, upper=upper, lower=lower, bench=WIDE))
    assert figures["upper_v"] == pytest.approx(upper + 0.00025, abs=1e-4)
    assert figures["lower_v"] == pytest.approx(lower - 0.0005, abs=1e-4)
    assert figures["hysteresis_mv"] == pytest.approx(1e3 * (upper - lower) + 0.75, abs=0.2)


def test_limit_fails_when_full_never_switches(write_run):
    with pytest.raises(WaveformError, match="rises 0 times"):
        limit_post.measure(limit_run(write_run, upper=NARROW.top + 0.1))


def test_limit_fails_on_a_run_that_ended_early(write_run):
    with pytest.raises(WaveformError, match="ended"):
        limit_post.measure(limit_run(write_run, short=100e-6))


def test_limit_fails_without_its_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        limit_post.measure(str(tmp_path))


def test_limit_fails_on_a_garbled_line(write_run, tmp_path):
    folder = limit_run(write_run)
    path = tmp_path / "limit.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="unparsed"):
        limit_post.measure(folder)


@pytest.mark.parametrize("net", ["xlim.sense", "top"])
def test_limit_fails_without_an_inner_net_or_a_level(write_run, tmp_path, net):
    folder = limit_run(write_run)
    path = tmp_path / "limit.dat"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    drop = names.index(net)
    path.write_text("\n".join(" ".join(field for index, field in enumerate(line.split()) if index != drop)
                              for line in lines) + "\n")
    with pytest.raises(WaveformError, match=net):
        limit_post.measure(folder)


def test_limit_fails_on_a_missing_cell(tmp_path):
    with pytest.raises(WaveformError, match="no such cell"):
        limit_post.devices(str(tmp_path / "nocell.spice"))


def test_limit_fails_on_levels_out_of_order():
    with pytest.raises(WaveformError, match="rising order"):
        limit_post.Ramps(1.5, 2.05, 2.1, 2.0)
