"""Figures of the column testbenches, computed from what ngspice printed."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.M)


class MeasureError(ValueError):
    """A figure that cannot be computed from the run."""


class Printed(dict):
    """Printed figures by name. A name printed again with another value cannot be read, since either value may be stale."""

    def __init__(self):
        super().__init__()
        self.repeated = set()

    def __missing__(self, name):
        if name in self.repeated:
            raise MeasureError(f"the run printed {name} more than once, with different values")
        raise MeasureError(f"the run printed no {name}")


def printed(text: str) -> Printed:
    """Every 'name = number' line; a name printed twice with the same value is read once."""
    values = Printed()
    for name, number in LINE.findall(text):
        name, value = name.lower(), float(number)
        if name in values.repeated:
            continue
        if name in values and not (values[name] == value or math.isnan(value) and math.isnan(values[name])):
            del values[name]
            values.repeated.add(name)
            continue
        values[name] = value
    return values


def series(values: dict[str, float], stem: str, count: int, first: int = 0) -> list[float]:
    """stem{first} .. stem{first+count-1}, all of which must be there."""
    names = [f"{stem}{index}" for index in range(first, first + count)]
    repeated = [name for name in names if name in getattr(values, "repeated", ())]
    if repeated:
        raise MeasureError(f"the run printed {', '.join(repeated[:3])} more than once, with different values")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing[:3])}")
    found = [values[name] for name in names]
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
        "gain_err_lsb": abs((levels[-1] - levels[0]) / ideal - steps),
        "offset_lsb": (levels[0] + 8 * ideal) / ideal,
    }


def pedestal(held: list[float], tracked: list[float], vdd: float) -> dict[str, float]:
    """Step of each sample as the sampling switch opens, and its change from the first level to the last, in LSB."""
    if len(held) != len(tracked) or len(held) < 2:
        raise MeasureError("the pedestal needs the held and tracked values of at least two levels")
    steps = [after - before for after, before in zip(held, tracked)]
    return {
        "pedestal_lsb": abs(steps[-1] - steps[0]) / lsb(vdd),
        "pedestal_first_mv": steps[0] * 1e3,
        "pedestal_last_mv": steps[-1] * 1e3,
    }


def residue(tracked: list[float], outputs: list[float], vdd: float) -> float:
    """Largest distance of the sampling capacitors from the outputs just before the switch opens, in LSB."""
    if len(tracked) != len(outputs) or not tracked:
        raise MeasureError("the residue needs as many tracked values as outputs")
    return max(abs(sample - output) for sample, output in zip(tracked, outputs)) / lsb(vdd)


def common_mode_mv(errors: list[float]) -> float:
    """Largest magnitude of the output common mode against vdd/2, in mV."""
    if not errors:
        raise MeasureError("no common-mode reading")
    return max(abs(error) for error in errors) * 1e3


def full_step(step: float, vdd: float, rows: int = 16, tolerance_pct: float = 2.0) -> float:
    """How far a full-plane step lies from rows LSB, in percent; beyond the tolerance the step is not the one the band assumes."""
    error = (abs(step) / (rows * lsb(vdd)) - 1) * 100
    if abs(error) > tolerance_pct:
        raise MeasureError(f"the step is {step:.4g} V, {error:+.2f}% from {rows} LSB")
    return error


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


CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18
INSTANCE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.I | re.M)


def cmim_farads(width_um: float, length_um: float) -> float:
    """Typical cap_cmim value: area and perimeter terms of the kit's model."""
    return CMIM_AREA * width_um * length_um + CMIM_PERIMETER * 2 * (width_um + length_um)


def _size_um(text: str, key: str) -> float:
    found = re.search(rf"\b{key}\s*=\s*({NUMBER})\s*u\b", text, re.I)
    if not found:
        raise MeasureError(f"a capacitor has no {key} in um")
    return float(found.group(1))


def cmfb_caps(netlist: str, cell: str = "sc_cmfb") -> tuple[float, float]:
    """Total sense (XCc*) and refresh (XCs*) capacitance of the CMFB subcircuit, in farads."""
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    sense = refresh = 0.0
    for name, _, _, rest in INSTANCE.findall(body.group(1)):
        if re.search(r"\bm\s*=\s*(?!1\b)", rest, re.I):
            raise MeasureError(f"{name} has a multiplier")
        value = cmim_farads(_size_um(rest, "w"), _size_um(rest, "l"))
        if name.lower().startswith("xcc"):
            sense += value
        elif name.lower().startswith("xcs"):
            refresh += value
    if sense <= 0 or refresh <= 0:
        raise MeasureError(f"{cell} has no sense (XCc) or no refresh (XCs) capacitor")
    return sense, refresh


