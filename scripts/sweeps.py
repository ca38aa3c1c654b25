"""Waveform families and peak output of the real-number model at each corner."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from scripts import envelope, model_parameters
from scripts.model_run import Model, ModelError
from scripts.spectrum import MeasurementError, sideband_rejection, static_peaks

ROOT = Path(__file__).resolve().parent.parent
PULSE_FLO = 5.6e9
PEAK_FREQUENCIES = [4e9 + 0.25e9 * step for step in range(17)]
REJECTION_LIMIT_DB = 30.0
PEAK_LIMIT_DBM = -40.0
HALF_SPAN = 11e-9
CYCLE = 1e-9
ENABLE_I = 1

# Segment k is enabled for the level that holds k + 1 segments, whose step is centred
# (k - 10) cycles from the top step's centre.
STEP_OFFSETS = [(k - 10) * CYCLE for k in range(11)]


def raised_cosine(offset):
    return np.where(np.abs(offset) < HALF_SPAN, 0.5 * (1.0 + np.cos(np.pi * offset / HALF_SPAN)), 0.0)


def clipped_raised_cosine(offset):
    return np.minimum(1.0, raised_cosine(offset) / 0.75)


def gaussian(offset):
    sigma = HALF_SPAN / 3.0
    return np.where(np.abs(offset) < HALF_SPAN, np.exp(-0.5 * (offset / sigma) ** 2), 0.0)


def triangular(offset):
    return np.maximum(0.0, 1.0 - np.abs(offset) / HALF_SPAN)


STAIRCASE_WEIGHTS = [63, 0, 0, 63, 0, 0, 63, 0, 0, 63, 0]


def staircase(offset):
    # hold each step's level for its whole cycle
    levels = np.cumsum([0] + STAIRCASE_WEIGHTS) / sum(STAIRCASE_WEIGHTS)
    segments = np.clip(11 - np.rint(np.abs(offset) / CYCLE).astype(int), 0, 11)
    return np.where(np.abs(offset) < 10.5 * CYCLE, levels[segments], 0.0)


# The weights of a family are the steps of its envelope between the centres of successive
# levels, from zero before the first, each rounded after scaling the largest to 63. The
# raised cosine, a 22 ns span centred on the top step, gives 9 26 41 53 60 63 60 53 41 26 9.
# The clipped raised cosine is the raised cosine scaled by 4/3 and clipped at its full
# height, so it holds a flat top of seven cycles. The Gaussian has its sigma at a third of
# the half span, so the span ends sit at 3 sigma. The triangle is the 22 ns triangle, so
# every weight is 63. The staircase climbs in four equal steps of three cycles each.
FAMILIES = [
    ("clipped raised cosine", clipped_raised_cosine),
    ("raised cosine", raised_cosine),
    ("staircase", staircase),
    ("Gaussian", gaussian),
    ("triangular", triangular),
]


def family_weights(ideal):
    levels = np.concatenate([[0.0], ideal(np.array(STEP_OFFSETS))])
    steps = np.diff(levels)
    if np.any(steps < 0) or not steps.max() > 0:
        raise ValueError("a family's envelope must rise to its top step")
    return [int(weight) for weight in np.rint(63.0 * steps / steps.max())]


def fit_shape(time, amplitude, start, end, ideal, margin=2e-9):
    """Best-fit gain and centre of a family's own envelope; rms error in % of the fitted peak."""
    return envelope.fit_pulse(time, amplitude, start, end, margin, ideal)


def shape_error(record, ideal):
    """Shape error of a one-pulse record against its family's envelope, leakage subtracted."""
    grid, baseband = envelope.demodulate(record.time, record.value, record.number("flo"), 0.0)
    leakage_window = record.window("leakage_window")
    quiet = (grid > leakage_window[0]) & (grid < leakage_window[1])
    amplitude = np.abs(baseband - np.mean(baseband[quiet]))
    try:
        pulses = envelope.find_pulses(grid, amplitude)
    except envelope.MeasurementError as error:
        raise MeasurementError(str(error))
    if len(pulses) != 1:
        raise MeasurementError(f"found {len(pulses)} pulses, expected 1")
    return fit_shape(grid, amplitude, *pulses[0], ideal)[2]


def sweep_corner(parameters_path, run_dir):
    """Figures of one corner; a run that fails leaves its error in place of its figures."""
    result = {"parameters": str(parameters_path), "families": [], "peaks": [], "error": None}
    try:
        result["corner"] = model_parameters.read(parameters_path)["corner"]
        model = Model(parameters_path, Path(run_dir) / result["corner"])
    except (model_parameters.ParameterError, ModelError) as error:
        result["corner"] = result.get("corner", Path(parameters_path).parent.name)
        result["error"] = str(error)
        return result

    for name, ideal in FAMILIES:
        weights = family_weights(ideal)
        entry = {"name": name, "weights": weights}
        try:
            record = model.pulse(weights, ENABLE_I, PULSE_FLO, name="pulse_" + name.lower().replace(" ", "_"))
            entry["rejection_db"] = sideband_rejection(record.time, record.value, PULSE_FLO,
                                                       record.window("leakage_window"))["rejection_db"]
            entry["shape_error_pct"] = shape_error(record, ideal)
            print(f"sweeps: {result['corner']} {name}: {entry['rejection_db']:.2f} dB, "
                  f"{entry['shape_error_pct']:.2f} %", file=sys.stderr)
        except (ModelError, MeasurementError) as error:
            entry["error"] = str(error).split("\n")[0]
            print(f"sweeps: {result['corner']} {name}: error: {entry['error']}", file=sys.stderr)
        result["families"].append(entry)

    for frequency in PEAK_FREQUENCIES:
        entry = {"frequency": frequency}
        try:
            record = model.static(frequency, name=f"static_{frequency / 1e9:.2f}ghz")
            entry["peak_i_dbm"], entry["peak_q_dbm"] = static_peaks(
                record.time, record.value, frequency, record.window("window_i"), record.window("window_q"))
            print(f"sweeps: {result['corner']} {frequency / 1e9:.2f} GHz: I {entry['peak_i_dbm']:.2f} dBm, "
                  f"Q {entry['peak_q_dbm']:.2f} dBm", file=sys.stderr)
        except (ModelError, MeasurementError) as error:
            entry["error"] = str(error).split("\n")[0]
            print(f"sweeps: {result['corner']} {frequency / 1e9:.2f} GHz: error: {entry['error']}", file=sys.stderr)
        result["peaks"].append(entry)
    return result


