import os

import pytest

import datasheet
from conftest import CASES


ROW = {"name": "oscillator_frequency", "figure": "oscillator.freq_khz", "min": 80, "max": 500, "unit": "kHz"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_figure_nearest_a_limit_in_either_order(order):
    figures = [("tt", 236.0, "kHz"), ("ss_cold", 110.3, "kHz"), ("ff_hot", 452.9, "kHz")][::order]
    (where, value, _), met = datasheet.worst(ROW, figures)
    assert (where, value, met) == ("ss_cold", 110.3, True)


def test_worst_is_the_figure_furthest_outside():
    figures = [("tt", 520.0, "kHz"), ("ff_hot", 1931.4, "kHz"), ("ss_cold", 60.0, "kHz")]
    (where, value, _), met = datasheet.worst(ROW, figures)
    assert (where, value, met) == ("ff_hot", 1931.4, False)


def test_limit_text_gives_both_bounds_with_the_unit():
    assert datasheet.limit_text(ROW) == "at least 80 and at most 500 kHz"
    assert datasheet.limit_text({"max": 2.0, "unit": "V"}) == "at most 2 V"


def test_values_are_grouped_by_row():
    found = datasheet.values(os.path.join(CASES, "values.csv"))
    assert found["oscillator_frequency"][0] == ("tt iload=0 vdd=0.6", 215.5, "kHz")
    assert len(found["oscillator_frequency"]) == 3


def test_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(str(tmp_path / "values.csv"))


def test_values_refuse_a_garbled_number(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvout_typical,tt,one point seven,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(str(path))


def test_a_row_with_no_figures_is_unmet():
    lines = datasheet.spec_table([({"name": "model_agreement", "figure": "model.vout_error_mv", "max": 40}, [])])
    assert lines[-1].endswith("| unmet |")


def test_a_varied_row_takes_the_description_of_its_stem():
    base = {"name": "startup_reference", "figure": "startup.t_ref_us", "max": 1000, "unit": "us",
            "about": "time to 90% of the reference current"}
    varied = {"name": "startup_reference_mismatch", "figure": "startup.t_ref_us", "max": 1000, "unit": "us",
              "samples": 10, "at": {"vdd": 0.4, "iload": 100e-9}}
    lines = datasheet.spec_table([(base, [("tt", 80.0, "us")]),
                                  (varied, [("tt sample 1", 114.5, "us"), ("tt sample 2", 118.6, "us")])])
    assert "| time to 90% of the reference current (Vin 0.40 V, 100 nA, 10 mismatch samples) |" in lines[-1]
    assert "| 114.5 to 118.6 us over 10 samples |" in lines[-1]
    assert "| 80 us |" in lines[-2]


def test_a_row_with_no_stem_and_no_description_gives_its_reason():
    row = {"name": "settled_350", "figure": "convert.vout_drift_mv", "reason": "the points of the 0.35 V row"}
    assert datasheet.what(row, {"settled_400": "drift"}) == "the points of the 0.35 V row"


def test_a_swept_point_names_every_level():
    assert datasheet.point_text({"vdd": [0.35, 0.6], "iload": [0, 200e-9]}) == "Vin 0.35 and 0.60 V, unloaded and 200 nA"


def crossing_run(folder, name, lines):
    path = folder / name / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_crossing_figures_join_both_runs(tmp_path):
    crossing_run(tmp_path, "limit_crossings", ["limit_upper_crossing,ss_hot vdd=0.6,2.2967,V,schematic",
                                               "limit_upper_crossing,ff_cold vdd=0.35,1.3706,V,schematic"])
    crossing_run(tmp_path, "unloaded_crossing", ["vout_max_unloaded_crossing,ss_hot iload=0 vdd=0.6,2.3245,V,schematic"])
    found = datasheet.crossing_figures(str(tmp_path))
    assert found["limit_upper_crossing"] == [("ss_hot vdd=0.6", 2.2967, "V"), ("ff_cold vdd=0.35", 1.3706, "V")]
    assert found["vout_max_unloaded_crossing"] == [("ss_hot iload=0 vdd=0.6", 2.3245, "V")]


def test_crossing_figures_refuse_a_missing_run(tmp_path):
    crossing_run(tmp_path, "limit_crossings", ["limit_upper_crossing,ss_hot vdd=0.6,2.2967,V,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="unloaded_crossing"):
        datasheet.crossing_figures(str(tmp_path))
