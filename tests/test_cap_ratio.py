import subprocess
import sys
from pathlib import Path

import pytest

from cosca.measure import MeasureError, cmim_farads, group_ratios

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GROUP = 48 * cmim_farads(2.2, 2.2)


def caps(cint_p=1.0, cint_n=1.0, ch_p=1.0, ch_n=1.0):
    return {"cint_p": cint_p * GROUP, "cint_n": cint_n * GROUP, "ch_p": ch_p * GROUP, "ch_n": ch_n * GROUP}


def test_equal_groups_give_no_ratio_error():
    found = group_ratios(caps())
    assert found["cint_pn_pct"] == pytest.approx(0, abs=1e-9)
    assert found["ch_cint_p_pct"] == pytest.approx(0, abs=1e-9)
    assert found["ch_cint_n_pct"] == pytest.approx(0, abs=1e-9)


def test_each_ratio_against_its_own_partner_with_its_sign():
    found = group_ratios(caps(cint_p=1.002, ch_n=0.995))
    assert found["cint_pn_pct"] == pytest.approx(0.2, rel=1e-6)
    assert found["ch_cint_p_pct"] == pytest.approx((1 / 1.002 - 1) * 100, rel=1e-6)
    assert found["ch_cint_n_pct"] == pytest.approx(-0.5, rel=1e-6)


def test_worst_keeps_the_larger_deviation_in_either_order():
    assert group_ratios(caps(ch_p=1.003, ch_n=0.996))["worst_pct"] == pytest.approx(-0.4, rel=1e-6)
    assert group_ratios(caps(ch_p=0.996, ch_n=1.003))["worst_pct"] == pytest.approx(-0.4, rel=1e-6)
    assert group_ratios(caps(ch_p=1.004, ch_n=0.997))["worst_pct"] == pytest.approx(0.4, rel=1e-6)


def test_a_group_of_half_its_units_is_refused():
    with pytest.raises(MeasureError):
        group_ratios(caps(cint_n=0.5))
    with pytest.raises(MeasureError):
        group_ratios(caps(ch_p=2.0))


def test_a_missing_or_unreadable_group_is_refused():
    values = caps()
    del values["ch_n"]
    with pytest.raises(KeyError):
        group_ratios(values)
    with pytest.raises(MeasureError):
        group_ratios(caps(cint_p=float("nan")))
    with pytest.raises(MeasureError):
        group_ratios(caps(cint_p=-1.0))


def run(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "cosca.post", "ratio"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_reads_the_ratio_log(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "cap_ratio.log").read_text())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(found["cint_pn_pct"]) == pytest.approx((382.97 / 381.05 - 1) * 100, rel=1e-4)
    assert float(found["ch_cint_n_pct"]) == pytest.approx((380.10 / 381.05 - 1) * 100, rel=1e-4)


def test_post_fails_on_a_missing_or_garbled_log(tmp_path):
    assert run(tmp_path).returncode == 1
    text = (CASES / "cap_ratio.log").read_text().replace("c_ch_p_ff = 383.01", "c_ch_p_ff = banana")
    (tmp_path / "run.log").write_text(text)
    assert run(tmp_path).returncode == 1
