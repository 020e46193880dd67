"""Behavioural model of the column's conversion, with its parameters from block simulations: python3 -m cosca.model."""

import math
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field, replace
from itertools import product
from pathlib import Path

from cosca import cases
from cosca.measure import CMIM_AREA, CMIM_PERIMETER, NUMBER, MeasureError, lsb, printed, series, sums

BOLTZMANN = 1.380649e-23
BIT_CLOCK = 25e6
TICKS = 16
ROWS = 16
PLANES = 4
FULL_SCALE_LSB = 15

# ticks in which each step settles: ph_c alone before a one-plane accumulate, then ph_a from tick 7
# with the drivers one tick later
SHARE_TICKS_ONE_PLANE = 6
SHARE_TICKS = 8
ACCUMULATE_TICKS = 7

# the kit's cap_cmim mismatch: agauss(1, 0.01) scaled by 1/sqrt(area in um2)
MIM_MISMATCH = 0.01

# the amplifier's noise is integrated from here; slower drift counts as offset, which is not trimmed
NOISE_FROM = 1e3
BETA_AT = 20e6
GAIN_AT = 1e3
LADDER_AT = 1e6
LADDER_NOISE_RATIO = 0.5

# the kit's capacitor corners scale the MIM area term only
MIM_SKEW = {"wcs": 1.1, "bcs": 0.9}

# a slew step may overshoot 16 LSB by this much; a shorter one has not settled in the run
STEP_TOLERANCE = 0.05
SHORTEST_STEP = 0.5

# outputs against vcmo at which the sampling switch's pedestal is simulated
PEDESTAL_LEVELS = (-0.2, 0.0, 0.2)


def kt_over_c(capacitance: float, temp: float) -> float:
    """Variance in V2 left on a capacitor when its switch opens."""
    if capacitance <= 0:
        raise MeasureError(f"capacitance {capacitance:.4g} F")
    return BOLTZMANN * (temp + 273.15) / capacitance


def unit_sigma(area_um2: float) -> float:
    """Relative sigma of one cap_cmim of this area."""
    return MIM_MISMATCH / math.sqrt(area_um2)


def gain_error(gain: float, beta: float) -> float:
    """Relative shortfall of a charge transfer with an amplifier of finite DC gain."""
    return 1 / (1 + gain * beta)


def share(held: float, level: float, integrating: float, halving: float, gain: float, parasitic: float) -> float:
    """Output after Ch, precharged to level, is placed across Cint holding held; the summing node keeps its charge."""
    loss = 1 + 1 / gain
    kept = integrating * held * loss + parasitic * held / gain
    return (kept + halving * level) / ((integrating + halving) * loss + parasitic / gain)


def add_plane(held: float, charge: float, feedback: float, gain: float, parasitic: float, line: float) -> float:
    """Output after the line charge moves onto the feedback capacitance, with the line on the summing node."""
    loss = 1 + 1 / gain
    kept = feedback * held * loss + parasitic * held / gain
    return (kept + charge) / (feedback * loss + (parasitic + line) / gain)


def residue(step: float, slew: float, tau: float, window: float) -> float:
    """What is left of a step after the window: a slew segment while the error exceeds slew x tau, then the loop's time constant."""
    size, sign = abs(step), math.copysign(1, step)
    linear = slew * tau
    if size <= linear:
        return step * math.exp(-window / tau)
    slewing = (size - linear) / slew
    if slewing >= window:
        return sign * (size - slew * window)
    return sign * linear * math.exp(-(window - slewing) / tau)


@dataclass(frozen=True)
class Side:
    integrating: float
    halving: float
    rows: tuple
    parasitic: float
    line: float


@dataclass(frozen=True)
class Column:
    vdd: float
    temp: float
    positive: Side
    negative: Side
    gain_one: float
    gain_many: float
    gain_share: float
    tau_one: float
    tau_many: float
    tau_share: float
    slew: float
    noise: dict = field(default_factory=dict)
    pedestal: tuple = (0.0, 0.0, 0.0)

    @property
    def tick(self) -> float:
        return 1 / (BIT_CLOCK * TICKS)


