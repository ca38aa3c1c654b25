"""Tests of the real-number model, run in Icarus through scripts/model_run.py."""

import math
from pathlib import Path

import numpy as np
import pytest

from scripts import envelope, model_parameters, model_run, spectrum

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_typical.txt"
VALUES = model_parameters.read(PARAMETERS)
FLO = 5.6e9
RAISED_COSINE = [9, 26, 41, 53, 60, 63, 60, 53, 41, 26, 9]
ENABLE_I, ENABLE_Q, POLARITY_I = 1, 2, 4


def at_flo(name, axis="mixer_frequencies"):
    return float(np.interp(FLO, VALUES[axis], VALUES[name]))


def hand_carrier(path, current):
    """rf_out of one path as a complex amplitude against sin(2 pi flo t), without leakage."""
    amplitude = current * at_flo(f"mixer_gain_{path}") * at_flo("transformer_gain", "transformer_frequencies") * 50.0
    phase = at_flo(f"mixer_phase_{path}_deg") + at_flo("transformer_phase_deg", "transformer_frequencies")
    return amplitude * np.exp(1j * math.radians(phase))


def hand_leakage():
    return at_flo("leakage") * np.exp(1j * math.radians(at_flo("leakage_phase_deg")))


def pulse_figures(record):
    """Fitted peak, shape error and carrier phase of a one-pulse record, leakage subtracted."""
    grid, baseband = envelope.demodulate(record.time, record.value, FLO, 0.0)
    start, end = record.window("leakage_window")
    leakage = np.mean(baseband[(grid > start) & (grid < end)])
    pulse = baseband - leakage
    amplitude = np.abs(pulse)
    pulses = envelope.find_pulses(grid, amplitude)
    assert len(pulses) == 1
    centre, gain, error = envelope.fit_pulse(grid, amplitude, *pulses[0])
    return gain, error, np.degrees(np.angle(pulse[np.argmin(np.abs(grid - centre))]))


def dead_time_window(record, values=VALUES):
    """Span after the release in which no reference has started, so only leakage leaves."""
    release = record.number("release")
    return release + 1e-9, release + 0.8 * min(values["wake_delay"])


