"""The datasheet's curves from one signoff run: python3 doc/plots.py SPEC_FOLDER [OUT_FOLDER].

SPEC_FOLDER is a run's build/signoff/cosca/spec. Each plot names the testbench and corner that it shows.
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cosca import cases  # noqa: E402
from cosca.measure import MeasureError, printed, series, transfer  # noqa: E402
from cosca.post import LOOP_STATES  # noqa: E402

VDD = {"tt": 1.2, "slow": 1.14, "fast": 1.26, "sf": 1.14, "fs": 1.26}
SIZE = (5.0, 3.2)
DPI = 100


def columns(path: Path) -> dict[str, list[float]]:
    """An ngspice wrdata file with one scale and vector names; a complex scale keeps its real part."""
    if not path.exists():
        raise MeasureError(f"no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = lines[0]
    data = {name: [] for name in names}
    for words in lines[1:]:
        values = [float(word) for word in words]
        if len(values) == len(names) + 1:
            values = values[:1] + values[2:]
        if len(values) != len(names):
            raise MeasureError(f"{path.name}: {len(values)} values under {len(names)} names")
        for name, value in zip(names, values):
            data[name].append(value)
    return data


def figure(title: str):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=8)
    return fig, axis


def save(fig, path: Path) -> None:
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def transfer_plot(spec: Path, out: Path, corner: str = "tt") -> None:
    values = printed((spec / "inl" / corner / "run.log").read_text(errors="replace"))
    levels = series(values, "level", len(cases.BENCH_WORDS["inl"]))
    figures = transfer(levels, VDD[corner])
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    errors = [(level - levels[0] - index * step) / step for index, level in enumerate(levels)]
    fig, axis = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True)
    axis[0].plot(range(len(levels)), levels, "o-", markersize=3)
    axis[0].set_ylabel("vout (V)", fontsize=8)
    axis[0].set_title(f"single-plane transfer, inl testbench at {corner}", fontsize=9)
    axis[1].plot(range(len(levels)), errors, "o-", markersize=3)
    axis[1].set_ylabel("INL (LSB)", fontsize=8)
    axis[1].set_xlabel("active rows", fontsize=8)
    axis[1].set_title(f"INL {figures['inl_lsb']:.4f} LSB", fontsize=9)
    for each in axis:
        each.grid(True, linewidth=0.3)
        each.tick_params(labelsize=8)
    save(fig, out / "transfer.png")


def settle_plot(spec: Path, out: Path, corner: str = "slow") -> None:
    path = spec / "settle" / corner / "settle.txt"
    if not path.exists():
        raise MeasureError(f"no {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    run = printed((spec / "settle" / corner / "run.log").read_text(errors="replace"))
    values = printed((spec / "settle" / corner / "post.log").read_text(errors="replace"))
    edge, final, step = run["edge"], run["final"], values["step_v"]
    shown = [(float(row[0]), float(row[1])) for row in rows if edge - 5e-9 <= float(row[0]) <= final]
    times = [(time - edge) * 1e9 for time, _ in shown]
    end = shown[-1][1]
    fig, axis = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True)
    axis[0].plot(times, [value for _, value in shown], linewidth=0.8)
    axis[0].set_ylabel("vout (V)", fontsize=8)
    axis[0].set_title(f"full-plane step, settle testbench at {corner}: {values['settle_ns']:.2f} ns to 0.1%", fontsize=9)
    axis[1].plot(times, [100 * (value - end) / abs(step) for _, value in shown], linewidth=0.8)
    for bound in (-0.1, 0.1):
        axis[1].axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    axis[1].set_ylim(-1, 1)
    axis[1].set_ylabel("error (% of step)", fontsize=8)
    axis[1].set_xlabel("time after the row drive edge (ns)", fontsize=8)
    for each in axis:
        each.grid(True, linewidth=0.3)
        each.tick_params(labelsize=8)
    save(fig, out / "settle.png")


def loop_plot(spec: Path, out: Path) -> None:
    worst = None
    for folder in sorted((spec / "loop").iterdir()):
        run = printed((folder / "run.log").read_text(errors="replace"))
        margins = series(run, "pm", LOOP_STATES, first=1)
        state = min(range(LOOP_STATES), key=lambda index: margins[index])
        if worst is None or margins[state] < worst[0]:
            worst = (margins[state], folder, state + 1)
    if worst is None:
        raise MeasureError("no loop runs")
    margin, folder, state = worst
    data = columns(folder / f"dm_loop_{state}")
    # below 2 MHz the testbench's dc servos take over the loop, so that band is left out
    kept = [index for index, value in enumerate(data[next(iter(data))]) if value >= 2e6]
    data = {name: [values[index] for index in kept] for name, values in data.items()}
    frequency = data[next(iter(data))]
    fig, axis = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True)
    axis[0].semilogx(frequency, data["loopdb"], linewidth=0.8)
    axis[0].set_ylabel("loop gain (dB)", fontsize=8)
    axis[0].set_title(f"differential loop gain, loop testbench at {folder.name}, state {state}: "
                      f"{(margin + 180) % 360 - 180:.1f} deg", fontsize=9)
    axis[1].semilogx(frequency, [(value + 180) % 360 - 180 for value in data["phase"]], linewidth=0.8)
    axis[1].set_ylabel("phase margin (deg)", fontsize=8)
    axis[1].set_xlabel("frequency (Hz)", fontsize=8)
    for each in axis:
        each.grid(True, which="both", linewidth=0.3)
        each.tick_params(labelsize=8)
    save(fig, out / "loop.png")


def wake_plot(spec: Path, out: Path, corner: str = "fast") -> None:
    data = columns(spec / "wake" / corner / "wake.txt")
    times = [time * 1e9 for time in data["time"]]
    common = [(high + low) / 2 for high, low in zip(data["v(outp)"], data["v(outn)"])]
    values = printed((spec / "wake" / corner / "post.log").read_text(errors="replace"))
    fig, axis = figure(f"wake-up, wake testbench at {corner}: common mode {values['cm_err_pct']:.3f}% off at 200 ns")
    axis.plot(times, data["v(outp)"], linewidth=0.6, label="outp")
    axis.plot(times, data["v(outn)"], linewidth=0.6, label="outn")
    axis.plot(times, common, linewidth=0.8, label="common mode")
    axis.plot(times, data["v(pd)"], linewidth=0.6, label="pd")
    release = next(time for time, level, before in zip(times[1:], data["v(pd)"][1:], data["v(pd)"])
                   if before > max(data["v(pd)"]) / 2 >= level)
    axis.axvline(release + 200, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (ns)", fontsize=8)
    axis.set_ylabel("V", fontsize=8)
    axis.legend(fontsize=7)
    save(fig, out / "wake.png")


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    spec = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parent
    try:
        transfer_plot(spec, out)
        settle_plot(spec, out)
        loop_plot(spec, out)
        wake_plot(spec, out)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
