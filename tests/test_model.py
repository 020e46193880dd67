import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from cosca import model
from cosca.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
LSB = VDD / 24
UNIT = 7.6e-15


def ideal_column(gain=1e12, line=16 * UNIT, parasitic=1e-18, slew=1e15, tau=1e-15):
    side = model.Side(48 * UNIT, 48 * UNIT, (UNIT,) * 16, parasitic, line)
    return model.Column(VDD, 27, side, side, gain, gain, gain, tau, tau, tau, slew)


def test_kt_over_c_of_one_picofarad():
    assert math.sqrt(model.kt_over_c(1e-12, 27)) == pytest.approx(64.37e-6, rel=1e-3)
    assert model.kt_over_c(0.25e-12, 27) == pytest.approx(4 * model.kt_over_c(1e-12, 27))
    with pytest.raises(MeasureError):
        model.kt_over_c(0, 27)


def test_sharing_halves_towards_the_precharge():
    assert model.share(0.3, -0.4, 1e-12, 1e-12, 1e12, 0) == pytest.approx(-0.05)
    assert model.share(0.0, -0.8, 1e-12, 1e-12, 1e12, 0) == pytest.approx(-0.4)


def test_four_planes_give_the_weighted_sum():
    column = ideal_column()
    counts = [16, 0, 16, 8]
    assert model.held_sum(column, counts) == pytest.approx(-8 * LSB + (1 + 0 + 4 + 4) * LSB, abs=1e-9)
    assert model.held_sum(column, [0, 0, 0, 0]) == pytest.approx(-8 * LSB, abs=1e-9)
    assert model.held_sum(column, [16] * 4) == pytest.approx(7 * LSB, abs=1e-9)
    assert model.held_sum(column, [5]) == pytest.approx(-3 * LSB, abs=1e-9)


def test_halving_weights_earlier_noise_by_a_quarter_a_plane():
    column = ideal_column()
    quiet = dict.fromkeys(("reset", "precharge_r", "precharge_2r", "line_one", "line_many",
                           "amplifier_one", "amplifier_share", "hold"), 0.0)
    column = replace(column, noise={**quiet, "amplifier_many": 1e-8})
    assert model.sum_noise(column, 4) == pytest.approx(1e-8 * (1 + 1 / 4 + 1 / 16 + 1 / 64))
    column = replace(column, noise={**quiet, "amplifier_many": 0.0, "reset": 1e-8})
    assert model.sum_noise(column, 4) == pytest.approx(1e-8 / 4 ** 4)
    column = replace(column, noise={**quiet, "amplifier_many": 0.0, "precharge_2r": 1e-8, "precharge_r": 2e-8})
    expected = 1e-8 / 4 / 4 ** 3 + 2e-8 / 4 * (1 / 16 + 1 / 4 + 1)
    assert model.sum_noise(column, 4) == pytest.approx(expected)


def test_gain_error_of_a_known_amplifier():
    assert model.gain_error(1000, 0.5) == pytest.approx(1 / 501)
    # line and parasitic make beta 0.5 in the one-plane accumulate
    column = ideal_column(gain=200, line=40 * UNIT, parasitic=8 * UNIT)
    levels = model.single_plane(column)
    assert (levels[16] - levels[0]) / LSB == pytest.approx(16 * 100 / 101, rel=1e-6)


def test_settling_residue_of_a_known_time_constant():
    assert model.residue(0.4, 1e12, 1e-9, 5e-9) == pytest.approx(0.4 * math.exp(-5))
    assert model.residue(0.8, 2e8, 1e-9, 10e-9) == pytest.approx(0.2 * math.exp(-7))
    assert model.residue(-0.8, 2e8, 1e-9, 10e-9) == pytest.approx(-0.2 * math.exp(-7))
    assert model.residue(0.8, 2e8, 1e-9, 2e-9) == pytest.approx(0.4)


def test_settling_reaches_the_held_sum():
    slow = ideal_column(slew=1e15, tau=17.5e-9 / 7)
    levels = model.single_plane(slow)
    assert levels[16] - levels[0] == pytest.approx(16 * LSB * (1 - math.exp(-7)), rel=1e-4)


def test_dynamic_range_of_a_known_noise():
    assert model.dynamic_range_db(VDD, (0.75 / 10 ** 2.5) ** 2) == pytest.approx(50, abs=1e-9)
    with pytest.raises(MeasureError):
        model.dynamic_range_db(VDD, 0)


def test_agreement_removes_the_offset_in_either_order():
    ideal = [-8 * LSB + count * LSB for count in range(17)]
    measured = [level + 0.01 for level in ideal]
    measured[8] += 0.2 * LSB
    assert model.agreement(ideal, measured, VDD) == pytest.approx(0.2)
    assert model.agreement(measured, ideal, VDD) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        model.agreement(ideal, measured[:16], VDD)