def settle(start: float, target: float, column: Column, tau: float, ticks: int) -> float:
    # each side carries half of the differential slew rate
    return target - residue(target - start, column.slew / 2, tau, ticks * column.tick)


def side_output(column: Column, side: Side, counts: list[int], sign: int) -> float:
    """One side's output against vcmo; the positive side rises with each row, and R lies below vcmo there."""
    vdd, held = column.vdd, 0.0
    if len(counts) == 1:
        level = -sign * vdd / 3
        target = share(held, level, side.integrating, side.halving, column.gain_share, side.parasitic)
        held = settle(held, target, column, column.tau_share, SHARE_TICKS_ONE_PLANE)
        charge = sign * vdd * sum(side.rows[:counts[0]])
        target = add_plane(held, charge, side.integrating, column.gain_one, side.parasitic, side.line)
        return settle(held, target, column, column.tau_one, ACCUMULATE_TICKS)
    feedback = side.integrating + side.halving
    for plane, count in enumerate(counts):
        level = -sign * vdd / (3 if plane == 0 else 6)
        target = share(held, level, side.integrating, side.halving, column.gain_many, side.parasitic)
        held = settle(held, target, column, column.tau_many, SHARE_TICKS)
        charge = sign * vdd * sum(side.rows[:count])
        target = add_plane(held, charge, feedback, column.gain_many, side.parasitic, side.line)
        held = settle(held, target, column, column.tau_many, ACCUMULATE_TICKS)
    return held


def sampled(column: Column, output: float) -> float:
    """One side's sample on the adc capacitor once ph_s opens: the output and the switch's pedestal at that output."""
    constant, slope, curvature = column.pedestal
    return output + constant + slope * output + curvature * output ** 2


def held_sum(column: Column, counts: list[int]) -> float:
    """Differential held sample for active rows 0 to n - 1 in each plane, least significant plane first."""
    positive = side_output(column, column.positive, counts, 1)
    negative = side_output(column, column.negative, counts, -1)
    return sampled(column, positive) - sampled(column, negative)


def pedestal_fit(levels: list[float], steps: list[float]) -> tuple:
    """Quadratic through three (output against vcmo, pedestal) points."""
    if len(levels) != 3 or len(steps) != 3 or len(set(levels)) != 3:
        raise MeasureError("the pedestal needs three distinct output levels")
    (x0, x1, x2), (y0, y1, y2) = levels, steps
    curvature = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
    slope = (y1 - y0) / (x1 - x0) - curvature * (x0 + x1)
    return y0 - slope * x0 - curvature * x0 ** 2, slope, curvature


def single_plane(column: Column) -> list[float]:
    return [held_sum(column, [count]) for count in range(ROWS + 1)]


def sum_linearity(column: Column, planes: int = PLANES) -> float:
    """Largest error over every combination of plane counts against the line through the all-zero and all-one sums."""
    combinations = [list(counts) for counts in product(range(ROWS + 1), repeat=planes)]
    combinations.sort(key=lambda counts: (counts != [0] * planes, counts != [ROWS] * planes))
    held = [held_sum(column, counts) for counts in combinations]
    ideal = [sum(count * 2.0 ** (plane - planes) for plane, count in enumerate(counts)) for counts in combinations]
    return sums(held, ideal)["sum_err_lsb"]


def agreement(model: list[float], transistors: list[float], vdd: float) -> float:
    """Largest difference of two transfers, after their difference at the first level (zero rows) is removed, in LSB.
    Only the offset goes: removing a mean or a fitted line would hide a gain error."""
    if len(model) != len(transistors) or len(model) < 2:
        raise MeasureError("the transfers have different lengths")
    differences = [measured - modelled for modelled, measured in zip(model, transistors)]
    return max(abs(difference - differences[0]) for difference in differences) / lsb(vdd)


def full_scale_lsb(levels: list[float], rows: float, vdd: float) -> float:
    """Signed error of the span from the first level to the last against rows LSB."""
    return (levels[-1] - levels[0]) / lsb(vdd) - rows


