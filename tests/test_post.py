import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LSB = 1.2 / 24


def run(folder, bench):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "cosca.post", bench], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_inl_figures_from_a_log(tmp_path):
    lines = [f"level{count} = {-8 * LSB + count * LSB:.9e}" for count in range(17)]
    lines += [f"line_low{count} = 0.39" for count in range(17)] + [f"line_lown{count} = 0.38" for count in range(17)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    done = run(tmp_path, "inl")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert abs(float(figures["inl_lsb"])) < 1e-6
    assert float(figures["line_min_v"]) == 0.38


def test_a_missing_log_fails(tmp_path):
    done = run(tmp_path, "inl")
    assert done.returncode == 1
    assert "no " in done.stderr


def test_a_garbled_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("level0 = banana\nlevel1 = 0.1\n")
    assert run(tmp_path, "inl").returncode == 1


def test_wake_figures(tmp_path):
    (tmp_path / "run.log").write_text("cm0 = 0.6006\ncm1 = 0.6\nplane0 = 0.399\nplane1 = 0.4\n")
    done = run(tmp_path, "wake")
    assert done.returncode == 0, done.stderr
    assert "cm_err_pct = 0.1" in done.stdout
    assert "plane_err_pct = 0.25" in done.stdout


def test_an_unknown_bench_is_refused(tmp_path):
    assert run(tmp_path, "nokit").returncode == 2
