import os

import numpy as np
import pytest

import device_voltage
import oscillator_post
import restart_post
import return_post
import startup_post
from conftest import CASES
from signals import trapezoid
from waveform import WaveformError, read_wrdata

def test_post_script_exits_non_zero_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        startup_post.main(startup_post.measure)
    assert stop.value.code == 1
    assert "error" in capsys.readouterr().err


# STARTUP

def with_core(columns, **levels):
    """Adds the core's nets at 0.3 V, or at the given levels."""
    time = columns["time"]
    for name in device_voltage.CORE_NETS:
        columns.setdefault(name, np.full_like(time, levels.get(name, 0.3)))
    return columns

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
    # a4 at 1.9 V puts 1.9 V across xmpa4 and the gate of xmpb4 while vout is still at 0 V
    return write_run("startup.dat", with_core({"time": time, "vin": pin, "vout": vout, "clk": clock, "iout": iout,
                                               "iref": iref}, a4=1.9))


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
    assert figures["gate_max_v"] == pytest.approx(1.9)
    assert figures["vds_max_v"] == pytest.approx(1.9)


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
    folder = write_run("startup.dat", with_core({"time": time, "vin": np.full_like(time, 0.4), "vout": vout,
                                                 "clk": clock, "iout": np.full_like(time, 1e-6),
                                                 "iref": np.full_like(time, 1e-8)}))
    assert startup_post.measure(folder)["vout_fall_mv"] == 0.0


def test_startup_counts_missed_periods(write_run):
    time = np.linspace(0, 300e-6, 30001)
    clock = trapezoid(time, 250e3, 0.0, 0.4, 20e-9, delay=10e-6) * (time >= 10e-6)
    clock[(time > 100e-6) & (time < 116e-6)] = 0.0
    folder = write_run("startup.dat", with_core({"time": time, "vin": np.full_like(time, 0.4),
                                                 "vout": time / 300e-6, "clk": clock, "iout": np.full_like(time, 1e-6),
                                                 "iref": np.full_like(time, 1e-8)}))
    figures = startup_post.measure(folder)
    assert figures["missed_periods"] == 1
    assert figures["vout_reached"] == 1.0
    assert figures["t_vout_us"] == pytest.approx(270.0, abs=0.1)


def startup_short_of_target(write_run, length):
    time = np.linspace(0, length, int(length / 10e-9) + 1)
    clock = trapezoid(time, 250e3, 0.0, 0.4, 20e-9, delay=10e-6) * (time >= 10e-6)
    return write_run("startup.dat", with_core({"time": time, "vin": np.full_like(time, 0.4), "vout": 0.8 * time / length,
                                               "clk": clock, "iout": np.full_like(time, 1e-6),
                                               "iref": np.full_like(time, 1e-8)}))


def test_startup_that_never_reaches_the_target_reports_the_whole_run(write_run):
    figures = startup_post.measure(startup_short_of_target(write_run, 1.1e-3))
    assert figures["vout_reached"] == 0.0
    assert figures["t_vout_us"] == pytest.approx(1100.0)


def test_startup_that_ended_early_fails(write_run):
    with pytest.raises(WaveformError, match="ended"):
        startup_post.measure(startup_short_of_target(write_run, 0.5e-3))


def test_startup_without_a_clock_fails(write_run):
    time = np.linspace(0, 100e-6, 1001)
    folder = write_run("startup.dat", with_core({"time": time, "vin": np.full_like(time, 0.4), "vout": 0 * time,
                                                 "clk": 0.1 * np.sin(2 * np.pi * 1e5 * time) + 0.2,
                                                 "iout": np.full_like(time, 1e-6), "iref": np.full_like(time, 1e-8)}))
    with pytest.raises(WaveformError):
        startup_post.measure(folder)


# OSCILLATOR

def spiked(time, plate, delay, under, over):
    """A plate with a 40 ns undershoot below vss after each fall and an overshoot after each rise."""
    phase = np.mod(time - delay, 1 / 230e3)
    half = 0.5 / 230e3
    return (plate - under * ((phase > half + 20e-9) & (phase < half + 60e-9))
            + over * ((phase > 20e-9) & (phase < 60e-9)))