def with_mismatch(column: Column, unit_area_um2: float, units: int, seed: int) -> Column:
    """A draw of every unit capacitor: rows one by one, Cint and Ch as sums of their units."""
    draw = random.Random(seed)
    sigma = unit_sigma(unit_area_um2)
    bank = sigma / math.sqrt(units)

    def drawn(side: Side) -> Side:
        return replace(
            side,
            integrating=side.integrating * (1 + bank * draw.gauss(0, 1)),
            halving=side.halving * (1 + bank * draw.gauss(0, 1)),
            rows=tuple(row * (1 + sigma * draw.gauss(0, 1)) for row in side.rows),
        )

    return replace(column, positive=drawn(column.positive), negative=drawn(column.negative))


def sum_noise(column: Column, planes: int) -> float:
    """Variance of the differential held sum: each sample, then a factor Cint/(Cint + Ch) on it at each later sharing."""
    side, noise = column.positive, column.noise
    kept = side.integrating / (side.integrating + side.halving)
    passed = side.halving / (side.integrating + side.halving)
    variance = noise["reset"]
    if planes == 1:
        variance = kept ** 2 * variance + passed ** 2 * noise["precharge_2r"] + noise["amplifier_share"]
        return variance + noise["line_one"] + noise["amplifier_one"] + noise["hold"]
    for plane in range(planes):
        precharge = noise["precharge_2r"] if plane == 0 else noise["precharge_r"]
        variance = kept ** 2 * variance + passed ** 2 * precharge
        variance += noise["line_many"] + noise["amplifier_many"]
    return variance + noise["hold"]


def dynamic_range_db(vdd: float, variance: float) -> float:
    if variance <= 0:
        raise MeasureError(f"the sum's noise variance is {variance:.4g} V2")
    return 20 * math.log10(FULL_SCALE_LSB * lsb(vdd) / math.sqrt(variance))


def sampled_noise(column: Column, adc: float, ladder: dict, amplifier: dict) -> dict:
    """Differential variances of each sample; per-side kT/C terms count twice."""
    side, temp = column.positive, column.temp
    return {
        "reset": 2 * kt_over_c(side.integrating ** 2 / (side.integrating + side.parasitic), temp),
        "precharge_r": 2 * kt_over_c(side.halving, temp) + ladder["r"],
        "precharge_2r": 2 * kt_over_c(side.halving, temp) + ladder["2r"],
        "line_one": 2 * kt_over_c(side.integrating ** 2 / side.line, temp),
        "line_many": 2 * kt_over_c((side.integrating + side.halving) ** 2 / side.line, temp),
        "amplifier_one": amplifier[1],
        "amplifier_many": amplifier[2],
        "amplifier_share": amplifier[4],
        "hold": amplifier[5] + 2 * kt_over_c(adc, temp),
    }


