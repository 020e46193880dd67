import itertools

from schematic import MOS_FORMAT, label, pins, text, write

elements = []
labels = itertools.count(1)


def pin_label(x, y, net, flip):
    elements.append(label(next(labels), x, y, net, flip, std_logic=False))


def note(x, y, content, size=0.2):
    elements.append(text(content, x, y, size))


def mos(name, kind, x, y, top, gate, bottom, bulk, width):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    area = f"{width * 0.34:.4g}p"
    perimeter = f"{2 * (width + 0.34):.4g}u"
    elements.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l=0.13u w={width:g}u ng=1 m=1 "
                    f"model={model} spiceprefix=X\nas={area} ad={area} ps={perimeter} pd={perimeter}\n{MOS_FORMAT}}}")
    pin_label(x + 20, y - 30, top, 1)
    pin_label(x - 20, y, gate, 0)
    pin_label(x + 20, y + 30, bottom, 1)
    pin_label(x + 20, y, bulk, 1)


def tgate(name, x, y, a, b, control, control_b, width, content):
    mos(name + "n", "n", x, y, a, control, b, "vss", width)
    mos(name + "p", "p", x, y + 100, a, control_b, b, "vdd", width)
    note(x + 60, y + 40, content)


def inverter(name, x, y, input_net, output_net, width_n, width_p, content):
    mos(name + "p", "p", x, y, "vdd", input_net, output_net, "vdd", width_p)
    mos(name + "n", "n", x, y + 100, output_net, input_net, "vss", "vss", width_n)
    note(x + 60, y + 40, content)


def nor(name, x, y, input_a, input_b, output, middle, content=None):
    mos(name + "p1", "p", x, y, "vdd", input_a, middle, "vdd", 2)
    mos(name + "p2", "p", x, y + 100, middle, input_b, output, "vdd", 2)
    mos(name + "n1", "n", x, y + 200, output, input_b, "vss", "vss", 0.5)
    mos(name + "n2", "n", x + 160, y + 200, output, input_a, "vss", "vss", 0.5)
    if content:
        note(x + 60, y + 40, content)


def cap(name, x, y, top, bottom, side, content):
    elements.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                    f"{{name={name} model=cap_cmim w={side}u l={side}u m=1 spiceprefix=X}}")
    pin_label(x, y - 30, top, 1)
    pin_label(x, y + 30, bottom, 1)
    note(x + 30, y - 10, content)


elements += pins([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "outp"), ("iopin", "outn"), ("opin", "vcmfb"),
                  ("ipin", "vcmo"), ("ipin", "vbias"), ("ipin", "cm1"), ("ipin", "cm2"), ("ipin", "cm_init")],
                 -900, 20)

note(200, -1000, "phase drivers", 0.3)
note(200, -970, "cm_init also closes the cm1 switches, so the refresh caps start precharged.\n"
                "Each phase waits for the other to open, since the wake-up ticks have no gap.\n"
                "The output-side switches follow two inverters later, so the vcmfb-side switches\n"
                "open first and their matched injections cancel in the refresh charge.")
nor("MNOR", 220, -820, "cm_init", "cm1", "refresh_b", "refresh_mid")
note(280, -760, "series pMOS 2u for a 100 ps edge")
nor("MG1", 1320, -820, "cm2_late", "refresh_b", "refresh", "refresh_gate_mid",
    "early cm1 phase, held\nuntil cm2 switches open")
inverter("MI2", 720, -820, "refresh", "refresh_late_b", 0.5, 1, "late cm1 phase")
inverter("MI3", 920, -820, "refresh_late_b", "refresh_late", 1.5, 3, "drives 6u of nMOS gate")
inverter("MI4", 520, -620, "cm2", "cm2_b", 0.5, 1, "input buffer")
nor("MG2", 1800, -820, "refresh_late", "cm2_b", "cm2_early", "cm2_gate_mid",
    "early cm2 phase, held\nuntil cm1 switches open")
inverter("MI6", 920, -620, "cm2_early", "cm2_late_b", 0.5, 1, "late cm2 phase")
inverter("MI8", 1120, -620, "cm2_late_b", "cm2_late", 1.5, 3, "drives 6u of nMOS gate")
inverter("MI7", 1120, -820, "cm_init", "cm_init_b", 0.5, 1, "one 2u pMOS gate")

note(200, -500, "sense caps", 0.3)
cap("Ccp", 240, -420, "vcmfb", "outp", 4.4, "30 fF, 130 fF load with Cs\nbottom plate on the output")
cap("Ccn", 540, -420, "vcmfb", "outn", 4.4, "30 fF")
note(200, -340, "refresh caps", 0.3)
cap("Csp", 240, -260, "plus_vcmfb_side", "plus_output_side", 8, "100 fF, about half the vcmfb\ncharge moves per refresh")
cap("Csn", 540, -260, "minus_vcmfb_side", "minus_output_side", 8, "100 fF")

note(200, -150, "refresh switches", 0.3)
tgate("MS1p", 220, -60, "plus_output_side", "vcmo", "refresh_late", "refresh_late_b", 3,
      "at VDD/2, about 9k at ss,\n0.9 ns with Cs")
tgate("MS2p", 420, -60, "plus_vcmfb_side", "vbias_local", "refresh", "refresh_late_b", 1.5,
      "near vbias, 9k at ss,\nmatches MS4")
tgate("MS3p", 620, -60, "plus_output_side", "outp", "cm2_late", "cm2_late_b", 3,
      "output swing, about 9k at ss")
tgate("MS4p", 820, -60, "plus_vcmfb_side", "vcmfb", "cm2_early", "cm2_late_b", 1.5, "near vbias")
tgate("MS1n", 220, 200, "minus_output_side", "vcmo", "refresh_late", "refresh_late_b", 3, "at VDD/2")
tgate("MS2n", 420, 200, "minus_vcmfb_side", "vbias_local", "refresh", "refresh_late_b", 1.5, "near vbias")
tgate("MS3n", 620, 200, "minus_output_side", "outn", "cm2_late", "cm2_late_b", 3, "output swing")
tgate("MS4n", 820, 200, "minus_vcmfb_side", "vcmfb", "cm2_early", "cm2_late_b", 1.5, "near vbias")

note(1000, -500, "local bias node", 0.3)
note(1000, -470, "The refresh switches take vbias through 10k and 50 fF, so their injection\n"
                 "splits nearly as it does at vcmfb and depends less on the bias line.")
elements.append("C {sg13g2_pr/rppd.sym} 1040 -380 0 0 "
                "{name=Rb w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}")
pin_label(1040, -410, "vbias", 1)
pin_label(1040, -350, "vbias_local", 1)
note(1070, -390, "10k, 0.5 ns with Cb")
cap("Cb", 1240, -380, "vbias_local", "vss", 5.7, "50 fF, near the vcmfb node")

note(1000, -150, "start-up clamp", 0.3)
tgate("MS5", 1020, -60, "vcmfb", "vbias", "cm_init", "cm_init_b", 2, "vcmfb to vbias in wake-up")

write(__file__, elements, 40, -1080)