def oscillator_run(write_run, swing1=0.38, swing2=0.30, glitch=False, lag=0.0, under=0.0, over=0.0, low2=0.0):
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
        "p1": spiked(time, trapezoid(time, 230e3, 0.0, swing1, 20e-9, delay=0.3e-6), 0.3e-6, under, over),
        "p2": spiked(time, trapezoid(time, 230e3, low2, swing2, 20e-9, delay=0.3e-6 + 0.5 / 230e3 + lag),
                     0.3e-6 + 0.5 / 230e3 + lag, under, over),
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


def test_oscillator_swing_ignores_the_plate_spikes(write_run):
    # 0.12 V below vss and 0.05 V above the high level for 40 ns at each edge, which a peak-to-peak
    # swing would count as (0.30 + 0.17) / 0.38
    figures = oscillator_post.measure(oscillator_run(write_run, under=0.12, over=0.05))
    assert figures["swing_pct"] == pytest.approx(100 * 0.30 / 0.38, rel=1e-4)


@pytest.mark.parametrize("swing1, swing2", [(0.38, 0.36), (0.33, 0.38)])
def test_oscillator_swing_takes_the_plate_with_the_higher_low_level(write_run, swing1, swing2):
    # plate 2 settles 40 mV above vss, so it swings 0.32 V against 0.38 V in the first case and
    # 0.34 V against 0.33 V in the second
    figures = oscillator_post.measure(oscillator_run(write_run, swing1=swing1, swing2=swing2, under=0.1,
                                                     low2=0.04))
    assert figures["swing_pct"] == pytest.approx(100 * min(swing1, swing2 - 0.04) / 0.38, rel=1e-4)


def test_oscillator_with_a_stuck_plate_fails(write_run):
    folder = oscillator_run(write_run)
    wave = read_wrdata(f"{folder}/oscillator.dat", ["vin", "vlo", "clk", "ring", "p1", "p2"])
    wave["p2"] = np.full_like(wave["time"], 0.38)
    write_run("oscillator.dat", wave)
    with pytest.raises(WaveformError, match="no whole period"):
        oscillator_post.measure(folder)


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
    # the clamps' gate is pumped below vss by the dropout, recovers to -0.1 V, follows Vin up to 0.3 V,
    # sags to 0.1 V as the plates start at 400 us and then rises to the pin, which no longer counts
    clamp = np.interp(time, [0, 70e-6, back, back + 50e-6, 400e-6, 450e-6, 1], [0.0, -0.4, -0.1, 0.3, 0.1, 0.38, 0.38])
    columns = with_core({"time": time, "source": source, "vin": pin, "vout": vout, "clk": clock,
                         "iout": np.full_like(time, 1e-6), "iref": iref, "clamp": clamp, "p1": clock})
    # b3 at 1.9 V, 1.6 V above a3 and s3, until the dropout
    columns["b3"] = np.where(time < 70e-6, 1.9, 0.3)
    return write_run("restart.dat", columns)


def test_restart_known_answer(write_run):
    figures = restart_post.measure(restart_run(write_run))
    # times count from the start of the return edge at 320 us
    # vout climbs from 1 mV at 0.9 V per 300 us from 400 us on
    assert figures["t_vout_us"] == pytest.approx(400.0 + 300.0 * 0.899 / 0.9 - 320.0, abs=0.05)
    assert figures["t_osc_us"] == pytest.approx(404.0 - 320.0, abs=0.1)
    assert figures["t_ref_us"] == pytest.approx(13.5, abs=0.1)
    assert figures["vout_left_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vout_fall_mv"] == 0.0
    assert figures["clamp_return_v"] == pytest.approx(-0.1, abs=1e-4)
    assert figures["clamp_held_pct"] == pytest.approx(100 * 0.3 / 0.38, rel=1e-3)
    # taken over the whole run, the dropout too
    assert figures["gate_max_v"] == pytest.approx(1.6)
    assert figures["vds_max_v"] == pytest.approx(1.6)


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
    folder = write_run("restart.dat", with_core({"time": time, "source": flat, "vin": flat, "vout": flat, "clk": flat,
                                                 "iout": flat, "iref": flat, "clamp": flat}))
    with pytest.raises(WaveformError, match="never drops"):
        restart_post.measure(folder)


