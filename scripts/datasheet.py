"""Datasheet plots and characteristics table."""

import argparse
import csv
import math
import os
import re
import shlex
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from scripts import envelope, model_parameters, plot_pulse, spectrum

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cruxpulse.toml"
PENDING = "signoff/pending"
SWEEPS = "doc/model_sweeps.md"
TYPICAL = "tt_1v20_25c"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LOGS = ["run.log", "post.log", "command.log"]

PULSE_PLOT = "datasheet_pulse.png"
PEAK_PLOT = "datasheet_peak_output.png"
TRANSFER_PLOT = "datasheet_amplitude_transfer.png"
SIDEBAND_PLOT = "datasheet_sideband.png"

TABLE_BEGIN = "<!-- electrical characteristics:"
TABLE_END = "<!-- end of electrical characteristics -->"
SOURCES_BEGIN = "<!-- plot sources:"
SOURCES_END = "<!-- end of plot sources -->"

# short titles of the rows; a row not listed here takes its about text
TITLES = {
    "pulse_typical": "Whole circuit at typical, shape error of the raised-cosine X then Y pair",
    "pulse_corners": "Whole circuit at every corner, shape error of the X then Y pair",
    "peak_output": "Peak output at full scale into 50 ohm",
    "wake_up": "Wake-up to within 1%, worst of codes 63, 32, 16, 8, 2 and 1, LO static",
    "sleep_current": "Sleep current, LO static, logic excluded",
    "sleep_current_far_logic": "Sleep current with logic levels from the far end of the logic supply",
    "awake_current": "Awake current that code 63 adds over code 0, LO static",
    "step_error": "Envelope step error under mismatch, parked",
    "step_error_nominal": "Nominal envelope step error with the LO running",
    "phase_error": "Carrier phase error",
    "phase_error_stretch": "Carrier phase error, stretch",
    "quadrature_phase_mismatch": "I to Q gate phase under mismatch",
    "active_power": "Analog active power, X and Y pi pulses at 5.6 GHz",
    "active_power_stretch": "Analog active power, stretch",
    "unit_headroom": "Least unit source headroom, Vsd minus Vdsat, LO running",
    "polarity_switch_drop": "Polarity switch drop, LO running",
    "lo_gate_swing": "Mixer gate swing in % of vdd",
    "mixer_gate_parked": "Parked mixer gate in % of vdd, LO static and lo_enable low",
    "bias_startup": "Bias start-up from a supply ramp and from power-down release",
    "lo_startup": "LO chain start-up from analog_awake",
    "lo_stability": "LO feedback stage phase margin, input / driver loop",
    "lo_device_voltage": "Largest voltage across an LO chain or mixer device's terminals, LO running",
    "sideband_density": "Output spectral density 250 MHz below the LO for the 22 ns raised cosine, under the peak",
    "model_agreement": "Model against transistors on peak output at full scale, 5.6 GHz",
    "baseband_pole": "Baseband pole, mixer parked",
    "logic_bench": "Sequencer self-checking bench, failed checks",
    "logic_reset": "Sequencer reset test, unknown outputs",
    "flow_setup": "Sequencer setup slack after the stock flow",
    "flow_hold": "Sequencer hold slack after the stock flow",
    "flow_routing": "Sequencer routing violations",
}

# figures that benches print beside their rows: bench, figure, title, unit, and how the worst is taken
PRINTED = [
    ("pulse", "y_lead_deg", "Carrier lead of Y over X in the pulse testbench", "deg", ("target", 90.0)),
    ("wake_up", "wake_code63_ns", "Wake-up to within 1% at code 63", "ns", ("max", None)),
    ("wake_up", "wake_code16_ns", "Wake-up to within 1% at code 16", "ns", ("max", None)),
    ("wake_up", "wake_code8_ns", "Wake-up to within 1% at code 8", "ns", ("max", None)),
    ("wake_up", "wake_code2_ns", "Wake-up to within 1% at code 2", "ns", ("max", None)),
    ("wake_up", "wake_code1_ns", "Wake-up to within 1% at code 1", "ns", ("max", None)),
    ("pulse", "leakage_dbc", "LO leakage in the pulse testbench against the smaller pulse peak", "dBc", ("max", None)),
    ("model", "switching_pole_ghz", "Baseband pole with the LO switching at 5.6 GHz, taken by the model", "GHz",
     ("min", None)),
]

