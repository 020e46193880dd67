import math
from pathlib import Path

import pytest

from cosca import cases
from cosca.measure import (
    MeasureError, cmfb_caps, cmim_farads, common_mode_mv, excursion, full_step, mismatch_pct, pedestal, printed,
    read_errors, refresh_time_constant, residue, series, settling, sums, transfer,
)

CASES = Path(__file__).with_name("cases")

VDD = 1.2
LSB = VDD / 24


def ideal_levels(bend_at=None, bend=0.0):
    levels = [-8 * LSB + count * LSB for count in range(17)]
    if bend_at is not None:
        levels[bend_at] += bend
    return levels


def test_printed_reads_meas_and_print_lines():
    text = "edge                =  2.900000e-07\nfinal = 3.24e-07\nheld0 = -4.0e-01 at= 1.2e-07\nnoise line\n"
    values = printed(text)
    assert values == {"edge": 2.9e-07, "final": 3.24e-07, "held0": -0.4}


def test_printed_keeps_a_name_repeated_with_one_value():
    values = printed("final = 3.24e-07\nedge = 2.9e-07\nfinal = 3.24e-07\n")
    assert values["final"] == 3.24e-07
    assert values["edge"] == 2.9e-07


def test_printed_refuses_a_name_repeated_with_two_values_in_either_order():
    for text in ("held0 = 0.1\nheld0 = 0.2\nheld0 = 0.1\n", "held0 = 0.2\nheld0 = 0.1\n"):
        values = printed(text)
        assert "held0" not in values
        with pytest.raises(MeasureError, match="more than once"):
            values["held0"]
        with pytest.raises(MeasureError, match="more than once"):
            series(values, "held", 1)


def test_printed_names_a_missing_figure():
    with pytest.raises(MeasureError, match="printed no edge"):
        printed("final = 1\n")["edge"]


def test_series_fails_on_a_missing_or_garbled_value():
    with pytest.raises(MeasureError):
        series({"level0": 1.0, "level2": 2.0}, "level", 3)
    with pytest.raises(MeasureError):
        series({"level0": 1.0, "level1": math.nan}, "level", 2)


def test_transfer_of_a_straight_line_is_exact():
    figures = transfer(ideal_levels(), VDD)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["gain_err_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_lsb"] == pytest.approx(0, abs=1e-9)


