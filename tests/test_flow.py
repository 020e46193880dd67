import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cosca import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# flow_route_drc.rpt holds the first two markers of a detailed route of the sequencer stopped after one iteration


def reports(folder, timing="flow_corners.rpt", drc="flow_route_drc.rpt"):
    if timing:
        shutil.copy(CASES / timing, folder / flow.TIMING_REPORT)
    if drc:
        shutil.copy(CASES / drc, folder / flow.DRC_REPORT)
    return folder


def run(folder):
    return subprocess.run([sys.executable, "-m", "cosca.flow", str(folder)], cwd=ROOT, capture_output=True, text=True)


def printed(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def edit(folder, old, new, count=1):
    path = folder / flow.TIMING_REPORT
    text = path.read_text()
    assert text.count(old) == count, old
    path.write_text(text.replace(old, new))


def test_figures_of_a_known_report(tmp_path):
    found = printed(run(reports(tmp_path)))
    assert found["route_violations"] == 2
    assert found["setup_slack_slow_ns"] == pytest.approx(0.4181)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.2904)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.2147)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0852)
    assert found["setup_slack_ns"] == pytest.approx(0.4181)
    assert found["hold_slack_ns"] == pytest.approx(0.0852)


def test_the_worst_corner_wins_in_either_order(tmp_path):
    reports(tmp_path)
    edit(tmp_path, "0.4181   slack (MET)", "1.6000   slack (MET)")
    edit(tmp_path, "0.0852   slack (MET)", "0.3000   slack (MET)")
    found = printed(run(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(1.2904)
    assert found["hold_slack_ns"] == pytest.approx(0.2147)


def test_the_worst_path_group_of_a_corner_wins(tmp_path):
    reports(tmp_path)
    edit(tmp_path, "1.7732   slack (MET)", "0.0100   slack (MET)")
    assert printed(run(tmp_path))["setup_slack_ns"] == pytest.approx(0.01)


def test_a_violated_path_keeps_its_sign(tmp_path):
    reports(tmp_path)
    edit(tmp_path, "0.0852   slack (MET)", "-0.0852   slack (VIOLATED)")
    assert printed(run(tmp_path))["hold_slack_ns"] == pytest.approx(-0.0852)


def test_a_clean_route_has_no_violation(tmp_path):
    reports(tmp_path, drc=None)
    (tmp_path / flow.DRC_REPORT).write_text("")
    assert printed(run(tmp_path))["route_violations"] == 0


@pytest.mark.parametrize("missing", ["timing", "drc"])
def test_a_missing_report_fails(tmp_path, missing):
    reports(tmp_path, **{missing: None})
    done = run(tmp_path)
    assert done.returncode == 1
    assert "no " in done.stderr


def test_a_missing_section_fails(tmp_path):
    reports(tmp_path)
    edit(tmp_path, "fast report_checks -path_delay min", "fast report_checks -path_delay none")
    done = run(tmp_path)
    assert done.returncode == 1
    assert "fast report_checks -path_delay min" in done.stderr


def test_a_section_without_a_path_fails(tmp_path):
    reports(tmp_path)
    text = (tmp_path / flow.TIMING_REPORT).read_text()
    head, rest = text.split("slow report_checks -path_delay min\n")
    rest = rest[rest.index("=" * 20):]
    (tmp_path / flow.TIMING_REPORT).write_text(head + "slow report_checks -path_delay min\n" + "-" * 74 + "\nNo paths found.\n\n" + rest)
    assert run(tmp_path).returncode == 1


@pytest.mark.parametrize("garbled", ["0.4l81   slack (MET)", "nan   slack (MET)", "0.4181   slack MET"])
def test_a_garbled_slack_fails(tmp_path, garbled):
    reports(tmp_path)
    edit(tmp_path, "0.4181   slack (MET)", garbled)
    assert run(tmp_path).returncode == 1


def test_a_garbled_drc_report_fails(tmp_path):
    reports(tmp_path)
    (tmp_path / flow.DRC_REPORT).write_text("[ERROR DRT-0000] routing stopped\n")
    assert run(tmp_path).returncode == 1


def test_a_section_twice_fails():
    text = (CASES / "flow_corners.rpt").read_text()
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(text + text)


def test_a_path_without_its_slack_fails(tmp_path):
    reports(tmp_path)
    edit(tmp_path, "             0.4181   slack (MET)\n", "")
    done = run(tmp_path)
    assert done.returncode == 1
    assert "2 paths but 1 slacks" in done.stderr
