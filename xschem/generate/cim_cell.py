import itertools

from schematic import MOS_FORMAT, label, pins, text, write

sizes = {
    "pullup": (0.15, 0.13, "pull-up ratio 0.75"),
    "pulldown": (0.36, 0.13, "cell ratio 1.8"),
    "access": (0.20, 0.13, "read current"),
    "nand_up_q": (0.15, 0.13, "light load on q"),
    "nand_down_q": (0.30, 0.13, "light load on q"),
    "nand_up_xd": (0.30, 0.13, "nand rise"),
    "nand_down_xd": (0.30, 0.13, "stack of two"),
    "active_up": (0.45, 0.13, "matches plate_p delay"),
    "active_down": (0.15, 0.13, "matches plate_p delay"),
    "plate_up": (0.60, 0.13, "drives Cu"),
    "plate_down": (0.30, 0.13, "drives Cu"),
    "pass_n": (0.15, 0.13, "matches plate_n delay"),
    "pass_p": (0.45, 0.13, "matches plate_n delay"),
}

ports = [("ipin", "wl"), ("iopin", "bl"), ("iopin", "blb"), ("ipin", "xd"),
         ("iopin", "colp"), ("iopin", "coln"), ("iopin", "vdd"), ("iopin", "vss")]

transistors = [
    # storage
    ("p", "Mpullup_q", 300, -800, "pullup", "q", "qb", "vdd", "vdd"),
    ("n", "Mpulldown_q", 300, -620, "pulldown", "q", "qb", "vss", "vss"),
    ("n", "Maccess_q", 300, -440, "access", "bl", "wl", "q", "vss"),
    ("p", "Mpullup_qb", 560, -800, "pullup", "qb", "q", "vdd", "vdd"),
    ("n", "Mpulldown_qb", 560, -620, "pulldown", "qb", "q", "vss", "vss"),
    ("n", "Maccess_qb", 560, -440, "access", "blb", "wl", "qb", "vss"),
    # row gate
    ("p", "Mnand_up_q", 820, -800, "nand_up_q", "nand", "q", "vdd", "vdd"),
    ("p", "Mnand_up_xd", 1080, -800, "nand_up_xd", "nand", "xd", "vdd", "vdd"),
    ("n", "Mnand_down_xd", 820, -620, "nand_down_xd", "nand", "xd", "stack", "vss"),
    ("n", "Mnand_down_q", 820, -440, "nand_down_q", "stack", "q", "vss", "vss"),
    # plate_n path
    ("p", "Mactive_up", 1340, -800, "active_up", "active", "nand", "vdd", "vdd"),
    ("n", "Mactive_down", 1340, -620, "active_down", "active", "nand", "vss", "vss"),
    ("p", "Mplate_n_up", 1600, -800, "plate_up", "plate_n", "active", "vdd", "vdd"),
    ("n", "Mplate_n_down", 1600, -620, "plate_down", "plate_n", "active", "vss", "vss"),
    # plate_p path
    ("n", "Mpass_n", 1340, -300, "pass_n", "nand", "vdd", "delayed", "vss"),
    ("p", "Mpass_p", 1340, -120, "pass_p", "nand", "vss", "delayed", "vdd"),
    ("p", "Mplate_p_up", 1600, -300, "plate_up", "plate_p", "delayed", "vdd", "vdd"),
    ("n", "Mplate_p_down", 1600, -120, "plate_down", "plate_p", "delayed", "vss", "vss"),
]

capacitors = [
    ("Cplus", 1900, -300, "colp", "plate_p", "unit Cu 7.6 fF"),
    ("Cminus", 1900, -700, "coln", "plate_n", "unit Cu 7.6 fF"),
]

titles = [("storage", 240, -900), ("row gate", 760, -900), ("plate_n driver", 1280, -900),
          ("plate_p driver", 1280, -400), ("unit capacitors", 1840, -900)]

notes = []
devices = []
labels = itertools.count(1)

for kind, name, x, y, size, drain, gate, source, bulk in transistors:
    width, length, note = sizes[size]
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    area = f"{width * 0.34:.4g}p"
    perimeter = f"{2 * (width + 0.34):.4g}u"
    devices.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                   f"{{name={name}\nl={length:.4g}u\nw={width:.4g}u\nng=1\nm=1\n"
                   f"as={area}\nad={area}\nps={perimeter}\npd={perimeter}\n"
                   f"model={model}\nspiceprefix=X\n{MOS_FORMAT}}}")
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    devices.append(label(next(labels), x + 20, y - 30, top, 1))
    devices.append(label(next(labels), x + 20, y + 30, bottom, 1))
    devices.append(label(next(labels), x - 20, y, gate, 0))
    devices.append(label(next(labels), x + 20, y, bulk, 1))
    notes.append(text(note, x - 60, y + 40))

for name, x, y, top, bottom, note in capacitors:
    devices.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                   f"{{name={name} model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}}")
    devices.append(label(next(labels), x, y - 30, top, 1))
    devices.append(label(next(labels), x, y + 30, bottom, 1))
    notes.append(text(note, x - 60, y + 50))

elements = notes + [text(title, x, y, 0.3) for title, x, y in titles] + pins(ports, -900, 40) + devices
write(__file__, elements, 40, -980)
