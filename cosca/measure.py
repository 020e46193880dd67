"""Figures of the column testbenches, computed from what ngspice printed."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.M)


class MeasureError(ValueError):
    """A figure that cannot be computed from the run."""


def printed(text: str) -> dict[str, float]:
    """Every 'name = number' line; a name printed twice keeps its last value."""
    values = {}
    for name, number in LINE.findall(text):
        values[name.lower()] = float(number)
    return values


def series(values: dict[str, float], stem: str, count: int) -> list[float]:
    """stem0 .. stem{count-1}, all of which must be there."""
    missing = [f"{stem}{index}" for index in range(count) if f"{stem}{index}" not in values]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing[:3])}")
    found = [values[f"{stem}{index}"] for index in range(count)]
    if any(math.isnan(value) or math.isinf(value) for value in found):
        raise MeasureError(f"{stem}: a value is not a number")
    return found


def lsb(vdd: float) -> float:
    return vdd / 24


def transfer(levels: list[float], vdd: float) -> dict[str, float]:
    """INL of the 17 single-plane levels against the line through the end levels, in that line's steps."""
    if len(levels) < 3:
        raise MeasureError("a transfer needs at least three levels")
    steps = len(levels) - 1
    step = (levels[-1] - levels[0]) / steps
    if step <= 0:
        raise MeasureError(f"the transfer does not rise (step {step:.4g} V)")
    worst = max(abs(level - (levels[0] + index * step)) for index, level in enumerate(levels))
    ideal = lsb(vdd)
    return {
        "inl_lsb": worst / step,
        "gain_err_pct": (step / ideal - 1) * 100,
        "offset_lsb": (levels[0] + 8 * ideal) / ideal,
    }


def settling(times: list[float], values: list[float], edge: float, end: float, band: float = 1e-3) -> dict[str, float]:
    """Time from the edge to the last exit from a band of band x step about the value at end."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasureError("the waveform has too few points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the waveform's times do not rise")
    if not times[0] < edge < end <= times[-1]:
        raise MeasureError(f"the edge {edge:.4g} s and end {end:.4g} s do not lie inside the waveform")
    before = _at(times, values, edge)
    final = _at(times, values, end)
    step = final - before
    if step == 0:
        raise MeasureError("the output did not move")
    width = band * abs(step)
    last = edge
    for time, value in zip(times, values):
        if edge <= time <= end and abs(value - final) > width:
            last = time
    return {"settle_ns": (last - edge) * 1e9, "step_v": step}


def _at(times: list[float], values: list[float], moment: float) -> float:
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"no sample at {moment:.4g} s")


def sums(held: list[float], ideal: list[float]) -> dict[str, float]:
    """Largest error of the held sums against the line through the all-zero and all-one results, in that line's LSB."""
    if len(held) != len(ideal) or len(held) < 3:
        raise MeasureError("sums need the all-zero, the all-one and at least one more conversion")
    if ideal[0] != 0 or ideal[1] <= 0:
        raise MeasureError("the first conversion must be all-zero and the second all-one")
    step = (held[1] - held[0]) / ideal[1]
    if step <= 0:
        raise MeasureError(f"the all-one sum lies below the all-zero one (step {step:.4g} V)")
    worst = max(abs(value - held[0] - code * step) for value, code in zip(held, ideal))
    return {"sum_err_lsb": worst / step, "lsb_v": step}


def read_errors(differences: list[float], pattern: int) -> int:
    """Rows whose bit-line difference has the wrong sign for the written weight."""
    wrong = 0
    for row, difference in enumerate(differences):
        expected = pattern >> row & 1
        if difference == 0 or (difference > 0) != bool(expected):
            wrong += 1
    return wrong


def excursion(highest: float, lowest: float, vdd: float) -> float:
    """Largest distance of either output from vcmo = vdd/2."""
    if highest < lowest:
        raise MeasureError("the highest output lies below the lowest")
    return max(highest - vdd / 2, vdd / 2 - lowest)


def mismatch_pct(early: float, late: float) -> float:
    """How far an early reading lies from a later, steady one, in percent of the later."""
    if late == 0:
        raise MeasureError("the steady value is zero")
    return abs(early - late) / abs(late) * 100
