"""Prints the figures of one column testbench run: python3 -m cosca.post BENCH."""

import os
import sys
from pathlib import Path

from cosca import cases
from cosca.measure import MeasureError, excursion, lsb, mismatch_pct, printed, read_errors, series, settling, sums, transfer


def inl(values: dict, vdd: float, folder: Path) -> dict:
    count = len(cases.BENCH_WORDS["inl"])
    figures = transfer(series(values, "level", count), vdd)
    lows = series(values, "line_low", count) + series(values, "line_lown", count)
    figures["line_min_v"] = min(lows)
    return figures


def settle(values: dict, vdd: float, folder: Path) -> dict:
    for name in ("edge", "final"):
        if name not in values:
            raise MeasureError(f"the run printed no {name}")
    times, outputs = [], []
    path = folder / "settle.txt"
    if not path.exists():
        raise MeasureError("the run wrote no settle.txt")
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise MeasureError(f"settle.txt: unreadable line '{line}'")
        times.append(float(words[0]))
        outputs.append(float(words[1]))
    return settling(times, outputs, values["edge"], values["final"])


def wake(values: dict, vdd: float, folder: Path) -> dict:
    early, late = series(values, "cm", 2), series(values, "plane", 2)
    return {"cm_err_pct": mismatch_pct(early[0], early[1]), "plane_err_pct": mismatch_pct(late[0], late[1])}


def mac(values: dict, vdd: float, folder: Path, bench: str = "mac") -> dict:
    words = cases.BENCH_WORDS[bench]
    held = series(values, "held", len(words))
    ideal = [cases.ideal_lsb(planes) for planes in words]
    figures = sums(held, ideal)
    figures["read_errors"] = read_errors(series(values, "bit", cases.ROWS), cases.PATTERN)
    highest, lowest = max(series(values, "out_high", 2)), min(series(values, "out_low", 2))
    figures["excursion_v"] = excursion(highest, lowest, vdd)
    figures["full_sum_lsb"] = (held[1] + 8 * lsb(vdd)) / lsb(vdd)
    for index, (value, code) in enumerate(zip(held, ideal)):
        figures[f"sum{index}_lsb"] = (value + 8 * lsb(vdd)) / lsb(vdd)
        figures[f"ideal{index}_lsb"] = code
    return figures


def loop(values: dict, vdd: float, folder: Path) -> dict:
    states = range(1, 6)
    errors = [values.get(f"cm_error{state}") for state in states]
    if None in errors:
        raise MeasureError("the run printed no operating point for every state")
    worst = max(errors, key=abs)
    if abs(worst) > 10:
        raise MeasureError(f"the operating point puts the output common mode {worst:.1f} mV from vcmo")
    margins = [values.get(f"pm{state}") for state in states] + [values.get(f"cm_pm{state}") for state in states]
    crossings = [values.get(f"ugf{state}") for state in states]
    if None in margins or None in crossings:
        raise MeasureError("a state printed no crossover or margin")
    # the testbench prints 180 degrees plus the loop phase, which ngspice wraps into (-180, 180];
    # a margin is read back into (-180, 180], so a loop past -180 degrees gives a negative margin
    margins = [(margin + 180) % 360 - 180 for margin in margins]
    return {
        "pm_deg": min(margins[:5]),
        "cm_pm_deg": min(margins[5:]),
        "ugf_mhz": min(crossings[:2]) / 1e6,
        "cm_error_mv": worst,
    }


BENCHES = {"loop": loop, "inl": inl, "settle": settle, "wake": wake, "mac": mac, "mac_long": lambda v, d, f: mac(v, d, f, "mac_long")}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cosca.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.exists():
            raise MeasureError(f"no {log}")
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = BENCHES[argv[1]](printed(log.read_text(errors="replace")), vdd, folder)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"cosca.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
