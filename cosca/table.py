"""Held sums against their ideals on the console: python3 -m cosca.table BENCH POST_LOG."""

import json
import sys
from pathlib import Path

from cosca import cases
from cosca.measure import MeasureError, printed

REQUEST = Path("build/convert/request.json")


def conversions(bench: str) -> tuple[list[list[int]], list[int]]:
    if bench in cases.BENCH_WEIGHTS:
        return cases.BENCH_WORDS[bench], cases.BENCH_WEIGHTS[bench]
    if bench == "convert":
        if not REQUEST.exists():
            raise MeasureError(f"no {REQUEST}")
        request = json.loads(REQUEST.read_text())
        return [request["words"]], [request["weights"]]
    raise MeasureError(f"no conversions known for {bench}")


def lines(bench: str, text: str) -> list[str]:
    values = printed(text)
    words, weights = conversions(bench)
    out = [f"{'conversion':>10}  {'weights':>7}  {'planes, first added first':<27}  {'sum':>8}  {'ideal':>8}  {'error':>7}  (LSB above R)"]
    for index, (planes, weight) in enumerate(zip(words, weights)):
        try:
            held, ideal = values[f"sum{index}_lsb"], values[f"ideal{index}_lsb"]
        except KeyError as missing:
            raise MeasureError(f"no {missing.args[0]} in the post step's log") from None
        shown = " ".join(f"0x{word:04X}" for word in planes)
        out.append(f"{index:>10}  0x{weight:04X}  {shown:<27}  {held:8.3f}  {ideal:8.3f}  {held - ideal:+7.3f}")
    if "read_errors" in values:
        out.append(f"weight rows read back wrong: {values['read_errors']:.0f}")
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 -m cosca.table BENCH POST_LOG", file=sys.stderr)
        return 2
    path = Path(argv[2])
    try:
        if not path.exists():
            raise MeasureError(f"no {path}: the run failed or did not reach its post step")
        print("\n".join(lines(argv[1], path.read_text(errors="replace"))))
    except (MeasureError, ValueError, KeyError) as error:
        print(f"cosca.table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
