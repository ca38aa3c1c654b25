"""Tests of the model's block-run fits and parsers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scripts import model_blocks
from scripts.model_blocks import BlockError

ROOT = Path(__file__).resolve().parent.parent


def settle(time, final, release, delay, tau):
    start = release + delay
    return np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


# Wake-up fit

@pytest.mark.parametrize("delay, tau", [(20e-9, 4e-9), (45e-9, 12e-9), (8e-9, 1.5e-9)])
def test_wake_fit_recovers_delay_and_time_constant(delay, tau):
    print(f"wake fit: dead time {delay * 1e9:g} ns, time constant {tau * 1e9:g} ns")
    time = np.arange(0, 200e-9, 0.5e-9)
    current = settle(time, 5e-4, 5.05e-9, delay, tau)
    found_delay, found_tau = model_blocks.wake_fit(time, current, 5e-4, 5.05e-9)
    assert found_delay == pytest.approx(delay, rel=0.02)
    assert found_tau == pytest.approx(tau, rel=0.02)


def test_wake_fit_keeps_the_last_exit_from_the_band():
    print("wake fit: an overshoot moves the 1% point to its last exit from the band")
    time = np.arange(0, 200e-9, 0.1e-9)
    current = settle(time, 1.0, 0.0, 20e-9, 4e-9)
    bump = 0.03 * np.exp(-(((time - 45e-9) / 3e-9) ** 2))
    plain_delay, plain_tau = model_blocks.wake_fit(time, current, 1.0, 0.0)
    bumped_delay, bumped_tau = model_blocks.wake_fit(time, current + bump, 1.0, 0.0)
    last_exit = 45e-9 + 3e-9 * math.sqrt(math.log(3))
    assert bumped_delay + bumped_tau * math.log(100) == pytest.approx(last_exit, rel=0.01)
    assert bumped_tau > plain_tau


def kicked_settle(time, final, release, delay, kick, peak, tau):
    """A current that rises in 1 ns to peak times final, holds it for kick and then falls back onto final."""
    start = release + delay
    rise = np.clip((time - start) / 1e-9, 0.0, 1.0) * peak
    fall = 1 + (peak - 1) * np.exp(-(time - start - 1e-9 - kick) / tau)
    return final * np.where(time < start + 1e-9 + kick, rise, fall)


def test_wake_fit_takes_the_rise_and_the_last_exit_after_a_kick():
    print("wake fit: a kick of 30 times the final current for 15 ns, then a settle from above")
    time = np.arange(0, 250e-9, 0.5e-9)
    current = kicked_settle(time, 8.6e-6, 5.05e-9, 8e-9, 15e-9, 30.0, 6e-9)
    delay, tau = model_blocks.wake_fit(time, current, 8.6e-6, 5.05e-9)

    # 50% on the rise, 1% where the fall last leaves the band
    half = 5.05e-9 + 8e-9 + 0.5 / 30 * 1e-9
    last_exit = 5.05e-9 + 8e-9 + 16e-9 + 6e-9 * math.log(29 / 0.01)
    print(f"wake fit: dead time {delay * 1e9:.2f} ns, time constant {tau * 1e9:.2f} ns")
    assert 5.05e-9 + delay + tau * math.log(2) == pytest.approx(half, abs=0.1e-9)
    assert 5.05e-9 + delay + tau * math.log(100) == pytest.approx(last_exit, abs=0.3e-9)
    assert tau == pytest.approx((last_exit - half) / math.log(50), rel=0.02)


def test_wake_fit_fails_when_the_run_ends_unsettled():
    print("wake fit: a run that ends 5% short fails")
    time = np.arange(0, 100e-9, 0.5e-9)
    current = settle(time, 0.95, 5e-9, 20e-9, 4e-9)
    with pytest.raises(BlockError):
        model_blocks.wake_fit(time, current, 1.0, 5e-9)


def test_wake_fit_fails_without_a_rise():
    print("wake fit: a current that never rises fails")
    time = np.arange(0, 100e-9, 0.5e-9)
    with pytest.raises(BlockError):
        model_blocks.wake_fit(time, np.full_like(time, 1e-6), 5e-4, 5e-9)


# Block runs with a stand-in for ngspice

SWEEP_STATES = {"full": 0, "unit": 1, 32: 2, 16: 3, 8: 4, 2: 5, 1: 6}
REPLICA_OHM = 300.0
FULL_I, FULL_Q = 5.2e-4, 5.1e-4


def state_currents(full, states=SWEEP_STATES):
    """Path current at each sweep state, a little off the ideal code so that each code is told apart."""
    currents = {}
    for key in states:
        if key == "full":
            currents[key] = full
        elif key == "unit":
            currents[key] = full / 693
        else:
            currents[key] = full * key / 63 * (1 + 0.002 * key)
    return currents


def write_sweep(path, states=SWEEP_STATES):
    currents = {side: state_currents(full, states) for side, full in (("i", FULL_I), ("q", FULL_Q))}
    last = max(states.values())
    lines = [" v(v-sweep) drop_i drop_q replica_ohm supply"]
    for step in range(10 * last + 1):
        state = step / 10
        level = {}
        for side in ("i", "q"):
            points = sorted((index, currents[side][key]) for key, index in states.items())
            level[side] = float(np.interp(state, [index for index, _ in points], [value for _, value in points]))
        lines.append(f" {state:.3f} {level['i'] * REPLICA_OHM:.9e} {level['q'] * REPLICA_OHM:.9e} "
                     f"{REPLICA_OHM:.6f} 1.2")
    path.write_text("\n".join(lines) + "\n")


def write_pole(path, pole):
    frequency = np.logspace(6, 11, 51)
    magnitude = 250 / np.abs(1 + 1j * frequency / pole)
    rows = "".join(f" {f:.6e} {m:.6e}\n" for f, m in zip(frequency, magnitude))
    path.write_text(" frequency magnitude\n" + rows)


def stand_in(tmp_path, monkeypatch, outputs):
    """A run folder, header and netlist, with an ngspice on the path that hands back the files in outputs."""
    staging = tmp_path / "staging"
    staging.mkdir()
    for name, writer in outputs.items():
        writer(staging / name)
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ncp {staging}/* .\necho 'release = 5.05e-09'\necho model_deck_complete\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    header = write(tmp_path / "header.spice", ".param vdd=1.2\n.param vddd=1.2\n")
    netlist = write(tmp_path / "cells.spice", "* cells\n")
    return run_dir, header, netlist


def sweep_outputs(states=SWEEP_STATES):
    return {"currents.txt": lambda path: write_sweep(path, states),
            "pole_i.txt": lambda path: write_pole(path, 0.39e9),
            "pole_q.txt": lambda path: write_pole(path, 0.41e9)}


def test_currents_read_codes_2_and_1_from_the_low_range_states(tmp_path, monkeypatch):
    print("currents: codes 2 and 1 come from sweep states 5 and 6")
    run_dir, header, netlist = stand_in(tmp_path, monkeypatch, sweep_outputs())
    result, _ = model_blocks.measure_currents(run_dir, header, netlist)
    for path, full in (("i", FULL_I), ("q", FULL_Q)):
        wanted = state_currents(full)
        print(f"currents: {path.upper()} path {result[f'settled_{path}'][1]:.4g} A at code 1, "
              f"{result[f'settled_{path}'][2]:.4g} A at code 2")
        assert sorted(result[f"settled_{path}"]) == [1, 2, 8, 16, 32, 63]
        for code in (1, 2, 8, 16, 32):
            assert result[f"settled_{path}"][code] == pytest.approx(wanted[code], rel=1e-6)
        assert result[f"settled_{path}"][63] == pytest.approx(full, rel=1e-6)


@pytest.mark.parametrize("states", [
    {"full": 0, "unit": 1, 32: 2, 16: 3, 8: 4},
    {"full": 0, "unit": 1, 32: 2, 16: 3, 8: 4, 1: 5, 2: 6},
    {"full": 0, "unit": 1, 32: 2, 16: 3, 8: 4, 4: 5, 1: 6},
])
def test_currents_fail_without_codes_2_and_1_or_with_them_swapped(tmp_path, monkeypatch, states):
    print(f"currents: a sweep over states {states} fails")
    run_dir, header, netlist = stand_in(tmp_path, monkeypatch, sweep_outputs(states))
    with pytest.raises(BlockError):
        model_blocks.measure_currents(run_dir, header, netlist)


WAKE_COLUMNS = ["drop_i_63", "drop_q_16", "drop_i_8", "drop_q_32", "drop_i_1", "drop_q_2"]

# dead time, kick and time constant of each column's stand-in settle
WAKE_SHAPES = {63: (20e-9, 0.0, 4e-9), 16: (22e-9, 0.0, 7e-9), 8: (24e-9, 0.0, 10e-9),
               32: (21e-9, 0.0, 5e-9), 2: (12e-9, 15e-9, 9e-9), 1: (10e-9, 15e-9, 14e-9)}


def wake_settled():
    settled = {"resistance": REPLICA_OHM}
    for path, full in (("i", FULL_I), ("q", FULL_Q)):
        currents = state_currents(full)
        settled[f"settled_{path}"] = {63: full, **{code: currents[code] for code in (32, 16, 8, 2, 1)}}
    return settled


def write_wake(path, columns=WAKE_COLUMNS, data=None):
    settled = wake_settled()
    time = np.arange(0, 250e-9, 0.5e-9)
    table = [time]
    for name in columns:
        _, side, code = name.split("_")
        source = int(code) if data is None else data[name]
        delay, kick, tau = WAKE_SHAPES[source]
        final = settled[f"settled_{side}"][source]
        if kick:
            current = kicked_settle(time, final, 5.05e-9, delay, kick, 20.0, tau)
        else:
            current = settle(time, final, 5.05e-9, delay, tau)
        table.append(current * REPLICA_OHM)
    rows = "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in np.array(table).T)
    path.write_text(" time " + " ".join(columns) + "\n" + rows)


def test_wake_up_fits_each_code_from_its_own_column(tmp_path, monkeypatch):
    print("wake-up: six columns, codes 2 and 1 with a kick")
    run_dir, header, netlist = stand_in(tmp_path, monkeypatch, {"wake_up.txt": write_wake})
    fits, _ = model_blocks.measure_wake_up(run_dir, header, netlist, wake_settled())
    assert sorted(fits) == [1, 2, 8, 16, 32, 63]
    for code in (63, 8, 2, 1):
        delay, kick, tau = WAKE_SHAPES[code]
        found_delay, found_tau = fits[code]
        print(f"wake-up: code {code}, dead time {found_delay * 1e9:.2f} ns, time constant {found_tau * 1e9:.2f} ns")
        if kick:
            # the fit runs through the kick's rise and its last exit from the band
            last_exit = delay + 1e-9 + kick + tau * math.log(19 / 0.01)
            assert found_delay + found_tau * math.log(100) == pytest.approx(last_exit, abs=0.3e-9)
            assert found_delay + found_tau * math.log(2) == pytest.approx(delay + 0.5 / 20 * 1e-9, abs=0.1e-9)
        else:
            assert found_delay == pytest.approx(delay, rel=0.02)
            assert found_tau == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("columns, data", [
    (WAKE_COLUMNS[:4], None),
    (WAKE_COLUMNS, {"drop_i_63": 63, "drop_q_16": 16, "drop_i_8": 8, "drop_q_32": 32, "drop_i_1": 2, "drop_q_2": 1}),
    (WAKE_COLUMNS[:4] + ["drop_q_2", "drop_i_1"], None),
])
def test_wake_up_fails_without_codes_2_and_1_or_with_them_swapped(tmp_path, monkeypatch, columns, data):
    print(f"wake-up: columns {' '.join(columns)} with data {data} fail")
    run_dir, header, netlist = stand_in(tmp_path, monkeypatch,
                                        {"wake_up.txt": lambda path: write_wake(path, columns, data)})
    with pytest.raises(BlockError):
        model_blocks.measure_wake_up(run_dir, header, netlist, wake_settled())


# Baseband pole

def test_single_pole_is_recovered():
    print("pole: one pole at 0.45 GHz sampled at 10 points a decade")
    frequency = np.logspace(6, 11, 51)
    magnitude = 250 / np.abs(1 + 1j * frequency / 0.45e9)
    assert model_blocks.pole_frequency(frequency, magnitude) == pytest.approx(0.45e9, rel=0.02)


@pytest.mark.parametrize("first, second", [(0.4e9, 2e9), (2e9, 0.4e9)])
def test_two_pole_response_gives_its_3db_point(first, second):
    print(f"pole: poles at {first / 1e9:g} and {second / 1e9:g} GHz")
    frequency = np.logspace(6, 11, 51)
    magnitude = 250 / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    # |H|^2 = 1/2 solves (1 + x/a^2)(1 + x/b^2) = 2 for x = f^2
    a, b = first ** 2, second ** 2
    x = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b)) / 2
    assert model_blocks.pole_frequency(frequency, magnitude) == pytest.approx(math.sqrt(x), rel=0.02)


def test_pole_fails_without_a_3db_fall():
    print("pole: a flat response fails")
    frequency = np.logspace(6, 9, 31)
    with pytest.raises(BlockError):
        model_blocks.pole_frequency(frequency, np.full_like(frequency, 200.0))


# Correlation with the LO

def lo_record(amplitude, phase_deg, frequency=5.6e9, lo_start=0.0, leakage=0.0):
    # uneven steps, as a transient with a held maximum step gives
    steps = np.tile([1 / (14 * frequency), 0.4 / (14 * frequency), 0.6 / (14 * frequency)], 2000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    angle = 2 * np.pi * frequency * (time - lo_start)
    signal = amplitude * np.sin(angle + np.radians(phase_deg)) + leakage * np.cos(angle) + 0.01
    return time, signal


def settle_record(tau, frequency=5.6e9, ripple=0.05, step=3e-9, rise=50e-12):
    """A DAC node stepping from 0.1 V to 0.4 V through one pole, with ripple at twice the LO."""
    time = np.arange(0.0, 30e-9, 1.0 / (14 * frequency))
    response = np.zeros_like(time)
    for offset in np.linspace(0.0, rise, 11):
        response += np.where(time > step + offset, 1 - np.exp(-(time - step - offset) / tau), 0.0) / 11
    value = 0.1 + 0.3 * response + ripple * 0.3 * response * np.sin(4 * np.pi * frequency * time)
    return time, value, step, step + 7e-9, frequency


@pytest.mark.parametrize("tau", [1.06e-9, 0.41e-9, 0.1e-9])
def test_settle_pole_recovers_the_time_constant(tau):
    time, value, step, read, frequency = settle_record(tau)
    pole = model_blocks.settle_pole(time, value, step, read, frequency)
    assert pole == pytest.approx(1 / (2 * math.pi * tau), rel=0.02)


def test_settle_pole_of_a_falling_step_has_the_same_sign():
    time, value, step, read, frequency = settle_record(0.5e-9)
    assert model_blocks.settle_pole(time, 0.5 - value, step, read, frequency) == pytest.approx(
        1 / (2 * math.pi * 0.5e-9), rel=0.02)


def test_settle_pole_fails_without_a_step_or_outside_the_run():
    time, value, step, read, frequency = settle_record(0.5e-9)
    with pytest.raises(BlockError, match="does not move"):
        model_blocks.settle_pole(time, np.full_like(time, 0.2), step, read, frequency)
    with pytest.raises(BlockError, match="outside"):
        model_blocks.settle_pole(time, value, step, 28e-9, frequency)


@pytest.mark.parametrize("phase", [30.0, -30.0, 120.0, -150.0])
def test_correlation_gives_amplitude_and_signed_phase(phase):
    print(f"correlation: 3 mV at {phase:+g} degrees")
    time, signal = lo_record(3e-3, phase, lo_start=1e-9)
    amplitude, found = model_blocks.correlate(time, signal, 5.6e9, 20e-9, lo_start=1e-9)
    assert amplitude == pytest.approx(3e-3, rel=0.005)
    assert found == pytest.approx(phase, abs=0.5)


def test_correlation_reads_a_cosine_as_a_90_degree_lead():
    print("correlation: a cosine of the LO leads its sine by 90 degrees")
    time, signal = lo_record(0.0, 0.0, leakage=2e-3)
    amplitude, phase = model_blocks.correlate(time, signal, 5.6e9, 20e-9)
    assert amplitude == pytest.approx(2e-3, rel=0.005)
    assert phase == pytest.approx(90.0, abs=0.5)


def test_correlation_fails_outside_the_run():
    print("correlation: a window past the end of the run fails")
    time, signal = lo_record(3e-3, 0.0)
    with pytest.raises(BlockError):
        model_blocks.correlate(time, signal, 5.6e9, time[-1] - 1e-9)


@pytest.mark.parametrize("phase", [-100.0, 25.0])
def test_mixer_response_takes_off_leakage_and_transformer(phase):
    print(f"mixer: 2/pi at {phase:+g} degrees through a transformer of 0.54 at +40 degrees")
    frequency, current = 5.6e9, 5e-4
    transformer = 0.54 * complex(math.cos(math.radians(40)), math.sin(math.radians(40)))
    amplitude = 50 * abs(transformer) * current * 2 / math.pi
    time, leakage = lo_record(2e-4, 60.0, frequency)
    _, signal = lo_record(amplitude, phase + 40.0, frequency)
    windows = [model_blocks.phasor(*model_blocks.correlate(time, record, frequency, 20e-9))
               for record in (leakage, leakage + signal)]
    gain, found = model_blocks.mixer_response(windows[1], windows[0], transformer, current)
    assert gain == pytest.approx(2 / math.pi, rel=0.005)
    assert found == pytest.approx(phase, abs=0.5)


# ngspice output

def write(path, text):
    path.write_text(text)
    return path


def test_table_is_read_by_its_names(tmp_path):
    print("table: a wrdata file with its vector names")
    path = write(tmp_path / "pole.txt", " frequency magnitude\n 1e6 250\n 1e7 249\n 1e8 240\n")
    frequency, columns = model_blocks.read_table(path, ["magnitude"])
    assert list(frequency) == [1e6, 1e7, 1e8]
    assert list(columns["magnitude"]) == [250, 249, 240]


@pytest.mark.parametrize("text", [
    "",
    " frequency phase\n 1e6 250\n 1e7 249\n",
    " frequency magnitude\n 1e6 250\n 1e7 nonsense\n",
    " frequency magnitude\n 1e6 250\n 1e7\n",
    " frequency magnitude\n 1e6 250\n",
    " frequency magnitude\n 1e7 250\n 1e6 249\n",
    " frequency magnitude\n 1e6 250\n 1e7 nan\n",
])
def test_garbled_table_fails(tmp_path, text):
    print("table: a garbled or short wrdata file fails")
    with pytest.raises(BlockError):
        model_blocks.read_table(write(tmp_path / "pole.txt", text), ["magnitude"])


def test_missing_table_fails(tmp_path):
    print("table: a missing file fails")
    with pytest.raises(BlockError):
        model_blocks.read_table(tmp_path / "absent.txt", ["magnitude"])


def test_printed_values_are_read_once_each():
    print("log: printed values")
    text = "No. of Data Rows : 1\nrelease = 5.0500000000e-09\nlo_frequency = 5.6e9\n"
    assert model_blocks.read_printed(text, ["release", "lo_frequency"], "log") == {
        "release": 5.05e-9, "lo_frequency": 5.6e9}


@pytest.mark.parametrize("text", [
    "release = 5.05e-09\n",
    "release = 5.05e-09\nrelease = 5.05e-09\nlo_frequency = 4e9\n",
    "release = junk\nlo_frequency = 4e9\n",
])
def test_missing_or_garbled_printed_values_fail(text):
    print("log: a missing, repeated or garbled value fails")
    with pytest.raises(BlockError):
        model_blocks.read_printed(text, ["release", "lo_frequency"], "log")


@pytest.mark.parametrize("text", [
    "Circuit: deck\nError: unknown subckt: xdut\nmodel_deck_complete\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08\nrun simulation(s) aborted\n",
    "Note: Transient op started\nmodel_deck_complete\n",
    "Circuit: deck\nNo. of Data Rows : 1\n",
])
def test_failed_log_fails(text):
    print("log: an error, an abort or a missing end fails")
    with pytest.raises(BlockError):
        model_blocks.check_log(text, "log")


def test_deck_keeps_its_title_first(tmp_path):
    print("deck: the header and parameters follow the title line")
    body = write(tmp_path / "body.sp", "a title\nr1 a 0 1k\n.end\n")
    header = write(tmp_path / "header.spice", ".param vdd=1.2\n")
    netlist = write(tmp_path / "cells.spice", "* cells\n")
    lines = model_blocks.deck_text(body, header, netlist, params={"flo": 5.6e9}).split("\n")
    assert lines[0] == "a title"
    assert f".include {header.resolve()}" in lines
    assert ".param flo=5.6e+09" in lines
    assert lines.index(".param flo=5.6e+09") < lines.index("r1 a 0 1k")


# Whole command

def run_command(tmp_path, ngspice_script):
    tools = tmp_path / "tools"
    tools.mkdir()
    if ngspice_script is not None:
        fake = tools / "ngspice"
        fake.write_text(ngspice_script)
        fake.chmod(0o755)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    environment = dict(os.environ)
    # with no script, the path holds no ngspice at all
    environment.update({
        "PATH": str(tools) if ngspice_script is None else f"{tools}:{os.environ['PATH']}",
        "SIGNOFF_DIR": str(run_dir),
        "SIGNOFF_HEADER": str(write(tmp_path / "header.spice", ".param vdd=1.2\n.param vddd=1.2\n")),
        "SIGNOFF_NETLIST": str(write(tmp_path / "cells.spice", "* cells\n")),
        "SIGNOFF_CORNER": "tt_1v20_25c",
    })
    return subprocess.run([sys.executable, "-m", "scripts.model_blocks"], cwd=ROOT, env=environment,
                          capture_output=True, text=True), run_dir


@pytest.mark.parametrize("script", [
    "#!/bin/sh\necho 'garbled output'\nexit 0\n",
    "#!/bin/sh\necho 'model_deck_complete'\nexit 0\n",
    "#!/bin/sh\necho 'Error: no such device'\necho model_deck_complete\nexit 0\n",
    "#!/bin/sh\nexit 1\n",
    None,
])
def test_command_fails_without_figures_on_a_bad_run(tmp_path, script):
    print("command: garbled, empty, failed or missing ngspice gives no figure and a non-zero exit")
    completed, run_dir = run_command(tmp_path, script)
    assert completed.returncode != 0
    assert " = " not in completed.stdout
    assert not (run_dir / "model_parameters.txt").exists()