def test_transfer_finds_a_bend_in_its_own_steps():
    figures = transfer(ideal_levels(8, 0.3 * LSB), VDD)
    assert figures["inl_lsb"] == pytest.approx(0.3, rel=1e-9)
    halved = transfer([level / 2 for level in ideal_levels(8, 0.3 * LSB)], VDD)
    assert halved["inl_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert halved["gain_err_pct"] == pytest.approx(-50, rel=1e-9)


def test_transfer_takes_the_larger_of_two_unequal_bends_in_either_order():
    levels = ideal_levels(4, 0.1 * LSB)
    levels[12] -= 0.2 * LSB
    assert transfer(levels, VDD)["inl_lsb"] == pytest.approx(0.2, rel=1e-9)
    levels = ideal_levels(4, -0.2 * LSB)
    levels[12] += 0.1 * LSB
    assert transfer(levels, VDD)["inl_lsb"] == pytest.approx(0.2, rel=1e-9)


def test_transfer_gain_error_in_lsb_of_full_scale():
    assert transfer(ideal_levels(), VDD)["gain_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert transfer([level * 2 for level in ideal_levels()], VDD)["gain_err_lsb"] == pytest.approx(16, rel=1e-9)
    low = [-8 * LSB + count * 0.99 * LSB for count in range(17)]
    high = [-8 * LSB + count * 1.01 * LSB for count in range(17)]
    assert transfer(low, VDD)["gain_err_lsb"] == pytest.approx(0.16, rel=1e-6)
    assert transfer(high, VDD)["gain_err_lsb"] == pytest.approx(0.16, rel=1e-6)
    shifted = [level + 0.3 * LSB for level in ideal_levels()]
    assert transfer(shifted, VDD)["gain_err_lsb"] == pytest.approx(0, abs=1e-9)


def test_full_step_holds_16_lsb_within_2_percent():
    assert full_step(0.8, VDD) == pytest.approx(0)
    assert full_step(-0.8 * 1.019, VDD) == pytest.approx(1.9)
    assert full_step(0.8 * 0.981, VDD) == pytest.approx(-1.9)
    for step in (0.8 * 1.021, 0.8 * 0.979, 1.6, 0.4):
        with pytest.raises(MeasureError):
            full_step(step, VDD)
    assert full_step(0.76, 1.14) == pytest.approx(0, abs=1e-9)


def test_cmfb_caps_from_a_netlist():
    sense, refresh = cmfb_caps((CASES / "sc_cmfb_caps.spice").read_text())
    assert cmim_farads(5.3, 5.3) == pytest.approx(42.983e-15, rel=1e-4)
    assert sense == pytest.approx(2 * cmim_farads(5.3, 5.3))
    assert refresh == pytest.approx(2 * cmim_farads(4.4, 4.4))


def test_cmfb_caps_refuse_a_netlist_without_them():
    with pytest.raises(MeasureError):
        cmfb_caps("* nothing\n")
    with pytest.raises(MeasureError):
        cmfb_caps(".subckt sc_cmfb a b\nXCcp a b cap_cmim w=5u l=5u\n.ends\n")
    with pytest.raises(MeasureError):
        cmfb_caps(".subckt sc_cmfb a b\nXCcp a b cap_cmim w=5u l=5u\nXCsp a b cap_cmim w=4u l=4u m=2\n.ends\n")
    with pytest.raises(MeasureError):
        cmfb_caps(".subckt sc_cmfb a b\nXCcp a b cap_cmim w=5u\nXCsp a b cap_cmim w=4u l=4u\n.ends\n")


def test_refresh_time_constant_of_known_ratios():
    assert refresh_time_constant(1e-15, 1e-15, 40e-9) == pytest.approx(40e-9 / math.log(2))
    assert refresh_time_constant(3e-15, 1e-15, 40e-9) == pytest.approx(40e-9 / math.log(4 / 3))
    assert refresh_time_constant(1e-15, 3e-15, 40e-9) == pytest.approx(40e-9 / math.log(4))
    with pytest.raises(MeasureError):
        refresh_time_constant(1e-15, 1e-15, 0)


def test_transfer_refuses_a_falling_line():
    with pytest.raises(MeasureError):
        transfer(list(reversed(ideal_levels())), VDD)


def test_transfer_reports_offset_and_gain_with_their_signs():
    shifted = [level + 0.5 * LSB for level in ideal_levels()]
    assert transfer(shifted, VDD)["offset_lsb"] == pytest.approx(0.5)
    steep = [-8 * LSB + count * 1.02 * LSB for count in range(17)]
    assert transfer(steep, VDD)["gain_err_pct"] == pytest.approx(2.0)


def exponential(tau, step=0.8, edge=10e-9, end=60e-9, points=5001):
    times = [end * index / (points - 1) for index in range(points)]
    values = [-0.4 + (step * (1 - math.exp(-(time - edge) / tau)) if time > edge else 0.0) for time in times]
    return times, values


def test_settling_of_an_exponential_is_its_log_of_the_band():
    times, values = exponential(1e-9)
    figures = settling(times, values, 10e-9, 59e-9)
    assert figures["settle_ns"] == pytest.approx(math.log(1000), rel=0.02)
    assert figures["step_v"] == pytest.approx(0.8, rel=1e-2)
    times, values = exponential(2e-9)
    assert settling(times, values, 10e-9, 59e-9)["settle_ns"] == pytest.approx(2 * math.log(1000), rel=0.02)


def test_settling_takes_the_last_exit_after_ringing():
    times = [index * 0.1e-9 for index in range(601)]
    values = []
    for time in times:
        value = 0.0 if time < 10.05e-9 else 0.8
        if 20e-9 < time < 20.5e-9:
            value += 0.01
        values.append(value)
    assert settling(times, values, 10e-9, 59e-9)["settle_ns"] == pytest.approx(10.4, abs=0.11)


def test_settling_of_a_falling_step():
    times, values = exponential(1e-9, step=-0.8)
    assert settling(times, values, 10e-9, 59e-9)["settle_ns"] == pytest.approx(math.log(1000), rel=0.02)


def test_settling_fails_outside_the_waveform_or_with_no_step():
    times, values = exponential(1e-9)
    with pytest.raises(MeasureError):
        settling(times, values, 10e-9, 80e-9)
    with pytest.raises(MeasureError):
        settling(times, [0.0] * len(times), 10e-9, 50e-9)
    with pytest.raises(MeasureError):
        settling(list(reversed(times)), values, 10e-9, 50e-9)


def test_sums_against_the_line_through_zero_and_full():
    words = cases.mac_words(5)
    codes = [cases.ideal_lsb(planes) for planes in words]
    held = [-8 * LSB + code * LSB for code in codes]
    assert sums(held, codes)["sum_err_lsb"] == pytest.approx(0, abs=1e-9)
    held[3] += 0.2 * LSB
    held[4] -= 0.1 * LSB
    assert sums(held, codes)["sum_err_lsb"] == pytest.approx(0.2, rel=1e-6)
    held[3] -= 0.2 * LSB
    held[4] -= 0.2 * LSB
    assert sums(held, codes)["sum_err_lsb"] == pytest.approx(0.3, rel=1e-6)


def test_sums_need_zero_and_full_first():
    with pytest.raises(MeasureError):
        sums([0.1, 0.0, 0.05], [15.0, 0.0, 7.5])
    with pytest.raises(MeasureError):
        sums([0.1, -0.1, 0.0], [0.0, 15.0, 7.5])


def test_ideal_sums_weight_later_planes_more():
    assert cases.ideal_lsb([cases.FULL] * 4) == 15.0
    assert cases.ideal_lsb([0, 0, 0, 1]) == 0.5
    assert cases.ideal_lsb([1, 0, 0, 0]) == 0.0625
    assert cases.ideal_lsb([0b111]) == 3.0


def test_sums_use_the_written_weights():
    words = cases.BENCH_WORDS["mac_long"]
    weights = cases.BENCH_WEIGHTS["mac_long"]
    assert weights[:2] == [cases.FULL, cases.FULL]
    assert all(weight == cases.PATTERN for weight in weights[2:])
    assert bin(cases.PATTERN).count("1") < cases.ROWS
    codes = [cases.ideal_lsb(planes, weight) for planes, weight in zip(words, weights)]
    held = [-8 * LSB + cases.ideal_lsb(planes) * LSB for planes in words]
    assert sums(held, codes)["sum_err_lsb"] > 2


def test_ideal_sums_drop_rows_of_weight_0():
    assert cases.ideal_lsb([0b1111], 0b0101) == 2.0
    assert cases.ideal_lsb([cases.FULL] * 4, 0) == 0.0
    assert cases.ideal_lsb([0, 0, 0, 0b11], 0b10) == 0.5


def test_read_errors_count_each_wrong_sign():
    pattern = 0b1010
    good = [-0.5, 0.5, -0.5, 0.5]
    assert read_errors(good, pattern) == 0
    assert read_errors([0.5, 0.5, -0.5, -0.5], pattern) == 2
    assert read_errors([0.0, 0.5, -0.5, 0.5], pattern) == 1


def test_excursion_takes_the_larger_side_in_both_orders():
    assert excursion(0.75, 0.5, VDD) == pytest.approx(0.15)
    assert excursion(0.65, 0.4, VDD) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        excursion(0.4, 0.65, VDD)


def test_mismatch_is_relative_to_the_steady_value():
    assert mismatch_pct(0.6006, 0.6) == pytest.approx(0.1)
    assert mismatch_pct(0.5994, 0.6) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        mismatch_pct(0.1, 0.0)


def test_pedestal_change_from_the_first_level_to_the_last():
    tracked = ideal_levels()
    held = [value + 0.001 + 0.0005 * count / 16 for count, value in enumerate(tracked)]
    found = pedestal(held, tracked, VDD)
    assert found["pedestal_lsb"] == pytest.approx(0.0005 / LSB, rel=1e-6)
    assert found["pedestal_first_mv"] == pytest.approx(1.0, rel=1e-6)
    assert found["pedestal_last_mv"] == pytest.approx(1.5, rel=1e-6)


def test_pedestal_falling_with_the_level_reads_as_a_change_of_the_same_size():
    tracked = ideal_levels()
    held = [value - 0.0005 * count / 16 for count, value in enumerate(tracked)]
    assert pedestal(held, tracked, VDD)["pedestal_lsb"] == pytest.approx(0.0005 / LSB, rel=1e-6)
    assert pedestal(held, tracked, VDD)["pedestal_last_mv"] == pytest.approx(-0.5, rel=1e-6)


def test_pedestal_refuses_unequal_or_short_inputs():
    with pytest.raises(MeasureError):
        pedestal([0.1, 0.2], [0.1], VDD)
    with pytest.raises(MeasureError):
        pedestal([0.1], [0.1], VDD)


def test_residue_is_the_largest_distance_in_either_order():
    outputs = ideal_levels()
    tracked = list(outputs)
    tracked[3] += 0.002
    tracked[9] -= 0.004
    assert residue(tracked, outputs, VDD) == pytest.approx(0.004 / LSB, rel=1e-6)
    tracked[3], tracked[9] = outputs[3] - 0.004, outputs[9] + 0.002
    assert residue(tracked, outputs, VDD) == pytest.approx(0.004 / LSB, rel=1e-6)
    with pytest.raises(MeasureError):
        residue(tracked[:-1], outputs, VDD)


def test_common_mode_takes_the_largest_magnitude_of_either_sign():
    assert common_mode_mv([0.001, -0.0062, 0.004]) == pytest.approx(6.2, rel=1e-6)
    assert common_mode_mv([-0.001, 0.0062, -0.004]) == pytest.approx(6.2, rel=1e-6)
    with pytest.raises(MeasureError):
        common_mode_mv([])