def closed_loop_noise(frequencies: list[float], density: list[float], beta: float, crossover: float,
                      start: float = NOISE_FROM) -> float:
    """Input-referred noise density (V2/Hz) through 1/beta and the loop's single pole at its crossover, integrated from start."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("the noise spectrum has too few points")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the noise spectrum's frequencies do not rise")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise MeasureError("the noise spectrum holds a value that is not a density")
    if start < frequencies[0]:
        raise MeasureError(f"the noise spectrum starts at {frequencies[0]:.4g} Hz, above {start:.4g} Hz")
    shaped = [value / beta ** 2 / (1 + (frequency / crossover) ** 2) for frequency, value in zip(frequencies, density)]
    total = 0.0
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if high <= start:
            continue
        total += (shaped[index - 1] + shaped[index]) / 2 * (high - max(low, start))
    return total


def integrated(frequencies: list[float], density: list[float]) -> float:
    total = 0.0
    for index in range(1, len(frequencies)):
        total += (density[index - 1] + density[index]) / 2 * (frequencies[index] - frequencies[index - 1])
    return total


# reading what the simulations wrote

def columns(path: Path, count: int) -> list[list[float]]:
    """A wrdata file with one scale column and count vectors."""
    if not path.exists():
        raise MeasureError(f"the run wrote no {path.name}")
    table = [[] for _ in range(count + 1)]
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != count + 1:
            raise MeasureError(f"{path.name}: unreadable line '{line}'")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path.name}: unreadable line '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: a value is not a number")
        for column, value in zip(table, values):
            column.append(value)
    if len(table[0]) < 2:
        raise MeasureError(f"{path.name} holds too few points")
    return table


def at(frequencies: list[float], values: list[float], frequency: float) -> float:
    """Log-frequency interpolation."""
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency >= frequencies[index - 1]:
            share = math.log(frequency / frequencies[index - 1]) / math.log(frequencies[index] / frequencies[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"no point at {frequency:.4g} Hz")


@dataclass
class Loop:
    gain: float
    beta: float
    crossover: float
    margin: float


def slew_rate(rising: float, falling: float, step: float, vdd: float) -> float:
    """Steepest slope towards a full-plane step."""
    # a slow amplifier leaves the step short at the end of the run, which the loop's gain and time constant
    # already carry, so only a step far short or past 16 LSB means the testbench did not make its step
    ratio = abs(step) / (ROWS * lsb(vdd))
    if ratio > 1 + STEP_TOLERANCE or ratio < SHORTEST_STEP:
        raise MeasureError(f"the slew step is {step:.4g} V, not {ROWS} LSB")

    # the edge's feedthrough kicks the output the other way first, so only the step's own direction counts
    slew = rising if step > 0 else -falling
    if slew <= 0:
        raise MeasureError(f"the output never moves towards its step (slew {slew:.4g} V/s)")
    return slew


def loop_figures(path: Path) -> Loop:
    """Gain at GAIN_AT, feedback factor at BETA_AT, and the loop gain's last 0 dB crossing with its phase margin."""
    frequency, real, imaginary, amplifier, feedback = columns(path, 4)
    magnitude = [math.hypot(x, y) for x, y in zip(real, imaginary)]
    crossing = None
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            crossing = index
    if crossing is None:
        raise MeasureError(f"{path.name}: the loop gain never falls through 0 dB")
    low, high = frequency[crossing - 1], frequency[crossing]
    share = math.log(magnitude[crossing - 1]) / math.log(magnitude[crossing - 1] / magnitude[crossing])
    crossover = low * (high / low) ** share
    phases = [math.degrees(math.atan2(y, x)) for x, y in zip(real, imaginary)]
    phase = phases[crossing - 1] + share * (phases[crossing] - phases[crossing - 1])
    margin = (180 + phase + 180) % 360 - 180
    return Loop(at(frequency, amplifier, GAIN_AT), at(frequency, feedback, BETA_AT), crossover, margin)


def mim(width_um: float, length_um: float, skew: float = 1.0) -> float:
    return CMIM_AREA * skew * width_um * length_um + CMIM_PERIMETER * 2 * (width_um + length_um)


def sizes(text: str) -> tuple[float, float]:
    """w and l in um of a cap_cmim line."""
    found = []
    for key in ("w", "l"):
        match = re.search(rf"\b{key}\s*=\s*({NUMBER})\s*(u?)", text, re.I)
        if not match:
            raise MeasureError(f"a capacitor has no {key}: {text.strip()}")
        found.append(float(match.group(1)) * (1 if match.group(2) else 1e6))
    return found[0], found[1]


def subcircuit(text: str, cell: str) -> str:
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    return body.group(1)


def netlist_unit(netlist: str, cell: str = "", skew: float = 1.0) -> tuple[float, float]:
    """Value and area in um2 of the cell's unit capacitor, which must be the same on both lines.

    Without a cell named, the schematic's cim_cell is read where the netlist holds it, and otherwise the
    extracted cim_array, whose unit also takes its rows' mean wiring between line and plates.
    """
    if not cell:
        cell = "cim_cell" if re.search(r"^\.subckt\s+cim_cell\b", netlist, re.I | re.M) else "cim_array"
    body = subcircuit(netlist, cell)
    found = set(sizes(line) for line in body.splitlines() if re.search(r"\bcap_cmim\b", line, re.I))
    if len(found) != 1:
        raise MeasureError(f"{cell} has {len(found)} capacitor sizes, not one")
    width, length = found.pop()
    return mim(width, length, skew) + (row_wiring(body) if cell == "cim_array" else 0.0), width * length