def refresh_time_constant(sense: float, refresh: float, period: float) -> float:
    """Time constant of a refresh that leaves Cc/(Cc + Cs) of the error once a period."""
    if period <= 0:
        raise MeasureError(f"the refresh period is {period:.4g} s")
    return period / math.log((sense + refresh) / sense)


UNIT_SIDE_UM = 2.2
UNIT_CHARGE_RANGE = (0.8, 1.25)


def row_charge(onto_p: list[float], onto_n: list[float], vdd: float) -> dict[str, float]:
    """Each row's charge onto colp and onto coln against the mean of the rows, in percent of that mean.

    A row moves Cu VDD onto colp and takes it from coln. A mean outside UNIT_CHARGE_RANGE of the
    typical unit's charge, or a row of the wrong sign, is a broken run rather than a spread.
    """
    if len(onto_p) != len(onto_n) or len(onto_p) < 2:
        raise MeasureError("row charges need at least two rows on each line")
    unit = cmim_farads(UNIT_SIDE_UM, UNIT_SIDE_UM) * vdd
    figures = {"unit_fc": unit * 1e15}
    worst, worst_row = -1.0, -1
    for line, charges, sign in (("p", onto_p, 1), ("n", onto_n, -1)):
        wrong = [row for row, charge in enumerate(charges) if charge * sign <= 0]
        if wrong:
            raise MeasureError(f"row {wrong[0]} moves charge of the wrong sign onto col{line}")
        mean = sum(charges) / len(charges)
        ratio = abs(mean) / unit
        if not UNIT_CHARGE_RANGE[0] <= ratio <= UNIT_CHARGE_RANGE[1]:
            raise MeasureError(f"the rows move {ratio:.3g} of a unit's charge onto col{line}")
        spreads = [abs(charge - mean) / abs(mean) * 100 for charge in charges]
        line_worst = max(spreads)
        figures[f"col{line}_err_pct"] = line_worst
        figures[f"col{line}_mean_fc"] = mean * 1e15
        if line_worst > worst:
            worst, worst_row = line_worst, spreads.index(line_worst)
    figures["row_err_pct"] = worst
    figures["worst_row"] = worst_row
    return figures


GROUP_UNITS = 48
GROUP_TOLERANCE_PCT = 25.0


def group_ratios(caps: dict[str, float], unit: float = cmim_farads(2.2, 2.2)) -> dict[str, float]:
    """Each capacitor group of the array against its partner, in percent: Cint_p against Cint_n, each Ch
    against the Cint of its side. A group more than 25% from its 48 typical units (the kit's capacitor
    corners move it by some 10%) cannot be read as a ratio."""
    for name in ("cint_p", "cint_n", "ch_p", "ch_n"):
        value = caps[name]
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} reads {value:.4g} F")
        off = (value / (GROUP_UNITS * unit) - 1) * 100
        if abs(off) > GROUP_TOLERANCE_PCT:
            raise MeasureError(f"{name} reads {value * 1e15:.1f} fF, {off:+.1f}% from {GROUP_UNITS} units")
    ratios = {
        "cint_pn_pct": (caps["cint_p"] / caps["cint_n"] - 1) * 100,
        "ch_cint_p_pct": (caps["ch_p"] / caps["cint_p"] - 1) * 100,
        "ch_cint_n_pct": (caps["ch_n"] / caps["cint_n"] - 1) * 100,
    }
    ratios["worst_pct"] = max(ratios.values(), key=abs)
    return ratios


def on_resistance(applied: float, current: float) -> float:
    """A closed switch's resistance from the voltage across it and the current through it."""
    if not math.isfinite(current) or current <= 0 or applied <= 0:
        raise MeasureError(f"{applied:.4g} V drives {current:.4g} A through the switch")
    return applied / current


def pedestal_change(held: tuple[float, float], level: tuple[float, float], vdd: float) -> float:
    """Change of the differential pedestal over the single-plane range, in LSB: each side's pedestal (held
    sample less its source level) at the bottom and the top of its range, where the differential
    output's two ends take the two sides at opposite ends."""
    (held_bottom, held_top), (bottom, top) = held, level
    if top <= bottom:
        raise MeasureError(f"the range runs from {bottom:.4g} V down to {top:.4g} V")
    return 2 * ((held_top - top) - (held_bottom - bottom)) / lsb(vdd)