# figures of the model bench that are not a block run on the configured netlist
MODEL_SOURCES = {
    "rejection_db": "model",
    "peak_agreement_db": "model against {array}",
    "switching_pole_ghz": "schematic with a DC current for the DAC",
}


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str = ""
    minimum: float = None
    maximum: float = None
    at: dict = field(default_factory=dict)
    corners: list = None
    samples: int = 0
    stretch: bool = False
    project: bool = False

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def title(self):
        if self.name in TITLES:
            return TITLES[self.name]
        return re.sub(r"\s*\([^()]*\)\s*$", "", self.about) or self.name


@dataclass
class Configuration:
    name: str
    corners: list
    rows: list
    benches: dict


@dataclass
class Value:
    row: str
    corner: str
    at: dict
    sample: int
    value: float
    unit: str
    folder: Path


# Configuration and pending list

def project_path(text):
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")


def make_row(entry, source, project):
    for key in ("name", "figure"):
        if key not in entry:
            raise DatasheetError(f"{source}: a [[spec]] has no {key}")
    row = Row(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", ""),
              entry.get("min"), entry.get("max"), dict(entry.get("at", {})), entry.get("corners"),
              int(entry.get("samples", 0)), bool(entry.get("stretch", False)), project)
    if row.minimum is None and row.maximum is None:
        raise DatasheetError(f"{source}: row {row.name} has no limit")
    return row


