import importlib.util
from pathlib import Path

import pytest

from cosca import cases

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
stimulus = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stimulus)


@pytest.mark.parametrize("bench", sorted(stimulus.PLANS))
def test_committed_stimulus_is_the_scripts_output(bench):
    committed = (ROOT / "benches" / "stimulus" / f"{bench}.inc").read_text()
    assert committed == stimulus.write(bench, stimulus.PLANS[bench])


@pytest.mark.parametrize("bench", ["mac", "mac_long"])
def test_the_pattern_is_written_between_the_anchors_and_the_next_row_drive(bench):
    plan = stimulus.PLANS[bench]
    times = stimulus.schedule(plan)
    tick, period = plan.tick, 16 * plan.tick
    first_drive = [start + period + 8 * tick for start in times["starts"]]
    assert plan.write_all + 3e-9 < first_drive[0]
    assert times["pattern_at"] >= times["holds"][cases.ANCHORS - 1] + 36e-9
    done = times["pattern_at"] + cases.ROWS * (stimulus.WRITE_SLOT + stimulus.READ_SLOT)
    assert done < first_drive[cases.ANCHORS]
    assert len(times["starts"]) == len(cases.BENCH_WORDS[bench])


def test_wake_converts_back_to_back_up_to_a_late_reference():
    plan = stimulus.PLANS["wake"]
    times = stimulus.schedule(plan)
    period = 16 * plan.tick
    for before, after in zip(times["holds"], times["starts"][1:]):
        assert after == pytest.approx(before + period)
    assert times["holds"][0] + 36e-9 - plan.release == pytest.approx(200e-9, abs=1e-9)
    assert times["holds"][-1] + 36e-9 - plan.release >= 780e-9


def differing_sources(first: str, second: str) -> tuple[list[str], list[str], list[str]]:
    """Both benches' stimulus lines, and the sources whose lines differ between them."""
    one, two = (stimulus.write(bench, stimulus.PLANS[bench]).split("\n") for bench in (first, second))
    assert len(one) == len(two)
    return one, two, [b.split()[0] for a, b in zip(one, two) if a != b and not b.startswith("*")]


def test_the_held_wake_differs_from_the_wake_in_its_supply_alone():
    short, long, sources = differing_sources("wake", "wake_held")
    assert sources == ["vsupply"]
    assert "vsupply vdd 0 {vdd}" in long
    assert "vsupply vdd 0 pwl(0 0 20.000n {vdd})" in short


def test_the_late_release_differs_from_the_held_wake_in_when_pd_falls_alone():
    _, late, sources = differing_sources("wake_held", "wake_held_late")
    assert sources == ["vpd"]
    assert "vpd s_pd 0 pwl(0 {vdd} 52.500n {vdd} 52.600n 0)" in late
    assert stimulus.schedule(stimulus.PLANS["wake_held_late"]) == stimulus.schedule(stimulus.PLANS["wake_held"])
