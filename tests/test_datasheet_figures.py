import os

import pytest

import datasheet_figures
from conftest import CASES
from waveform import WaveformError


def test_frequencies_are_sorted_by_vin_for_each_corner_and_load():
    curves = datasheet_figures.frequencies(os.path.join(CASES, "values.csv"))
    assert curves[("tt", 0.0)] == [(0.4, 240.1), (0.6, 215.5)]
    assert curves[("ff_hot", 2e-7)] == [(0.4, 452.9)]
    assert len(curves) == 2


def test_frequencies_refuse_an_unparsed_point():
    with pytest.raises(WaveformError):
        datasheet_figures.frequencies(os.path.join(CASES, "values_garbled.csv"))


def test_frequencies_refuse_a_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        datasheet_figures.frequencies(str(tmp_path / "values.csv"))
