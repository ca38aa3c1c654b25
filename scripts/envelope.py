"""Envelope measurement of a drive burst."""

import argparse
import math
import os
import sys

import numpy as np

PULSE_LENGTH = 22e-9
SAMPLES_PER_PERIOD = 32
TIMELINE_FILE = "pulse_timeline.txt"
TIMELINE_NAMES = ("flo", "lo_start", "leakage_from", "leakage_to")


class MeasurementError(Exception):
    pass


def load_columns(path, count):
    """Read an ngspice wrdata file with `count` (time, value) column pairs."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise MeasurementError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    if len(rows) < 100:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time is not increasing")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def read_timeline(path):
    """LO frequency, LO start and leakage window that a pulse run wrote as name = value lines."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, separator, value = (field.strip() for field in line.partition("="))
        if not separator or name not in TIMELINE_NAMES or name in values:
            raise MeasurementError(f"{path}:{number}: unexpected line: {line.strip()[:60]}")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {value[:60]}")
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{path}:{number}: not a finite number: {value[:60]}")
    missing = [name for name in TIMELINE_NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if not values["flo"] > 0:
        raise MeasurementError(f"{path}: LO frequency is not positive")
    if not values["leakage_from"] < values["leakage_to"]:
        raise MeasurementError(f"{path}: leakage window ends before it starts")
    return values


def add_timeline_options(parser):
    parser.add_argument("--flo", type=float, help="LO frequency, read from the run's timeline when not given")
    parser.add_argument("--lo-start", type=float, help="time at which the LO cosine has phase 0")
    parser.add_argument("--leakage", type=float, nargs=2, metavar=("FROM", "TO"))
    parser.add_argument("--timeline", help=f"the run's timeline file, by default {TIMELINE_FILE} beside the record")


def resolve_timeline(options):
    """flo, LO start and leakage window from the options, and from the run's timeline for any not given."""
    if options.flo is not None and options.lo_start is not None and options.leakage is not None:
        return options.flo, options.lo_start, tuple(options.leakage)
    path = options.timeline or os.path.join(os.path.dirname(options.record), TIMELINE_FILE)
    print(f"envelope: reading the timeline in {path}", file=sys.stderr)
    timeline = read_timeline(path)
    flo = timeline["flo"] if options.flo is None else options.flo
    lo_start = timeline["lo_start"] if options.lo_start is None else options.lo_start
    leakage = (timeline["leakage_from"], timeline["leakage_to"]) if options.leakage is None else tuple(options.leakage)
    return flo, lo_start, leakage


def demodulate(time, signal, flo, reference_time):
    """Complex baseband of `signal` against a cosine LO of phase 0 at reference_time."""
    step = 1.0 / (flo * SAMPLES_PER_PERIOD)
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    mixed = 2.0 * values * np.exp(-2j * np.pi * flo * (grid - reference_time))

    # average over exactly one LO period, which nulls the 2 flo product
    kernel = np.ones(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    baseband = np.convolve(mixed, kernel, mode="same")
    return grid, baseband


def raised_cosine(time, centre, length=PULSE_LENGTH):
    phase = (time - centre) / length
    shape = 0.5 * (1.0 + np.cos(2.0 * np.pi * phase))
    return np.where(np.abs(phase) < 0.5, shape, 0.0)


def find_pulses(time, amplitude, fraction=0.2, bridge=2e-9):
    """Spans of time where the amplitude is above `fraction` of its maximum.

    Spans less than `bridge` apart are one pulse, because a staircase step that sits
    at the threshold crosses it several times on the ripple.
    """
    peak = np.max(amplitude)
    if not peak > 0:
        raise MeasurementError("no signal")
    above = amplitude > fraction * peak
    edges = np.flatnonzero(np.diff(above.astype(int)))
    if above[0]:
        raise MeasurementError("record starts inside a pulse")
    if above[-1]:
        raise MeasurementError("record ends inside a pulse")
    spans = []
    for index in range(0, len(edges), 2):
        start, end = time[edges[index] + 1], time[edges[index + 1]]
        if spans and start - spans[-1][1] < bridge:
            spans[-1] = (spans[-1][0], end)
        else:
            spans.append((start, end))
    return spans


def fit_pulse(time, amplitude, start, end, margin=2e-9, ideal=None):
    """Best-fit gain and centre of an ideal envelope; rms error in % of the fitted peak.

    ideal takes the time from the pulse's centre and defaults to the 22 ns raised cosine.
    """
    if ideal is None:
        def ideal(offset):
            return raised_cosine(offset, 0.0)
    guess = 0.5 * (start + end)
    window = (time > guess - PULSE_LENGTH / 2 - margin) & (time < guess + PULSE_LENGTH / 2 + margin)
    best = None
    for centre in guess + np.arange(-3e-9, 3e-9, 5e-12):
        shape = ideal(time[window] - centre)
        gain = np.dot(amplitude[window], shape) / np.dot(shape, shape)
        error = np.sqrt(np.mean((amplitude[window] - gain * shape) ** 2))
        if best is None or error < best[2]:
            best = (centre, gain, error)
    centre, gain, error = best
    if not gain > 0:
        raise MeasurementError("fitted gain is not positive")
    return centre, gain, 100.0 * error / gain


def measure_pulses(time, signal, flo, reference_time, leakage_window, names=("x", "y")):
    """Shape error and carrier phase of each pulse of a burst record."""
    grid, baseband = demodulate(time, signal, flo, reference_time)
    quiet = (grid > leakage_window[0]) & (grid < leakage_window[1])
    if np.count_nonzero(quiet) < SAMPLES_PER_PERIOD:
        raise MeasurementError("leakage window holds less than one LO period")
    leakage = np.mean(baseband[quiet])
    envelope = baseband - leakage
    amplitude = np.abs(envelope)
    pulses = find_pulses(grid, amplitude)
    if len(pulses) != len(names):
        raise MeasurementError(f"found {len(pulses)} pulses, expected {len(names)}")
    results = {}
    for name, (start, end) in zip(names, pulses):
        centre, gain, error = fit_pulse(grid, amplitude, start, end)
        index = np.argmin(np.abs(grid - centre))
        results[name] = {
            "centre": centre,
            "peak": gain,
            "error_pct": error,
            "phase_deg": np.degrees(np.angle(envelope[index])),
        }
    return results, abs(leakage)


def leakage_dbc(leakage, peaks):
    """LO leakage in dB against the smaller pulse peak, the worst case."""
    smallest = min(peaks)
    if not (leakage > 0 and smallest > 0):
        raise MeasurementError("leakage or pulse peak is not positive")
    return 20.0 * math.log10(leakage / smallest)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def mean_power(time, current, voltage, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("power window is empty")
    power = -voltage * current
    return np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Shape error, carrier phase and power of an X then Y burst")
    parser.add_argument("record", help="wrdata file: time, v(rf_out), time, v(vdd), time, i(vdd supply)")
    add_timeline_options(parser)
    options = parser.parse_args(arguments)

    try:
        flo, lo_start, leakage_window = resolve_timeline(options)
        print(f"envelope: reading {options.record} at a {flo / 1e9:.4g} GHz LO", file=sys.stderr)
        time, (signal, supply, current) = load_columns(options.record, 3)
        pulses, leakage = measure_pulses(time, signal, flo, lo_start, leakage_window)
        x_pulse, y_pulse = pulses["x"], pulses["y"]
        leakage_worst = leakage_dbc(leakage, (x_pulse["peak"], y_pulse["peak"]))
        start = x_pulse["centre"] - PULSE_LENGTH / 2
        end = y_pulse["centre"] + PULSE_LENGTH / 2
        power = mean_power(time, current, supply, start, end)
    except MeasurementError as error:
        print(f"envelope: error: {error}", file=sys.stderr)
        return 1

    print(f"shape_error_x_pct = {x_pulse['error_pct']:.4g}")
    print(f"shape_error_y_pct = {y_pulse['error_pct']:.4g}")
    print(f"shape_error_pct = {max(x_pulse['error_pct'], y_pulse['error_pct']):.4g}")
    print(f"peak_x_mv = {1e3 * x_pulse['peak']:.4g}")
    print(f"peak_y_mv = {1e3 * y_pulse['peak']:.4g}")
    print(f"y_lead_deg = {wrap_degrees(y_pulse['phase_deg'] - x_pulse['phase_deg']):.4g}")
    print(f"leakage_mv = {1e3 * leakage:.4g}")
    print(f"leakage_dbc = {leakage_worst:.4g}")
    print(f"active_power_mw = {1e3 * power:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