WIRING = re.compile(rf"^c\S*\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.I | re.M)


def row_wiring(body: str) -> float:
    """Mean over the rows and both lines of the wiring that adds to a row's charge on its line.

    Row r's plate on its own line adds, the other line's plate subtracts, since it swings the other way.
    """
    coupling = {}
    for first, second, value in WIRING.findall(body):
        pair = frozenset((first.lower(), second.lower()))
        coupling[pair] = coupling.get(pair, 0.0) + float(value)
    rows = sorted(set(re.findall(r"\b(xrow\d+)_plate_p\b", body, re.I)))
    if not rows:
        raise MeasureError("the extracted array names no row plate")
    total = 0.0
    for row in rows:
        for line, own, other in (("colp", "plate_p", "plate_n"), ("coln", "plate_n", "plate_p")):
            total += coupling.get(frozenset((line, f"{row}_{own}")), 0.0) - coupling.get(frozenset((line, f"{row}_{other}")), 0.0)
    return total / (2 * len(rows))


def bank_units(text: str, cell: str = "cap_bank48", skew: float = 1.0) -> tuple[int, float]:
    """Number of cap_cmim units in a bank and their common value."""
    units = [line for line in subcircuit(text, cell).splitlines() if re.search(r"\bcap_cmim\b", line, re.I)]
    found = set(sizes(line) for line in units)
    if len(found) != 1:
        raise MeasureError(f"{cell} has {len(found)} unit sizes, not one")
    return len(units), mim(*found.pop(), skew)


SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def array_group(text: str, top: str = "sumn", bottom: str = "outp", skew: float = 1.0) -> tuple[int, float]:
    """Units of one group of cap_array and its capacitance between its two plates. An extracted array adds
    the wiring between the plates, which moves the column's gain as the units do."""
    units, total = 0, 0.0
    for line in subcircuit(text, "cap_array").splitlines():
        words = line.split()
        if len(words) < 4 or {words[1].lower(), words[2].lower()} != {top, bottom}:
            continue
        if re.search(r"\bcap_cmim\b", line, re.I):
            units += 1
            total += mim(*sizes(line), skew)
        elif words[0][0] in "cC":
            value = re.fullmatch(rf"({NUMBER})([afp]?)", words[3], re.I)
            if not value:
                raise MeasureError(f"cap_array: unreadable capacitor {line.strip()}")
            total += float(value.group(1)) * SUFFIX.get(value.group(2).lower(), 1.0)
    if units == 0:
        raise MeasureError(f"cap_array has no unit between {top} and {bottom}")
    return units, total


def integrating_capacitor(netlist: str, skew: float = 1.0) -> tuple[int, float]:
    """Cint_p from the array in the simulated netlist, or from its schematic where the netlist has none."""
    if not re.search(r"^\.subckt\s+cap_array\b", netlist, re.I | re.M):
        netlist = (ROOT / "spice" / "cap_array.spice").read_text()
    return array_group(netlist, skew=skew)


def instance_capacitor(text: str, name: str, skew: float = 1.0) -> float:
    line = re.search(rf"^{name}\s.*\bcap_cmim\b.*$", text, re.I | re.M)
    if not line:
        raise MeasureError(f"no capacitor {name}")
    return mim(*sizes(line.group(0)), skew)


# simulation

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.I | re.M)


def inlined(path: Path, seen: tuple = ()) -> str:
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    text = path.read_text()

    def expand(found):
        name = found.group(1).strip("'\"")
        target = (path.parent / name).resolve()
        if not target.exists():
            raise MeasureError(f"{path.name} includes {name}, which does not exist")
        return inlined(target, seen + (path,))

    return INCLUDE.sub(expand, text)


