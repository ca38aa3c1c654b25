"""Tests of the device_voltage testbench's measurement and of its device list."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "device_voltage.sp"
STUBS = ROOT / "tests" / "cases" / "device_voltage_stubs.sp"
CHAIN = "xlo_ip.xchain."
BUFFER = "xlo_ip."


def bench_lists():
    """The testbench's device lists for the ip chain, with the mixers, by name."""
    lists = {}
    for line in BENCH.read_text().splitlines():
        match = re.match(r"\s*set (devices|drains|gates|sources|bulks) = \( (.*) \)$", line)
        if match:
            words = match.group(2).replace("{$c}.", CHAIN).replace("{$b}.", BUFFER).replace("{$g}", "gate_ip").split()
            words = [word for word in words if not word.startswith("$")]
            lists.setdefault(match.group(1), []).extend(words)
    return lists


def circuit_devices(path, subckt, ports):
    """MOS devices of one subcircuit as name: (drain, gate, source, bulk) in the testbench's nets."""
    devices, inside, prefix = {}, False, ""
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside and words and words[0].lower().startswith("x") and len(words) > 5 and "lv_" in words[5]:
            name = words[0][1:].lower()
            devices[name] = tuple(ports.get(net, prefix + net) for net in words[1:5])
    return devices


def test_list_matches_the_circuits():
    print("device_voltage: comparing the testbench's device list with the LO chain and the mixer")
    lists = bench_lists()
    assert len({len(column) for column in lists.values()}) == 1, "the testbench's lists differ in length"
    listed = {
        name: terminals
        for name, *terminals in zip(lists["devices"], lists["drains"], lists["gates"], lists["sources"], lists["bulks"])
    }
    chain_ports = {
        "vdd": "vdd", "vss": "vss", "analog_sleep": "analog_sleep", "analog_awake": "analog_awake", "lo_enable": "lo_enable",
        "gate": "gate_ip", "gate_return": "gate_ip", "stage": BUFFER + "stage", "stage_return": BUFFER + "stage",
    }
    expected = {}
    for name, terminals in circuit_devices(ROOT / "circuits" / "lo_buffer.sp", "lo_chain", chain_ports).items():
        expected[CHAIN + name] = tuple(
            terminal if terminal in chain_ports.values() else CHAIN + terminal for terminal in terminals
        )
    for path_name, gates in (("i", ("gate_ip", "gate_in")), ("q", ("gate_qp", "gate_qn"))):
        mixer_ports = {
            "vss": "vss", "in_p": f"mix_{path_name}p", "in_n": f"mix_{path_name}n", "gate_p": gates[0],
            "gate_n": gates[1], "out_p": "primary_p", "out_n": "primary_n",
        }
        for name, terminals in circuit_devices(ROOT / "circuits" / "mixer.sp", "mixer", mixer_ports).items():
            expected[f"xmixer_{path_name}.{name}"] = terminals
    assert len(expected) == 37
    assert {name: tuple(terminals) for name, terminals in listed.items()} == expected


def run_bench(tmp_path, awake_asleep, awake_awake, primary_awake, stubs=None):
    """Run the testbench's own text on stand-in cells, and return its figures and output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    body = BENCH.read_text().split("\n", 1)[1]
    deck = "\n".join([
        "device_voltage on stand-in cells",
        ".param vdd=1.0 vddd=1.0 flo=1e9",
        f".param awake_asleep={awake_asleep} awake_awake={awake_awake} primary_awake={primary_awake}",
        stubs if stubs is not None else STUBS.read_text(),
        body,
    ])
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"device_voltage: stand-in run gave {figures}")
    return figures, output


@pytest.mark.parametrize(
    "awake_asleep, awake_awake, primary_awake, asleep, awake, message",
    [
        (1.3, 1.7, 0.0, 1.3, 1.7, "asleep 1.3 V at xlo_ip.xchain.bias_footer"),
        (1.7, 1.1, 1.5, 1.7, 1.5, "awake 1.5 V at xmixer_i.straight_p"),
    ],
)
def test_known_voltages(tmp_path, awake_asleep, awake_awake, primary_awake, asleep, awake, message):
    figures, output = run_bench(tmp_path, awake_asleep, awake_awake, primary_awake)
    assert figures["asleep_pair_v"] == pytest.approx(asleep, abs=2e-3)
    assert figures["awake_pair_v"] == pytest.approx(awake, abs=2e-3)
    assert figures["max_pair_v"] == pytest.approx(max(asleep, awake), abs=2e-3)
    assert message in output


def test_driven_lo_reaches_every_chain(tmp_path):
    figures, _ = run_bench(tmp_path, 0.5, 0.5, 0.0)
    assert figures["awake_pair_v"] == pytest.approx(1.2, abs=5e-3)
    assert figures["asleep_pair_v"] == pytest.approx(1.2, abs=5e-3)


def test_missing_net_gives_no_figure(tmp_path):
    stubs = STUBS.read_text().replace("rdriver_foot driver_foot vss 1k\n", "")
    figures, output = run_bench(tmp_path, 1.3, 1.7, 0.0, stubs=stubs)
    assert "max_pair_v" not in figures
    assert "driver_footer could not be read" in output