def test_restart_without_the_clamp_gate_fails(write_run):
    folder = restart_run(write_run)
    wave = read_wrdata(f"{folder}/restart.dat", ["source", "vin", "vout", "clk", "iout", "iref"] + device_voltage.CORE_NETS)
    write_run("restart.dat", wave)
    with pytest.raises(WaveformError, match="no vector clamp"):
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


# DEVICE VOLTAGES

PAIR = os.path.join(CASES, "device_pair.spice")


def pair_wave(a, b, c, vout, spike=0.0):
    time = np.linspace(0, 10e-6, 1001)
    wave = {"time": time}
    for name, level in {"a": a, "b": b, "c": c, "vout": vout}.items():
        wave[name] = np.full_like(time, level)
    # a 10 ns rise of c late in the run
    wave["c"][900] += spike
    return wave


def test_device_voltage_reads_the_netlist():
    assert device_voltage.read_devices(PAIR) == [("xmn", "a", "b", "vss", "vss"), ("xmp", "c", "a", "vout", "vout")]


def test_device_voltage_reads_the_core():
    devices = device_voltage.read_devices()
    assert len(devices) == 25
    assert ("xmpa4", "a4", "b4", "vout", "vout") in devices
    nets = {net for device in devices for net in device[1:]}
    assert nets <= set(device_voltage.CORE_NETS) | {"vin", "vout", "vss"}


def test_device_voltage_known_answer_pmos_gate_nmos_drain():
    # xmn: Vgs 0.5, Vgd 0.5, Vds 1.0; xmp: Vgs 1.5, Vgd 1.0, Vds 0.5
    figures, devices = device_voltage.device_figures(pair_wave(1.0, 0.5, 2.0, 2.5), device_voltage.read_devices(PAIR))
    assert figures == {"gate_max_v": pytest.approx(1.5), "vds_max_v": pytest.approx(1.0)}
    assert devices == {"gate_max_v": "xmp", "vds_max_v": "xmn"}


def test_device_voltage_known_answer_nmos_gate_pmos_drain():
    # xmn: Vgs 1.2, Vgd 0.6; xmp: Vgs 0.1, Vgd 0.2 and Vds 0.3, then 1.1 for one sample as c rises
    figures, devices = device_voltage.device_figures(pair_wave(0.6, 1.2, 0.4, 0.7, spike=-0.8),
                                                     device_voltage.read_devices(PAIR))
    assert figures == {"gate_max_v": pytest.approx(1.2), "vds_max_v": pytest.approx(1.1)}
    assert devices == {"gate_max_v": "xmn", "vds_max_v": "xmp"}


def test_device_voltage_takes_the_drain_side_of_the_gate():
    # xmp: Vgs 0.2 but Vgd 1.4
    figures, devices = device_voltage.device_figures(pair_wave(1.0, 0.9, -0.4, 1.2), device_voltage.read_devices(PAIR))
    assert figures["gate_max_v"] == pytest.approx(1.4)
    assert devices["gate_max_v"] == "xmp"


def test_device_voltage_without_a_net_fails():
    wave = pair_wave(1.0, 0.5, 2.0, 2.5)
    del wave["b"]
    with pytest.raises(WaveformError, match="net b"):
        device_voltage.device_figures(wave, device_voltage.read_devices(PAIR))


def test_device_voltage_with_a_short_instance_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt garbled a b c\nxm1 a b c sg13_lv_nmos w=1u l=1u\n.ends garbled\n")
    with pytest.raises(WaveformError, match="unparsed"):
        device_voltage.read_devices(str(garbled))


def test_device_voltage_without_a_netlist_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        device_voltage.read_devices(str(tmp_path / "none.spice"))
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a b\nr1 a b 1k\n.ends empty\n")
    with pytest.raises(WaveformError, match="no MOS"):
        device_voltage.read_devices(str(empty))