def load_configuration(path):
    path = project_path(path)
    config = read_toml(path)
    includes = config.get("include", [])
    parts = [(path, config)] + [(project_path(name), read_toml(project_path(name)))
                                for name in ([includes] if isinstance(includes, str) else includes)]
    corners = [corner["name"] for _, part in parts for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no corner {TYPICAL}")

    # the specification's rows first, then the project's own
    rows = [make_row(entry, source, source == path) for source, part in reversed(parts)
            for entry in part.get("spec", [])]
    benches = {entry["name"]: entry for _, part in parts for entry in part.get("bench", [])}
    return Configuration(config.get("name", path.name.removesuffix(".toml")), corners, rows, benches)


def read_pending(path, configuration):
    """Rows on the pending list, with their reasons."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    pending = {}
    for line in lines:
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and parts[0] in (configuration.name, "*"):
            pending[parts[2]] = reason.strip()
    return pending


# Values of the run folders

def parse_where(text, source):
    """Corner, conditions and sample of one `where` entry of values.csv."""
    words = text.split()
    if not words:
        raise DatasheetError(f"{source}: empty where")
    corner, at, sample = words[0], {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            count = next(rest, "")
            if not count.isdigit() or sample is not None:
                raise DatasheetError(f"{source}: cannot read the sample in {text!r}")
            sample = int(count)
            continue
        name, equals, value = word.partition("=")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not equals or not name or not math.isfinite(figure):
            raise DatasheetError(f"{source}: cannot read the condition {word!r}")
        at[name] = figure
    return corner, at, sample


def finite_number(text, what):
    """Read a figure that must be a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what} is not a number: {text[:40]!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is not finite: {text[:40]!r}")
    return value


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for line_number, line in enumerate(lines[1:], 2):
        source = f"{path}:{line_number}"
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{source}: expected {len(VALUES_HEADER)} fields, found {len(line)}")
        row, where, text, unit, _ = line
        value = finite_number(text, f"{source}: figure of {row}")
        corner, at, sample = parse_where(where, source)
        values.append(Value(row, corner, at, sample, value, unit, Path(folder)))
    return values


def same_conditions(first, second):
    return first.keys() == second.keys() and all(math.isclose(first[name], second[name], rel_tol=1e-9)
                                                 for name in first)


def merge_values(folders):
    """Every value of the run folders; one point given by two folders is an error."""
    merged = []
    for folder in folders:
        for value in read_values(folder):
            for other in merged:
                if (other.row == value.row and other.corner == value.corner and other.sample == value.sample
                        and same_conditions(other.at, value.at) and other.folder != value.folder):
                    raise DatasheetError(f"{value.row} at {describe_point(value)} is given by both "
                                         f"{other.folder} and {folder}")
            merged.append(value)
    return merged


def expected_points(row, corners):
    names = list(row.at)
    lists = [row.at[name] if isinstance(row.at[name], list) else [row.at[name]] for name in names]
    return [(corner, dict(zip(names, [float(entry) for entry in combination])))
            for corner in (row.corners or corners) for combination in product(*lists)]


def row_values(row, values, corners):
    """The row's values in the order of its corners and conditions, checked for completeness."""
    own = [value for value in values if value.row == row.name]
    for value in own:
        if value.unit != row.unit:
            raise DatasheetError(f"{row.name} at {describe_point(value)} is in {value.unit!r}, "
                                 f"the row is in {row.unit!r}")
    if row.samples:
        if len(own) < row.samples:
            raise DatasheetError(f"{row.name} holds {len(own)} mismatch samples, needs {row.samples}")
        return own
    # A bench may print a figure more than once in a run (one per loop, say), and each is judged.
    ordered = []
    for corner, at in expected_points(row, corners):
        found = [value for value in own if value.corner == corner and same_conditions(value.at, at)]
        if not found:
            raise DatasheetError(f"{row.name} has no figure at {describe(corner, at)}")
        ordered.extend(found)
    extra = [value for value in own if value not in ordered]
    if extra:
        raise DatasheetError(f"{row.name} has a figure at {describe_point(extra[0])}, "
                             f"which is not one of its corners and conditions")
    return ordered


# Worst, margin and text

def margin_of(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def worst_of(row, values):
    """The value with the least margin; the first of equal ones."""
    return min(values, key=lambda value: margin_of(row, value.value))


def number(value):
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    text = f"{value:,.{decimals}f}"
    return "0" if float(text.replace(",", "")) == 0 else text


def difference_unit(unit):
    """Unit of a margin, which for a level in dB against a reference is plain dB."""
    return "dB" if unit in ("dBm", "dBc") else unit


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def describe(corner, at, sample=None):
    words = [corner] if sample is None else [f"sample {sample}"]
    for name, value in at.items():
        words.append(f"{value / 1e9:g} GHz" if name == "flo" else f"{name} {value:g}")
    return ", ".join(words)


def describe_point(value):
    return describe(value.corner, value.at, value.sample)


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:,g} to {row.maximum:,g} {row.unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:,g} {row.unit}"
    return f"at most {row.maximum:,g} {row.unit}"


def conditions_title(row):
    frequencies = row.at.get("flo")
    if frequencies is None:
        return ""
    frequencies = frequencies if isinstance(frequencies, list) else [frequencies]
    if len(frequencies) == 1:
        return f", {frequencies[0] / 1e9:g} GHz"
    return ", " + " / ".join(f"{entry / 1e9:g}" for entry in frequencies) + " GHz"


def typical_text(row, values):
    if row.samples:
        return f"{len(values)} mismatch samples"
    typical = [value.value for value in values if value.corner == TYPICAL]
    if not typical:
        return f"not run at {TYPICAL}"
    return " / ".join(number(value) for value in typical) + f" {row.unit}".rstrip()


def worst_text(row, values, corners):
    worst = worst_of(row, values)
    single = not row.samples and not row.at and len(row.corners or corners) == 1
    where = f"{worst.corner} only" if single else describe_point(worst)
    return f"{quantity(worst.value, row.unit)}, {where}"


def status_text(row, values, pending):
    margin = margin_of(row, worst_of(row, values).value)
    text = "met" if margin >= 0 else "missed"
    if row.stretch:
        text += " (stretch)"
    if row.name in pending:
        text += ", pending"
    return text


# Sources of the figures

def array_source(point_folder):
    """Whether one run held the drawn array's extraction, from the cells that signoff gave it."""
    path = Path(point_folder) / "cells.spice"
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}, which tells the netlist of the run: {error}")
    inside = False
    held = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "envelope_dac":
            inside = held = True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and words[-1] == "subdac":
            return "schematic"
    return "extracted array" if held else "schematic"


