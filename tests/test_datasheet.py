"""Tests of the datasheet's table and plots."""

import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from scripts import datasheet, envelope

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"
PENDING = CASES / "datasheet_pending"
CORNERS = ["tt_1v20_25c", "ss_1v08_m40c", "ff_1v32_85c"]
FLO = 5.6e9

EXTRACTED = ".subckt envelope_dac vdd vss out\nX0 out vbp vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=32\n.ends\n"
SCHEMATIC = ".subckt envelope_dac vdd vss out\nxsegment0 vdd vss vbp out subdac\n.ends\n"
NO_ARRAY = ".subckt bias vdd vss\nM1 vdd vdd vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"

# printed figures at tt, ss and ff, unequal so that the worst is at ss for both
WAKE_CODE63 = [38.1, 47.4, 46.0]
WAKE_CODE16 = [53.8, 67.0, 49.0]
WAKE_CODE8 = [84.1, 102.9, 80.0]
WAKE_CODE2 = [68.0, 64.4, 69.0]
WAKE_CODE1 = [96.1, 88.0, 97.9]
SWITCHING_POLE = [0.341, 0.239, 0.421]


def make_run(tmp_path, values_case, name="run"):
    """A run folder holding a values.csv case and the run folders that the table reads."""
    run = tmp_path / name
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / values_case, run / "spec" / "values.csv")
    for bench, point, cells in [("peak_output", "tt_1v20_25c_flo_4000000000.0", EXTRACTED),
                                ("step_error", "tt_1v20_25c_sample_1", EXTRACTED),
                                ("pulse", "tt_1v20_25c", EXTRACTED)]:
        folder = run / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
    for index, corner in enumerate(CORNERS):
        folder = run / "spec" / "wake_up" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED)
        (folder / "run.log").write_text(f"wake_ns = 40\nwake_code63_ns = {WAKE_CODE63[index]}\n"
                                        f"wake_code16_ns = {WAKE_CODE16[index]}\n"
                                        f"wake_code8_ns = {WAKE_CODE8[index]}\n"
                                        f"wake_code2_ns = {WAKE_CODE2[index]}\n"
                                        f"wake_code1_ns = {WAKE_CODE1[index]}\n")
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED)
        (folder / "command.log").write_text(f"model_bench: block runs\nswitching_pole_ghz = {SWITCHING_POLE[index]}\n")
    return run


def datasheet_copy(tmp_path):
    path = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_skeleton.md", path)
    return path


def run_table(tmp_path, values_case):
    run = make_run(tmp_path, values_case)
    sheet = datasheet_copy(tmp_path)
    code = datasheet.main([str(run), "--only", "table", "--datasheet", str(sheet), "--config", str(CONFIG),
                           "--pending", str(PENDING), "--out", str(tmp_path)])
    return code, sheet


def table_rows(sheet):
    rows = {}
    for line in sheet.read_text().split("\n"):
        if line.startswith("| ") and not line.startswith("| Row |") and not line.startswith("| old"):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            rows[cells[0]] = cells
    return rows


def row_cells(rows, name):
    found = [cells for title, cells in rows.items() if title.endswith((f"({name})", f"({name}, project row)"))]
    assert len(found) == 1, name
    return found[0]


def test_margin_sign_of_a_max_row_and_a_min_row():
    upper = datasheet.Row("wake_up", "wake_up.wake_ns", "ns", maximum=200)
    lower = datasheet.Row("peak_output", "peak_output.peak_dbm", "dBm", minimum=-40)
    assert datasheet.margin_of(upper, 45.1) == pytest.approx(154.9)
    assert datasheet.margin_of(upper, 210.0) == pytest.approx(-10.0)
    assert datasheet.margin_of(lower, -31.6) == pytest.approx(8.4)
    assert datasheet.margin_of(lower, -41.0) == pytest.approx(-1.0)
    both = datasheet.Row("baseband_pole", "model.filter_pole_ghz", "GHz", minimum=0.3, maximum=0.7)
    assert datasheet.margin_of(both, 0.324) == pytest.approx(0.024)
    assert datasheet.margin_of(both, 0.66) == pytest.approx(0.04)
    assert datasheet.margin_of(both, 0.75) == pytest.approx(-0.05)


