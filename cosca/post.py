"""Prints the figures of one column testbench run: python3 -m cosca.post BENCH."""

import json
import os
import sys
from pathlib import Path

from cosca import cases, header
from cosca.measure import (
    MeasureError, cmfb_caps, common_mode_mv, excursion, full_step, group_ratios, lsb, mismatch_pct, on_resistance,
    pedestal, pedestal_change, printed, read_errors, refresh_time_constant, residue, row_charge, series, settling,
    sums, transfer,
)

REFERENCE_TIME_CONSTANTS = 10
REFERENCE_MOVE_PCT = 0.01
LOOP_STATES = 6
OPERATING_POINT_MV = 5


def instants(values: dict, planes: int, conversions: int) -> list[float]:
    return (series(values, "cm_a", planes * conversions) + series(values, "cm_c", planes * conversions)
            + series(values, "cm_s", conversions))


def inl(values: dict, vdd: float, folder: Path) -> dict:
    count = len(cases.BENCH_WORDS["inl"])
    levels, tracked = series(values, "level", count), series(values, "tracked", count)
    figures = transfer(levels, vdd)
    figures.update(pedestal(levels, tracked, vdd))
    figures["residue_lsb"] = residue(tracked, series(values, "output", count), vdd)
    figures["cm_err_mv"] = common_mode_mv(instants(values, 1, count))
    lows = series(values, "line_low", count) + series(values, "line_lown", count)
    figures["line_min_v"] = min(lows)
    return figures


def settle(values: dict, vdd: float, folder: Path) -> dict:
    edge, final = values["edge"], values["final"]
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
    figures = settling(times, outputs, edge, final)
    figures["step_err_pct"] = full_step(figures["step_v"], vdd)
    return figures


def wake(values: dict, vdd: float, folder: Path) -> dict:
    cm, plane = series(values, "cmo", 3), series(values, "plane", 3)
    # the drawn core is flat once extracted, so the capacitors are read from the leaf's schematic netlist,
    # which LVS holds equal to the layout
    path = Path(os.environ.get("COSCA_CMFB_NETLIST", "build/netlist/sc_cmfb.spice"))
    if not path.exists():
        raise MeasureError(f"no {path} to read the CMFB capacitors from")
    constant = refresh_time_constant(*cmfb_caps(path.read_text()), values["refresh_period"])
    elapsed = values["reference_at"] - values["release"]
    if elapsed < REFERENCE_TIME_CONSTANTS * constant:
        raise MeasureError(f"the reference is read {elapsed * 1e9:.0f} ns after release, "
                           f"under {REFERENCE_TIME_CONSTANTS} refresh time constants of {constant * 1e9:.1f} ns")
    move = max(mismatch_pct(cm[1], cm[2]), mismatch_pct(plane[1], plane[2]))
    if move > REFERENCE_MOVE_PCT:
        raise MeasureError(f"the reference still moves by {move:.3g}% from the conversion before it")
    later = len(cases.BENCH_WORDS["wake"]) - 1
    readings = [values["cm_early"]] + series(values, "cm_a", later) + series(values, "cm_c", later)
    readings += series(values, "cm_s", later + 1)
    return {
        "cm_err_mv": common_mode_mv(readings),
        "cm_err_pct": mismatch_pct(cm[0], cm[2]),
        "plane_err_pct": mismatch_pct(plane[0], plane[2]),
        "ref_move_pct": move,
        "ref_time_constants": elapsed / constant,
        "refresh_tau_ns": constant * 1e9,
    }


def mac(values: dict, vdd: float, folder: Path, bench: str = "mac") -> dict:
    words, weights = cases.BENCH_WORDS[bench], cases.BENCH_WEIGHTS[bench]
    held = series(values, "held", len(words))
    ideal = [cases.ideal_lsb(planes, weight) for planes, weight in zip(words, weights)]
    figures = sums(held, ideal)
    figures["read_errors"] = read_errors(series(values, "bit", cases.ROWS), cases.PATTERN)
    highest, lowest = max(series(values, "out_high", 2)), min(series(values, "out_low", 2))
    figures["excursion_v"] = excursion(highest, lowest, vdd)
    figures["full_sum_lsb"] = (held[1] + 8 * lsb(vdd)) / lsb(vdd)
    # the pedestal's change between the all-zero and all-one anchors, which span 15 LSB
    tracked = series(values, "tracked", len(words))
    figures.update(pedestal(held[:cases.ANCHORS], tracked[:cases.ANCHORS], vdd))
    figures["residue_lsb"] = residue(tracked, series(values, "output", len(words)), vdd)
    figures["cm_err_mv"] = common_mode_mv(instants(values, len(words[0]), len(words)))
    for index, (value, code) in enumerate(zip(held, ideal)):
        figures[f"sum{index}_lsb"] = (value + 8 * lsb(vdd)) / lsb(vdd)
        figures[f"ideal{index}_lsb"] = code
    return figures


