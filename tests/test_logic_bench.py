"""Tests of the logic bench's reading of its logs, and a run of the real bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import logic_bench
from scripts.logic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
THREE_FAILURES = (CASES / "logic_three_failures.log").read_text()
TWO_UNKNOWN = (CASES / "logic_reset_two_unknown.log").read_text()
SUMMARY = "13431 passed, 3 failed"
RESET_COUNT = "reset_unknown_outputs = 2"

# iverilog and vvp stand-ins that play a given log for each testbench
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
    case $1 in
        -s) top=$2; shift ;;
        -o) program=$2; shift ;;
    esac
    shift
done
echo $top > $program
"""

FAKE_VVP = """#!/bin/sh
top=$(cat $2)
cat $FAKE_LOGS/$top.log
exit ${FAKE_STATUS:-0}
"""


def test_summary_gives_the_failed_count():
    assert logic_bench.summary(THREE_FAILURES, "case") == (13431, 3)


def test_reset_count_is_read_from_its_line():
    assert logic_bench.reset_unknown_outputs(TWO_UNKNOWN, "case") == 2
    assert logic_bench.summary(TWO_UNKNOWN, "case") == (13, 2)


@pytest.mark.parametrize("text", [
    THREE_FAILURES.replace(SUMMARY, ""),
    THREE_FAILURES.replace(SUMMARY, "13431 passed, three failed"),
    THREE_FAILURES.replace(SUMMARY, "13431 passed, 3 failed, 2 skipped"),
    THREE_FAILURES.replace(SUMMARY, SUMMARY + "\n" + SUMMARY),
    THREE_FAILURES.replace(SUMMARY, SUMMARY + "\ntest random_seed_2 (cycle 4550, 3 failed so far)"),
    THREE_FAILURES.replace(SUMMARY, "0 passed, 0 failed"),
    "",
])
def test_missing_or_garbled_summary_fails(text):
    print("test_logic_bench: reading a log whose summary is missing or garbled")
    with pytest.raises(BenchError):
        logic_bench.summary(text, "case")


@pytest.mark.parametrize("text", [
    TWO_UNKNOWN.replace(RESET_COUNT, ""),
    TWO_UNKNOWN.replace(RESET_COUNT, "reset_unknown_outputs = two"),
    TWO_UNKNOWN.replace(RESET_COUNT, "reset_unknown_outputs ="),
    TWO_UNKNOWN.replace(RESET_COUNT, RESET_COUNT + "\n" + RESET_COUNT),
    TWO_UNKNOWN.replace("13 passed, 2 failed", ""),
])
def test_missing_or_garbled_reset_count_fails(text):
    with pytest.raises(BenchError):
        logic_bench.reset_unknown_outputs(text, "case")


def run_bench(work, tools=None, logs=None, status=0):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    if tools is not None:
        for name, text in [("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)]:
            path = tools / name
            path.write_text(text)
            path.chmod(0o755)
        environment.update(IVERILOG=str(tools / "iverilog"), VVP=str(tools / "vvp"),
                           FAKE_LOGS=str(logs), FAKE_STATUS=str(status))
    return subprocess.run([sys.executable, "-m", "scripts.logic_bench"], cwd=ROOT, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def fake_logs(folder, logic_text, reset_text):
    folder.mkdir()
    (folder / "logic_tb.log").write_text(logic_text)
    (folder / "reset_tb.log").write_text(reset_text)
    return folder


def test_bench_prints_both_figures(tmp_path):
    print("test_logic_bench: running the bench on stand-in simulators")
    logs = fake_logs(tmp_path / "logs", THREE_FAILURES, TWO_UNKNOWN)
    result = run_bench(tmp_path / "work", tmp_path, logs)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 3\nreset_unknown_outputs = 2\n"


@pytest.mark.parametrize("logic_text, reset_text", [
    (THREE_FAILURES.replace(SUMMARY, "13431 passed, 3"), TWO_UNKNOWN),
    (THREE_FAILURES, TWO_UNKNOWN.replace(RESET_COUNT, "")),
])
def test_bench_fails_on_a_garbled_log(tmp_path, logic_text, reset_text):
    logs = fake_logs(tmp_path / "logs", logic_text, reset_text)
    result = run_bench(tmp_path / "work", tmp_path, logs)
    assert result.returncode != 0
    assert "failures" not in result.stdout and "reset_unknown_outputs" not in result.stdout


def test_bench_fails_when_the_simulator_fails(tmp_path):
    logs = fake_logs(tmp_path / "logs", THREE_FAILURES, TWO_UNKNOWN)
    result = run_bench(tmp_path / "work", tmp_path, logs, status=1)
    assert result.returncode != 0
    assert result.stdout == ""


def test_real_bench_passes(tmp_path):
    print("test_logic_bench: running the logic bench and the reset test in Icarus")
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nreset_unknown_outputs = 0\n"
