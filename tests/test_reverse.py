import os

import numpy as np
import pytest

import reverse
from conftest import CASES
from signals import trapezoid
from waveform import WaveformError

PIN = 0.3
LENGTH = 10e-3


def reverse_run(write_run, length=LENGTH, stop_clock=5e-3):
    """A store falling at 100 nA, a 50 kHz clock that stops at stop_clock, constant branch currents."""
    time = np.linspace(0, length, int(length / 0.5e-6) + 1)
    running = time < stop_clock
    clock = np.where(running, trapezoid(time, 50e3, 0.0, PIN, 1e-6, delay=10e-6), 0.0)
    columns = {"time": time, "src": np.zeros_like(time), "vin": np.full_like(time, PIN),
               "vout": 1.766 - 1.0 * time, "clk": clock, "full": np.zeros_like(time), "p1": clock,
               "p2": PIN - clock, "hold_run": np.full_like(time, PIN)}
    for index, flow in enumerate(reverse.FLOWS, start=1):
        columns[flow] = np.full_like(time, index * 1e-9)
    return write_run("reverse.dat", columns)


def test_reverse_known_answer(write_run):
    figures = reverse.measure(reverse_run(write_run), LENGTH)
    assert figures["run_ms"] == pytest.approx(10.0)
    assert figures["vout_drop_mv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["istore_whole_na"] == pytest.approx(100.0, rel=1e-6)
    assert figures["istore_last_na"] == pytest.approx(100.0, rel=1e-6)
    # 20 kohm to a source at 0 V
    assert figures["ipin_last_na"] == pytest.approx(PIN / 20e3 * 1e9, rel=1e-6)
    assert figures["i_limit_whole_na"] == pytest.approx(1.0)
    assert figures["i_substrate_last_na"] == pytest.approx(6.0)
    # rising edges at 10 us plus whole periods of 20 us until 5 ms
    assert figures["clk_periods"] == 249
    assert figures["clk_last_edge_ms"] == pytest.approx(4.99, abs=2e-3)
    assert figures["clk_last_periods"] == 0
    assert figures["clk_last_khz"] == 0.0


def test_reverse_clock_running_at_the_end(write_run):
    figures = reverse.measure(reverse_run(write_run, stop_clock=1.0), LENGTH)
    assert figures["clk_last_khz"] == pytest.approx(50.0, rel=1e-3)
    assert figures["p1_last_periods"] == 49


def test_reverse_missing_run(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        reverse.measure(str(tmp_path), LENGTH)


def test_reverse_garbled_run(tmp_path):
    text = open(os.path.join(CASES, "garbled.dat")).read()
    (tmp_path / "reverse.dat").write_text(text)
    with pytest.raises(WaveformError):
        reverse.measure(str(tmp_path), LENGTH)


def test_reverse_short_run_fails(write_run):
    with pytest.raises(WaveformError, match="short of"):
        reverse.measure(reverse_run(write_run, length=2e-3), LENGTH)


def test_reverse_start_away_from_the_store(write_run):
    with pytest.raises(WaveformError, match="not at the store's 1.200 V"):
        reverse.measure(reverse_run(write_run), LENGTH, store=1.2)
    assert reverse.measure(reverse_run(write_run), LENGTH, store=1.766)["vout_start"] == pytest.approx(1.766)


def test_reverse_stopped_clock(write_run):
    assert reverse.stopped(reverse.measure(reverse_run(write_run), LENGTH))
    assert not reverse.stopped(reverse.measure(reverse_run(write_run, stop_clock=1.0), LENGTH))


CORE = """.subckt malup_core vin phi1_pg phi1_ng phi2_pg phi2_ng vout vss p1 p2
xmp1 p1 phi1_pg vin vin sg13_lv_pmos w=76u l=0.3u ng=16
xmn1 p1 phi1_ng vss vss sg13_lv_nmos w=24u l=0.5u ng=8
xmna1 a1 b1 vin vss sg13_lv_nmos w=3u l=0.5u ng=1
X0 vout b4 a4 vout sg13_lv_pmos w=5e-06 l=0.3u m=6
xmr1 vss vin vss vss sg13_lv_nmos w=130u l=10u ng=13
.ends malup_core
"""


def test_reverse_branch_currents():
    text, flows = reverse.metered(CORE)
    assert flows["i_switch4"] == "i(v.xdut.xcore.vmd_x0)"
    assert flows["i_well4"] == "i(v.xdut.xcore.vmb_x0)"
    assert flows["i_stage1"] == "-i(v.xdut.xcore.vms_xmna1)"
    assert flows["i_plates"] == "i(v.xdut.xcore.vms_xmp1) +i(v.xdut.xcore.vmb_xmp1)"
    assert "vmb_xmr1" in flows["i_substrate"] and "vmb_xmn1" in flows["i_substrate"]
    assert "X0 meter_d_x0 b4 a4 meter_b_x0 sg13_lv_pmos w=5e-06 l=0.3u m=6" in text
    assert "vmd_x0 vout meter_d_x0 0\nvmb_x0 vout meter_b_x0 0" in text
    assert text.index("vmd_x0 vout") < text.index(".ends")


def test_reverse_branch_currents_need_the_pump():
    with pytest.raises(RuntimeError, match="no devices for i_switch4"):
        reverse.metered(CORE.replace("X0 vout", "X0 s3"))
    with pytest.raises(RuntimeError, match="no MOS"):
        reverse.metered("* empty\n")


def test_reverse_limit_meter():
    text = reverse.metered_limit(".subckt malup_lim vin vout ibias full vss\n"
                                 "xpstack1 vout stack1 stack1 vout sg13_lv_pmos w=0.15u l=400u ; long\n.ends malup_lim\n")
    assert "xpstack1 limit_vout stack1 stack1 limit_vout sg13_lv_pmos w=0.15u l=400u" in text
    assert "vmlimit vout limit_vout 0\n.ends" in text
    with pytest.raises(RuntimeError):
        reverse.metered_limit(".subckt malup_lim vin vout\n.ends\n")


def test_reverse_summary_picks_the_largest_store_current(write_run):
    figures = reverse.measure(reverse_run(write_run), LENGTH)
    first, second = ("committed", "tt", "upper", "zero"), ("selector", "tt", "floor", "open")
    for low, high in ((first, second), (second, first)):
        rows = {low: dict(figures, istore_last_na=5.0), high: dict(figures, istore_last_na=9.0)}
        text = reverse.summary(rows)
        assert "At tt the store loses at most 9.00 nA" in text
        assert reverse.WELL_NAMES[high[0]] in text
