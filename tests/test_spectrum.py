"""Tests of the spectrum and static peak measurement."""

import math

import numpy as np
import pytest

from scripts import spectrum

FLO = 5.6e9
STEP = 1.0 / (32 * FLO)
SPAN = 22e-9


def write_record(path, time, value, header=()):
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        for moment, sample in zip(time, value):
            handle.write(f"{moment:.9e} {sample:.9e}\n")
    return path


def hann_ratio(offset):
    """Spectrum of a raised-cosine burst at an offset from its carrier, against its peak."""
    x = offset * SPAN
    return abs(np.sinc(x) / (1.0 - x * x))


def burst(carrier, amplitude=0.01, centre=40e-9, leakage=0.0, length=80e-9):
    time = np.arange(0.0, length, STEP)
    phase = (time - centre) / SPAN
    shape = np.where(np.abs(phase) < 0.5, 0.5 * (1.0 + np.cos(2.0 * np.pi * phase)), 0.0)
    value = amplitude * shape * np.sin(2.0 * np.pi * carrier * time + 0.4)
    value += leakage * np.sin(2.0 * np.pi * FLO * time - 1.1)
    return time, value


def figures(capsys, arguments):
    code = spectrum.main([str(argument) for argument in arguments])
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return code, result


# a carrier 500/11 MHz above the LO puts flo - 250 MHz at 6.5 / 22 ns from it and
# flo + 250 MHz at 4.5 / 22 ns, two sidelobe peaks 9.8 dB apart
OFFSET_CARRIER = FLO + 500e6 / 11


def test_known_tone_gives_its_amplitude_phase_and_power():
    time = np.arange(0.0, 10e-9, STEP)
    for phase_deg in (30.0, -30.0):
        value = 0.01 * np.sin(2 * np.pi * FLO * time + math.radians(phase_deg))
        measured = spectrum.tone(time, value, FLO, 1e-9, 9e-9)
        assert abs(measured) == pytest.approx(0.01, rel=1e-4)
        assert math.degrees(np.angle(measured)) == pytest.approx(phase_deg, abs=0.01)
    assert spectrum.peak_dbm(0.01) == pytest.approx(10 * math.log10(1e-4 / 2 / 50 / 1e-3), abs=1e-9)
    assert spectrum.peak_dbm(0.01) == pytest.approx(-30.0, abs=1e-9)


def test_burst_peak_density_is_analytic():
    time, value = burst(FLO)
    result = spectrum.sideband_rejection(time, value, FLO)
    # one-sided density at the carrier: 2 (A T / 4)^2
    assert result["peak_density"] == pytest.approx(2 * (0.01 * SPAN / 4) ** 2, rel=0.01)
    assert result["peak_frequency"] == pytest.approx(FLO, abs=1e6)


def test_burst_rejection_is_taken_below_the_lo():
    time, value = burst(OFFSET_CARRIER)
    result = spectrum.sideband_rejection(time, value, FLO)
    below = -20 * math.log10(hann_ratio(FLO - 250e6 - OFFSET_CARRIER))
    above = -20 * math.log10(hann_ratio(FLO + 250e6 - OFFSET_CARRIER))
    assert below == pytest.approx(58.51, abs=0.01)
    assert above == pytest.approx(48.70, abs=0.01)
    assert result["rejection_db"] == pytest.approx(below, abs=0.1)


def test_leakage_is_subtracted_before_the_transform():
    time, value = burst(OFFSET_CARRIER, leakage=0.002)
    result = spectrum.sideband_rejection(time, value, FLO, leakage_window=(2e-9, 25e-9))
    assert result["leakage"] == pytest.approx(0.002, rel=1e-3)
    assert result["rejection_db"] == pytest.approx(-20 * math.log10(hann_ratio(-250e6 - 500e6 / 11)), abs=0.1)


def test_rejection_cli_prints_the_worst_record_in_either_order(tmp_path, capsys):
    header = [f"flo = {FLO}", "leakage_window = 2e-9 25e-9"]
    narrow = write_record(tmp_path / "narrow.txt", *burst(OFFSET_CARRIER), header)
    wide = write_record(tmp_path / "wide.txt", *burst(FLO - 500e6 / 11), header)
    worse = -20 * math.log10(hann_ratio(-250e6 + 500e6 / 11))
    for order in ((narrow, wide), (wide, narrow)):
        code, result = figures(capsys, ["rejection", *order])
        assert code == 0
        assert result["rejection_db"] == pytest.approx(worse, abs=0.1)
        assert result["rejection_db"] > 0


def static_record(path, amplitude_i, amplitude_q):
    time = np.arange(0.0, 20e-9, STEP)
    amplitude = np.where(time < 10e-9, amplitude_i, amplitude_q)
    value = amplitude * np.sin(2 * np.pi * FLO * time + 0.3)
    header = [f"flo = {FLO}", "window_i = 2e-9 8e-9", "window_q = 12e-9 18e-9"]
    return write_record(path, time, value, header)


def test_peak_cli_prints_the_weaker_path_in_either_order(tmp_path, capsys):
    weak_q = static_record(tmp_path / "weak_q.txt", 0.02, 0.01)
    weak_i = static_record(tmp_path / "weak_i.txt", 0.01, 0.02)
    for path in (weak_q, weak_i):
        code, result = figures(capsys, ["peak", path])
        assert code == 0
        assert result["peak_dbm"] == pytest.approx(-30.0, abs=0.01)
        assert max(result["peak_i_dbm"], result["peak_q_dbm"]) == pytest.approx(-30.0 + 20 * math.log10(2), abs=0.01)
    for order in ((weak_q, weak_i), (weak_i, weak_q)):
        code, result = figures(capsys, ["peak", *order])
        assert result["peak_i_dbm"] == pytest.approx(-30.0, abs=0.01)
        assert result["peak_q_dbm"] == pytest.approx(-30.0, abs=0.01)


def test_missing_record_fails(tmp_path, capsys):
    code, result = figures(capsys, ["peak", tmp_path / "absent.txt"])
    assert code == 1 and result == {}


def test_garbled_record_fails(tmp_path, capsys):
    path = static_record(tmp_path / "record.txt", 0.01, 0.01)
    lines = path.read_text().split("\n")
    lines[50] = "4.1e-10 volts"
    path.write_text("\n".join(lines))
    code, result = figures(capsys, ["peak", path])
    assert code == 1 and result == {}


def test_short_record_fails(tmp_path, capsys):
    time, value = burst(FLO)
    path = write_record(tmp_path / "short.txt", time[:50], value[:50], [f"flo = {FLO}", "leakage_window = 0 1e-10"])
    code, result = figures(capsys, ["rejection", path])
    assert code == 1 and result == {}


def test_window_outside_the_record_fails(tmp_path, capsys):
    path = static_record(tmp_path / "record.txt", 0.01, 0.01)
    code, result = figures(capsys, ["peak", path, "--window-q", "15e-9", "25e-9"])
    assert code == 1 and result == {}


def test_record_without_leakage_window_fails(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt", *burst(FLO), [f"flo = {FLO}"])
    code, result = figures(capsys, ["rejection", path])
    assert code == 1 and result == {}


def test_undersampled_record_fails():
    time = np.arange(0.0, 20e-9, 1.0 / (4 * FLO))
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sideband_rejection(time, np.sin(2 * np.pi * FLO * time), FLO)
