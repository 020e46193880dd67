"""Figures of the header testbench: the core supply's ramp after each pd release, and the kit-cell
sequencer against the cosimulated RTL at every tick."""

from pathlib import Path

from cosca.measure import MeasureError

CONTROLS = ["rst", "ph_l", "ph_a", "ph_c", "ph_p", "sel2r", "sel1r", "ph_s", "cm1", "cm2", "cm_init"]
OUTPUTS = CONTROLS + [f"xd{row}" for row in range(16)] + ["busy", "valid", "plane0", "plane1"]
SETTLED = 0.95
SAMPLE_DELAY = 2e-9


def read(path: Path) -> dict[str, list[float]]:
    """The columns of an ngspice wrdata file with one scale and vector names."""
    if not path.exists():
        raise MeasureError(f"the run wrote no {path.name}")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds too few lines")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path.name}: a line of {len(words)} fields under {len(names)} names")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise MeasureError(f"{path.name}: unreadable line '{' '.join(words)}'") from None
    return columns


def column(columns: dict[str, list[float]], name: str) -> list[float]:
    key = f"v({name})"
    if key not in columns:
        raise MeasureError(f"no {key} in the waveform")
    return columns[key]


def crossings(times: list[float], values: list[float], level: float, rising: bool) -> list[float]:
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def ramps(times: list[float], pd: list[float], core: list[float], supply: float) -> list[float]:
    """For each fall of pd through half supply, the time until the core supply reaches 95% of the supply."""
    releases = crossings(times, pd, supply / 2, rising=False)
    if not releases:
        raise MeasureError("pd never falls")
    found = []
    for release in releases:
        restored = [time for time, value in zip(times, core) if time >= release and value >= SETTLED * supply]
        if not restored:
            raise MeasureError(f"the core supply is not restored after the release at {release * 1e9:.2f} ns")
        found.append(restored[0] - release)
    return found


def sample_times(times: list[float], clock: list[float], supply: float, begin: float) -> list[float]:
    """A sample 2 ns after every clock edge, and on the same grid while the clock is stopped."""
    edges = crossings(times, clock, supply / 2, rising=True)
    if len(edges) < 3:
        raise MeasureError("the clock has fewer than three edges")
    gaps = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    period = gaps[len(gaps) // 2]
    first = edges[0] + SAMPLE_DELAY
    while first - period >= begin:
        first -= period
    return [first + index * period for index in range(int((times[-1] - first) / period) + 1)]


def level(value: float, supply: float) -> int | None:
    """1 or 0, or None for a level between 20% and 80% of the supply."""
    if value >= 0.8 * supply:
        return 1
    if value <= 0.2 * supply:
        return 0
    return None


def compare(columns: dict[str, list[float]], begin: float) -> dict[str, float]:
    times = columns.get("time")
    if not times:
        raise MeasureError("no time scale in the waveform")
    supply = column(columns, "vdd")[-1]
    index, mismatches, first = 0, 0, None
    samples = sample_times(times, column(columns, "clk"), supply, begin)
    pairs = [(column(columns, name), column(columns, f"c_{name}"), name) for name in OUTPUTS]
    for moment in samples:
        while times[index] < moment:
            index += 1
        for model, cells, name in pairs:
            expected = level(model[index], supply)
            found = level(cells[index], supply)
            if expected is None or found is None or expected != found:
                mismatches += 1
                if first is None:
                    first = moment
    ramp = ramps(times, column(columns, "pd"), column(columns, "xcells.vdd_core"), supply)
    figures = {"ramp_ns": max(ramp) * 1e9, "mismatches": mismatches, "samples": len(samples)}
    if first is not None:
        figures["first_mismatch_ns"] = first * 1e9
    return figures
