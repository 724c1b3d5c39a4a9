import numpy as np
import pytest

import oscillator_post
import restart_post
import startup_post
from signals import trapezoid
from waveform import WaveformError, read_wrdata

def test_post_script_exits_non_zero_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        startup_post.main(startup_post.measure)
    assert stop.value.code == 1
    assert "error" in capsys.readouterr().err


# STARTUP

def startup_run(write_run, dip=0.0, iref_sag=1.0):
    time = np.linspace(0, 500e-6, 50001)
    pin = np.minimum(time / 50e-6, 1.0) * 0.4 - 0.05 * (time > 60e-6)
    clock = np.where(time >= 20e-6, trapezoid(time, 250e3, 0.0, 1.0, 20e-9, delay=20e-6), 0.0) * pin
    vout = np.clip((time - 30e-6) / (400e-6 - 30e-6), 0, None) * 0.9
    # a dip of the given depth over one whole clock period, edge to edge
    vout = vout - dip * ((time >= 200.01e-6) & (time < 204.01e-6))
    iref = 10e-9 * np.clip(time / 15e-6, 0, 1) * np.where((time > 100e-6) & (time < 120e-6), iref_sag, 1.0)
    # 1 uA while vout climbs from 0.3 to 0.6 V, 5 uA before and after
    iout = np.where((vout >= 0.3) & (vout <= 0.6), 1e-6, 5e-6)
    return write_run("startup.dat", {"time": time, "vin": pin, "vout": vout, "clk": clock, "iout": iout,
                                     "iref": iref})


