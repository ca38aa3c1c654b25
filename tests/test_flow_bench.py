"""Tests of the stock flow bench's readers."""

from pathlib import Path

import pytest

from scripts.flow_bench import FlowError, read_slacks, read_violations

CASES = Path(__file__).parent / "cases"


def test_slacks_known_answer():
    assert read_slacks((CASES / "flow_timing.log").read_text()) == (-0.123, 0.045)


def test_slacks_in_either_order():
    assert read_slacks((CASES / "flow_timing_reversed.log").read_text()) == (0.105, -0.210)


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_missing.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        read_slacks((CASES / name).read_text())


def test_repeated_slack_fails():
    text = (CASES / "flow_timing.log").read_text() + "worst slack max 0.300\n"
    with pytest.raises(FlowError):
        read_slacks(text)


def test_empty_timing_log_fails():
    with pytest.raises(FlowError):
        read_slacks("")


def test_violations_known_answer():
    assert read_violations((CASES / "flow_route.json").read_text()) == 3


@pytest.mark.parametrize("text", [
    (CASES / "flow_route_missing.json").read_text(),
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": "0"}',
    "not json",
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(FlowError):
        read_violations(text)