# RETURN

def core_nets(time, a4=1.6, b4=2.0, s3=1.2):
    nets = {name: np.full_like(time, 0.3) for name in device_voltage.CORE_NETS}
    nets.update({"a4": np.full_like(time, a4), "b4": np.full_like(time, b4), "s3": np.full_like(time, s3)})
    return nets


def return_run(write_run, dropout=0.0, slope=-20.0, length=None, source=None, clock=True, ripple=5e-3):
    back = 70e-6 + dropout
    event = back if dropout else 20e-6
    length = length or event + 400e-6
    time = np.linspace(0, length, int(round(length / 10e-9)) + 1)
    if source is None:
        if dropout:
            source = np.interp(time, [0, 20e-6, 70e-6, back, back + 50e-6, 1], [0.6, 0.6, 0.0, 0.0, 0.4, 0.4])
        else:
            source = np.interp(time, [0, 20e-6, 70e-6, 1], [0.6, 0.6, 0.35, 0.35])
    # 5 uA from 10 us before the window on, 20 uA before
    ipin = np.where(time >= event + 290e-6, 5e-6, 20e-6)
    # a ripple at the clock around a linear drift, which tilts a line fitted to the samples by 0.4 mV
    # across the window at 5 mV
    vout = 2.0 + slope * (time - event) + ripple * np.sin(2 * np.pi * 230e3 * (time - event - 300e-6) + 1.0)
    columns = {"time": time, "source": source, "vin": 0.9 * source, "vout": vout, "ipin": ipin}
    columns.update(core_nets(time))
    if clock:
        columns["p1"] = trapezoid(time, 230e3, 0.0, 0.9 * source, 20e-9, delay=0.7e-6)
    # a4 rises to 2.8 V for one sample, 1.6 V above s3
    columns["a4"][len(time) // 2] = 2.8
    return write_run("return.dat", columns)


@pytest.mark.parametrize("dropout", [0.0, 250e-6])
def test_return_known_answer(write_run, dropout):
    figures = return_post.measure(return_run(write_run, dropout=dropout))
    assert figures["ipin_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["pin_v"] == pytest.approx(0.9 * (0.4 if dropout else 0.35), rel=1e-6)
    assert figures["vout_drift_mv"] == pytest.approx(-2.0, rel=1e-2)
    assert figures["vout_v"] == pytest.approx(2.0 - 20.0 * 350e-6, abs=1e-5)
    assert figures["stage4_max_v"] == pytest.approx(1.6)
    # the same rise puts 1.6 V across the gate of xmnb4 and the channel of xmna4
    assert figures["gate_max_v"] == pytest.approx(1.6)
    assert figures["vds_max_v"] == pytest.approx(1.6)


def test_return_reports_a_rising_vout(write_run):
    assert return_post.measure(return_run(write_run, slope=20.0))["vout_drift_mv"] == pytest.approx(2.0, rel=1e-2)


def test_return_without_a_clock_fits_the_samples(write_run):
    figures = return_post.measure(return_run(write_run, clock=False, ripple=0.0))
    assert figures["vout_drift_mv"] == pytest.approx(-2.0, rel=1e-4)


def test_return_that_ended_early_fails(write_run):
    with pytest.raises(WaveformError, match="ended"):
        return_post.measure(return_run(write_run, length=400e-6))


def test_return_without_a_step_fails(write_run):
    time = np.linspace(0, 420e-6, 42001)
    with pytest.raises(WaveformError, match="never steps"):
        return_post.measure(return_run(write_run, source=np.full_like(time, 0.6)))


def test_return_that_never_comes_back_fails(write_run):
    time = np.linspace(0, 420e-6, 42001)
    source = np.interp(time, [0, 20e-6, 70e-6, 1], [0.6, 0.6, 0.0, 0.0])
    with pytest.raises(WaveformError, match="never returns"):
        return_post.measure(return_run(write_run, source=source))


def test_return_fails_without_its_file(tmp_path):
    with pytest.raises(WaveformError):
        return_post.measure(str(tmp_path))
