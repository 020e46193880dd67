import json
import subprocess
import sys
from pathlib import Path

import pytest

from cosca import cases, convert, table
from cosca.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LSB = 1.2 / 24


def test_planes_take_one_bit_of_every_activation_least_significant_first():
    activations = [0] * 16
    activations[0], activations[3], activations[15] = 0b0001, 0b1010, 0b1111
    assert convert.planes_of(activations, 4) == [0x8001, 0x8008, 0x8000, 0x8008]


def test_a_conversion_of_all_fifteens_and_every_weight_is_the_full_scale(tmp_path):
    request = convert.write(cases.FULL, [15] * 16, 4, tmp_path)
    assert request["words"] == [cases.FULL] * 4
    assert request["ideal_lsb"] == 15.0
    text = (tmp_path / "convert.inc").read_text()
    assert "convert_stop=" in text and "vwl15 s_wl15" in text


def test_the_weight_pattern_is_written_and_read_back_before_the_row_drive(tmp_path):
    stimulus = convert.stimulus_module()
    plan = stimulus.Plan(words=[[1, 2, 3, 4]], pattern=0xA5C3, anchors=0, write_all=15e-9, start=20e-9)
    times = stimulus.schedule(plan)
    done = times["pattern_at"] + cases.ROWS * (stimulus.WRITE_SLOT + stimulus.READ_SLOT)
    assert times["pattern_at"] > plan.write_all + 2.6e-9
    assert done < times["starts"][0] + 16 * plan.tick + 8 * plan.tick


@pytest.mark.parametrize("weights, activations, planes", [
    ("0x10000", "0 " * 16, 4),
    ("0xFFFF", "0 " * 15, 4),
    ("0xFFFF", "16 " + "0 " * 15, 4),
    ("0xFFFF", "2 " + "0 " * 15, 1),
    ("0xFFFF", "0 " * 16, 5),
])
def test_inputs_that_do_not_fit_are_refused(weights, activations, planes):
    with pytest.raises(ValueError):
        convert.parse(weights, activations, planes)


def run_post(folder, request):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin",
                   "COSCA_CONVERT_REQUEST": str(request)}
    return subprocess.run([sys.executable, "-m", "cosca.post", "convert"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_the_post_step_reads_the_sum_against_the_requests_ideal(tmp_path):
    request = tmp_path / "request.json"
    request.write_text(json.dumps({"weights": 0xA5C3, "ideal_lsb": 4.3125}))
    bits = [(0.3 if 0xA5C3 >> row & 1 else -0.3) for row in range(16)]
    lines = [f"bit{row} = {value}" for row, value in enumerate(bits)] + [f"held0 = {(4.5 - 8) * LSB:.9e}"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path, request)
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(found["sum0_lsb"]) == pytest.approx(4.5)
    assert float(found["error0_lsb"]) == pytest.approx(0.1875)
    assert float(found["read_errors"]) == 0


@pytest.mark.parametrize("content", [None, "{", '{"weights": 1}'])
def test_a_missing_or_garbled_request_fails(tmp_path, content):
    request = tmp_path / "request.json"
    if content is not None:
        request.write_text(content)
    (tmp_path / "run.log").write_text("held0 = 0.1\n" + "".join(f"bit{row} = 0.3\n" for row in range(16)))
    assert run_post(tmp_path, request).returncode == 1


def test_the_console_table_fails_on_a_missing_sum():
    text = "sum0_lsb = 0.02\nideal0_lsb = 0\nsum1_lsb = 14.9\nideal1_lsb = 15\n"
    with pytest.raises(MeasureError):
        table.lines("mac", text)


def test_the_console_table_lists_each_sum_against_its_ideal():
    text = "".join(f"sum{index}_lsb = {index + 0.5}\nideal{index}_lsb = {index}\n" for index in range(3))
    rows = table.lines("mac", text + "read_errors = 0\n")
    assert len(rows) == 5
    assert rows[3].split()[-1] == "+0.500"
    assert "0xA5C3" in rows[3]


@pytest.mark.parametrize("word, value", [("08", 8), ("0x0F", 15), ("0XA", 10), ("15", 15), ("0", 0)])
def test_activations_are_decimal_with_leading_zeros_or_hexadecimal(word, value):
    _, values = convert.parse("0xFFFF", " ".join([word] + ["0"] * 15), 4)
    assert values[0] == value


@pytest.mark.parametrize("word", ["seven", "1.5", "0x", "-1", "0b11", "1e1"])
def test_an_activation_that_is_not_a_number_is_refused_with_its_row(word):
    words = ["1"] * 16
    words[9] = word
    with pytest.raises(ValueError, match="row 9"):
        convert.parse("0xFFFF", " ".join(words), 4)


def test_an_activation_too_wide_names_its_row():
    words = ["1"] * 16
    words[4] = "0x10"
    with pytest.raises(ValueError, match="row 4"):
        convert.parse("0xFFFF", " ".join(words), 4)


def test_the_corners_are_those_of_the_limits_file():
    assert convert.corners() == ["tt", "slow", "fast", "sf", "fs"]
    with pytest.raises(ValueError, match="hot"):
        convert.check_corner("hot")


def test_a_bad_corner_is_refused_before_the_previous_run_is_touched(tmp_path):
    previous = ROOT / "build" / "convert" / "run"
    marker = previous / "kept.txt"
    created = not marker.exists()
    previous.mkdir(parents=True, exist_ok=True)
    marker.write_text("previous run\n")
    try:
        done = subprocess.run(["make", "-s", "convert", "CORNER=hot"], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode != 0
        assert "corner 'hot'" in done.stderr
        assert marker.read_text() == "previous run\n"
    finally:
        if created:
            marker.unlink()


def test_the_check_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(convert, "FOLDER", tmp_path / "convert")
    assert convert.main(["convert", "--weights", "0xA5C3", "--activations", "08 " * 16, "--planes", "4",
                         "--corner", "slow", "--check"]) == 0
    assert not (tmp_path / "convert").exists()
