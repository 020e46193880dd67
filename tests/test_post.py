import math
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cosca import cases

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LSB = 1.2 / 24


def run(folder, bench):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin",
                   "COSCA_CMFB_NETLIST": str(folder / "sc_cmfb.spice")}
    return subprocess.run([sys.executable, "-m", "cosca.post", bench], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def sampled(stem, held, pedestals, conversions, planes=1, common_mode=0.001, residues=None):
    """Held samples, the adc capacitors and outputs before ph_s opens, and common-mode readings, as a run prints them."""
    lines = []
    residues = residues or [0.0] * len(held)
    for index, (value, step, left) in enumerate(zip(held, pedestals, residues)):
        lines += [f"{stem}{index} = {value:.9e}", f"tracked{index} = {value - step:.9e}",
                  f"output{index} = {value - step - left:.9e}", f"cm_s{index} = {common_mode}"]
    lines += [f"cm_a{index} = {common_mode}" for index in range(planes * conversions)]
    lines += [f"cm_c{index} = {common_mode}" for index in range(planes * conversions)]
    return lines


def inl_log(folder, scale=1.0, pedestals=None, common_mode=0.001, residues=None):
    levels = [-8 * LSB + count * scale * LSB for count in range(17)]
    lines = sampled("level", levels, pedestals or [0.0] * 17, 17, common_mode=common_mode, residues=residues)
    lines += [f"line_low{count} = 0.39" for count in range(17)] + [f"line_lown{count} = 0.38" for count in range(17)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_inl_figures_from_a_log(tmp_path):
    inl_log(tmp_path)
    found = figures(run(tmp_path, "inl"))
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["gain_err_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["line_min_v"] == 0.38
    assert found["pedestal_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["residue_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["cm_err_mv"] == pytest.approx(1.0, rel=1e-6)


def test_inl_pedestal_over_the_range_and_common_mode(tmp_path):
    inl_log(tmp_path, pedestals=[-0.0122 + 0.0249 * count / 16 for count in range(17)], common_mode=-0.0112)
    found = figures(run(tmp_path, "inl"))
    assert found["pedestal_lsb"] == pytest.approx(0.0249 / LSB, rel=1e-6)
    assert found["pedestal_first_mv"] == pytest.approx(-12.2, rel=1e-6)
    assert found["cm_err_mv"] == pytest.approx(11.2, rel=1e-6)


def test_inl_residue_of_the_previous_sample(tmp_path):
    residues = [0.0] * 17
    residues[0], residues[5] = -0.003, 0.0015
    inl_log(tmp_path, residues=residues)
    assert figures(run(tmp_path, "inl"))["residue_lsb"] == pytest.approx(0.003 / LSB, rel=1e-6)


def test_inl_fails_without_its_common_mode_or_tracked_values(tmp_path):
    inl_log(tmp_path)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("cm_c16 =", "cm_c_sixteen ="))
    assert run(tmp_path, "inl").returncode == 1
    (tmp_path / "run.log").write_text(log.replace("tracked4 =", "tracked_four ="))
    assert run(tmp_path, "inl").returncode == 1


def test_a_missing_log_fails(tmp_path):
    done = run(tmp_path, "inl")
    assert done.returncode == 1
    assert "no " in done.stderr


def test_a_garbled_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("level0 = banana\nlevel1 = 0.1\n")
    assert run(tmp_path, "inl").returncode == 1


def wake_log(folder, reference_at=851e-9, plane1=0.39999, cmo1=0.6, common_mode=0.0006):
    shutil.copy(CASES / "sc_cmfb_caps.spice", folder / "sc_cmfb.spice")
    lines = ["cmo0 = 0.6006", f"cmo1 = {cmo1}", "cmo2 = 0.6", "plane0 = 0.399", f"plane1 = {plane1}", "plane2 = 0.4"]
    lines += [f"cm_early = {common_mode}"] + [f"cm_{phase}{index} = 0.001" for phase in "ac" for index in range(5)]
    lines += [f"cm_s{index} = -0.002" for index in range(6)]
    lines += ["release = 5.1e-08", f"reference_at = {reference_at}", "refresh_period = 4e-08"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_wake_figures_against_the_late_reference(tmp_path):
    wake_log(tmp_path)
    found = figures(run(tmp_path, "wake"))
    assert found["cm_err_pct"] == pytest.approx(0.1, rel=1e-4)
    assert found["plane_err_pct"] == pytest.approx(0.25, rel=1e-4)
    assert found["ref_move_pct"] == pytest.approx(0.0025, rel=1e-3)
    constant = 40e-9 / math.log(1 / (1 - 0.40898))
    assert found["refresh_tau_ns"] == pytest.approx(constant * 1e9, rel=1e-3)
    assert found["ref_time_constants"] == pytest.approx(800e-9 / constant, rel=1e-3)
    assert found["cm_err_mv"] == pytest.approx(2.0, rel=1e-6)


def test_wake_common_mode_from_200_ns_on(tmp_path):
    wake_log(tmp_path, common_mode=-0.0071)
    assert figures(run(tmp_path, "wake"))["cm_err_mv"] == pytest.approx(7.1, rel=1e-6)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("cm_s5 =", "cm_s_last ="))
    assert run(tmp_path, "wake").returncode == 1


def test_wake_fails_on_a_reference_that_still_moves(tmp_path):
    wake_log(tmp_path, plane1=0.39994)
    done = run(tmp_path, "wake")
    assert done.returncode == 1
    assert "still moves" in done.stderr
    wake_log(tmp_path, cmo1=0.59993)
    assert run(tmp_path, "wake").returncode == 1


def test_wake_fails_on_a_reference_before_ten_time_constants(tmp_path):
    wake_log(tmp_path, reference_at=771e-9)
    done = run(tmp_path, "wake")
    assert done.returncode == 1
    assert "time constants" in done.stderr


def test_wake_fails_without_the_cmfb_netlist(tmp_path):
    wake_log(tmp_path)
    (tmp_path / "sc_cmfb.spice").unlink()
    assert run(tmp_path, "wake").returncode == 1
    (tmp_path / "sc_cmfb.spice").write_text(".subckt sc_cmfb a b\nXCb a b cap_cmim w=5u l=5u\n.ends\n")
    assert run(tmp_path, "wake").returncode == 1


def test_an_unknown_bench_is_refused(tmp_path):
    assert run(tmp_path, "nokit").returncode == 2


def settle_case(folder, step=0.8, tau=1e-9, edge=100e-9, final=134e-9):
    times = [index * 50e-12 for index in range(2841)]
    values = [-0.4 + (step * (1 - math.exp(-(time - edge) / tau)) if time > edge else 0.0) for time in times]
    (folder / "settle.txt").write_text("".join(f" {time:.9e}  {value:.9e}\n" for time, value in zip(times, values)))
    (folder / "run.log").write_text(f"edge = {edge}\nfinal = {final}\n")


def test_settle_figures_from_a_waveform(tmp_path):
    settle_case(tmp_path, tau=1.5e-9)
    found = figures(run(tmp_path, "settle"))
    assert found["settle_ns"] == pytest.approx(1.5 * math.log(1000), rel=0.03)
    assert found["step_v"] == pytest.approx(0.8, rel=1e-4)
    assert found["step_err_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("scale", [0.97, 1.03, 2.0, 0.5])
def test_settle_refuses_a_step_off_16_lsb(tmp_path, scale):
    settle_case(tmp_path, step=0.8 * scale)
    done = run(tmp_path, "settle")
    assert done.returncode == 1
    assert "16 LSB" in done.stderr


def test_settle_takes_a_step_within_2_percent(tmp_path):
    settle_case(tmp_path, step=0.8 * 1.015)
    assert figures(run(tmp_path, "settle"))["step_err_pct"] == pytest.approx(1.5, rel=1e-3)
    settle_case(tmp_path, step=0.8 * 0.985)
    assert figures(run(tmp_path, "settle"))["step_err_pct"] == pytest.approx(-1.5, rel=1e-3)


def test_settle_fails_on_a_missing_or_garbled_waveform(tmp_path):
    settle_case(tmp_path)
    (tmp_path / "settle.txt").unlink()
    assert run(tmp_path, "settle").returncode == 1
    (tmp_path / "settle.txt").write_text(" 1e-9 0.1\n 2e-9\n 3e-9 0.2\n")
    assert run(tmp_path, "settle").returncode == 1
    (tmp_path / "settle.txt").write_text(" 1e-9 0.1\n 2e-9 banana\n 3e-9 0.2\n")
    assert run(tmp_path, "settle").returncode == 1
    (tmp_path / "settle.txt").write_text("")
    assert run(tmp_path, "settle").returncode == 1


def test_settle_fails_without_its_edge(tmp_path):
    settle_case(tmp_path)
    (tmp_path / "run.log").write_text("final = 1.34e-07\n")
    assert run(tmp_path, "settle").returncode == 1


def mac_log(bench, errors=None, bits=None, lsb=LSB, weights=None, pedestals=None):
    """The log of a run that holds every sum at its ideal with the given weights, plus errors in LSB."""
    errors = errors or {}
    words, weights = cases.BENCH_WORDS[bench], weights or cases.BENCH_WEIGHTS[bench]
    held = [-8 * LSB + (cases.ideal_lsb(planes, weight) + errors.get(index, 0)) * lsb
            for index, (planes, weight) in enumerate(zip(words, weights))]
    lines = sampled("held", held, pedestals or [0.0] * len(words), len(words), 4)
    bits = bits if bits is not None else [0.9 if cases.PATTERN >> row & 1 else -0.9 for row in range(cases.ROWS)]
    lines += [f"bit{row} = {value}" for row, value in enumerate(bits)]
    lines += ["out_high0 = 0.78", "out_high1 = 0.77", "out_low0 = 0.42", "out_low1 = 0.43"]
    return "\n".join(lines) + "\n"


def configured_post(bench):
    configuration = tomllib.loads((ROOT / "signoff" / "cosca.toml").read_text())
    return next(entry["post"] for entry in configuration["bench"] if entry["name"] == bench)


def test_every_post_step_reads_its_own_bench():
    configuration = tomllib.loads((ROOT / "signoff" / "cosca.toml").read_text())
    for entry in configuration["bench"]:
        if "post" in entry:
            assert shlex.split(entry["post"])[-1] == entry["name"]


def test_mac_long_finds_an_error_in_its_sixth_sum(tmp_path):
    (tmp_path / "run.log").write_text(mac_log("mac_long", {5: 3.0}))
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    command = shlex.split(configured_post("mac_long"))
    command[0] = sys.executable
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    found = figures(done)
    assert found["sum_err_lsb"] == pytest.approx(3.0, rel=1e-6)
    assert found["sum5_lsb"] - found["ideal5_lsb"] == pytest.approx(3.0, rel=1e-6)


def test_mac_figures_from_a_clean_log(tmp_path):
    (tmp_path / "run.log").write_text(mac_log("mac"))
    found = figures(run(tmp_path, "mac"))
    assert found["sum_err_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["read_errors"] == 0
    assert found["full_sum_lsb"] == pytest.approx(15.0, abs=1e-6)
    assert found["excursion_v"] == pytest.approx(0.18)
    assert found["ideal2_lsb"] == cases.ideal_lsb(cases.BENCH_WORDS["mac"][2], cases.PATTERN)


def test_mac_full_sum_follows_the_all_one_conversion(tmp_path):
    (tmp_path / "run.log").write_text(mac_log("mac", {1: -0.5}))
    found = figures(run(tmp_path, "mac"))
    assert found["full_sum_lsb"] == pytest.approx(14.5, abs=1e-6)
    (tmp_path / "run.log").write_text(mac_log("mac", lsb=2 * LSB))
    found = figures(run(tmp_path, "mac"))
    assert found["full_sum_lsb"] == pytest.approx(30.0, abs=1e-6)
    assert found["sum_err_lsb"] == pytest.approx(0, abs=1e-6)


def test_mac_pedestal_between_the_anchors_and_residue(tmp_path):
    (tmp_path / "run.log").write_text(mac_log("mac", pedestals=[-0.012, 0.012, 0.03]))
    found = figures(run(tmp_path, "mac"))
    assert found["pedestal_lsb"] == pytest.approx(0.024 / LSB, rel=1e-6)
    assert found["residue_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["cm_err_mv"] == pytest.approx(1.0, rel=1e-6)
    (tmp_path / "run.log").write_text(mac_log("mac").replace("cm_a11 =", "cm_a_last ="))
    assert run(tmp_path, "mac").returncode == 1


def test_mac_counts_read_errors(tmp_path):
    bits = [0.9 if cases.PATTERN >> row & 1 else -0.9 for row in range(cases.ROWS)]
    bits[0], bits[2] = -bits[0], -bits[2]
    (tmp_path / "run.log").write_text(mac_log("mac", bits=bits))
    assert figures(run(tmp_path, "mac"))["read_errors"] == 2
    (tmp_path / "run.log").write_text(mac_log("mac").replace("bit7 = ", "bit_seven = "))
    assert run(tmp_path, "mac").returncode == 1


def test_mac_catches_a_cell_that_ignores_its_weight(tmp_path):
    ones = [cases.FULL] * len(cases.BENCH_WORDS["mac"])
    (tmp_path / "run.log").write_text(mac_log("mac", weights=ones))
    found = figures(run(tmp_path, "mac"))
    assert found["sum_err_lsb"] > 2.5
    assert found["read_errors"] == 0


def test_a_name_printed_twice_with_two_values_fails(tmp_path):
    log = mac_log("mac")
    (tmp_path / "run.log").write_text(log + "held2 = -0.1\n")
    done = run(tmp_path, "mac")
    assert done.returncode == 1
    assert "more than once" in done.stderr
    (tmp_path / "run.log").write_text(log + log)
    assert figures(run(tmp_path, "mac"))["sum_err_lsb"] == pytest.approx(0, abs=1e-6)


def test_inl_gain_error_against_16_lsb(tmp_path):
    for scale, expected in ((1.02, 0.32), (0.98, 0.32), (2.0, 16.0)):
        inl_log(tmp_path, scale)
        assert figures(run(tmp_path, "inl"))["gain_err_lsb"] == pytest.approx(expected, rel=1e-6)