def status(value, limit, at_least=True):
    return "met" if (value >= limit if at_least else value <= limit) else "missed"


def source_commit():
    """Short hash of the checkout, marked when it holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def report(results, command, source):
    lines = [f"This file is generated by `{command}` (scripts/sweeps.py) on {source}. Do not edit it.",
             "",
             "# Model sweeps",
             "",
             "Every figure here comes from the real-number model (model/cruxpulse_model.sv) with the parameters "
             "that the model bench measured at each corner, not from transistors. Each waveform family is "
             "stored as an X waveform on the I path at amplitude 63 and played once through the sequencer "
             f"at a {PULSE_FLO / 1e9:g} GHz LO. The rejection is the peak energy spectral density of the "
             "record against its density 250 MHz below the LO, after the LO leakage measured before the "
             "pulse is subtracted. The shape error is the rms difference between the demodulated envelope "
             "and the family's own envelope after the best-fit gain and delay, in % of the fitted peak. "
             "The specification's limit of at least 30 dB applies to the raised cosine, and the other "
             "families are printed for comparison.",
             "",
             "The weights are the steps of each family's envelope between the centres of successive levels, "
             "scaled so that the largest is 63. The clipped raised cosine is a raised cosine scaled by 4/3 "
             "and clipped at its full height. The Gaussian has its sigma at a sixth of the 22 ns span. "
             "The staircase climbs in four equal steps of three cycles.",
             "",
             "The peak output is the full-scale static output into 50 ohm (amplitude 63, every weight 63, "
             "one path enabled), read by correlation with the LO over 12 periods once the wake-up has "
             "settled, for the I path and then the Q path. The specification's limit is at least -40 dBm "
             "for the weaker path. The transformer's gain is measured at every step of the sweep, and the "
             "mixers' conversion gain at 4, 5.6 and 8 GHz only, so between those it is interpolated."]
    for result in results:
        lines += ["", f"## {result['corner']}", "", f"Parameters: {result['parameters']}", ""]
        if result["error"]:
            lines += [f"The model did not run at this corner: {result['error']}"]
            continue
        lines += ["| Family | Weights | Rejection, dB | Status | Shape error, % |",
                  "|---|---|---|---|---|"]
        for entry in result["families"]:
            weights = " ".join(str(weight) for weight in entry["weights"])
            if "error" in entry:
                lines.append(f"| {entry['name']} | {weights} | error: {entry['error']} | error | |")
                continue
            verdict = status(entry["rejection_db"], REJECTION_LIMIT_DB) if entry["name"] == "raised cosine" else ""
            lines.append(f"| {entry['name']} | {weights} | {entry['rejection_db']:.1f} | {verdict} "
                         f"| {entry['shape_error_pct']:.2f} |")
        lines += ["", "| LO, GHz | Peak I, dBm | Peak Q, dBm | Status |", "|---|---|---|---|"]
        for entry in result["peaks"]:
            if "error" in entry:
                lines.append(f"| {entry['frequency'] / 1e9:.2f} | error: {entry['error']} | | error |")
                continue
            weaker = min(entry["peak_i_dbm"], entry["peak_q_dbm"])
            lines.append(f"| {entry['frequency'] / 1e9:.2f} | {entry['peak_i_dbm']:.2f} | {entry['peak_q_dbm']:.2f} "
                         f"| {status(weaker, PEAK_LIMIT_DBM)} |")
    return "\n".join(lines) + "\n"


def failures(results):
    count = 0
    for result in results:
        if result["error"]:
            count += 1
            continue
        count += sum("error" in entry for entry in result["families"] + result["peaks"])
    return count


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Play the waveform families and sweep the peak output on the model")
    parser.add_argument("parameters", nargs="+", help="model_parameters.txt of each corner")
    parser.add_argument("--out", required=True, help="Markdown report to write")
    parser.add_argument("--run-dir", required=True, help="folder for the model's runs, one folder a corner")
    parser.add_argument("--command", default="make sweeps", help="command named on the report's first line")
    options = parser.parse_args(arguments)

    missing = [path for path in options.parameters if not Path(path).is_file()]
    if missing:
        for path in missing:
            print(f"sweeps: error: no parameter file {path}; run the model bench at its corner first", file=sys.stderr)
        return 1

    results = []
    for path in options.parameters:
        print(f"sweeps: corner from {path}", file=sys.stderr)
        results.append(sweep_corner(path, options.run_dir))
    Path(options.out).write_text(report(results, options.command, source_commit()))
    count = failures(results)
    print(f"sweeps: wrote {options.out} with {count} failed runs", file=sys.stderr)
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
