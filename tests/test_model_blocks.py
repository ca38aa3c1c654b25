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