def bench_folders(folders, bench):
    return sorted(path for folder in folders for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())


def bench_source(folders, bench):
    points = bench_folders(folders, bench)
    if not points:
        raise DatasheetError(f"no run of bench {bench} in {', '.join(str(folder) for folder in folders)}")
    sources = {array_source(point) for point in points}
    if len(sources) > 1:
        raise DatasheetError(f"the runs of bench {bench} do not agree on the netlist: {', '.join(sorted(sources))}")
    return sources.pop()


def figure_source(configuration, folders, bench, figure):
    entry = configuration.benches.get(bench, {})
    if "command" in entry and "cell" not in entry:
        return f"logic, command bench {bench}"
    array = bench_source(folders, bench)
    if "command" in entry and figure in MODEL_SOURCES:
        return MODEL_SOURCES[figure].format(array=array)
    return array


# Printed figures

def read_printed(point_folder, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = set()
    for log in LOGS:
        path = Path(point_folder) / log
        if path.exists():
            for line in path.read_text(errors="replace").split("\n"):
                match = pattern.match(line)
                if match:
                    found.add(match.group(1))
    if not found:
        raise DatasheetError(f"{point_folder} prints no {name} in {' or '.join(LOGS)}")
    if len(found) > 1:
        raise DatasheetError(f"{point_folder} prints {name} more than once, as {', '.join(sorted(found))}")
    return finite_number(found.pop(), f"{point_folder}: {name}")


def run_folder(folders, bench, point):
    """The one run folder of a bench at one point among the run folders."""
    found = [Path(folder) / "spec" / bench / point for folder in folders
             if (Path(folder) / "spec" / bench / point).is_dir()]
    if not found:
        raise DatasheetError(f"no run of {bench} at {point} in {', '.join(str(folder) for folder in folders)}")
    if len(found) > 1:
        raise DatasheetError(f"{bench} at {point} is run in both {found[0]} and {found[1]}")
    return found[0]


def printed_worst(values, mode):
    """Corner and value of the worst printed figure; values is a list of (corner, value)."""
    kind, target = mode
    if kind == "max":
        return max(values, key=lambda entry: entry[1])
    if kind == "min":
        return min(values, key=lambda entry: entry[1])
    return max(values, key=lambda entry: abs(entry[1] - target))


def printed_rows(configuration, folders):
    lines = []
    for bench, name, title, unit, mode in PRINTED:
        if bench not in configuration.benches:
            continue
        values = [(corner, read_printed(run_folder(folders, bench, corner), name)) for corner in configuration.corners]
        typical = dict(values)[TYPICAL]
        corner, worst = printed_worst(values, mode)
        source = figure_source(configuration, folders, bench, name)
        lines.append(table_line([f"{title} ({bench} prints {name})", "none", quantity(typical, unit),
                                 f"{quantity(worst, unit)}, {corner}", "no limit", source, "printed"]))
    return lines


# Table of electrical characteristics

def table_line(cells):
    return "| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |"


def characteristics(configuration, folders, values, pending):
    lines = [table_line(["Row", "Limit", "Typical", "Worst, where", "Margin", "Source", "Status"]), "|---" * 7 + "|"]
    for row in configuration.rows:
        title = f"{row.title}{conditions_title(row)} ({row.name}{', project row' if row.project else ''})"
        if not any(value.row == row.name for value in values):
            if row.name not in pending:
                raise DatasheetError(f"row {row.name} has no figure in the run folders and is not pending")
            lines.append(table_line([title, limit_text(row), "not run", "not run", "not run", "none",
                                     f"pending, {pending[row.name]}"]))
            continue
        own = row_values(row, values, configuration.corners)
        worst = worst_of(row, own)
        source = figure_source(configuration, sorted({value.folder for value in own}), row.bench,
                               row.figure.partition(".")[2])
        margin = quantity(margin_of(row, worst.value), difference_unit(row.unit))
        lines.append(table_line([title, limit_text(row), typical_text(row, own),
                                 worst_text(row, own, configuration.corners), margin, source,
                                 status_text(row, own, pending)]))
    return lines + printed_rows(configuration, folders)


def replace_block(text, begin, end, marker, body, path):
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.startswith(begin)]
    ends = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"{path} needs exactly one line starting {begin!r} and one {end!r} after it")
    return "\n".join(lines[:starts[0]] + [marker] + body + lines[ends[0]:])


