"""The wake testbench's sequencer with its always-on part as kit cells: its cosimulated vectors and cell pins
name the signals that the core's cosimulation wrapper and the always-on cells carry."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCALARS = {"x": "x", "planes": "planes", "xd": "xd", "plane": "plane"}


def wrapper_bits(vector: str) -> list:
    """Signal names of one vector of rtl/cosca_seq_core_cosim.sv, from bit 0 up."""
    text = (ROOT / "rtl" / "cosca_seq_core_cosim.sv").read_text()
    bits = {}
    for port, high, low in re.findall(rf"\.(\w+)\s*\({vector}\[(\d+)(?::(\d+))?\]\)", text):
        high = int(high)
        if low == "":
            bits[high] = port
        else:
            for k in range(high - int(low) + 1):
                bits[int(low) + k] = f"{SCALARS[port]}{k}"
    assert sorted(bits) == list(range(len(bits)))
    return [bits[i] for i in range(len(bits))]


def include_lines() -> dict:
    """Each instance of benches/sequencer_aon.inc with its continuation lines joined."""
    joined = []
    for line in (ROOT / "benches" / "sequencer_aon.inc").read_text().split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return {line.split()[0]: line for line in joined if line.strip() and not line.startswith(("*", "."))}


def lists(line: str) -> list:
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_the_cosimulated_core_reads_and_writes_its_vectors_from_the_top_bit():
    lines = include_lines()
    inputs, outputs = wrapper_bits("in"), wrapper_bits("out")
    analog_in, digital_in = lists(lines["ain"])
    assert analog_in == inputs[::-1]
    assert digital_in == ["d_" + name for name in analog_in]
    core_in, core_out = lists(lines["acore"])
    assert core_in == digital_in
    assert core_out == ["q_" + name for name in outputs[::-1]]
    bridged_in, bridged_out = lists(lines["aout"])
    assert bridged_in == core_out
    assert bridged_out == ["core_" + name for name in outputs[::-1]]


def test_the_always_on_cells_take_each_core_output_on_the_pin_of_its_bit():
    pins = re.search(r"^\*pins cosca_seq_aon_cells (.*)$", (ROOT / "spice" / "sequencer.spice").read_text(), re.M)
    pins = pins.group(1).split()
    nodes = include_lines()["xaon"].split()[1:-1]
    assert len(nodes) == len(pins)
    outputs = wrapper_bits("out")
    wired = dict(zip(pins, nodes))
    for bit, name in enumerate(outputs):
        assert wired[f"core_out_{bit}"] == "core_" + name
        assert wired[f"out_{bit}"] == name
    assert [wired[pin] for pin in ("clk", "reset", "rst_n", "pd", "vdd", "vss")] == \
        ["clk", "reset", "rst_n", "pd", "vdd", "vss"]