def test_worst_is_the_least_margin_in_both_orders():
    upper = datasheet.Row("wake_up", "wake_up.wake_ns", "ns", maximum=200)
    lower = datasheet.Row("peak_output", "peak_output.peak_dbm", "dBm", minimum=-40)

    def value(corner, number):
        return datasheet.Value("row", corner, {}, None, number, "", Path("."))

    for order in (1, -1):
        values = [value("ss_1v08_m40c", 40.5), value("ff_1v32_85c", 45.1)][::order]
        assert datasheet.worst_of(upper, values).corner == "ff_1v32_85c"
        values = [value("ss_1v08_m40c", -31.6), value("ff_1v32_85c", -31.45)][::order]
        assert datasheet.worst_of(lower, values).corner == "ss_1v08_m40c"
        printed = [("ss_1v08_m40c", 91.14), ("tt_1v20_25c", 89.77)][::order]
        assert datasheet.printed_worst(printed, ("target", 90.0))[0] == "ss_1v08_m40c"
        printed = [("ss_1v08_m40c", 0.239), ("ff_1v32_85c", 0.421)][::order]
        assert datasheet.printed_worst(printed, ("min", None))[0] == "ss_1v08_m40c"
        assert datasheet.printed_worst(printed, ("max", None))[0] == "ff_1v32_85c"


@pytest.mark.parametrize("case", ["datasheet_values.csv", "datasheet_values_reversed.csv"])
def test_table_names_the_worst_corner_in_both_orders(tmp_path, case):
    code, sheet = run_table(tmp_path, case)
    assert code == 0
    rows = table_rows(sheet)

    peak = row_cells(rows, "peak_output")
    assert peak[0] == "Peak output at full scale into 50 ohm, 4 / 8 GHz (peak_output)"
    assert peak[1:] == ["at least -40 dBm", "-31.4 / -28.7 dBm", "-31.6 dBm, ss_1v08_m40c, 4 GHz", "8.40 dB",
                        "extracted array", "met"]
    assert row_cells(rows, "wake_up")[3:5] == ["45.1 ns, ff_1v32_85c", "155 ns"]
    assert row_cells(rows, "step_error")[2:5] == ["3 mismatch samples", "0.250 %, sample 2", "1.75 %"]
    assert row_cells(rows, "active_power")[3:5] == ["6.49 mW, tt_1v20_25c only", "3.51 mW"]
    assert row_cells(rows, "sideband_density")[3:6] == ["56.4 dB, ff_1v32_85c", "26.4 dB", "model"]
    pole = row_cells(rows, "baseband_pole")
    assert pole[0].endswith("(baseband_pole, project row)")
    assert pole[1:5] == ["0.3 to 0.7 GHz", "0.391 GHz", "0.324 GHz, ss_1v08_m40c", "0.0240 GHz"]
    assert row_cells(rows, "logic_bench")[2:] == ["not run", "not run", "not run", "none",
                                                  "pending, the made-up bench is not built"]
    assert row_cells(rows, "logic_reset")[1:] == ["at most 0 count", "0 count", "0 count, tt_1v20_25c only",
                                                  "0 count", "logic, command bench logic", "met"]

    # printed figures, worst at ss_1v08_m40c, except codes 2 and 1, worst at ff_1v32_85c
    assert row_cells(rows, "wake_up prints wake_code16_ns")[2:] == ["53.8 ns", "67.0 ns, ss_1v08_m40c", "no limit",
                                                                     "extracted array", "printed"]
    assert row_cells(rows, "wake_up prints wake_code8_ns")[3] == "103 ns, ss_1v08_m40c"
    assert row_cells(rows, "wake_up prints wake_code63_ns")[2:4] == ["38.1 ns", "47.4 ns, ss_1v08_m40c"]
    assert row_cells(rows, "wake_up prints wake_code2_ns")[2:4] == ["68.0 ns", "69.0 ns, ff_1v32_85c"]
    assert row_cells(rows, "wake_up prints wake_code1_ns")[2:4] == ["96.1 ns", "97.9 ns, ff_1v32_85c"]
    assert row_cells(rows, "model prints switching_pole_ghz")[3:6] == [
        "0.239 GHz, ss_1v08_m40c", "no limit", "schematic with a DC current for the DAC"]


