"""Runs the sequencer's logic testbench and its reset test in Icarus and prints their figures:
python3 -m cosca.logic."""

import os
import re
import subprocess
import sys
from pathlib import Path

from cosca.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/cosca_seq.sv", "rtl/cosca_seq_core.sv"]
TIMEOUT_S = 600

# sources after the RTL, the counts that the run prints, and the one that must be above zero
BENCHES = {
    "logic": (["rtl/tb/cosca_seq_model.sv", "rtl/tb/cosca_seq_tb.sv"], ["cases", "checks", "fails"], "checks"),
    "reset": (["rtl/tb/cosca_seq_reset_tb.sv"], ["samples", "unknown_outputs"], "samples"),
}

ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=(.*)$")
COUNT = re.compile(r"^\s*(\d+)\s*$")
FINISH = re.compile(r"\$finish called at")
REPORTED = re.compile(r"^(miss|failed case|unknown) ")


def counts(text: str, names: list[str], done: str) -> dict[str, int]:
    """Each name's count, printed exactly once as 'name = N' by a run that reached its $finish."""
    found: dict[str, int] = {}
    for line in text.split("\n"):
        match = ASSIGNMENT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), COUNT.match(match.group(2))
        if not value:
            raise MeasureError(f"unreadable line '{line.strip()}'")
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = int(value.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    if not FINISH.search(text):
        raise MeasureError("the run did not reach its $finish")
    if found[done] <= 0:
        raise MeasureError(f"the run made no checks ({done} = {found[done]})")
    return found


def run(bench: str, folder: Path, root: Path = ROOT) -> tuple[dict[str, int], list[str]]:
    """Compiles and runs one bench in folder; its counts and the lines that report each miss."""
    sources, names, done = BENCHES[bench]
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    paths = [str(root / source) for source in RTL + sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *paths], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on the {bench} bench: {compiled.stderr.strip()}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S,
                                cwd=folder)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the {bench} bench ran past {TIMEOUT_S} s") from None
    (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed on the {bench} bench with exit code {result.returncode}")
    reported = [line for line in result.stdout.split("\n") if REPORTED.match(line)]
    return counts(result.stdout, names, done), reported


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        results = {bench: run(bench, folder) for bench in BENCHES}
    except (MeasureError, OSError) as error:
        print(f"cosca.logic: {error}", file=sys.stderr)
        return 1
    for figures, reported in results.values():
        for line in reported:
            print(line)
        for name, value in figures.items():
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
