import pytest

from cosca import header
from cosca.measure import MeasureError

STEP = 0.05e-9
SUPPLY = 1.2


def waveform(end=40e-9, releases=((10e-9, 1.5e-9),), flip=None):
    """pd high for 5 ns before each release, the core supply at 0 V then, rising linearly to 100% over
    the given ramp / 0.95 after it."""
    times = [index * STEP for index in range(int(end / STEP) + 1)]
    columns = {"time": times, "v(vdd)": [SUPPLY] * len(times)}
    columns["v(clk)"] = [SUPPLY if (time % 2.5e-9) >= 1.25e-9 else 0.0 for time in times]
    pd, core = [], []
    for time in times:
        high, supply = True, 0.0
        for release, ramp in releases:
            if release - 5e-9 <= time < release:
                high, supply = True, 0.0
            elif time >= release:
                high = False
                supply = min(SUPPLY, SUPPLY * (time - release) / (ramp / header.SETTLED))
        pd.append(SUPPLY if high else 0.0)
        core.append(supply)
    columns["v(pd)"], columns["v(xcells.vdd_core)"] = pd, core
    for name in header.OUTPUTS:
        columns[f"v({name})"] = [0.0] * len(times)
        columns[f"v(c_{name})"] = [0.0] * len(times)
    if flip:
        name, moment = flip
        for index, time in enumerate(times):
            if moment <= time < moment + 0.3e-9:
                columns[f"v(c_{name})"][index] = SUPPLY
    return columns


def test_the_ramp_is_read_from_the_release():
    figures = header.compare(waveform(), begin=0)
    assert figures["ramp_ns"] == pytest.approx(1.5, abs=0.06)
    assert figures["mismatches"] == 0


def test_the_slower_of_two_releases_in_either_order():
    first = header.compare(waveform(releases=((5e-9, 1.0e-9), (20e-9, 2.0e-9))), begin=0)
    second = header.compare(waveform(releases=((5e-9, 2.0e-9), (20e-9, 1.0e-9))), begin=0)
    assert first["ramp_ns"] == pytest.approx(2.0, abs=0.06)
    assert second["ramp_ns"] == pytest.approx(2.0, abs=0.06)


def test_one_wrong_output_at_one_sample_is_counted():
    # samples fall 2 ns after each rising clock edge: 1.25 + 2.5 k + 2 ns
    figures = header.compare(waveform(flip=("xd7", 13.15e-9)), begin=0)
    assert figures["mismatches"] == 1
    assert figures["first_mismatch_ns"] == pytest.approx(13.25, abs=0.06)


def test_a_glitch_between_samples_is_not_a_mismatch():
    assert header.compare(waveform(flip=("xd7", 14.0e-9)), begin=0)["mismatches"] == 0


def test_a_level_halfway_counts_as_a_mismatch():
    columns = waveform()
    columns["v(c_rst)"] = [SUPPLY / 2] * len(columns["time"])
    assert header.compare(columns, begin=0)["mismatches"] == header.compare(columns, begin=0)["samples"]


def test_a_supply_that_never_comes_back_fails():
    columns = waveform()
    columns["v(xcells.vdd_core)"] = [0.5] * len(columns["time"])
    with pytest.raises(MeasureError, match="not restored"):
        header.compare(columns, begin=0)


def test_a_missing_output_fails():
    columns = waveform()
    del columns["v(c_busy)"]
    with pytest.raises(MeasureError, match="c_busy"):
        header.compare(columns, begin=0)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no header.txt"):
        header.read(tmp_path / "header.txt")
    path = tmp_path / "header.txt"
    path.write_text("time v(vdd)\n0 1.2\n1e-9 x\n2e-9 1.2\n")
    with pytest.raises(MeasureError, match="unreadable"):
        header.read(path)
    path.write_text("time v(vdd)\n0 1.2\n1e-9\n2e-9 1.2\n")
    with pytest.raises(MeasureError, match="fields"):
        header.read(path)
