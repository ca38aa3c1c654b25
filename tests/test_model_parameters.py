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
                     ("wake_codes = 63 16 8 2 1", "wake_codes = 63 16 8 2"),
                     ("wake_codes = 63 16 8 2 1", "wake_codes = 63 16 8 1 2"),
                     ("wake_codes = 63 16 8 2 1", "wake_codes = 1 2 8 16 63")):
        with pytest.raises(model_parameters.ParameterError):
            model_parameters.parse(typical_text().replace(old, new))


def test_wake_table_reaches_code_1():
    print("parameters: the wake table runs from code 63 down to code 1")
    values = model_parameters.read(TYPICAL)
    assert values["wake_codes"] == [63, 16, 8, 2, 1]
    assert len(values["wake_delay"]) == len(values["wake_tau"]) == 5
    assert values["wake_delay"][4] == pytest.approx(1.33e-8)
    assert values["wake_tau"][4] == pytest.approx(1.86e-8)


def test_three_code_wake_table_fails():
    print("parameters: a file from before codes 2 and 1 were measured fails")
    text = typical_text()
    for name in ("wake_codes", "wake_delay", "wake_tau"):
        line = next(line for line in text.split("\n") if line.startswith(f"{name} = "))
        text = text.replace(line, " ".join(line.split()[:5]))
    assert "wake_codes = 63 16 8\n" in text
    with pytest.raises(model_parameters.ParameterError, match="wake_codes needs 5 values"):
        model_parameters.parse(text)