# Inputs of the plots

def read_sweeps(path, corners):
    """Commit and the model's peak output against LO frequency at each corner, from the sweeps' report."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    commit = re.search(r"on commit (\w+)", "\n".join(lines[:3]))
    if not commit:
        raise DatasheetError(f"{path}: the first lines name no commit")
    sweeps, corner, inside = {}, None, False
    for line_number, line in enumerate(lines, 1):
        if line.startswith("## "):
            corner, inside = line[3:].strip(), False
        elif line.startswith("| LO, GHz |"):
            if corner is None or corner in sweeps:
                raise DatasheetError(f"{path}:{line_number}: a peak table outside a corner's section, or a second one")
            sweeps[corner], inside = [], True
        elif inside and line.startswith("|") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            try:
                point = [float(cell) for cell in cells[:3]]
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: not a number in {line.strip()[:60]!r}")
            if len(cells) < 3 or not all(math.isfinite(entry) for entry in point):
                raise DatasheetError(f"{path}:{line_number}: cannot read {line.strip()[:60]!r}")
            sweeps[corner].append(point)
        elif inside and not line.startswith("|"):
            inside = False
    for corner in corners:
        if len(sweeps.get(corner, [])) < 2:
            raise DatasheetError(f"{path}: no peak sweep at {corner}")
    return commit.group(1), {corner: np.array(sweeps[corner]) for corner in corners}


def transistor_peaks(configuration, values):
    row = next((row for row in configuration.rows if row.name == "peak_output"), None)
    if row is None:
        raise DatasheetError("the configuration has no peak_output row")
    return row_values(row, values, configuration.corners)


def model_point(folders, corner):
    return run_folder(folders, "model", corner)


def read_transfer(folders, corners):
    transfers = {}
    for corner in corners:
        path = model_point(folders, corner) / "model_parameters.txt"
        try:
            parameters = model_parameters.read(path)
        except model_parameters.ParameterError as error:
            raise DatasheetError(str(error))
        if parameters["corner"] != corner:
            raise DatasheetError(f"{path} is of corner {parameters['corner']}, not {corner}")
        transfers[corner] = parameters
    return transfers


def around_lo(frequency, density, rejection, flo, span):
    near = np.abs(frequency - flo) <= span
    return {"offset": frequency[near] - flo, "level_db": 10 * np.log10(density[near] / rejection["peak_density"]),
            "rejection_db": rejection["rejection_db"], "flo": flo}


def model_density(path, span=1e9):
    """Energy spectral density of a model record around its LO, in dB against its peak."""
    try:
        time, value, info = spectrum.read_record(path)
        flo = spectrum.info_numbers(info, "flo", 1)
        window = spectrum.info_numbers(info, "leakage_window", 2)
        if flo is None or window is None:
            raise spectrum.MeasurementError(f"{path} has no flo or leakage_window line")
        flo = flo[0]
        rejection = spectrum.sideband_rejection(time, value, flo, window)
        cleaned, _ = spectrum.subtract_leakage(time, value, flo, window)
        frequency, density = spectrum.energy_spectral_density(time, cleaned)
    except spectrum.MeasurementError as error:
        raise DatasheetError(f"{path}: {error}")
    return around_lo(frequency, density, rejection, flo, span)


def read_densities(folders, corners):
    """At each corner, the model's X or Y pulse with the smaller rejection, which is the row's figure."""
    densities = {}
    for corner in corners:
        pulses = [model_density(model_point(folders, corner) / "model" / f"pulse_{name}.txt") | {"pulse": name}
                  for name in ("x", "y")]
        densities[corner] = min(pulses, key=lambda density: density["rejection_db"])
    return densities


def pulse_density(record, span=1e9):
    """Energy spectral density of the X pulse of the pulse testbench's record, cut halfway to the Y pulse."""
    try:
        timeline = envelope.read_timeline(Path(record).parent / envelope.TIMELINE_FILE)
        time, (signal, _, _) = envelope.load_columns(record, 3)
        steps = np.diff(time)
        if np.max(np.abs(steps - np.mean(steps))) > 1e-3 * np.mean(steps):
            raise envelope.MeasurementError(f"{record}: the time step is not fixed")
        flo = timeline["flo"]
        window = (timeline["leakage_from"], timeline["leakage_to"])
        pulses, _ = envelope.measure_pulses(time, signal, flo, timeline["lo_start"], window)
        cut = 0.5 * (pulses["x"]["centre"] + pulses["y"]["centre"])
        cleaned, _ = spectrum.subtract_leakage(time, signal, flo, window)
        chosen = (time >= window[0]) & (time < cut)
        rejection = spectrum.sideband_rejection(time[chosen], cleaned[chosen], flo)
        frequency, density = spectrum.energy_spectral_density(time[chosen], cleaned[chosen])
    except (envelope.MeasurementError, spectrum.MeasurementError) as error:
        raise DatasheetError(f"{record}: {error}")
    return around_lo(frequency, density, rejection, flo, span) | {"cut": cut}


