import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WAKE, IDLE, RESET = 0, 1, 2


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("sequencer")
    sources = [ROOT / "rtl" / "cosca_seq.sv", ROOT / "rtl" / "cosca_seq_core.sv", ROOT / "tests" / "cases" / "sequencer_requests.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "run"), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", str(folder / "run")], capture_output=True, text=True, timeout=60, check=True)
    cases = {}
    for name, fields in re.findall(r"(?m)^case (\w+) (.*)$", done.stdout):
        cases.setdefault(name, []).append(dict(re.findall(r"(\w+) = (\w+)", fields)))
    return cases


def test_a_one_cycle_start_keeps_its_planes(printed):
    assert printed["idle_pulse"] == [{"accumulates": "4", "holds": "1"}]


def test_a_request_in_the_hold_starts_at_the_next_boundary(printed):
    first, second = printed["hold_request"]
    assert first == {"state": str(RESET), "tick": "0", "busy": "1"}
    assert second == {"accumulates": "3", "holds": "2"}


def test_pd_forces_wake_up_with_the_clock_stopped(printed):
    assert printed["pd_stopped"] == [{"state": str(WAKE), "cm_init": "1", "rst": "1", "busy": "0"}]
    assert printed["pd_release"][0]["state"] == str(WAKE)
