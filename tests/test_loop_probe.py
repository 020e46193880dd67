import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cosca.measure import printed

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")


def simulate(deck, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    return done, printed(done.stdout)


def falling(loop, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low


def one_pole(frequency):
    gm, load, c_load, c_feedback, c_sum, c_gate = 1e-3, 1e5, 1e-12, 1e-12, 1e-12, 0.5e-12
    s = 2j * math.pi * frequency
    share = c_feedback / (c_feedback + c_sum + c_gate)
    admittance = 1 / load + s * c_load + s * c_feedback * (c_sum + c_gate) / (c_feedback + c_sum + c_gate)
    return gm / admittance * share


def servo_and_band_pass(frequency):
    s = 2j * math.pi * frequency
    servo = 100 / (1 + s / (2 * math.pi * 1e3))
    zero, pole = 2 * math.pi * 1e7, 2 * math.pi * 2e7
    main = 10 * (s / zero) / (1 + s / zero) / (1 + s / pole)
    return (servo + main) * 1e6 / (1e6 + 1e3)


def test_double_injection_recovers_a_known_loop(tmp_path):
    done, values = simulate(CASES / "loop_probe.sp", tmp_path)
    for name in ("ugf", "pm", "dcgain"):
        assert name in values, f"ngspice printed no {name}: {done.stdout[-500:]}{done.stderr[-500:]}"
    frequency = falling(one_pole, 1e3, 1e10)
    assert values["ugf"] == pytest.approx(frequency, rel=5e-3)
    assert values["pm"] == pytest.approx(180 + math.degrees(cmath.phase(one_pole(frequency))), abs=0.5)
    assert values["dcgain"] == pytest.approx(20 * math.log10(abs(one_pole(1e3))), abs=0.05)


def test_balanced_probes_recover_a_differential_loop_at_its_last_crossing(tmp_path):
    done, values = simulate(CASES / "loop_probe_differential.sp", tmp_path)
    for name in ("ugf", "pm", "ugf_first", "dcgain"):
        assert name in values, f"ngspice printed no {name}: {done.stdout[-500:]}{done.stderr[-500:]}"
    first = falling(servo_and_band_pass, 1e3, 3e5)
    last = falling(servo_and_band_pass, 1e7, 1e10)
    assert values["ugf_first"] == pytest.approx(first, rel=5e-3)
    assert values["ugf"] == pytest.approx(last, rel=5e-3)
    assert values["pm"] == pytest.approx(180 + math.degrees(cmath.phase(servo_and_band_pass(last))), abs=0.5)
    assert values["dcgain"] == pytest.approx(20 * math.log10(abs(servo_and_band_pass(1e3))), abs=0.05)


# the loop testbench's post step

def post(folder, lines, bench="loop"):
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "cosca.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def loop_log(descending=False, **changes):
    states = list(range(6, 0, -1)) if descending else list(range(1, 7))
    stems = {
        "cm_error": [0.02, -3.5, 1.0, 2.0, 0.5, 0.7],
        "ugf": [120e6, 104e6, 230e6, 170e6, 60e6, 58e6],
        "pm": [80, 78, 66, 71, 85, 84],
        "cm_ugf": [50e6, 43e6, 80e6, 60e6, 28e6, 31e6],
        "cm_pm": [84, 85, 53, 82, 87, 64],
        "cmfb_ugf": [2e6, 1.3e6, 1.3e6, 1.2e6, 1.3e6, 2.4e6],
        "cmfb_pm": [140, 130, 108, 113, 105, 117],
        "fvf_ugf": [950e6, 947e6, 962e6, 954e6, 956e6, 955e6],
        "fvf_pm": [78, 77.5, 78.2, 78.3, 77.7, 77.9],
    }
    stems.update(changes)
    if descending:
        stems = {stem: list(reversed(values)) for stem, values in stems.items()}
    return [f"{stem}{state} = {value}" for stem, values in stems.items() for state, value in zip(states, values)]


@pytest.mark.parametrize("descending", [False, True])
def test_loop_takes_the_lowest_state_in_either_order(tmp_path, descending):
    done, figures = post(tmp_path, loop_log(descending))
    assert done.returncode == 0, done.stderr
    assert figures["pm_deg"] == 66
    assert figures["cm_pm_deg"] == 53
    assert figures["fvf_pm_deg"] == 77.5
    assert figures["cmfb_pm_deg"] == 105
    assert figures["ugf_mhz"] == 104
    assert figures["cm_ugf_mhz"] == 28
    assert figures["cm_error_mv"] == -3.5


@pytest.mark.parametrize("descending", [False, True])
def test_loop_keeps_the_sign_of_the_largest_common_mode_error(tmp_path, descending):
    done, figures = post(tmp_path, loop_log(descending, cm_error=[4.0, -3.5, 1.0, 2.0, 0.5, -0.7]))
    assert done.returncode == 0, done.stderr
    assert figures["cm_error_mv"] == 4.0


def test_loop_reads_a_phase_past_minus_180_as_a_negative_margin(tmp_path):
    done, figures = post(tmp_path, loop_log(cm_pm=[84, 85, 350, 82, 87, 64]))
    assert done.returncode == 0, done.stderr
    assert figures["cm_pm_deg"] == -10


def test_loop_fails_on_an_operating_point_off_vcmo(tmp_path):
    done, _ = post(tmp_path, loop_log(cm_error=[0.02, -5.5, 1.0, 2.0, 0.5, 0.7]))
    assert done.returncode == 1
    assert "-5.5 mV" in done.stderr


def test_loop_takes_the_hold_with_cm2_as_its_sixth_state(tmp_path):
    done, figures = post(tmp_path, loop_log(cm_pm=[84, 85, 83, 82, 87, 47], pm=[80, 78, 76, 71, 85, 62]))
    assert done.returncode == 0, done.stderr
    assert figures["cm_pm_deg"] == 47
    assert figures["pm_deg"] == 62


def test_loop_accepts_an_operating_point_just_inside_5_mv(tmp_path):
    done, figures = post(tmp_path, loop_log(cm_error=[0.02, -4.9, 1.0, 2.0, 0.5, 0.7]))
    assert done.returncode == 0, done.stderr
    assert figures["cm_error_mv"] == -4.9


@pytest.mark.parametrize("missing", ["fvf_pm3", "cmfb_pm2", "cm_ugf5", "pm1", "cm_error4", "cm_pm6"])
def test_loop_fails_on_a_missing_figure(tmp_path, missing):
    lines = [line for line in loop_log() if not line.startswith(f"{missing} ")]
    done, _ = post(tmp_path, lines)
    assert done.returncode == 1
    assert missing.rstrip("0123456789") in done.stderr


def test_loop_fails_on_a_garbled_figure(tmp_path):
    lines = [line.replace("fvf_pm2 = 77.5", "fvf_pm2 = nan") for line in loop_log()]
    done, _ = post(tmp_path, lines)
    assert done.returncode == 1


def core_log(descending=False, margins=(76, 73, 62, 60, 77, 75)):
    states = list(range(6, 0, -1)) if descending else list(range(1, 7))
    stems = {"cm_error": [0.46, 0.46, -0.9, 0.47, 0.47, 0.47], "ugf": [216e6, 247e6, 382e6, 398e6, 174e6, 170e6],
             "pm": list(margins)}
    if descending:
        stems = {stem: list(reversed(values)) for stem, values in stems.items()}
    return [f"{stem}{state} = {value}" for stem, values in stems.items() for state, value in zip(states, values)]


def post_core(folder, lines):
    return post(folder, lines, "core_loop")


@pytest.mark.parametrize("descending", [False, True])
def test_core_loop_takes_the_lowest_state_in_either_order(tmp_path, descending):
    done, figures = post_core(tmp_path, core_log(descending))
    assert done.returncode == 0, done.stderr
    assert figures["pm_deg"] == 60
    assert figures["ugf_mhz"] == 216
    assert figures["cm_error_mv"] == -0.9


def test_core_loop_fails_on_a_missing_state(tmp_path):
    lines = [line for line in core_log() if not line.startswith("pm4 ")]
    done, _ = post_core(tmp_path, lines)
    assert done.returncode == 1
    assert "pm" in done.stderr
