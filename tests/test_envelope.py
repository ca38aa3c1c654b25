"""Tests of the burst envelope measurement."""

import math

import numpy as np
import pytest

from scripts import envelope, plot_pulse

FLO = 5.6e9
LO_START = 5e-9
CENTRES = (40e-9, 66e-9)


def burst(x_distortion=0.0, y_distortion=0.0, y_phase_deg=90.0, x_peak=0.02, y_peak=0.02):
    time = np.arange(0.0, 90e-9, 2e-12)
    signal = 0.003 * np.cos(2 * np.pi * FLO * (time - LO_START) + 0.7)
    for centre, peak, distortion, phase in (
        (CENTRES[0], x_peak, x_distortion, 0.0),
        (CENTRES[1], y_peak, y_distortion, y_phase_deg),
    ):
        shape = envelope.raised_cosine(time, centre)
        inside = np.abs(time - centre) < envelope.PULSE_LENGTH / 2
        # a symmetric ripple orthogonal to the raised cosine: it moves neither gain nor delay
        ripple = np.where(inside, np.cos(4 * np.pi * (time - centre) / envelope.PULSE_LENGTH), 0.0)
        amplitude = peak * (shape + distortion * ripple)
        signal = signal + amplitude * np.cos(2 * np.pi * FLO * (time - LO_START) + np.radians(phase))
    supply = np.full_like(time, 1.2)
    current = np.full_like(time, -2e-3)
    return time, signal, supply, current


def write_record(path, columns):
    time = columns[0]
    with open(path, "w") as handle:
        for index in range(len(time)):
            handle.write(" ".join(f"{time[index]:.6e} {column[index]:.6e}" for column in columns[1:]) + "\n")


def run(tmp_path, columns):
    path = tmp_path / "record.txt"
    write_record(path, columns)
    return path


TIMING = ["--flo", str(FLO), "--lo-start", str(LO_START), "--leakage", "10e-9", "20e-9"]


def write_timeline(directory, flo=FLO, text=None):
    path = directory / envelope.TIMELINE_FILE
    if text is None:
        text = f"flo = {flo:.10e}\nlo_start = {LO_START:.10e}\nleakage_from = 1.0e-08\nleakage_to = 2.0e-08\n"
    path.write_text(text)
    return path


def measured(capsys, path, options=TIMING):
    code = envelope.main([str(path)] + list(options))
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


# expected rms of the ripple over the fit window: the ripple's mean square is 1/2 over the
# 22 ns pulse and zero over the 2 ns margins on each side
RIPPLE_RMS = np.sqrt(0.5 * 22.0 / 26.0)