def test_table_is_rewritten_between_its_markers_only(tmp_path):
    code, sheet = run_table(tmp_path, "datasheet_values.csv")
    assert code == 0
    text = sheet.read_text()
    before = (CASES / "datasheet_skeleton.md").read_text()
    assert "| old table |" not in text
    assert "<!-- electrical characteristics: generated by python3 -m scripts.datasheet from " in text
    assert str(tmp_path / "run") in text
    for kept in ["Text above the table.", "Text between the blocks.", "<!-- plot sources: none yet -->", "Text below."]:
        assert kept in text
    assert text.split("<!-- end of electrical characteristics -->")[1] == \
        before.split("<!-- end of electrical characteristics -->")[1]


def test_missing_row_fails_and_leaves_the_datasheet(tmp_path, capsys):
    code, sheet = run_table(tmp_path, "datasheet_values_missing.csv")
    assert code == 1
    assert "wake_up has no figure at ff_1v32_85c" in capsys.readouterr().err
    assert sheet.read_text() == (CASES / "datasheet_skeleton.md").read_text()


def test_row_absent_from_the_run_fails_unless_pending(tmp_path):
    run = make_run(tmp_path, "datasheet_values.csv")
    text = "\n".join(line for line in (run / "spec" / "values.csv").read_text().split("\n")
                     if not line.startswith("baseband_pole,"))
    (run / "spec" / "values.csv").write_text(text)
    configuration = datasheet.load_configuration(CONFIG)
    values = datasheet.merge_values([run])
    pending = datasheet.read_pending(PENDING, configuration)
    assert pending == {"logic_bench": "the made-up bench is not built"}
    with pytest.raises(datasheet.DatasheetError, match="row baseband_pole has no figure in the run folders"):
        datasheet.characteristics(configuration, [run], values, pending)
    pending["baseband_pole"] = "made up"
    lines = datasheet.characteristics(configuration, [run], values, pending)
    assert any("(baseband_pole, project row)" in line and "pending, made up" in line for line in lines)


def test_garbled_figure_fails(tmp_path, capsys):
    code, sheet = run_table(tmp_path, "datasheet_values_garbled.csv")
    assert code == 1
    assert "figure of wake_up is not a number" in capsys.readouterr().err
    assert sheet.read_text() == (CASES / "datasheet_skeleton.md").read_text()


def test_figure_that_is_not_finite_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        run = make_run(tmp_path, "datasheet_values.csv")
        text = (run / "spec" / "values.csv").read_text().replace(",38.1,", ",nan,")
        (run / "spec" / "values.csv").write_text(text)
        datasheet.read_values(run)


def test_missing_printed_figure_fails(tmp_path, capsys):
    run = make_run(tmp_path, "datasheet_values.csv")
    (run / "spec" / "model" / "ss_1v08_m40c" / "command.log").write_text("switching_pole_ghz = 0.2x\n")
    sheet = datasheet_copy(tmp_path)
    code = datasheet.main([str(run), "--only", "table", "--datasheet", str(sheet), "--config", str(CONFIG),
                           "--pending", str(PENDING)])
    assert code == 1
    assert "switching_pole_ghz is not a number" in capsys.readouterr().err
    (run / "spec" / "model" / "ss_1v08_m40c" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="prints no switching_pole_ghz"):
        datasheet.read_printed(run / "spec" / "model" / "ss_1v08_m40c", "switching_pole_ghz")


