"""Stimulus of one conversion of the user's own weights and activations."""

import argparse
import importlib.util
import json
import re
import sys
import tomllib
from pathlib import Path

from cosca import cases

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "convert"
LIMITS = ROOT / "signoff" / "cosca.limits.toml"
DECIMAL = re.compile(r"[0-9]+")
HEX = re.compile(r"0[xX][0-9a-fA-F]+")


def planes_of(activations: list[int], planes: int) -> list[int]:
    """Plane words, least significant first: bit r of word k is bit k of row r's activation."""
    return [sum(((value >> plane) & 1) << row for row, value in enumerate(activations)) for plane in range(planes)]


def number(word: str, what: str) -> int:
    """A decimal (leading zeros allowed) or 0x hexadecimal integer."""
    if DECIMAL.fullmatch(word):
        return int(word, 10)
    if HEX.fullmatch(word):
        return int(word, 16)
    raise ValueError(f"{what} '{word}' is neither a decimal nor a 0x hexadecimal number")


def corners(limits: Path = LIMITS) -> list[str]:
    return [corner["name"] for corner in tomllib.loads(limits.read_text())["corner"]]


def check_corner(corner: str, limits: Path = LIMITS) -> None:
    known = corners(limits)
    if corner not in known:
        raise ValueError(f"corner '{corner}' is not one of {', '.join(known)}")


def parse(weights: str, activations: str, planes: int) -> tuple[int, list[int]]:
    weight = number(weights.strip(), "the weight word")
    if not 0 <= weight <= cases.FULL:
        raise ValueError(f"the weight word {weights} does not fit in {cases.ROWS} bits")
    words = activations.replace(",", " ").split()
    if len(words) != cases.ROWS:
        raise ValueError(f"{len(words)} activations given, {cases.ROWS} needed, row 0 first")
    if not 1 <= planes <= 4:
        raise ValueError("planes must be 1 to 4")
    values = []
    for row, word in enumerate(words):
        value = number(word, f"the activation of row {row}")
        if not 0 <= value < 1 << planes:
            raise ValueError(f"the activation of row {row}, {word}, does not fit in {planes} bits")
        values.append(value)
    return weight, values


def stimulus_module():
    spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(weight: int, activations: list[int], planes: int, folder: Path = FOLDER) -> dict:
    stimulus = stimulus_module()
    words = planes_of(activations, planes)
    plan = stimulus.Plan(words=[words], pattern=weight, anchors=0, write_all=15e-9, start=20e-9)
    times = stimulus.schedule(plan)
    folder.mkdir(parents=True, exist_ok=True)
    text = stimulus.write("convert", plan)
    text += f"\n* run length, read by the testbench\n.csparam convert_stop={times['stop']:.4e}\n"
    (folder / "convert.inc").write_text(text)
    request = {"weights": weight, "activations": activations, "words": words,
               "ideal_lsb": cases.ideal_lsb(words, weight), "stop": times["stop"]}
    (folder / "request.json").write_text(json.dumps(request, indent=1) + "\n")
    return request


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cosca.convert")
    parser.add_argument("--weights", required=True, help="16-bit weight word, row 0 in bit 0 (0xA5C3)")
    parser.add_argument("--activations", required=True, help="16 activations, row 0 first")
    parser.add_argument("--planes", default="4")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--check", action="store_true", help="check the inputs and write nothing")
    options = parser.parse_args(argv[1:])
    try:
        check_corner(options.corner)
        planes = number(options.planes, "planes")
        weight, values = parse(options.weights, options.activations, planes)
    except ValueError as error:
        print(f"cosca.convert: {error}", file=sys.stderr)
        return 2
    if options.check:
        return 0
    request = write(weight, values, planes)
    print(f"weights 0x{weight:04X}, planes {' '.join(f'0x{word:04X}' for word in request['words'])}, "
          f"ideal {request['ideal_lsb']:g} LSB above R")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
