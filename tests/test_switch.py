import subprocess
import sys
from pathlib import Path

import pytest

from cosca.measure import MeasureError, on_resistance, pedestal_change

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
LSB = VDD / 24


def test_on_resistance_of_a_known_current():
    assert on_resistance(1e-3, 1e-6) == pytest.approx(1000)
    assert on_resistance(1e-3, 2e-6) == pytest.approx(500)


def test_on_resistance_refuses_no_current_or_a_garbled_one():
    for current in (0.0, -1e-6, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            on_resistance(1e-3, current)


def test_pedestal_change_is_twice_the_change_per_side():
    # each side 0.25 mV higher at the top of its range than at the bottom
    change = pedestal_change((0.40010, 0.80035), (0.4, 0.8), VDD)
    assert change == pytest.approx(2 * 0.25e-3 / LSB, rel=1e-6)


def test_pedestal_change_keeps_its_sign_when_the_sides_swap():
    rising = pedestal_change((0.40010, 0.80035), (0.4, 0.8), VDD)
    falling = pedestal_change((0.40035, 0.80010), (0.4, 0.8), VDD)
    assert falling == pytest.approx(-rising)


def test_a_common_pedestal_cancels():
    assert pedestal_change((0.4002, 0.8002), (0.4, 0.8), VDD) == pytest.approx(0, abs=1e-9)


def test_pedestal_change_refuses_an_upside_down_range():
    with pytest.raises(MeasureError):
        pedestal_change((0.8, 0.4), (0.8, 0.4), VDD)


def run(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "cosca.post", "switch"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_reads_the_switch_log(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "switch.log").read_text())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert found["ron_4_ohm"] == pytest.approx(5000, rel=1e-4)
    assert found["ron_20_ohm"] == pytest.approx(1000, rel=1e-4)
    assert found["ron_narrow_ohm"] == pytest.approx(8000, rel=1e-4)
    assert found["pedestal_change_lsb"] == pytest.approx(2 * 0.1e-3 / LSB, rel=1e-4)


def test_post_fails_on_a_missing_or_garbled_log(tmp_path):
    assert run(tmp_path).returncode == 1
    (tmp_path / "run.log").write_text((CASES / "switch.log").read_text().replace("current_20 = 1e-06\n", ""))
    assert run(tmp_path).returncode == 1
    (tmp_path / "run.log").write_text((CASES / "switch.log").read_text().replace("6.0010e-01", "nan"))
    assert run(tmp_path).returncode == 1