def convert(values: dict, vdd: float, folder: Path) -> dict:
    path = Path(os.environ.get("COSCA_CONVERT_REQUEST", "build/convert/request.json"))
    if not path.exists():
        raise MeasureError(f"no {path}: run python3 -m cosca.convert first")
    try:
        request = json.loads(path.read_text())
        weights, ideal = int(request["weights"]), float(request["ideal_lsb"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path} is unreadable: {error}") from None
    held = series(values, "held", 1)[0]
    total = (held + 8 * lsb(vdd)) / lsb(vdd)
    return {
        "read_errors": read_errors(series(values, "bit", cases.ROWS), weights),
        "held_v": held,
        "sum0_lsb": total,
        "ideal0_lsb": ideal,
        "error0_lsb": total - ideal,
    }


def each_state(values: dict, stem: str) -> list[float]:
    return series(values, stem, LOOP_STATES, first=1)


def lowest_margin(values: dict, stem: str) -> float:
    # the testbench prints 180 degrees plus the loop phase, which ngspice wraps into (-180, 180];
    # a margin is read back into (-180, 180], so a loop past -180 degrees gives a negative margin
    return min((value + 180) % 360 - 180 for value in each_state(values, stem))


def common_mode_error(values: dict) -> float:
    worst = max(each_state(values, "cm_error"), key=abs)
    if abs(worst) > OPERATING_POINT_MV:
        raise MeasureError(f"the operating point puts the output common mode {worst:.1f} mV from vcmo")
    return worst


def loop(values: dict, vdd: float, folder: Path) -> dict:
    worst = common_mode_error(values)
    return {
        "pm_deg": lowest_margin(values, "pm"),
        "cm_pm_deg": lowest_margin(values, "cm_pm"),
        "fvf_pm_deg": lowest_margin(values, "fvf_pm"),
        "cmfb_pm_deg": lowest_margin(values, "cmfb_pm"),
        "ugf_mhz": min(each_state(values, "ugf")[:2]) / 1e6,
        "cm_ugf_mhz": min(each_state(values, "cm_ugf")) / 1e6,
        "fvf_ugf_mhz": min(each_state(values, "fvf_ugf")) / 1e6,
        "cm_error_mv": worst,
    }


def core_loop(values: dict, vdd: float, folder: Path) -> dict:
    worst = common_mode_error(values)
    return {
        "pm_deg": lowest_margin(values, "pm"),
        "ugf_mhz": min(each_state(values, "ugf")[:2]) / 1e6,
        "cm_error_mv": worst,
    }


def array_rows(values: dict, vdd: float, folder: Path) -> dict:
    return row_charge(series(values, "charge_p", cases.ROWS), series(values, "charge_n", cases.ROWS), vdd)


def ratio(values: dict, vdd: float, folder: Path) -> dict:
    return group_ratios({name: values[f"c_{name}_ff"] * 1e-15 for name in ("cint_p", "cint_n", "ch_p", "ch_n")})


def switch(values: dict, vdd: float, folder: Path) -> dict:
    figures = {f"ron_{name}_ohm": on_resistance(values["dv_ron"], values[f"current_{name}"])
               for name in ("4", "4_vcmi", "20", "sample", "narrow")}
    held = (values["held_bottom"], values["held_top"])
    figures["pedestal_change_lsb"] = pedestal_change(held, (values["level_bottom"], values["level_top"]), vdd)
    return figures


def sequencer_header(values: dict, vdd: float, folder: Path) -> dict:
    return header.compare(header.read(folder / "header.txt"), begin=12e-9)


BENCHES = {
    "loop": loop,
    "core_loop": core_loop,
    "inl": inl,
    "settle": settle,
    "wake": wake,
    "mac": mac,
    "mac_long": lambda v, d, f: mac(v, d, f, "mac_long"),
    "header": sequencer_header,
    "convert": convert,
    "row_charge": array_rows,
    "ratio": ratio,
    "switch": switch,
}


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
