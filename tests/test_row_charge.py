import subprocess
import sys
from pathlib import Path

import pytest

from cosca.measure import MeasureError, cmim_farads, row_charge

ROOT = Path(__file__).resolve().parents[1]
UNIT = cmim_farads(2.2, 2.2) * 1.2


def write_log(folder, onto_p, onto_n):
    lines = [f"charge_p{row} = {value:.9e}" for row, value in enumerate(onto_p)]
    lines += [f"charge_n{row} = {value:.9e}" for row, value in enumerate(onto_n)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "cosca.post", "row_charge"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_one_row_off_the_mean(tmp_path):
    onto_p = [UNIT] * 16
    onto_p[3] = UNIT * 1.006
    write_log(tmp_path, onto_p, [-UNIT] * 16)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    mean = UNIT * (1 + 0.006 / 16)
    assert float(found["row_err_pct"]) == pytest.approx((UNIT * 1.006 - mean) / mean * 100, rel=1e-4)
    assert float(found["row_err_pct"]) == pytest.approx(0.5625, rel=1e-3)
    assert float(found["worst_row"]) == 3
    assert float(found["coln_err_pct"]) == pytest.approx(0, abs=1e-9)
    assert float(found["colp_mean_fc"]) == pytest.approx(mean * 1e15, rel=1e-6)


def test_the_worst_line_in_both_orders():
    low = [UNIT] * 16
    low[0] = UNIT * 0.998
    high = [-UNIT] * 16
    high[15] = -UNIT * 1.004
    first = row_charge(low, high, 1.2)
    second = row_charge([-value for value in high], [-value for value in low], 1.2)
    assert first["row_err_pct"] == pytest.approx(second["row_err_pct"])
    assert first["row_err_pct"] == pytest.approx(first["coln_err_pct"])
    assert first["worst_row"] == 15
    assert second["row_err_pct"] == pytest.approx(second["colp_err_pct"])
    assert first["row_err_pct"] > first["colp_err_pct"]


def test_a_charge_of_the_wrong_sign_fails():
    onto_p = [UNIT] * 16
    onto_p[9] = -UNIT
    with pytest.raises(MeasureError, match="row 9 .* wrong sign onto colp"):
        row_charge(onto_p, [-UNIT] * 16, 1.2)
    with pytest.raises(MeasureError, match="wrong sign"):
        row_charge([-UNIT] * 16, [UNIT] * 16, 1.2)


def test_twice_or_half_the_unit_charge_fails():
    for scale in (2, 0.5):
        with pytest.raises(MeasureError, match="of a unit's charge"):
            row_charge([UNIT * scale] * 16, [-UNIT * scale] * 16, 1.2)


def test_a_missing_row_fails(tmp_path):
    write_log(tmp_path, [UNIT] * 16, [-UNIT] * 15)
    done = post(tmp_path)
    assert done.returncode == 1
    assert "charge_n15" in done.stderr


def test_a_garbled_or_missing_log_fails(tmp_path):
    assert post(tmp_path).returncode == 1
    write_log(tmp_path, [UNIT] * 16, [-UNIT] * 16)
    text = (tmp_path / "run.log").read_text().replace("charge_p4 = ", "charge_p4 = nan ")
    (tmp_path / "run.log").write_text(text)
    assert post(tmp_path).returncode == 1