def settle_time(record, level, values=VALUES):
    """Time from the release until the I path's carrier stays within 1% of level."""
    grid, baseband = envelope.demodulate(record.time, record.value, FLO, 0.0)
    start, end = dead_time_window(record, values)
    amplitude = np.abs(baseband - np.mean(baseband[(grid > start) & (grid < end)]))
    before = grid < record.window("window_i")[0]
    outside = np.flatnonzero(before & (np.abs(amplitude - level) > 0.01 * level))
    return grid[outside[-1]] - record.number("release")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    print("test_model: compiling the model with the typical test parameters")
    return model_run.Model(PARAMETERS, tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def full_scale(model):
    return model.static(FLO, name="full_scale")


@pytest.fixture(scope="module")
def x_pulse(model):
    return pulse_figures(model.pulse(RAISED_COSINE, ENABLE_I, FLO, name="x_pulse"))


def test_leakage_leaves_from_the_release(full_scale):
    asleep = spectrum.tone(full_scale.time, full_scale.value, FLO, 0.0, full_scale.number("release"))
    awake = spectrum.tone(full_scale.time, full_scale.value, FLO, *dead_time_window(full_scale))
    print(f"test_model: leakage {1e3 * abs(awake):.4f} mV at {np.degrees(np.angle(awake)):.2f} deg")
    assert abs(asleep) == 0.0
    assert abs(awake - hand_leakage()) < 1e-3 * abs(hand_leakage())


def test_static_full_scale_matches_the_hand_figure(full_scale):
    for path, window in (("i", "window_i"), ("q", "window_q")):
        measured = spectrum.tone(full_scale.time, full_scale.value, FLO, *full_scale.window(window))
        carrier = hand_carrier(path, VALUES[f"full_scale_{path}"][0])
        print(f"test_model: {path} path {spectrum.peak_dbm(abs(measured - hand_leakage())):.3f} dBm "
              f"and {spectrum.peak_dbm(abs(measured)):.3f} dBm with leakage, hand {spectrum.peak_dbm(abs(carrier)):.3f} dBm")
        assert spectrum.peak_dbm(abs(measured - hand_leakage())) == pytest.approx(spectrum.peak_dbm(abs(carrier)), abs=0.1)
        assert envelope.wrap_degrees(np.degrees(np.angle(measured - hand_leakage()) - np.angle(carrier))) \
            == pytest.approx(0.0, abs=0.5)


def test_raised_cosine_plays_x_on_i_and_y_on_q(model, x_pulse):
    x_peak, x_error, x_phase = x_pulse
    y_peak, y_error, y_phase = pulse_figures(model.pulse(RAISED_COSINE, ENABLE_Q, FLO, name="y_pulse"))
    lead = envelope.wrap_degrees(y_phase - x_phase)
    print(f"test_model: X {1e3 * x_peak:.3f} mV {x_error:.2f} %, Y {1e3 * y_peak:.3f} mV {y_error:.2f} %, "
          f"Y leads by {lead:.2f} deg")

    # the top step holds 441 of the 693 full-scale units
    for peak, path in ((x_peak, "i"), (y_peak, "q")):
        assert peak == pytest.approx(abs(hand_carrier(path, VALUES[f"full_scale_{path}"][0] * 441 / 693)), rel=0.02)
    assert x_error < 3.0 and y_error < 3.0
    hand_lead = at_flo("mixer_phase_q_deg") - at_flo("mixer_phase_i_deg")
    assert hand_lead == pytest.approx(90.0, abs=2.0)
    assert lead == pytest.approx(hand_lead, abs=0.5)

    # demodulation against a cosine puts a sine carrier 90 degrees back
    assert envelope.wrap_degrees(x_phase - np.degrees(np.angle(hand_carrier("i", 1.0))) + 90.0) == pytest.approx(0.0, abs=0.5)


def test_polarity_turns_the_carrier_over(model, x_pulse):
    peak, _, phase = pulse_figures(model.pulse(RAISED_COSINE, ENABLE_I | POLARITY_I, FLO, name="x_inverted"))
    turn = envelope.wrap_degrees(phase - x_pulse[2])
    print(f"test_model: polarity turns the carrier by {turn:.2f} deg")
    assert abs(turn) == pytest.approx(180.0, abs=0.5)
    assert peak == pytest.approx(x_pulse[0], rel=0.005)


def test_no_output_while_asleep(model):
    record = model.static(FLO, power_down=True, name="asleep")
    assert np.max(np.abs(record.value)) == 0.0


def test_no_carrier_with_lo_enable_low(model):
    record = model.static(FLO, lo_enable=False, name="parked")
    assert np.max(np.abs(record.value)) == 0.0


def test_code_16_wakes_later_than_63(model, full_scale):
    low = model.static(FLO, amplitude=16, name="code_16")
    settled = {}
    for code, record in ((63, full_scale), (16, low)):
        settled[code] = abs(spectrum.tone(record.time, record.value, FLO, *record.window("window_i")) - hand_leakage())
    times = {code: settle_time(record, settled[code]) for code, record in ((63, full_scale), (16, low))}
    print(f"test_model: within 1% after {1e9 * times[63]:.1f} ns at code 63 and {1e9 * times[16]:.1f} ns at code 16")
    assert times[16] > times[63] + 5e-9

    # dead time, then 1% after ln(100) time constants, plus the filter's delay
    for code, index in ((63, 0), (16, 1)):
        expected = VALUES["wake_delay"][index] + math.log(100.0) * VALUES["wake_tau"][index]
        assert times[code] == pytest.approx(expected, abs=1e-9)
    assert settled[16] / settled[63] == pytest.approx(VALUES["transfer_i"][1], rel=0.005)


def i_path_level(record):
    return abs(spectrum.tone(record.time, record.value, FLO, *record.window("window_i")) - hand_leakage())


def test_code_1_wakes_on_its_own_figures(model, full_scale):
    record = model.static(FLO, amplitude=1, name="code_1")
    level = i_path_level(record)
    time = settle_time(record, level)
    expected = VALUES["wake_delay"][4] + math.log(100.0) * VALUES["wake_tau"][4]
    print(f"test_model: within 1% after {1e9 * time:.1f} ns at code 1, {1e9 * expected:.1f} ns from its figures")
    assert time == pytest.approx(expected, abs=1e-9)
    assert level / i_path_level(full_scale) == pytest.approx(VALUES["transfer_i"][0] / 8, rel=0.005)


def test_wake_figures_run_linear_in_1_over_code(tmp_path):
    # Give codes 8, 2 and 1 far apart figures, so that each reading of the table lands elsewhere
    values = dict(VALUES, wake_delay=[20e-9, 20e-9, 20e-9, 60e-9, 100e-9], wake_tau=[2e-9, 2e-9, 2e-9, 6e-9, 10e-9])
    path = tmp_path / "spread.txt"
    model_parameters.write(path, values)
    model = model_run.Model(path, tmp_path / "spread")

    # code 4 lies a third of the way from 1/8 to 1/2, code 1 on the table's last point
    for code, delay, tau in ((4, 20e-9 + 40e-9 / 3, 2e-9 + 4e-9 / 3), (1, 100e-9, 10e-9)):
        record = model.static(FLO, amplitude=code, name=f"spread_{code}")
        time = settle_time(record, i_path_level(record), values)
        expected = delay + math.log(100.0) * tau
        print(f"test_model: spread table, code {code} within 1% after {1e9 * time:.1f} ns, "
              f"{1e9 * expected:.1f} ns linear in 1/code")
        assert time == pytest.approx(expected, abs=1e-9)


def test_vvp_failure_is_an_error(model):
    with pytest.raises(model_run.ModelError):
        model.run("bad_mode", ["+mode=none"], {})


def test_short_record_is_an_error(full_scale, tmp_path):
    lines = full_scale.path.read_text().split("\n")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(model_run.ModelError):
        model_run.check_record(short, {})


def test_missing_or_garbled_parameters_are_an_error(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.Model(tmp_path / "absent.txt", tmp_path / "absent")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMETERS.read_text().replace("filter_pole_i = ", "filter_pole_i = fast "))
    with pytest.raises(model_run.ModelError):
        model_run.Model(garbled, tmp_path / "garbled")


def test_run_folder_in_the_source_tree_is_refused():
    with pytest.raises(model_run.ModelError):
        model_run.Model(PARAMETERS, ROOT / "model" / "run")
    assert not (ROOT / "model" / "run").exists()


def pulse_with_poles(tmp_path, parked, switching):
    values = dict(VALUES, filter_pole_i=[parked], filter_pole_q=[parked],
                  switching_pole_i=[switching] * 3, switching_pole_q=[switching] * 3)
    path = tmp_path / f"poles_{parked:.3g}_{switching:.3g}.txt"
    model_parameters.write(path, values)
    model = model_run.Model(path, tmp_path / f"run_{parked:.3g}_{switching:.3g}")
    return pulse_figures(model.pulse(RAISED_COSINE, ENABLE_I, FLO, name="poles"))


def test_pulse_takes_the_switching_pole(tmp_path, x_pulse):
    typical_peak = x_pulse[0]
    slow_switching_peak = pulse_with_poles(tmp_path, VALUES["filter_pole_i"][0], 50e6)[0]
    slow_parked_peak = pulse_with_poles(tmp_path, 50e6, VALUES["switching_pole_i"][1])[0]
    print(f"test_model: pulse peak {1e3 * typical_peak:.3f} mV, {1e3 * slow_switching_peak:.3f} mV with a "
          f"50 MHz switching pole, {1e3 * slow_parked_peak:.3f} mV with a 50 MHz parked pole")
    assert slow_switching_peak < 0.95 * typical_peak
    assert slow_parked_peak == pytest.approx(typical_peak, rel=0.005)