# Plots

COLOURS = {"tt_1v20_25c": "tab:blue", "ss_1v08_m40c": "tab:green", "ff_1v32_85c": "tab:red"}


def colour(corner, index):
    return COLOURS.get(corner, f"C{index}")


def title_text(text):
    return "\n".join(textwrap.wrap(text, 78))


def finish(figure, path, command):
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"Generated by {command}"})
    plot.close(figure)


def draw_pulse(record, path, label):
    code = plot_pulse.main([str(record), str(path), "--title", f"pulse testbench at {TYPICAL}, {label}"])
    if code != 0 or not Path(path).exists():
        raise DatasheetError(f"plot_pulse could not draw {record}")


def draw_peak(path, sweeps, commit, peaks, corners, limit, label, command):
    figure, axis = plot.subplots(figsize=(6, 4), dpi=100)
    for index, corner in enumerate(corners):
        sweep = sweeps[corner]
        axis.plot(sweep[:, 0], np.minimum(sweep[:, 1], sweep[:, 2]), color=colour(corner, index), linewidth=1.2,
                  label=f"{corner}, model")
        points = [value for value in peaks if value.corner == corner]
        axis.plot([value.at["flo"] / 1e9 for value in points], [value.value for value in points], "o",
                  color=colour(corner, index), markersize=6, markerfacecolor="none",
                  label=f"{corner}, transistors")
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=1.0, label="specification's limit")
    axis.set_xlabel("LO frequency (GHz)")
    axis.set_ylabel("peak output of the weaker path (dBm)")
    axis.set_ylim(limit - 2, None)
    axis.grid(True, color="0.9")
    axis.legend(fontsize=7, ncol=2, loc="lower right", bbox_to_anchor=(1.0, 0.17))
    axis.set_title(title_text(f"Peak output at full scale into 50 ohm. Transistors: {label}. "
                              f"Model: make sweeps on commit {commit}"), fontsize=8)
    finish(figure, path, command)