def test_agreement_fails_a_model_without_its_gain_term():
    # the transistors' transfer lands 0.8% short of 16 LSB, as an amplifier of A beta = 124 leaves it
    measured = model.single_plane(ideal_column(gain=124 * 17 / 16, line=UNIT * 48 / 16 - 1e-18))
    assert model.full_scale_lsb(measured, 16, VDD) == pytest.approx(-16 / 125, rel=0.02)
    without_gain = model.single_plane(ideal_column())
    assert model.agreement(without_gain, measured, VDD) > 0.1
    assert model.agreement(measured, without_gain, VDD) > 0.1
    # a mean taken out instead of the offset would have halved the miss and passed the row
    differences = [theirs - mine for mine, theirs in zip(without_gain, measured)]
    mean = sum(differences) / len(differences)
    assert max(abs(value - mean) for value in differences) / LSB < 0.1


def test_full_scale_error_has_the_sign_of_the_span():
    levels = [-8 * LSB + count * 1.01 * LSB for count in range(17)]
    assert model.full_scale_lsb(levels, 16, VDD) == pytest.approx(0.16)
    levels = [-8 * LSB + count * 0.99 * LSB for count in range(17)]
    assert model.full_scale_lsb(levels, 16, VDD) == pytest.approx(-0.16)


def test_pedestal_slope_scales_the_held_transfer():
    column = replace(ideal_column(), pedestal=(-0.003, 0.01, 0.0))
    levels = model.single_plane(column)
    assert model.full_scale_lsb(levels, 16, VDD) == pytest.approx(0.16, rel=1e-6)
    # an even term and a constant are common to both sides at mid-scale and leave the zero-row level alone
    column = replace(ideal_column(), pedestal=(-0.003, 0.0, 0.05))
    assert model.held_sum(column, [8]) == pytest.approx(0, abs=1e-9)
    assert model.held_sum(column, [0]) == pytest.approx(-8 * LSB, abs=1e-9)


def test_pedestal_fit_through_three_points():
    constant, slope, curvature = model.pedestal_fit([-0.2, 0.0, 0.2], [-0.0122, 0.0, 0.0127])
    assert constant == pytest.approx(0.0, abs=1e-12)
    assert slope == pytest.approx(0.0249 / 0.4, rel=1e-9)
    assert curvature == pytest.approx(0.0005 / 0.08, rel=1e-9)
    for level in (-0.2, 0.0, 0.2):
        fitted = constant + slope * level + curvature * level ** 2
        assert fitted == pytest.approx({-0.2: -0.0122, 0.0: 0.0, 0.2: 0.0127}[level], abs=1e-12)
    with pytest.raises(MeasureError):
        model.pedestal_fit([-0.2, 0.2, 0.2], [0.0, 0.0, 0.0])


def test_sum_linearity_sees_a_short_halving_capacitor():
    column = ideal_column()
    assert model.sum_linearity(column, planes=2) == pytest.approx(0, abs=1e-9)
    short = replace(column.positive, halving=0.9 * column.positive.halving)
    bent = replace(column, positive=short, negative=short)
    assert model.sum_linearity(bent, planes=2) > 0.05


def test_mismatch_draws_the_kit_sigma():
    assert model.unit_sigma(4.84) == pytest.approx(0.01 / 2.2)
    column = ideal_column()
    deviations = []
    for seed in range(200):
        drawn = model.with_mismatch(column, 4.84, 48, seed)
        deviations += [row / UNIT - 1 for row in drawn.positive.rows]
    sigma = math.sqrt(sum(value ** 2 for value in deviations) / len(deviations))
    assert sigma == pytest.approx(0.01 / 2.2, rel=0.1)
    assert model.with_mismatch(column, 4.84, 48, 7) == model.with_mismatch(column, 4.84, 48, 7)


def test_closed_loop_noise_of_a_flat_density():
    frequencies = [10 ** (3 + index / 20) for index in range(201)]
    density = [1e-16] * len(frequencies)
    total = model.closed_loop_noise(frequencies, density, 0.5, 1e8)
    assert total == pytest.approx(1e-16 / 0.25 * 1e8 * math.pi / 2, rel=0.02)
    with pytest.raises(MeasureError):
        model.closed_loop_noise(frequencies[::-1], density, 0.5, 1e8)
    with pytest.raises(MeasureError):
        model.closed_loop_noise(frequencies, density[:-1] + [math.nan], 0.5, 1e8)


