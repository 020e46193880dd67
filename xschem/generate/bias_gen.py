import json
from pathlib import Path

from schematic import capacitor, columns, resistor, transistor, write

sizes = json.loads((Path(__file__).parent / "ota_sizes.json").read_text())
ladder = sizes["ladder"]


def mos(name, kind, drain, gate, source, bulk, size, note):
    return transistor(name, kind, drain, gate, source, bulk, sizes[size], note)


def segment(name, top, bottom, length, note):
    return resistor(name, top, bottom, ladder["width"], length, note)


def decoupling(name, tap, note):
    return capacitor(name, tap, "vss", ladder["decoupling"], ladder["decoupling"], note)


ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "iref"), ("ipin", "pd"), ("opin", "vbn"), ("opin", "vbnc"),
         ("opin", "vbpc"), ("opin", "v1"), ("opin", "v2"), ("opin", "v3"), ("opin", "v4"), ("opin", "v5"),
         ("opin", "vtail")]

groups = [
    ("reference", [
        mos("iref_switch", "n", "iref", "pd_b", "vbn", "vss", "iref_switch", "opens iref in pd"),
        mos("diode", "n", "vbn", "vbn", "vss", "vss", "diode", "2 bias units, 10 uA"),
        mos("off_vbn", "n", "vbn", "pd", "vss", "vss", "off_n", "pulls vbn low in pd"),
    ]),
    ("pmos cascode bias", [
        mos("sink_pc", "n", "vbpc", "vbn", "vss", "vss", "bias_unit", "1 bias unit, 5 uA"),
        mos("pc_top", "p", "pc_mid", "vbpc", "vdd", "vdd", "p_cascode_top", "sets M9 drain 0.2 V below vdd"),
        mos("pc_bottom", "p", "vbpc", "vbpc", "pc_mid", "vdd", "p_cascode_bottom", "M7 density"),
        mos("off_vbpc", "p", "vbpc", "pd_b", "vdd", "vdd", "off_p", "pulls vbpc high in pd"),
    ]),
    ("nmos cascode bias", [
        mos("src_top", "p", "nc_src", "vbpc", "vdd", "vdd", "p_cascode_top", "copy of pc_top, 5 uA"),
        mos("src_bottom", "p", "vbnc", "vbpc", "nc_src", "vdd", "p_cascode_bottom", "copy of pc_bottom"),
        mos("nc_top", "n", "vbnc", "vbnc", "nc_mid", "vss", "n_cascode_top", "M5 density"),
        mos("nc_bottom", "n", "nc_mid", "vbnc", "vss", "vss", "n_cascode_bottom", "sets fold node near 0.22 V"),
        mos("off_vbnc", "n", "vbnc", "pd", "vss", "vss", "off_n", "pulls vbnc low in pd"),
    ]),
    ("ladder", [
        mos("ladder_switch", "p", "ladder_top", "pd", "vdd", "vdd", "ladder_switch", "Ron about 20 Ohm"),
        segment("top", "ladder_top", "v5", ladder["top_length"], "segment less switch Ron"),
        segment("5", "v5", "v4", ladder["length"], "1.8 kOhm, 110 uA ladder"),
        segment("4", "v4", "v3", ladder["length"], "1.8 kOhm"),
        segment("3", "v3", "v2", ladder["length"], "1.8 kOhm"),
        segment("2", "v2", "v1", ladder["length"], "1.8 kOhm"),
        segment("1", "v1", "vss", ladder["length"], "1.8 kOhm"),
    ]),
    ("tap decoupling", [
        decoupling("1", "v1", "0.22 pF, faster kick recovery"),
        decoupling("2", "v2", "0.22 pF"),
        decoupling("3", "v3", "0.22 pF"),
        decoupling("4", "v4", "0.22 pF"),
        decoupling("5", "v5", "0.22 pF"),
    ]),
    ("tail reference", [
        resistor("tail", "v2", "vtail", sizes["tail_filter"]["width"], sizes["tail_filter"]["length"],
                 "40 kOhm from the VDD/3 tap"),
        capacitor("tail", "vtail", "vss", sizes["tail_filter"]["decoupling"], sizes["tail_filter"]["decoupling"],
                  "0.15 pF, 6 ns, keeps tap kicks off M11"),
    ]),
    ("power-down", [
        mos("inv_p", "p", "pd_b", "pd", "vdd", "vdd", "inverter_p", "minimum"),
        mos("inv_n", "n", "pd_b", "pd", "vss", "vss", "inverter_n", "minimum"),
    ]),
]

write(__file__, columns(ports, groups), 40, -1580)