def test_clean_pulses_have_no_shape_error(tmp_path, capsys):
    code, figures = measured(capsys, run(tmp_path, burst()))
    assert code == 0
    assert figures["shape_error_pct"] < 0.3
    assert figures["peak_x_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["leakage_mv"] == pytest.approx(3.0, rel=0.02)


def test_known_ripple_gives_known_error(tmp_path, capsys):
    code, figures = measured(capsys, run(tmp_path, burst(x_distortion=0.05)))
    assert code == 0
    assert figures["shape_error_x_pct"] == pytest.approx(5.0 * RIPPLE_RMS, abs=0.15)
    assert figures["shape_error_y_pct"] < 0.3


def test_worst_pulse_is_reported_in_either_order(tmp_path, capsys):
    _, first = measured(capsys, run(tmp_path, burst(x_distortion=0.05, y_distortion=0.02)))
    _, second = measured(capsys, run(tmp_path, burst(x_distortion=0.02, y_distortion=0.05)))
    assert first["shape_error_pct"] == pytest.approx(5.0 * RIPPLE_RMS, abs=0.15)
    assert second["shape_error_pct"] == pytest.approx(5.0 * RIPPLE_RMS, abs=0.15)


def test_gain_is_not_taken_as_shape(tmp_path, capsys):
    code, figures = measured(capsys, run(tmp_path, burst(y_peak=0.04)))
    assert code == 0
    assert figures["peak_y_mv"] == pytest.approx(40.0, rel=0.01)
    assert figures["shape_error_pct"] < 0.3


def test_y_lead_has_its_sign(tmp_path, capsys):
    _, leading = measured(capsys, run(tmp_path, burst(y_phase_deg=90.0)))
    _, lagging = measured(capsys, run(tmp_path, burst(y_phase_deg=-90.0)))
    assert leading["y_lead_deg"] == pytest.approx(90.0, abs=1.0)
    assert lagging["y_lead_deg"] == pytest.approx(-90.0, abs=1.0)


def test_leakage_in_dbc_is_against_the_smaller_peak_in_either_order(tmp_path, capsys):
    expected = 20 * math.log10(3.0 / 20.0)
    _, x_smaller = measured(capsys, run(tmp_path, burst(x_peak=0.02, y_peak=0.04)))
    _, y_smaller = measured(capsys, run(tmp_path, burst(x_peak=0.04, y_peak=0.02)))
    assert x_smaller["leakage_dbc"] == pytest.approx(expected, abs=0.1)
    assert y_smaller["leakage_dbc"] == pytest.approx(expected, abs=0.1)


def test_leakage_in_dbc_follows_the_peak(tmp_path, capsys):
    _, figures = measured(capsys, run(tmp_path, burst(x_peak=0.04, y_peak=0.04)))
    assert figures["leakage_dbc"] == pytest.approx(20 * math.log10(3.0 / 40.0), abs=0.1)


def test_power_is_mean_supply_power(tmp_path, capsys):
    _, figures = measured(capsys, run(tmp_path, burst()))
    assert figures["active_power_mw"] == pytest.approx(2.4, rel=0.01)


def test_missing_record_fails(tmp_path, capsys):
    code, figures = measured(capsys, tmp_path / "absent.txt")
    assert code == 1
    assert figures == {}


def test_garbled_record_fails(tmp_path, capsys):
    path = run(tmp_path, burst())
    text = path.read_text().split("\n")
    text[500] = "1.0e-9 nan?"
    path.write_text("\n".join(text))
    code, figures = measured(capsys, path)
    assert code == 1
    assert figures == {}


def test_single_pulse_fails(tmp_path, capsys):
    time, signal, supply, current = burst(y_peak=0.0)
    code, figures = measured(capsys, run(tmp_path, (time, signal, supply, current)))
    assert code == 1
    assert figures == {}


def test_timeline_of_the_run_stands_in_for_the_options(tmp_path, capsys):
    path = run(tmp_path, burst(y_peak=0.04))
    _, given = measured(capsys, path)
    write_timeline(tmp_path)
    code, read = measured(capsys, path, options=[])
    assert code == 0
    assert read == given
    assert read["peak_y_mv"] == pytest.approx(40.0, rel=0.01)


def test_timeline_sets_the_lo_frequency(tmp_path, capsys):
    flo = 8e9
    time = np.arange(0.0, 90e-9, 2e-12)
    signal = 0.02 * envelope.raised_cosine(time, CENTRES[0]) * np.cos(2 * np.pi * flo * (time - LO_START))
    signal -= 0.02 * envelope.raised_cosine(time, CENTRES[1]) * np.sin(2 * np.pi * flo * (time - LO_START))
    signal += 0.001 * np.cos(2 * np.pi * flo * (time - LO_START))
    path = run(tmp_path, (time, signal, np.full_like(time, 1.2), np.full_like(time, -2e-3)))
    write_timeline(tmp_path, flo=flo)
    code, figures = measured(capsys, path, options=[])
    assert code == 0
    assert figures["peak_x_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["shape_error_pct"] < 0.3
    assert figures["y_lead_deg"] == pytest.approx(90.0, abs=1.0)


def test_given_options_need_no_timeline(tmp_path, capsys):
    path = run(tmp_path, burst())
    write_timeline(tmp_path, text="flo = garbled\n")
    code, figures = measured(capsys, path)
    assert code == 0
    assert figures["peak_x_mv"] == pytest.approx(20.0, rel=0.01)


def test_missing_timeline_fails(tmp_path, capsys):
    code, figures = measured(capsys, run(tmp_path, burst()), options=["--flo", str(FLO)])
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("text", [
    "flo = 5.6e9\nlo_start = 5e-9\nleakage_from = 1e-8\n",
    "flo = 5.6e9\nlo_start = 5e-9\nleakage_from = 1e-8\nleakage_to = 2e-8x\n",
    "flo = 5.6e9\nlo_start = 5e-9\nleakage_from = 1e-8\nleakage_to = 2e-8\nflo = 8e9\n",
    "flo 5.6e9\nlo_start = 5e-9\nleakage_from = 1e-8\nleakage_to = 2e-8\n",
    "flo = 5.6e9\nlo_start = 5e-9\nleakage_from = 2e-8\nleakage_to = 1e-8\n",
    "flo = nan\nlo_start = 5e-9\nleakage_from = 1e-8\nleakage_to = 2e-8\n",
    "",
])
def test_garbled_timeline_fails(tmp_path, capsys, text):
    path = run(tmp_path, burst())
    write_timeline(tmp_path, text=text)
    code, figures = measured(capsys, path, options=[])
    assert code == 1
    assert figures == {}


def test_plot_reads_the_timeline(tmp_path, capsys):
    path = run(tmp_path, burst())
    output = tmp_path / "pulse.png"
    assert plot_pulse.main([str(path), str(output)]) == 1
    assert not output.exists()
    write_timeline(tmp_path)
    assert plot_pulse.main([str(path), str(output), "--title", "test burst"]) == 0
    assert output.stat().st_size > 1000


def test_pulse_edge_dithering_at_the_threshold_is_one_pulse():
    print("envelope: a step at the threshold that crosses it three times on one edge")
    time = np.arange(0.0, 100e-9, 10e-12)
    amplitude = np.zeros_like(time)
    amplitude[(time > 20e-9) & (time < 40e-9)] = 1.0
    amplitude[(time > 50e-9) & (time < 70e-9)] = 1.0
    dither = (time > 50e-9) & (time < 50.1e-9)
    amplitude[dither] = np.where(np.arange(np.count_nonzero(dither)) % 4 < 2, 0.19, 0.21)
    pulses = envelope.find_pulses(time, amplitude)
    assert len(pulses) == 2
    assert pulses[0][0] == pytest.approx(20e-9, abs=20e-12)
    assert pulses[1][0] == pytest.approx(50e-9, abs=50e-12)
    assert pulses[1][1] == pytest.approx(70e-9, abs=20e-12)


def test_pulses_apart_by_more_than_the_bridge_stay_two():
    time = np.arange(0.0, 100e-9, 10e-12)
    amplitude = np.zeros_like(time)
    amplitude[(time > 20e-9) & (time < 40e-9)] = 1.0
    amplitude[(time > 43e-9) & (time < 60e-9)] = 0.5
    assert len(envelope.find_pulses(time, amplitude)) == 2