def test_startup_known_answer(write_run):
    figures = startup_post.measure(startup_run(write_run, iref_sag=0.7))
    assert figures["t_vout_us"] == pytest.approx(400.0, abs=0.1)
    assert figures["vout_reached"] == 1.0
    assert figures["t_ref_us"] == pytest.approx(13.5, abs=0.05)
    # the first full period starts at the edge at 20 us and closes at 24 us
    assert figures["t_osc_us"] == pytest.approx(24.0, abs=0.05)
    assert figures["vout_fall_mv"] == 0.0
    assert figures["pin_min_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["iref_min_pct"] == pytest.approx(70.0, abs=0.1)
    assert figures["missed_periods"] == 0
    assert figures["vout_first_period_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["iout_rise_na"] == pytest.approx(1000.0, rel=1e-3)


def test_startup_measures_a_fall(write_run):
    figures = startup_post.measure(startup_run(write_run, dip=20e-3))
    # the period average falls by the dip less the ramp's rise over one period
    rise = 0.9 * 4e-6 / 370e-6
    assert figures["vout_fall_mv"] == pytest.approx(1e3 * (20e-3 - rise), rel=1e-2)


def test_startup_ignores_a_fall_below_the_simulator_resolution(write_run):
    time = np.linspace(0, 200e-6, 20001)
    vout = np.full_like(time, 0.5) - 0.5e-6 * (time > 100e-6)
    vout[-1] = 0.95
    clock = trapezoid(time, 250e3, 0.0, 0.4, 20e-9, delay=10e-6) * (time >= 10e-6)
    folder = write_run("startup.dat", {"time": time, "vin": np.full_like(time, 0.4), "vout": vout,
                                       "clk": clock, "iout": np.full_like(time, 1e-6),
                                       "iref": np.full_like(time, 1e-8)})
    assert startup_post.measure(folder)["vout_fall_mv"] == 0.0


def test_startup_counts_missed_periods(write_run):
    time = np.linspace(0, 300e-6, 30001)
    clock = trapezoid(time, 250e3, 0.0, 0.4, 20e-9, delay=10e-6) * (time >= 10e-6)
    clock[(time > 100e-6) & (time < 116e-6)] = 0.0
    folder = write_run("startup.dat", {"time": time, "vin": np.full_like(time, 0.4),
                                       "vout": time / 300e-6, "clk": clock, "iout": np.full_like(time, 1e-6),
                                       "iref": np.full_like(time, 1e-8)})
    figures = startup_post.measure(folder)
    assert figures["missed_periods"] == 1
    assert figures["vout_reached"] == 1.0
    assert figures["t_vout_us"] == pytest.approx(270.0, abs=0.1)


def startup_short_of_target(write_run, length):
    time = np.linspace(0, length, int(length / 10e-9) + 1)
    clock = trapezoid(time, 250e3, 0.0, 0.4, 20e-9, delay=10e-6) * (time >= 10e-6)
    return write_run("startup.dat", {"time": time, "vin": np.full_like(time, 0.4), "vout": 0.8 * time / length,
                                     "clk": clock, "iout": np.full_like(time, 1e-6),
                                       "iref": np.full_like(time, 1e-8)})


def test_startup_that_never_reaches_the_target_reports_the_whole_run(write_run):
    figures = startup_post.measure(startup_short_of_target(write_run, 1.1e-3))
    assert figures["vout_reached"] == 0.0
    assert figures["t_vout_us"] == pytest.approx(1100.0)


def test_startup_that_ended_early_fails(write_run):
    with pytest.raises(WaveformError, match="ended"):
        startup_post.measure(startup_short_of_target(write_run, 0.5e-3))


def test_startup_without_a_clock_fails(write_run):
    time = np.linspace(0, 100e-6, 1001)
    folder = write_run("startup.dat", {"time": time, "vin": np.full_like(time, 0.4), "vout": 0 * time,
                                       "clk": 0.1 * np.sin(2 * np.pi * 1e5 * time) + 0.2,
                                       "iout": np.full_like(time, 1e-6), "iref": np.full_like(time, 1e-8)})
    with pytest.raises(WaveformError):
        startup_post.measure(folder)


# OSCILLATOR

def oscillator_run(write_run, swing1=0.38, swing2=0.30, glitch=False, lag=0.0):
    time = np.linspace(0, 100e-6, 50001)
    ring = trapezoid(time, 230e3, 0.0, 0.37, 100e-9)
    clock = trapezoid(time, 230e3, 0.0, 0.38, 20e-9, delay=0.2e-6)
    if glitch:
        # a short drop in the middle of every high half period
        phase = np.mod(time - 0.2e-6, 1 / 230e3) * 230e3
        clock = np.where((phase > 0.25) & (phase < 0.26), 0.0, clock)
    return write_run("oscillator.dat", {
        "time": time, "vin": np.full_like(time, 0.38), "vlo": np.full_like(time, 0.37), "clk": clock,
        "ring": ring,
        "p1": trapezoid(time, 230e3, 0.0, swing1, 20e-9, delay=0.3e-6),
        "p2": trapezoid(time, 230e3, 0.0, swing2, 20e-9, delay=0.3e-6 + 0.5 / 230e3 + lag),
    })


def test_oscillator_known_answer(write_run):
    figures = oscillator_post.measure(oscillator_run(write_run))
    assert figures["freq_khz"] == pytest.approx(230.0, rel=1e-4)
    assert figures["swing_pct"] == pytest.approx(100 * 0.30 / 0.38, rel=1e-4)
    assert figures["clk_swing_pct"] == pytest.approx(100.0, rel=1e-4)
    assert figures["transitions_per_period"] == pytest.approx(2.0)


def test_oscillator_takes_the_smaller_swing_in_either_order(write_run):
    figures = oscillator_post.measure(oscillator_run(write_run, swing1=0.30, swing2=0.38))
    assert figures["swing_pct"] == pytest.approx(100 * 0.30 / 0.38, rel=1e-4)


def test_oscillator_counts_a_glitching_restorer(write_run):
    figures = oscillator_post.measure(oscillator_run(write_run, glitch=True))
    assert figures["transitions_per_period"] == pytest.approx(4.0)


def test_oscillator_phase_shares_of_crossing_plates(write_run):
    # 20 ns edges crossing near mid-swing: plate 1 passes half the pin 10 ns into its rise, plate 2
    # (0.30 V swing) 7.33 ns into its fall, so both are low for 2.67 ns at each of two edges; both
    # are above a tenth of the pin from 2 ns into one edge until 17.47 ns into the other
    figures = oscillator_post.measure(oscillator_run(write_run))
    assert figures["both_high_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["both_low_pct"] == pytest.approx(100 * 2 * (10 - 20 * 0.11 / 0.30) * 1e-9 * 230e3, rel=0.02)
    assert figures["neither_low_pct"] == pytest.approx(100 * 2 * (20 * 0.262 / 0.30 - 2) * 1e-9 * 230e3, rel=0.01)


@pytest.mark.parametrize("lag, high, low", [(100e-9, "rise", "fall"), (-100e-9, "fall", "rise")])
def test_oscillator_phase_shares_of_a_late_plate(write_run, lag, high, low):
    # plate 2 lags by 100 ns: both are high for 100 ns after the rise of plate 1 (or its fall when
    # plate 2 leads) and both low for 100 ns at the other edge; neither is below a tenth of the pin
    # from 2 ns into the rise of plate 1 until 18 ns into the fall of plate 2
    figures = oscillator_post.measure(oscillator_run(write_run, swing2=0.38, lag=lag))
    share = 100 * 100e-9 * 230e3
    assert figures["both_high_pct"] == pytest.approx(share, rel=0.01)
    assert figures["both_low_pct"] == pytest.approx(share, rel=0.01)
    assert figures["neither_low_pct"] == pytest.approx(100 * 116e-9 * 230e3, rel=0.01)


def test_oscillator_with_a_stopped_ring_fails(write_run):
    time = np.linspace(0, 100e-6, 1001)
    flat = np.full_like(time, 0.37)
    folder = write_run("oscillator.dat", {"time": time, "vin": flat, "vlo": flat, "clk": flat, "ring": flat,
                                          "p1": flat, "p2": flat})
    with pytest.raises(WaveformError):
        oscillator_post.measure(folder)


# RESTART

def restart_run(write_run, left=1e-3, lift=0.0):
    time = np.linspace(0, 800e-6, 80001)
    back = 320e-6
    source = np.interp(time, [0, 20e-6, 70e-6, back, back + 50e-6, 1], [0.4, 0.4, 0.0, 0.0, 0.4, 0.4])
    pin = 0.95 * source
    clock = np.where(time >= 400e-6, trapezoid(time, 250e3, 0.0, 1.0, 20e-9, delay=400e-6), 0.0) * pin
    drained = np.interp(time, [0, 200e-6], [1.5, left])
    climb = np.clip((time - 400e-6) / 300e-6, 0, None) * 0.9
    vout = np.where(time < 400e-6, drained, left + climb)
    # a lift while Vin returns, drained again before the clock starts
    vout = vout + lift * np.interp(time, [0, back, back + 50e-6, 390e-6, 1], [0, 0, 1, 0, 0])
    iref = 10e-9 * np.clip((time - back) / 15e-6, 0, 1)
    return write_run("restart.dat", {"time": time, "source": source, "vin": pin, "vout": vout, "clk": clock,
                                     "iout": np.full_like(time, 1e-6), "iref": iref})


def test_restart_known_answer(write_run):
    figures = restart_post.measure(restart_run(write_run))
    # times count from the start of the return edge at 320 us
    # vout climbs from 1 mV at 0.9 V per 300 us from 400 us on
    assert figures["t_vout_us"] == pytest.approx(400.0 + 300.0 * 0.899 / 0.9 - 320.0, abs=0.05)
    assert figures["t_osc_us"] == pytest.approx(404.0 - 320.0, abs=0.1)
    assert figures["t_ref_us"] == pytest.approx(13.5, abs=0.1)
    assert figures["vout_left_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vout_fall_mv"] == 0.0


def test_restart_sees_a_lift_that_drains_before_the_clock(write_run):
    figures = restart_post.measure(restart_run(write_run, lift=15e-3))
    # the lift falls from 15 mV at 370 us to nothing at 390 us, 3.75 mV between 5 us windows
    assert figures["vout_fall_mv"] == pytest.approx(3.75, rel=0.02)


def test_restart_that_did_not_empty_vout_fails(write_run):
    with pytest.raises(WaveformError, match="did not empty"):
        restart_post.measure(restart_run(write_run, left=0.2))


def test_restart_without_a_return_fails(write_run):
    time = np.linspace(0, 100e-6, 1001)
    flat = np.full_like(time, 0.4)
    folder = write_run("restart.dat", {"time": time, "source": flat, "vin": flat, "vout": flat, "clk": flat,
                                       "iout": flat, "iref": flat})
    with pytest.raises(WaveformError, match="never drops"):
        restart_post.measure(folder)


def test_restart_fails_without_its_file(tmp_path):
    with pytest.raises(WaveformError):
        restart_post.measure(str(tmp_path))


def test_startup_on_a_ramp_longer_than_the_run_reports_no_pin(write_run):
    # the 500 us run ends inside a 1 ms edge, so no settled pin exists and none is printed as zero
    folder = startup_run(write_run)
    wave = read_wrdata(f"{folder}/startup.dat", ["vin", "vout", "clk", "iout", "iref"])
    figures = startup_post.start_figures(wave, 0.0, 1.1e-3, edge_length=1e-3)
    assert "pin_min_v" not in figures
    assert figures["t_vout_us"] == pytest.approx(400.0, abs=0.1)