def test_two_folders_with_the_same_figure_fail(tmp_path, capsys):
    first = make_run(tmp_path, "datasheet_values.csv", "first")
    second = make_run(tmp_path, "datasheet_values.csv", "second")
    with pytest.raises(datasheet.DatasheetError, match="given by both"):
        datasheet.merge_values([first, second])


def test_short_mismatch_run_fails(tmp_path):
    run = make_run(tmp_path, "datasheet_values.csv")
    text = "\n".join(line for line in (run / "spec" / "values.csv").read_text().split("\n")
                     if "sample 3" not in line)
    (run / "spec" / "values.csv").write_text(text)
    configuration = datasheet.load_configuration(CONFIG)
    values = datasheet.merge_values([run])
    row = next(row for row in configuration.rows if row.name == "step_error")
    with pytest.raises(datasheet.DatasheetError, match="2 mismatch samples, needs 3"):
        datasheet.row_values(row, values, configuration.corners)


def test_missing_marker_fails(tmp_path, capsys):
    run = make_run(tmp_path, "datasheet_values.csv")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# No markers here\n")
    code = datasheet.main([str(run), "--only", "table", "--datasheet", str(sheet), "--config", str(CONFIG),
                           "--pending", str(PENDING)])
    assert code == 1
    assert "needs exactly one line" in capsys.readouterr().err


def test_netlist_source_of_a_run(tmp_path):
    for text, source in [(EXTRACTED, "extracted array"), (SCHEMATIC, "schematic"), (NO_ARRAY, "schematic")]:
        (tmp_path / "cells.spice").write_text(text)
        assert datasheet.array_source(tmp_path) == source
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.array_source(tmp_path)


def test_where_entries_are_read_and_garbled_ones_fail():
    assert datasheet.parse_where("tt_1v20_25c", "case") == ("tt_1v20_25c", {}, None)
    assert datasheet.parse_where("ss_1v08_m40c flo=4000000000.0", "case") == ("ss_1v08_m40c", {"flo": 4e9}, None)
    assert datasheet.parse_where("tt_1v20_25c flo=8000000000.0 sample 10", "case") == (
        "tt_1v20_25c", {"flo": 8e9}, 10)
    for garbled in ["", "tt_1v20_25c flo=4e9x", "tt_1v20_25c sample", "tt_1v20_25c sample x", "tt_1v20_25c flo"]:
        with pytest.raises(datasheet.DatasheetError):
            datasheet.parse_where(garbled, "case")


def test_number_format():
    assert datasheet.number(-31.36) == "-31.4"
    assert datasheet.number(1215.3) == "1,215"
    assert datasheet.number(0.04312) == "0.0431"
    assert datasheet.number(0.25) == "0.250"
    assert datasheet.number(0.0) == "0"