def draw_transfer(path, transfers, corners, label, command):
    figure, (left, right) = plot.subplots(1, 2, figsize=(6, 4), dpi=100)
    codes = np.array(model_parameters.TRANSFER_CODES, dtype=float)
    left.plot([0, 63], [0, 1], color="0.5", linestyle="--", linewidth=1.0, label="ideal")
    for index, corner in enumerate(corners):
        parameters = transfers[corner]
        for path_name, style in (("i", "o"), ("q", "x")):
            transfer = np.array(parameters[f"transfer_{path_name}"])
            full_scale = 1e3 * parameters[f"full_scale_{path_name}"][0]
            name = f"{corner}, {path_name.upper()} ({full_scale:.3f} mA)"
            left.plot(codes, transfer, style, color=colour(corner, index), markerfacecolor="none", label=name)
            right.plot(codes, 100 * (transfer / (codes / 63) - 1), style + "-", color=colour(corner, index),
                       markerfacecolor="none", linewidth=0.8)
    left.set_xlabel("amplitude code")
    left.set_ylabel("path current against code 63")
    left.legend(fontsize=6, loc="upper left")
    right.axhline(0, color="0.5", linestyle="--", linewidth=1.0)
    right.set_xlabel("amplitude code")
    right.set_ylabel("error against code / 63 (%)")
    for axis in (left, right):
        axis.grid(True, color="0.9")
    figure.suptitle(title_text(f"Amplitude DAC transfer, model bench's block runs, {label}"), fontsize=8)
    finish(figure, path, command)


def draw_sideband(path, densities, transistor, corners, limit, label, command):
    figure, axis = plot.subplots(figsize=(6, 4), dpi=100)
    axis.plot(1e-6 * transistor["offset"], transistor["level_db"], color="black", linewidth=0.8, linestyle="--",
              label=f"transistors, {TYPICAL}, X, {transistor['rejection_db']:.1f} dB")
    for index, corner in enumerate(corners):
        density = densities[corner]
        axis.plot(1e-6 * density["offset"], density["level_db"], color=colour(corner, index), linewidth=1.0,
                  label=f"model, {corner}, {density['pulse'].upper()}, {density['rejection_db']:.1f} dB")
        axis.plot([1e-6 * spectrum.SIDEBAND_OFFSET], [-density["rejection_db"]], "o", color=colour(corner, index),
                  markerfacecolor="none")
    axis.axvline(1e-6 * spectrum.SIDEBAND_OFFSET, color="0.3", linestyle=":", linewidth=1.0)
    axis.axhline(-limit, color="0.3", linestyle="--", linewidth=1.0, label="specification's limit")
    axis.set_xlim(-1000, 1000)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("offset from the LO (MHz)")
    axis.set_ylabel("energy spectral density against its peak (dB)")
    axis.grid(True, color="0.9")
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(title_text(f"Raised cosine at a {transistor['flo'] / 1e9:g} GHz LO, density under its peak "
                              f"at -250 MHz. Model bench and pulse testbench, {label}"), fontsize=8)
    finish(figure, path, command)


def row_limit(configuration, name, side):
    row = next((row for row in configuration.rows if row.name == name), None)
    limit = None if row is None else getattr(row, side)
    if limit is None:
        raise DatasheetError(f"the configuration has no {side} limit on row {name}")
    return limit


def draw_plots(configuration, folders, values, sweeps_path, out, label, command):
    """Draw every plot into a scratch folder first, so a failure leaves the old plots in place."""
    corners = configuration.corners
    record = run_folder(folders, "pulse", TYPICAL) / "pulse_record.txt"
    commit, sweeps = read_sweeps(sweeps_path, corners)
    peaks = transistor_peaks(configuration, values)
    transfers = read_transfer(folders, corners)
    densities = read_densities(folders, corners)
    transistor = pulse_density(record)
    if any(not math.isclose(density["flo"], transistor["flo"]) for density in densities.values()):
        raise DatasheetError("the model's records and the pulse testbench's record are at different LO frequencies")
    names = [PULSE_PLOT, PEAK_PLOT, TRANSFER_PLOT, SIDEBAND_PLOT]
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        scratch = Path(scratch)
        progress(f"drawing the pulse envelope from {record}")
        draw_pulse(record, scratch / PULSE_PLOT, label)
        progress("drawing the peak output against LO frequency")
        draw_peak(scratch / PEAK_PLOT, sweeps, commit, peaks, corners,
                  row_limit(configuration, "peak_output", "minimum"), label, command)
        progress("drawing the amplitude DAC transfer")
        draw_transfer(scratch / TRANSFER_PLOT, transfers, corners, label, command)
        progress("drawing the sideband spectrum")
        draw_sideband(scratch / SIDEBAND_PLOT, densities, transistor, corners,
                      row_limit(configuration, "sideband_density", "minimum"), label, command)
        for name in names:
            os.replace(scratch / name, Path(out) / name)
            progress(f"wrote {Path(out) / name}")

    peak_folders = ", ".join(sorted({display(value.folder) for value in peaks}))
    model_folders = ", ".join(sorted({display(model_point(folders, corner).parents[2]) for corner in corners}))
    return [
        table_line(["Plot", "Drawn from"]), "|---|---|",
        table_line([PULSE_PLOT, f"the pulse testbench's record at {TYPICAL} in {display(record.parents[3])}"]),
        table_line([PEAK_PLOT, f"the peak_output figures in {peak_folders}, and the model's sweep in "
                               f"{display(sweeps_path)} (make sweeps, commit {commit})"]),
        table_line([TRANSFER_PLOT, f"the model bench's block runs (model_parameters.txt) in {model_folders}"]),
        table_line([SIDEBAND_PLOT, f"the model's X or Y pulse record (pulse_x.txt or pulse_y.txt, the one with the "
                                   f"smaller rejection) in {model_folders}, and the X pulse of the pulse testbench's "
                                   f"record at {TYPICAL}, cut at {1e9 * transistor['cut']:.1f} ns, halfway to the "
                                   f"Y pulse"]),
    ]


