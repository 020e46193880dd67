import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("cim_array", ROOT / "spice" / "cim_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_committed_array_is_what_its_script_types():
    module = generator()
    text = (ROOT / "spice" / "cim_array.spice").read_text()
    assert text.endswith(module.array(module.ROWS))


def test_every_row_has_its_own_lines_and_the_dummies_none():
    body = generator().array(16).splitlines()
    rows = [line for line in body if line.startswith("xrow")]
    assert len(rows) == 16
    assert len(set(line.split()[1] for line in rows)) == 16
    assert all(line.split()[5:7] == ["colp", "coln"] for line in rows)
    dummies = [line for line in body if line.startswith("xdummy")]
    assert len(dummies) == 2
    assert all("colp" not in line and "coln" not in line and "wl" not in line for line in dummies)