def assemble(deck: Path, header: Path, netlist: Path) -> str:
    """The deck with the project's includes inlined, the subcircuits that the netlist brings dropped, and signoff's header and netlist first."""
    given = set(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M))
    title, _, body = inlined(deck).partition("\n")
    kept, skipping = [], False
    for line in body.splitlines():
        opened = re.match(r"^\s*\.subckt\s+(\S+)", line, re.I)
        if opened and opened.group(1).lower() in given:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"^\s*\.ends\b", line, re.I):
            skipping = False
    text = "\n".join(kept).replace("$ROOT", str(ROOT))
    # quit ends the run after the control block, before batch mode looks for analyses of its own
    ends = list(re.finditer(r"^\s*\.endc\b", text, re.I | re.M))
    if not ends:
        raise MeasureError(f"{deck.name} has no control block")
    text = text[:ends[-1].start()] + "quit\n" + text[ends[-1].start():]
    return f"{title}\n.include {header}\n.include {netlist}\n{text}\n"


def simulate(deck: Path, folder: Path, header: Path, netlist: Path) -> str:
    """Runs one deck in the run folder and returns its output; any error voids it."""
    name = deck.stem
    target = folder / f"model_{name}.sp"
    target.write_text(assemble(deck, header, netlist))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True, env=environment)
    output = done.stdout + done.stderr
    (folder / f"model_{name}.log").write_text(output)
    if done.returncode != 0:
        raise MeasureError(f"ngspice stopped with status {done.returncode} on {target.name}")
    errors = [line for line in output.splitlines() if re.match(r"^\s*(error|fatal)\b", line, re.I)]
    if errors:
        raise MeasureError(f"{target.name}: {errors[0].strip()}")
    return output


def ladder_noise(folder: Path, temp: float) -> dict:
    """Tap noise of the R and 2R pairs, and the vcmo tap's density against 4kT times its impedance's real part."""
    frequency, impedance = columns(folder / "ladder_impedance.txt", 1)
    noise_frequency, density = columns(folder / "ladder_noise.txt", 1)
    expected = 4 * BOLTZMANN * (temp + 273.15) * at(frequency, impedance, LADDER_AT)
    measured = at(noise_frequency, density, LADDER_AT) ** 2
    ratio = measured / expected
    if ratio < LADDER_NOISE_RATIO:
        raise MeasureError(f"the ladder's tap makes {ratio:.3g} of its resistance's thermal noise; the poly resistors are silent")
    pairs = {}
    for name in ("r", "2r"):
        spectrum_frequency, spectrum = columns(folder / f"ladder_{name}.txt", 1)
        pairs[name] = integrated(spectrum_frequency, [value ** 2 for value in spectrum])
    return {"ratio": ratio, "density": math.sqrt(measured), **pairs}


