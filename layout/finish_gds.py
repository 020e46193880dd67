"""Add the EXTBlock layer that Magic leaves off its rppd cells."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    resistors = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        resistors += 1
        cell.shapes(extblock).insert(db.Region(cell.begin_shapes_rec(psd)).merged())
    if resistors == 0:
        sys.exit(f"{source}: no rppd cell")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
