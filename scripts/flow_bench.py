"""Sequencer through the stock flow, as a command bench."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FlowError(Exception):
    pass


def read_slacks(text):
    """Return the worst setup and hold slack in ns from the timing log."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"the timing log gives the worst {kind} slack twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"the worst {kind} slack is not a number: {value!r}") from None
        if found[kind] != found[kind] or abs(found[kind]) == float("inf"):
            raise FlowError(f"the worst {kind} slack is not finite: {value!r}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the timing log has no worst {kind} slack")
    return found["max"], found["min"]


def read_violations(text):
    """Return the detailed router's count of violations from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"the routing metrics give no count of violations: {value!r}")
    return value


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "run"

    # Run the flow and its timing
    print(f"flow_bench: running flow/run.sh in {work}", flush=True)
    result = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    if result.returncode != 0:
        print("flow_bench: the flow failed", file=sys.stderr)
        return 1

    # Read the figures
    try:
        setup, hold = read_slacks((work / "timing.log").read_text())
        violations = read_violations((work / "route.json").read_text())
    except (OSError, FlowError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
