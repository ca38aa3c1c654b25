"""Carrier phase error under mismatch."""

import argparse
import csv
import datetime
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

ROW = "phase_error_mismatch"
NOMINAL_ROW = "phase_error"
COMMAND = "make phase-mismatch"
WHERE = re.compile(r"(?P<corner>\S+)(?P<conditions>(?: \S+=\S+)*)(?: sample (?P<sample>\d+))?")


class ReportError(Exception):
    pass


def read_row(config_path, name=ROW):
    """The row's limit, samples, corners and LO frequency from the project's configuration."""
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {config_path}: {error}")
    rows = [row for row in config.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise ReportError(f"{config_path}: expected one row {name}, found {len(rows)}")
    row = rows[0]
    for key in ("max", "samples", "corners", "at", "unit"):
        if key not in row:
            raise ReportError(f"{config_path}: row {name} has no {key}")
    if not all(isinstance(value, (int, float)) for value in row["at"].values()):
        raise ReportError(f"{config_path}: row {name} must hold one value of each condition")
    return row


def read_conditions(text):
    conditions = {}
    for word in text.split():
        name, _, value = word.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            conditions[name] = value
    return conditions


def parse_value(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"garbled figure at {where}: {text!r}")
    if not math.isfinite(value) or value < 0:
        raise ReportError(f"garbled figure at {where}: {text!r}")
    return value


def read_values(values_path, row):
    """Every sample's figure by corner and seed, and the nominal figure by corner."""
    try:
        with open(values_path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"cannot read {values_path}: {error}")
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise ReportError(f"{values_path}: no records with row, where and value")

    conditions = {name: float(value) for name, value in row["at"].items()}
    samples = {corner: {} for corner in row["corners"]}
    nominal = {}
    for record in records:
        if record["row"] not in (ROW, NOMINAL_ROW):
            continue
        where = record["where"] or ""
        match = WHERE.fullmatch(where)
        if not match:
            raise ReportError(f"{values_path}: cannot read the place {where!r}")
        corner, sample = match["corner"], match["sample"]
        if read_conditions(match["conditions"]) != conditions:
            if record["row"] == NOMINAL_ROW:
                continue
            raise ReportError(f"{values_path}: {where!r} is not at the row's {row['at']}")
        value = parse_value(record["value"], where)

        # keep the nominal figure where the run holds one
        if record["row"] == NOMINAL_ROW:
            if sample is None and corner in samples:
                nominal[corner] = value
            continue

        # keep one figure per corner and seed
        if corner not in samples:
            raise ReportError(f"{values_path}: {where!r} is at a corner the row does not name")
        if sample is None:
            raise ReportError(f"{values_path}: {where!r} has no sample")
        seed = int(sample)
        if seed in samples[corner]:
            raise ReportError(f"{values_path}: sample {seed} at {corner} appears twice")
        samples[corner][seed] = value

    # require every seed from 1 to the row's count at each corner
    expected = set(range(1, row["samples"] + 1))
    for corner, found in samples.items():
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        if missing or extra:
            raise ReportError(f"{values_path}: {corner} has {len(found)} of {row['samples']} samples"
                              + f", missing {missing}" * bool(missing) + f", unexpected {extra}" * bool(extra))
    return samples, nominal


def summarize(values, limit):
    figures = list(values.values())
    above = sorted((seed, value) for seed, value in values.items() if value > limit)
    return {
        "least": min(figures),
        "median": statistics.median(figures),
        "largest": max(figures),
        "largest_seed": max(values, key=values.get),
        "above": above,
    }


def commit_of():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the commit: {error}")
    if not commit:
        raise ReportError("cannot read the commit")
    return commit, bool(changed)


def seed_list(seeds):
    return ", ".join(str(seed) for seed in seeds)


def render(row, config_path, samples, nominal, commit, changed, date):
    limit, unit, count = row["max"], row["unit"], row["samples"]
    corners = list(samples)
    frequency = ", ".join(f"{value / 1e9:g} GHz" for value in row["at"].values())
    tree = " with uncommitted changes to tracked files" if changed else ""
    lines = [
        "# Carrier phase error under mismatch",
        "",
        f"This page is generated by scripts/phase_mismatch.py through `{COMMAND}`.",
        "",
        f"`{COMMAND}` ran the phase_error testbench at {frequency} with {count} mismatch samples"
        f" at {' and '.join(corners)}, through {config_path}, on commit {commit}{tree}, on {date}."
        f" signoff labels each sample by its seed, and the seeds are 1 to {count} at each corner."
        " The drawn I-path array is simulated from its extraction, every other block from its schematic."
        " The nominal figure is the same testbench without mismatch. No other corner or LO frequency was run."
        f" The specification's limit is at most {limit:g} {unit}.",
        "",
        "## Summary",
        "",
        f"| Corner | Nominal ({unit}) | Least ({unit}) | Median ({unit}) | Largest ({unit}) | Samples above {limit:g} {unit} |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        summary = summarize(samples[corner], limit)
        above = summary["above"]
        named = f"{len(above)} of {count}" + (f" (seeds {seed_list(seed for seed, _ in above)})" if above else "")
        shown = f"{nominal[corner]:.3f}" if corner in nominal else "not in the run"
        lines.append(f"| {corner} | {shown} | {summary['least']:.3f} | {summary['median']:.3f}"
                     f" | {summary['largest']:.3f} (seed {summary['largest_seed']}) | {named} |")

    for corner in corners:
        lines += ["", f"## {corner}", "", f"| Seed | Phase error ({unit}) | Above {limit:g} {unit} |", "|---|---|---|"]
        for seed, value in sorted(samples[corner].items()):
            lines.append(f"| {seed} | {value:.3f} | {'yes' if value > limit else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the carrier phase error under mismatch as a Markdown page")
    parser.add_argument("config", help="configuration with the mismatch row")
    parser.add_argument("run", help="folder of the signoff sim run")
    parser.add_argument("output", help="Markdown page to write")
    args = parser.parse_args(argv)

    try:
        row = read_row(args.config)
        values_path = os.path.join(args.run, "spec", "values.csv")
        print(f"phase_mismatch: reading {values_path}")
        samples, nominal = read_values(values_path, row)
        for corner, values in samples.items():
            print(f"phase_mismatch: {corner}: {len(values)} samples, nominal {'found' if corner in nominal else 'not in the run'}")
        commit, changed = commit_of()
        date = datetime.date.fromtimestamp(os.path.getmtime(values_path)).isoformat()
        page = render(row, args.config, samples, nominal, commit, changed, date)
    except ReportError as error:
        print(f"phase_mismatch: {error}", file=sys.stderr)
        return 1

    # write the page whole or not at all
    partial = args.output + ".partial"
    with open(partial, "w") as handle:
        handle.write(page)
    os.replace(partial, args.output)
    print(f"phase_mismatch: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
