import json
from pathlib import Path

from schematic import capacitor, columns, transistor, write

sizes = json.loads((Path(__file__).parent / "ota_sizes.json").read_text())


def mos(name, kind, drain, gate, source, bulk, size, note):
    return transistor(name, kind, drain, gate, source, bulk, sizes[size], note)


ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
         ("ipin", "vcmfb"), ("ipin", "vtail"), ("ipin", "vbn"), ("ipin", "vbnc"), ("ipin", "vbpc"), ("ipin", "pd"),
         ("opin", "fvf_drive"), ("ipin", "fvf_gate")]

groups = [
    ("input pair", [
        mos("1", "p", "fold1", "inp", "tail", "tail", "input_pair", "Ia = I12, 15 uA"),
        mos("1a", "p", "nmirror_p", "inp", "tail", "tail", "input_pair", "same as M1"),
        mos("2", "p", "fold2", "inn", "tail", "tail", "input_pair", "same as M1"),
        mos("2a", "p", "nmirror_n", "inn", "tail", "tail", "input_pair", "same as M1"),
    ]),
    ("fvf tail", [
        mos("11", "p", "fvf_drive", "vtail", "tail", "tail", "input_pair", "M1 density, Ia = I12"),
        mos("12c", "n", "fvf_drive", "vbn", "tail_sink", "vss", "sink_cascode", "self-cascode on vbn, low fvf_drive at ss"),
        mos("12", "n", "tail_sink", "vbn", "vss", "vss", "sink", "as 12u/2u with M12c, 15 uA"),
        mos("13", "p", "tail", "fvf_gate", "shunt_source", "vdd", "shunt", "4 Ia + I12, narrow for Vsg, M11 at ff"),
        mos("tail_switch", "p", "shunt_source", "pd", "vdd", "vdd", "tail_switch", "small drop at 75 uA"),
    ]),
    ("nmos mirror, inp side", [
        mos("6a", "n", "nmirror_p", "vbnc", "mid4a", "vss", "n_cascode", "wide-swing cascode"),
        mos("4a", "n", "mid4a", "nmirror_p", "vss", "vss", "n_mirror_unit", "mirror unit, L for pole"),
        mos("4", "n", "fold2", "nmirror_p", "vss", "vss", "n_mirror_fold", "k = 2"),
        mos("3b", "n", "mid3b", "nmirror_p", "vss", "vss", "n_mirror_unit", "m = 1"),
        mos("5b", "n", "pmirror_n", "vbnc", "mid3b", "vss", "n_cascode", "wide-swing cascode"),
    ]),
    ("nmos mirror, inn side", [
        mos("5a", "n", "nmirror_n", "vbnc", "mid3a", "vss", "n_cascode", "wide-swing cascode"),
        mos("3a", "n", "mid3a", "nmirror_n", "vss", "vss", "n_mirror_unit", "mirror unit, L for pole"),
        mos("3", "n", "fold1", "nmirror_n", "vss", "vss", "n_mirror_fold", "k = 2"),
        mos("4b", "n", "mid4b", "nmirror_n", "vss", "vss", "n_mirror_unit", "m = 1"),
        mos("6b", "n", "pmirror_p", "vbnc", "mid4b", "vss", "n_cascode", "wide-swing cascode"),
    ]),
    ("pmos mirrors", [
        mos("9b", "p", "mid9b", "pmirror_n", "vdd", "vdd", "p_mirror_unit", "mirror unit"),
        mos("7b", "p", "pmirror_n", "vbpc", "mid9b", "vdd", "p_cascode_unit", "wide-swing cascode"),
        mos("10b", "p", "mid10b", "pmirror_p", "vdd", "vdd", "p_mirror_unit", "mirror unit"),
        mos("8b", "p", "pmirror_p", "vbpc", "mid10b", "vdd", "p_cascode_unit", "wide-swing cascode"),
    ]),
    ("output, outn side", [
        mos("9", "p", "mid9", "pmirror_n", "vdd", "vdd", "p_mirror_output", "n = 2"),
        mos("7", "p", "outn", "vbpc", "mid9", "vdd", "p_cascode_output", "L for gain"),
        mos("5", "n", "outn", "vbnc", "fold1", "vss", "n_cascode_output", "L for gain"),
        mos("3c", "n", "fold1", "vcmfb", "vss", "vss", "cmfb", "CM balance at vcmfb = vbn"),
    ]),
    ("output, outp side", [
        mos("10", "p", "mid10", "pmirror_p", "vdd", "vdd", "p_mirror_output", "n = 2"),
        mos("8", "p", "outp", "vbpc", "mid10", "vdd", "p_cascode_output", "L for gain"),
        mos("6", "n", "outp", "vbnc", "fold2", "vss", "n_cascode_output", "L for gain"),
        mos("4c", "n", "fold2", "vcmfb", "vss", "vss", "cmfb", "CM balance at vcmfb = vbn"),
    ]),
    ("power-down", [
        mos("inv_p", "p", "pd_b", "pd", "vdd", "vdd", "inverter_p", "minimum"),
        mos("inv_n", "n", "pd_b", "pd", "vss", "vss", "inverter_n", "minimum"),
        mos("off_np", "n", "nmirror_p", "pd", "vss", "vss", "off_n", "small, light load"),
        mos("off_nn", "n", "nmirror_n", "pd", "vss", "vss", "off_n", "small, light load"),
        mos("off_pn", "p", "pmirror_n", "pd_b", "vdd", "vdd", "off_p", "small, light load"),
        mos("off_pp", "p", "pmirror_p", "pd_b", "vdd", "vdd", "off_p", "small, light load"),
    ]),
    ("load compensation", [
        capacitor("comp_p", "outp", "vss", sizes["compensation"], sizes["compensation"], "0.4 pF, margin with Ch across Cint"),
        capacitor("comp_n", "outn", "vss", sizes["compensation"], sizes["compensation"], "0.4 pF, margin with Ch across Cint"),
    ]),
]

write(__file__, columns(ports, groups), 40, -1580)