# Command line

def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots and rewrite its table of "
                                                 "electrical characteristics from signoff run folders")
    parser.add_argument("runs", nargs="+", help="folders of signoff run or signoff sim, each with spec/values.csv")
    parser.add_argument("--sweeps", default=SWEEPS, help="the model sweeps' report, for the peak output plot")
    parser.add_argument("--out", default="doc", help="folder of the plots and of datasheet.md")
    parser.add_argument("--datasheet", help="the datasheet to rewrite, by default OUT/datasheet.md")
    parser.add_argument("--label", help="name of the run in titles and markers, by default the run folders")
    parser.add_argument("--only", choices=["plots", "table"], help="draw the plots alone, or rewrite the table alone")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    options = parser.parse_args(arguments)

    command = "python3 -m scripts.datasheet " + " ".join(shlex.quote(argument) for argument in
                                                          (arguments if arguments is not None else sys.argv[1:]))
    folders = [Path(folder) for folder in options.runs]
    label = options.label or ", ".join(display(folder) for folder in folders)
    datasheet = Path(options.datasheet) if options.datasheet else Path(options.out) / "datasheet.md"
    try:
        for folder in folders:
            if not (folder / "spec").is_dir():
                raise DatasheetError(f"{folder} is not a run folder of signoff (it has no spec folder)")
        progress(f"reading {options.config} and {options.pending}")
        configuration = load_configuration(options.config)
        pending = read_pending(project_path(options.pending), configuration)
        progress(f"reading the values of {', '.join(str(folder) for folder in folders)}")
        values = merge_values(folders)
        try:
            text = datasheet.read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read {datasheet}: {error}")

        runs = " ".join(display(folder) for folder in folders) + (f" ({options.label})" if options.label else "")
        if options.only != "plots":
            progress("building the table of electrical characteristics")
            table = characteristics(configuration, folders, values, pending)
            marker = f"{TABLE_BEGIN} generated by python3 -m scripts.datasheet from {runs}; do not edit -->"
            text = replace_block(text, TABLE_BEGIN, TABLE_END, marker, table, datasheet)
        if options.only != "table":
            # Check the markers before drawing, so that a datasheet without them gets no plots either
            replace_block(text, SOURCES_BEGIN, SOURCES_END, "", [], datasheet)
            if not Path(options.out).is_dir():
                raise DatasheetError(f"the plots' folder {options.out} does not exist")
            sources = draw_plots(configuration, folders, values, options.sweeps, options.out, label, command)
            marker = f"{SOURCES_BEGIN} generated by python3 -m scripts.datasheet from {runs}; do not edit -->"
            text = replace_block(text, SOURCES_BEGIN, SOURCES_END, marker, sources, datasheet)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1

    datasheet.write_text(text)
    progress(f"wrote {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
