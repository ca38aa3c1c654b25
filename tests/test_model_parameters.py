"""Tests of the model's parameter file."""

import pytest

from scripts import model_parameters

TYPICAL = "tests/cases/model_parameters_typical.txt"


def typical_text():
    with open(TYPICAL) as handle:
        return handle.read()


def test_typical_file_reads_back_unchanged(tmp_path):
    values = model_parameters.read(TYPICAL)
    assert values["corner"] == "tt_1v20_25c"
    assert values["full_scale_i"] == [pytest.approx(5.19e-4)]
    assert values["transformer_frequencies"][-1] == pytest.approx(8e9)
    path = tmp_path / "again.txt"
    model_parameters.write(path, values)
    assert model_parameters.read(path) == values


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.read(tmp_path / "absent.txt")


def test_missing_name_fails():
    text = "\n".join(line for line in typical_text().split("\n") if not line.startswith("filter_pole_q"))
    with pytest.raises(model_parameters.ParameterError, match="filter_pole_q"):
        model_parameters.parse(text)


def test_unknown_and_repeated_names_fail():
    with pytest.raises(model_parameters.ParameterError, match="unknown"):
        model_parameters.parse(typical_text() + "filter_pole = 1e9\n")
    with pytest.raises(model_parameters.ParameterError, match="twice"):
        model_parameters.parse(typical_text() + "vdd = 1.2\n")


def test_garbled_values_fail():
    for old, new in (("vdd = 1.2", "vdd = 1.2V"), ("vdd = 1.2", "vdd = nan"), ("vdd = 1.2", "vdd 1.2"),
                     ("wake_codes = 63 16 8", "wake_codes = 63 16"), ("wake_codes = 63 16 8", "wake_codes = 8 16 63")):
        with pytest.raises(model_parameters.ParameterError):
            model_parameters.parse(typical_text().replace(old, new))