def write_loop(path, gain=300.0, beta=0.7, pole=1e6):
    lines = []
    for index in range(141):
        frequency = 10 ** (3 + index / 20)
        loop = gain * beta / complex(1, frequency / pole)
        lines.append(f"{frequency:.6e} {loop.real:.9e} {loop.imag:.9e} {gain:.6e} {beta:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_loop_figures_of_a_single_pole(tmp_path):
    write_loop(tmp_path / "loop1.txt")
    figures = model.loop_figures(tmp_path / "loop1.txt")
    assert figures.gain == pytest.approx(300)
    assert figures.beta == pytest.approx(0.7)
    assert figures.crossover == pytest.approx(210e6, rel=0.01)
    assert figures.margin == pytest.approx(90, abs=1)


def test_missing_or_garbled_simulation_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrote no"):
        model.loop_figures(tmp_path / "loop1.txt")
    write_loop(tmp_path / "loop1.txt")
    text = (tmp_path / "loop1.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "loop1.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        model.loop_figures(tmp_path / "loop1.txt")
    write_loop(tmp_path / "loop1.txt", gain=0.5)
    with pytest.raises(MeasureError, match="0 dB"):
        model.loop_figures(tmp_path / "loop1.txt")


def test_ladder_check_refuses_silent_resistors(tmp_path):
    frequencies = [10 ** (3 + index / 20) for index in range(141)]
    thermal = 4 * model.BOLTZMANN * 300.15 * 3e3
    (tmp_path / "ladder_impedance.txt").write_text("".join(f"{f:.6e} 3e3\n" for f in frequencies))
    for name in ("r", "2r"):
        (tmp_path / f"ladder_{name}.txt").write_text("".join(f"{f:.6e} 1e-8\n" for f in frequencies))
    (tmp_path / "ladder_noise.txt").write_text("".join(f"{f:.6e} {math.sqrt(thermal):.6e}\n" for f in frequencies))
    assert model.ladder_noise(tmp_path, 27)["ratio"] == pytest.approx(1, rel=1e-3)
    (tmp_path / "ladder_noise.txt").write_text("".join(f"{f:.6e} {math.sqrt(thermal) * 0.1:.6e}\n" for f in frequencies))
    with pytest.raises(MeasureError, match="silent"):
        model.ladder_noise(tmp_path, 27)


def test_unit_capacitor_read_from_a_netlist():
    text = (CASES / "model_cells.spice").read_text()
    value, area = model.netlist_unit(text)
    assert value == pytest.approx(1.5e-15 * 4.84 + 40e-18 * 8.8)
    assert area == pytest.approx(4.84)
    units, unit = model.bank_units((ROOT / "spice" / "cap_bank.spice").read_text())
    assert units == 48 and unit == pytest.approx(value)
    adc = model.instance_capacitor((ROOT / "benches" / "fixture.inc").read_text(), "xadc_p")
    assert adc == pytest.approx(1.5e-15 * 18.2 ** 2 + 40e-18 * 4 * 18.2)
    assert model.netlist_unit(text, skew=1.1)[0] == pytest.approx(1.1 * 1.5e-15 * 4.84 + 40e-18 * 8.8)
    with pytest.raises(MeasureError):
        model.netlist_unit(text.replace("l=2.2e-6", ""))
    with pytest.raises(MeasureError):
        model.netlist_unit(text, "tgate")


def test_unit_of_the_extracted_array_takes_its_rows_wiring():
    text = (CASES / "cim_array_extracted.spice").read_text()
    value, area = model.netlist_unit(text)
    wiring = ((320 - 30) + (310 - 30) + (340 - 30) + (330 - 20)) / 4 * 1e-18
    assert value == pytest.approx(1.5e-15 * 4.84 + 40e-18 * 8.8 + wiring, rel=1e-9)
    assert area == pytest.approx(4.84)
    with pytest.raises(MeasureError, match="no row plate"):
        model.netlist_unit(text.replace("xrow", "xline"))


def test_assembly_drops_the_cells_that_the_netlist_brings(tmp_path):
    (tmp_path / "inner.inc").write_text(".subckt ota_core_open a b\nr1 a b 1k\n.ends\n.subckt keep a b\nr1 a b 2k\n.ends\n")
    (tmp_path / "deck.sp").write_text("title line\n.include inner.inc\nx1 a b keep\n.model m d_cosim sim_args=[\"$ROOT/build\"]\n.control\nop\n.endc\n.end\n")
    (tmp_path / "netlist.spice").write_text(".subckt OTA_CORE_OPEN a b\n.ends\n")
    text = model.assemble(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "netlist.spice")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".subckt keep a b" in text and "r1 a b 1k" not in text
    assert f"{model.ROOT}/build" in text
    assert "op\nquit\n.endc" in text


def fake_ngspice(folder, script):
    binary = folder / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (binary / "ngspice").chmod(0o755)
    (folder / "header.spice").write_text("* header\n")
    (folder / "netlist.spice").write_text((CASES / "model_cells.spice").read_text())
    environment = {"PATH": f"{binary}:/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "netlist.spice")}
    return subprocess.run([sys.executable, "-m", "cosca.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("script", ["exit 1", "echo 'Error: no such vector'", "echo 'cm_error1 = 0.01'"])
def test_a_failed_or_empty_simulation_fails_the_bench(tmp_path, script):
    done = fake_ngspice(tmp_path, script)
    assert done.returncode == 1
    assert "cosca.model" in done.stderr
    assert "dr_db" not in done.stdout


def test_slew_is_read_in_the_step_direction_only():
    assert model.slew_rate(3.3e8, -3e9, 0.79, VDD) == pytest.approx(3.3e8)
    assert model.slew_rate(3e9, -3.3e8, -0.79, VDD) == pytest.approx(3.3e8)
    with pytest.raises(MeasureError, match="not 16 LSB"):
        model.slew_rate(3.3e8, -3e9, 0.35, VDD)
    with pytest.raises(MeasureError, match="not 16 LSB"):
        model.slew_rate(3.3e8, -3e9, 0.85, VDD)


def test_a_short_slew_step_is_read_as_slow_settling():
    # the planted narrow input pair at slow: a 0.714 V step where 16 LSB are 0.76 V
    assert model.slew_rate(1.1e8, -3e9, 0.714, 1.14) == pytest.approx(1.1e8)
    assert model.slew_rate(3e9, -1.1e8, -0.714, 1.14) == pytest.approx(1.1e8)
    with pytest.raises(MeasureError, match="never moves"):
        model.slew_rate(-1e6, -3e9, 0.79, VDD)


def test_loop_figures_take_the_last_crossing(tmp_path):
    lines = []
    for index in range(141):
        frequency = 10 ** (3 + index / 20)
        s = 1j * frequency
        servo = 100 / (1 + s / 1e3)
        main = 10 * (s / 1e7) / (1 + s / 1e7) / (1 + s / 1e8)
        loop = servo + main
        if frequency == pytest.approx(3.1623e5, rel=1e-3):
            assert abs(loop) < 1
        lines.append(f"{frequency:.6e} {loop.real:.9e} {loop.imag:.9e} 300 0.7")
    (tmp_path / "loop2.txt").write_text("\n".join(lines) + "\n")
    figures = model.loop_figures(tmp_path / "loop2.txt")
    assert figures.crossover == pytest.approx(1e9, rel=0.05)


def test_sampled_noise_counts_each_side():
    column = ideal_column(line=48 * UNIT, parasitic=48 * UNIT)
    quiet = {1: 0.0, 2: 0.0, 4: 0.0, 5: 1e-9}
    noise = model.sampled_noise(column, 0.5e-12, {"r": 1e-9, "2r": 2e-9}, quiet)
    cint = 48 * UNIT
    assert noise["reset"] == pytest.approx(2 * model.kt_over_c(cint / 2, 27))
    assert noise["precharge_2r"] == pytest.approx(2 * model.kt_over_c(cint, 27) + 2e-9)
    assert noise["line_one"] == pytest.approx(2 * model.kt_over_c(cint, 27))
    assert noise["line_many"] == pytest.approx(2 * model.kt_over_c(4 * cint, 27))
    assert noise["hold"] == pytest.approx(1e-9 + 2 * model.kt_over_c(0.5e-12, 27))


def test_integrating_capacitor_from_the_array_schematic_and_its_extraction():
    unit = model.mim(2.2, 2.2)
    units, total = model.array_group((ROOT / "spice" / "cap_array.spice").read_text())
    assert units == 48 and total == pytest.approx(48 * unit)
    assert model.integrating_capacitor(".subckt other a b\n.ends\n")[1] == pytest.approx(48 * unit)
    extracted = ("* cap_array, extracted\n.subckt cap_array sumn outp sump outn half_in_p half_out_p half_in_n half_out_n vss\n"
                 "X0 sumn outp cap_cmim l=2.2u w=2.2u\nX1 outp sumn cap_cmim l=2.2u w=2.2u\n"
                 "Cw0 outp sumn 1.5e-15\nCw1 sumn vss 4f\nCw2 sump outn 2e-15\n.ends\n")
    units, total = model.integrating_capacitor(extracted)
    assert units == 2 and total == pytest.approx(2 * unit + 1.5e-15)
    with pytest.raises(MeasureError):
        model.array_group(extracted, "sump", "outp")
    with pytest.raises(MeasureError):
        model.array_group(extracted.replace("1.5e-15", "lots"))
