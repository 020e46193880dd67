import cmath
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from cosca.measure import printed

CASE = Path(__file__).with_name("cases") / "loop_probe.sp"


def expected(frequency):
    gm, load, c_load, c_feedback, c_sum, c_gate = 1e-3, 1e5, 1e-12, 1e-12, 1e-12, 0.5e-12
    s = 2j * math.pi * frequency
    share = c_feedback / (c_feedback + c_sum + c_gate)
    admittance = 1 / load + s * c_load + s * c_feedback * (c_sum + c_gate) / (c_feedback + c_sum + c_gate)
    return gm / admittance * share


def crossover():
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(expected(middle)) > 1 else (low, middle)
    return low


def test_double_injection_recovers_a_known_loop(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", str(CASE)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = printed(done.stdout)
    for name in ("ugf", "pm", "dcgain"):
        assert name in values, f"ngspice printed no {name}: {done.stdout[-500:]}{done.stderr[-500:]}"
    frequency = crossover()
    assert values["ugf"] == pytest.approx(frequency, rel=5e-3)
    assert values["pm"] == pytest.approx(180 + math.degrees(cmath.phase(expected(frequency))), abs=0.5)
    assert values["dcgain"] == pytest.approx(20 * math.log10(abs(expected(1e3))), abs=0.05)
