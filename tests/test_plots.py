import importlib.util
from pathlib import Path

import pytest

from cosca.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_a_complex_scale_keeps_its_real_part(tmp_path):
    path = tmp_path / "dm_loop_1"
    path.write_text("frequency loopdb phase\n1e5 0 40 91\n1e6 0 20 88\n")
    data = plots.columns(path)
    assert data["frequency"] == [1e5, 1e6]
    assert data["loopdb"] == [40, 20]
    assert data["phase"] == [91, 88]


def test_a_short_line_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("time v(outp) v(outn)\n0 0.1 0.2\n1e-9 0.1\n")
    with pytest.raises(MeasureError):
        plots.columns(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.columns(tmp_path / "none")
