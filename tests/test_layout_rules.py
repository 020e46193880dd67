import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAW = ROOT / "tests" / "cases" / "draw_boxes.py"

# the rule script needs KLayout's module, which the python running pytest may lack
PYTHON = os.environ.get("PYTHON_EXE", "python3")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def box(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def run_rules(tmp_path, boxes):
    case = tmp_path / "case.json"
    case.write_text(json.dumps(boxes))
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, str(DRAW), str(case), str(gds)], check=True)
    return rules(gds)


def rules(path):
    result = subprocess.run([PYTHON, "-m", "cosca.layout_rules", str(path)], cwd=ROOT, capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        counts[name] = int(value)
    return result.returncode, counts


def tie(left, bottom, side=1.0):
    return [box(ACTIV, left, bottom, left + side, bottom + side), box(PSD, left - 0.2, bottom - 0.2, left + side + 0.2,
                                                                      bottom + side + 0.2)]


def pair(layer, width, space, run, length=None):
    """A line of this width with a 0.2 um line beside it, overlapping over the run."""
    length = length or run
    return [box(layer, 0, 0, length, width), box(layer, 0, width + space, run, width + space + 0.2)]


# latch-up: N+ Activ outside NWell within 20 um of a pSD tie

def test_n_plus_just_within_reach_passes(tmp_path):
    code, counts = run_rules(tmp_path, tie(0, 0) + [box(ACTIV, 19.4, 0, 20.9, 1)])
    assert (code, counts["LU.b"]) == (0, 0)


def test_n_plus_just_beyond_reach_fails(tmp_path):
    code, counts = run_rules(tmp_path, tie(0, 0) + [box(ACTIV, 19.6, 0, 21.1, 1)])
    assert (code, counts["LU.b"]) == (1, 1)


def test_reach_is_a_distance_not_a_square(tmp_path):
    # 15 um across and 15 um up from the tie corner is 21.2 um away
    code, counts = run_rules(tmp_path, tie(0, 0) + [box(ACTIV, 16, 16, 16.5, 16.5)])
    assert (code, counts["LU.b"]) == (1, 1)


def test_each_unreached_area_counts(tmp_path):
    far = [box(ACTIV, 30, 0, 31, 1), box(ACTIV, -31, 0, -30, 1)]
    code, counts = run_rules(tmp_path, tie(0, 0) + far)
    assert (code, counts["LU.b"]) == (1, 2)


def test_n_plus_in_a_well_and_p_plus_need_no_tie(tmp_path):
    in_well = [box(ACTIV, 40, 0, 41, 1), box(NWELL, 39, -1, 42, 2)]
    p_plus = [box(ACTIV, 50, 0, 51, 1), box(PSD, 49.8, -0.2, 51.2, 1.2)]
    code, counts = run_rules(tmp_path, tie(0, 0) + in_well + p_plus)
    assert (code, counts["LU.b"]) == (0, 0)


def test_a_tie_inside_a_well_does_not_count(tmp_path):
    code, counts = run_rules(tmp_path, tie(0, 0) + [box(NWELL, -1, -1, 2, 2), box(ACTIV, 5, 0, 6, 1)])
    assert (code, counts["LU.b"]) == (1, 1)


# spacing beside a wide line

@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
def test_wide_line_needs_its_space(tmp_path, level):
    width, space = (0.31, 0.22) if level == 1 else (0.40, 0.24)
    rule = f"M{level}.e"
    code, counts = run_rules(tmp_path, pair(METAL[level], width, space - 0.01, 2.0))
    assert (code, counts[rule]) == (1, 1)
    code, counts = run_rules(tmp_path, pair(METAL[level], width, space, 2.0))
    assert (code, counts[rule]) == (0, 0)


@pytest.mark.parametrize("level", [1, 2, 3, 4, 5])
def test_line_at_the_width_is_not_wide(tmp_path, level):
    width, space = (0.30, 0.22) if level == 1 else (0.39, 0.24)
    code, counts = run_rules(tmp_path, pair(METAL[level], width, space - 0.01, 2.0))
    assert (code, counts[f"M{level}.e"]) == (0, 0)


@pytest.mark.parametrize("level", [1, 3])
def test_short_run_needs_no_extra_space(tmp_path, level):
    width, space = (0.31, 0.22) if level == 1 else (0.40, 0.24)
    code, counts = run_rules(tmp_path, pair(METAL[level], width, space - 0.01, 1.0, length=2.0))
    assert (code, counts[f"M{level}.e"]) == (0, 0)
    code, counts = run_rules(tmp_path, pair(METAL[level], width, space - 0.01, 1.1, length=2.0))
    assert (code, counts[f"M{level}.e"]) == (1, 1)


@pytest.mark.parametrize("level", [1, 2, 5])
def test_very_wide_line_needs_the_larger_space(tmp_path, level):
    code, counts = run_rules(tmp_path, pair(METAL[level], 10.1, 0.59, 10.5))
    assert (code, counts[f"M{level}.f"]) == (1, 1)
    code, counts = run_rules(tmp_path, pair(METAL[level], 10.1, 0.6, 10.5))
    assert (code, counts[f"M{level}.f"]) == (0, 0)
    code, counts = run_rules(tmp_path, pair(METAL[level], 10.0, 0.59, 10.5))
    assert (code, counts[f"M{level}.f"]) == (0, 0)
    code, counts = run_rules(tmp_path, pair(METAL[level], 10.1, 0.59, 10.0, length=12.0))
    assert (code, counts[f"M{level}.f"]) == (0, 0)


def test_topmetal2_wide_line_over_a_long_run(tmp_path):
    code, counts = run_rules(tmp_path, pair(TOPMETAL2, 5.1, 4.9, 51.0))
    assert (code, counts["TM2.bR"]) == (1, 1)
    code, counts = run_rules(tmp_path, pair(TOPMETAL2, 5.1, 5.0, 51.0))
    assert (code, counts["TM2.bR"]) == (0, 0)
    code, counts = run_rules(tmp_path, pair(TOPMETAL2, 5.0, 4.9, 51.0))
    assert (code, counts["TM2.bR"]) == (0, 0)
    code, counts = run_rules(tmp_path, pair(TOPMETAL2, 5.1, 4.9, 50.0, length=60.0))
    assert (code, counts["TM2.bR"]) == (0, 0)


def test_wide_lines_on_both_sides_count_twice(tmp_path):
    lines = pair(METAL[2], 0.4, 0.23, 2.0) + [box(METAL[2], 0, -0.43, 2.0, -0.23)]
    code, counts = run_rules(tmp_path, lines)
    assert (code, counts["M2.e"]) == (1, 2)


def test_clean_case_prints_every_rule(tmp_path):
    code, counts = run_rules(tmp_path, tie(0, 0) + pair(METAL[1], 0.31, 0.22, 2.0))
    assert code == 0
    assert set(counts) == {"LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f",
                           "TM2.bR"}
    assert not any(counts.values())


# inputs that cannot be checked

def test_missing_file_fails(tmp_path):
    code, counts = rules(tmp_path / "missing.gds")
    assert code != 0 and not counts


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    code, counts = rules(garbled)
    assert code != 0 and not counts