def parameters(folder: Path, vdd: float, temp: float, netlist: Path, skew: float = 1.0) -> tuple[Column, dict]:
    loops = {state: loop_figures(folder / f"loop{state}.txt") for state in range(1, 6)}
    unit, area = netlist_unit(netlist.read_text(), skew=skew)
    _, integrating = integrating_capacitor(netlist.read_text(), skew)
    parasitic = integrating * (1 / loops[3].beta - 1)
    line = integrating * (1 / loops[1].beta - 1) - parasitic
    if parasitic <= 0 or line <= 0:
        raise MeasureError(f"the feedback factors give a summing node of {parasitic:.3g} F and a line of {line:.3g} F")
    values = printed((folder / "model_step.log").read_text())
    slew = slew_rate(values["rising"], values["falling"], values["step"], vdd)
    side = Side(integrating, integrating, (unit,) * ROWS, parasitic, line)
    tau = {state: 1 / (2 * math.pi * loops[state].crossover) for state in loops}
    column = Column(vdd, temp, side, side, loops[1].gain, loops[2].gain, loops[4].gain, tau[1], tau[2], tau[4], slew)
    amplifier = {}
    for state in (1, 2, 4, 5):
        frequency, density = columns(folder / f"noise{state}.txt", 1)
        amplifier[state] = closed_loop_noise(frequency, [value ** 2 for value in density], loops[state].beta,
                                             loops[state].crossover)
    ladder = ladder_noise(folder, temp)
    adc = instance_capacitor((ROOT / "benches" / "fixture.inc").read_text(), "xadc_p", skew)
    switch = printed((folder / "model_sample.log").read_text())
    steps = series(switch, "pedestal", len(PEDESTAL_LEVELS))
    column = replace(column, noise=sampled_noise(column, adc, ladder, amplifier),
                     pedestal=pedestal_fit(list(PEDESTAL_LEVELS), steps))
    figures = {
        "unit_ff": unit * 1e15, "cint_ff": integrating * 1e15, "line_ff": line * 1e15,
        "parasitic_ff": parasitic * 1e15, "adc_ff": adc * 1e15,
        "slew_v_per_ns": slew * 1e-9, "step_short_pct": (1 - abs(values["step"]) / (ROWS * lsb(vdd))) * 100,
        "pedestal_slope_pct": column.pedestal[1] * 100, "ladder_noise_ratio": ladder["ratio"],
        "ladder_density_nv": ladder["density"] * 1e9,
    }
    for state, loop in loops.items():
        figures[f"gain_db{state}"] = 20 * math.log10(loop.gain)
        figures[f"beta{state}"] = loop.beta
        figures[f"ugf_mhz{state}"] = loop.crossover / 1e6
        figures[f"pm_deg{state}"] = loop.margin
        figures[f"tau_ns{state}"] = tau[state] * 1e9
    figures["gain_error_pct"] = gain_error(column.gain_many, loops[2].beta) * 100
    for name, variance in column.noise.items():
        figures[f"noise_{name}_uv"] = math.sqrt(variance) * 1e6
    return column, figures


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = int(os.environ.get("SIGNOFF_SEED") or cases.SEED)
        benches = ROOT / "benches"
        simulate(benches / "model" / "loop.sp", folder, header, netlist)
        simulate(benches / "model" / "step.sp", folder, header, netlist)
        simulate(benches / "model" / "sample.sp", folder, header, netlist)
        column, figures = parameters(folder, vdd, temp, netlist, MIM_SKEW.get(os.environ.get("SIGNOFF_CAP", ""), 1.0))

        variance = sum_noise(column, PLANES)
        figures["noise_uv"] = math.sqrt(variance) * 1e6
        figures["noise_one_plane_uv"] = math.sqrt(sum_noise(column, 1)) * 1e6
        figures["dr_db"] = dynamic_range_db(vdd, variance)
        window = ACCUMULATE_TICKS * column.tick
        figures["settle_residue_lsb"] = abs(residue(ROWS * lsb(vdd), column.slew, column.tau_one, window)) / lsb(vdd)

        levels = single_plane(column)
        step = (levels[-1] - levels[0]) / ROWS
        figures["model_gain_err_lsb"] = abs(full_scale_lsb(levels, ROWS, vdd))
        figures["model_full_scale_lsb"] = full_scale_lsb(levels, ROWS, vdd)
        figures["model_inl_lsb"] = max(abs(level - levels[0] - count * step) for count, level in enumerate(levels)) / step
        _, area = netlist_unit(netlist.read_text())
        units, _ = integrating_capacitor(netlist.read_text())
        figures["sum_inl_lsb"] = sum_linearity(with_mismatch(column, area, units, seed))

        # the transistor runs are made at typical only, where the agreement row holds; both read the held sample
        if corner == "tt":
            output = simulate(benches / "inl.sp", folder, header, netlist)
            transistors = series(printed(output), "level", ROWS + 1)
            figures["transistor_full_scale_lsb"] = full_scale_lsb(transistors, ROWS, vdd)
            figures["agree_lsb"] = agreement(levels, transistors, vdd)

            words, weights = cases.BENCH_WORDS["mac"], cases.BENCH_WEIGHTS["mac"]
            output = simulate(benches / "mac.sp", folder, header, netlist)
            measured = series(printed(output), "held", len(words))
            modelled = [held_sum(column, [bin(word & weight).count("1") for word in planes])
                        for planes, weight in zip(words, weights)]
            for index, (mine, theirs) in enumerate(zip(modelled, measured)):
                figures[f"model_mac{index}_lsb"] = mine / lsb(vdd) + 8
                figures[f"transistor_mac{index}_lsb"] = theirs / lsb(vdd) + 8
            figures["agree_mac_lsb"] = agreement(modelled, measured, vdd)
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"cosca.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
