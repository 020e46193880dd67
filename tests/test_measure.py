import math

import pytest

from cosca import cases
from cosca.measure import MeasureError, excursion, mismatch_pct, printed, read_errors, series, settling, sums, transfer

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