def test_sweeps_report_is_read_and_a_garbled_one_fails(tmp_path):
    commit, sweeps = datasheet.read_sweeps(CASES / "datasheet_sweeps.md", CORNERS)
    assert commit == "testcase"
    assert sweeps["ss_1v08_m40c"][2].tolist() == [8.0, -28.13, -28.09]
    garbled = tmp_path / "sweeps.md"
    garbled.write_text((CASES / "datasheet_sweeps.md").read_text().replace("| -29.51 |", "| -29.5x |"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_sweeps(garbled, CORNERS)
    garbled.write_text((CASES / "datasheet_sweeps.md").read_text().replace("## ff_1v32_85c", "## other"))
    with pytest.raises(datasheet.DatasheetError, match="no peak sweep at ff_1v32_85c"):
        datasheet.read_sweeps(garbled, CORNERS)


# Plots

STEP = 1.0 / (32 * FLO)
SPAN = 22e-9
OFFSET_CARRIER = FLO + 500e6 / 11


def hann_ratio(offset):
    x = offset * SPAN
    return abs(np.sinc(x) / (1.0 - x * x))


def write_model_record(path, carrier, corner):
    """A raised-cosine burst on a carrier, with the header lines of the model's records."""
    time = np.arange(60e-9, 140e-9, STEP)
    phase = (time - 100e-9) / SPAN
    shape = np.where(np.abs(phase) < 0.5, 0.5 * (1.0 + np.cos(2.0 * np.pi * phase)), 0.0)
    value = 0.01 * shape * np.sin(2.0 * np.pi * carrier * time + 0.4) + 1e-4 * np.sin(2.0 * np.pi * FLO * time)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# corner = {corner}\n# flo = {FLO:.9e}\n# leakage_window = 6.0e-08 8.0e-08\n")
        for moment, sample in zip(time, value):
            handle.write(f"{moment:.9e} {sample:.9e}\n")


def write_pulse_record(folder, centres=(92.2e-9, 118.2e-9)):
    """An X then a Y raised cosine, 90 degrees apart, with the pulse testbench's timeline."""
    step = 1.0 / (14 * FLO)
    time = np.arange(0.0, 135e-9, step)
    lo_start = 62e-9
    carrier = 2 * np.pi * FLO * (time - lo_start)
    signal = 1e-4 * np.cos(carrier - 1.0) * (time > lo_start)
    for centre, lead in zip(centres, (0.0, np.pi / 2)):
        signal += 6e-3 * envelope.raised_cosine(time, centre) * np.cos(carrier + lead)
    folder.mkdir(parents=True, exist_ok=True)
    columns = np.column_stack([time, signal, time, np.full_like(time, 1.2), time, np.full_like(time, -5e-3)])
    np.savetxt(folder / "pulse_record.txt", columns, fmt="%.10e")
    (folder / envelope.TIMELINE_FILE).write_text(
        f"flo = {FLO:.10e}\nlo_start = {lo_start:.10e}\nleakage_from = 7.45e-08\nleakage_to = 7.85e-08\n")


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_model_density_marks_the_point_below_the_lo(tmp_path):
    record = tmp_path / "pulse_x.txt"
    write_model_record(record, OFFSET_CARRIER, "tt_1v20_25c")
    density = datasheet.model_density(record)
    below = -20 * math.log10(hann_ratio(FLO - 250e6 - OFFSET_CARRIER))
    assert below == pytest.approx(58.51, abs=0.01)
    assert density["rejection_db"] == pytest.approx(below, abs=0.1)
    assert np.max(density["level_db"]) == pytest.approx(0.0, abs=0.05)
    assert abs(density["offset"][np.argmax(density["level_db"])] - 500e6 / 11) < 2e6


def test_pulse_density_cuts_halfway_between_the_pulses(tmp_path):
    write_pulse_record(tmp_path)
    density = datasheet.pulse_density(tmp_path / "pulse_record.txt")
    assert density["cut"] == pytest.approx(105.2e-9, abs=0.05e-9)
    assert density["flo"] == pytest.approx(FLO)

    # an ideal raised cosine on the LO sits on a sidelobe at -250 MHz: 5.5 / 22 ns from it
    assert density["rejection_db"] == pytest.approx(-20 * math.log10(hann_ratio(250e6)), abs=0.5)


def test_pulse_density_of_a_garbled_record_fails(tmp_path):
    write_pulse_record(tmp_path)
    text = (tmp_path / "pulse_record.txt").read_text().split("\n")
    text[500] = "1.0e-9 garbled"
    (tmp_path / "pulse_record.txt").write_text("\n".join(text))
    with pytest.raises(datasheet.DatasheetError, match="expected 6 columns"):
        datasheet.pulse_density(tmp_path / "pulse_record.txt")


def make_plot_run(tmp_path):
    run = make_run(tmp_path, "datasheet_values.csv")
    write_pulse_record(run / "spec" / "pulse" / "tt_1v20_25c")
    parameters = (CASES / "model_parameters_typical.txt").read_text()
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        (folder / "model_parameters.txt").write_text(parameters.replace("corner = tt_1v20_25c", f"corner = {corner}"))
        write_model_record(folder / "model" / "pulse_x.txt", FLO, corner)
        write_model_record(folder / "model" / "pulse_y.txt", OFFSET_CARRIER, corner)
    return run


def test_sideband_takes_the_pulse_with_the_smaller_rejection(tmp_path):
    run = make_plot_run(tmp_path)
    folder = run / "spec" / "model" / "ss_1v08_m40c" / "model"

    # a burst on the LO rejects 54.1 dB at -250 MHz, and one offset by 500/11 MHz 58.5 dB
    on_lo = -20 * math.log10(hann_ratio(250e6))
    assert on_lo == pytest.approx(54.08, abs=0.01)
    densities = datasheet.read_densities([run], CORNERS)
    assert densities["ss_1v08_m40c"]["pulse"] == "x"
    assert densities["ss_1v08_m40c"]["rejection_db"] == pytest.approx(on_lo, abs=0.1)

    # swap the records, and the Y pulse is taken
    (folder / "pulse_x.txt").rename(folder / "swap.txt")
    (folder / "pulse_y.txt").rename(folder / "pulse_x.txt")
    (folder / "swap.txt").rename(folder / "pulse_y.txt")
    densities = datasheet.read_densities([run], CORNERS)
    assert densities["ss_1v08_m40c"]["pulse"] == "y"
    assert densities["ss_1v08_m40c"]["rejection_db"] == pytest.approx(on_lo, abs=0.1)

    (folder / "pulse_y.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="pulse_y.txt"):
        datasheet.read_densities([run], CORNERS)


def test_plots_are_drawn_with_their_sources(tmp_path):
    run = make_plot_run(tmp_path)
    sheet = datasheet_copy(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    code = datasheet.main([str(run), "--only", "plots", "--datasheet", str(sheet), "--out", str(out),
                           "--sweeps", str(CASES / "datasheet_sweeps.md"), "--config", str(CONFIG),
                           "--pending", str(PENDING), "--label", "made-up run"])
    assert code == 0
    for name in [datasheet.PEAK_PLOT, datasheet.TRANSFER_PLOT, datasheet.SIDEBAND_PLOT]:
        assert png_size(out / name) == (600, 400), name
        assert 5e3 < (out / name).stat().st_size < 150e3, name
    assert png_size(out / datasheet.PULSE_PLOT)[0] > 0
    assert sorted(path.name for path in out.iterdir()) == sorted(
        [datasheet.PULSE_PLOT, datasheet.PEAK_PLOT, datasheet.TRANSFER_PLOT, datasheet.SIDEBAND_PLOT])
    text = sheet.read_text()
    assert "| old table |" in text
    assert "<!-- plot sources: generated by python3 -m scripts.datasheet from " in text
    assert "(made-up run)" in text
    assert "make sweeps, commit testcase" in text
    assert f"| {datasheet.PULSE_PLOT} | the pulse testbench's record at tt_1v20_25c in {run} |" in text
    assert f"(model_parameters.txt) in {run} |" in text


def test_plots_fail_without_a_corner_of_the_model(tmp_path, capsys):
    run = make_plot_run(tmp_path)
    shutil.rmtree(run / "spec" / "model" / "ff_1v32_85c")
    sheet = datasheet_copy(tmp_path)
    out = tmp_path / "doc"
    out.mkdir()
    code = datasheet.main([str(run), "--only", "plots", "--datasheet", str(sheet), "--out", str(out),
                           "--sweeps", str(CASES / "datasheet_sweeps.md"), "--config", str(CONFIG),
                           "--pending", str(PENDING)])
    assert code == 1
    assert "no run of model at ff_1v32_85c" in capsys.readouterr().err
    assert list(out.iterdir()) == []
    assert sheet.read_text() == (CASES / "datasheet_skeleton.md").read_text()
