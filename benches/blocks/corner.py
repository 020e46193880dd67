"""Runs one block testbench at a corner of its own: python3 benches/blocks/corner.py DECK PROCESS VDD TEMP PASSIVES OUT."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def retarget(text, process, vdd, temp, passives):
    rules = [
        (r"^\.lib cornerMOSlv\.lib mos_\w+", f".lib cornerMOSlv.lib mos_{process}", True),
        (r"^\.lib cornerCAP\.lib cap_\w+", f".lib cornerCAP.lib cap_{passives}", False),
        (r"^\.lib cornerRES\.lib res_\w+", f".lib cornerRES.lib res_{passives}", False),
        (r"^\.temp .*", f".temp {temp}", True),
        (r"^\.param (vsup|vsupply|vdd)=\S+", rf".param \1={vdd}", True),
    ]
    for pattern, replacement, needed in rules:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if needed and count != 1:
            raise SystemExit(f"corner.py: the deck has {count} lines matching {pattern}")
    return text


def main(argv):
    if len(argv) != 7:
        print(__doc__, file=sys.stderr)
        return 2
    deck, process, vdd, temp, passives, out = argv[1:]
    deck = Path(deck).resolve()
    folder = Path(out).resolve() / "benches" / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    build = folder.parent.parent / "build"
    if not build.exists():
        build.symlink_to(ROOT / "build")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    copy = folder / deck.name
    copy.write_text(retarget(deck.read_text(), process, vdd, temp, passives))
    log = folder / (deck.stem + ".log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=3600)
    text = log.read_text(errors="replace")
    failed = done.returncode != 0 or re.search(r"^fails = 0*[1-9]|: *fail", text, re.M | re.I)
    print(f"{deck.stem} {process} {vdd} V {temp} C {passives}: {'FAIL' if failed else 'ran'} ({log})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
