from pathlib import Path

import numpy as np
import pytest

from lightshare.bitstream import (
    Decisions,
    fitted_threshold,
    bits_from_levels,
    find_column,
    read_wrdata,
    sample_at_falling_edges,
)

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_ngspice_output():
    # Written by ngspice -b ngspice_probe.cir
    data = read_wrdata(CASES / "ngspice_probe.txt")
    assert list(data) == ["time", "v(clk)", "v(bit)", "v(inp)", "v(inn)", "v(rst)"]
    assert data["time"].size == 163
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(8e-6)
    np.testing.assert_array_equal(data["v(inp)"], 1.0)
    np.testing.assert_array_equal(data["v(inn)"], 0.8)
    assert data["v(clk)"][1] == pytest.approx(0.018)


def test_samples_ngspice_output_on_falling_edges():
    data = read_wrdata(CASES / "ngspice_probe.txt")
    times, samples = sample_at_falling_edges(
        data["time"], data["v(clk)"], {"bit": data["v(bit)"], "rst": data["v(rst)"]}, 1.8
    )
    np.testing.assert_allclose(times, [1.953e-6, 5.85925e-6], rtol=1e-6)
    np.testing.assert_allclose(samples["bit"], [1.8, 0.0], atol=1e-9)
    np.testing.assert_allclose(samples["rst"], [1.8, 0.0], atol=1e-9)


def test_find_column_accepts_both_styles():
    data = {"time": np.zeros(1), "v(clk)": np.ones(1), "Bit": np.full(1, 2.0)}
    assert find_column(data, "clk")[0] == 1.0
    assert find_column(data, "v(clk)")[0] == 1.0
    assert find_column(data, "v(bit)")[0] == 2.0
    assert find_column(data, "TIME")[0] == 0.0
    with pytest.raises(ValueError, match=r"no column 'rst' \(columns: time, v\(clk\), Bit\)"):
        find_column(data, "rst")


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "empty"),
        ("header_only.txt", "header but no data rows"),
        ("garbled.txt", r"garbled.txt:5: field 2 \(v\(clk\)\) is not a number: '1.8000000Oe\+00'"),
        ("short_row.txt", "short_row.txt:7: 9 fields, header has 10"),
    ],
)
def test_bad_case_files(case, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / case)


@pytest.mark.parametrize(
    "text, message",
    [
        ("\n\n  \n", "empty"),
        ("0 1 2\n1 2 3\n", "no header"),
        ("time v(a)\n0 nan\n", "not finite"),
        ("time v(a) time v(b)\n0 1 0 2\n", "wr_singlescale"),
        ("time v(a)\n0 1\n1 2 3\n", ":3: 3 fields"),
    ],
)
def test_bad_text(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text))


def test_directory_is_not_a_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path)


def clock(period=1e-6, edge=10e-9, cycles=4):
    """Clock rising at k*period and falling at k*period + period/2, ramps of one edge."""
    time, level = [0.0], [0.0]
    for k in range(cycles):
        for start, low_to_high in ((k * period + 0.1e-6, True), (k * period + 0.6e-6, False)):
            time += [start, start + edge]
            level += [0.0, 1.8] if low_to_high else [1.8, 0.0]
    return np.array(time), np.array(level)


def test_samples_on_falling_edges_only():
    time, clk = clock()
    times, samples = sample_at_falling_edges(time, clk, {"t": time, "twice": 2 * time}, 1.8)
    falling = np.arange(4) * 1e-6 + 0.6e-6 + 5e-9
    np.testing.assert_allclose(times, falling, rtol=0, atol=1e-15)
    np.testing.assert_allclose(samples["t"], falling, rtol=0, atol=1e-15)
    np.testing.assert_allclose(samples["twice"], 2 * falling, rtol=0, atol=1e-15)


def test_threshold_is_half_the_supply():
    time = np.array([0.0, 1.0, 2.0])
    clk = np.array([1.8, 1.8, 0.0])
    times, samples = sample_at_falling_edges(time, clk, {"v": np.array([0.0, 0.0, 1.0])}, 1.8)
    assert times.tolist() == [1.5]
    assert samples["v"].tolist() == [0.5]
    times, _ = sample_at_falling_edges(time, clk * 1.2 / 1.8, {}, 1.2)
    assert times.tolist() == [1.5]
    times, _ = sample_at_falling_edges(time, clk, {}, 0.9)
    assert times.tolist() == [1.75]


def test_sampling_rejects_bad_arrays():
    time, clk = clock()
    with pytest.raises(ValueError, match="points"):
        sample_at_falling_edges(time, clk[:-1], {}, 1.8)
    with pytest.raises(ValueError, match="bit has"):
        sample_at_falling_edges(time, clk, {"bit": time[:-1]}, 1.8)
    with pytest.raises(ValueError, match="monotonic"):
        sample_at_falling_edges(time[::-1], clk, {}, 1.8)
    with pytest.raises(ValueError, match="two points"):
        sample_at_falling_edges([0.0], [0.0], {}, 1.8)


def test_levels_map_to_bits():
    levels = [1.8, 0.0, 1.61, 0.19, 1.99, -0.19]
    assert bits_from_levels(levels, 1.8).tolist() == [1, -1, 1, -1, 1, -1]
    assert bits_from_levels([1.55, 0.1], 1.71).tolist() == [1, -1]
    assert bits_from_levels([], 1.8).size == 0


@pytest.mark.parametrize(
    "levels, vdd, message",
    [
        ([1.8, 0.0, 1.8, 0.9], 1.8, r"bit sample 3 is 0.9000 V"),
        ([0.0, 1.55], 1.8, r"bit sample 1 is 1.5500 V"),
        ([0.25, 1.8], 1.8, r"bit sample 0 is 0.2500 V"),
        ([1.71, 1.45], 1.71, r"bit sample 1 is 1.4500 V"),
        ([1.8, np.nan], 1.8, r"bit sample 1 is nan V"),
        ([0.0], 0.3, "vdd"),
    ],
)
def test_levels_off_the_rails_raise(levels, vdd, message):
    with pytest.raises(ValueError, match=message):
        bits_from_levels(levels, vdd)


def test_level_error_names_the_time():
    with pytest.raises(ValueError, match=r"bit sample 1 \(t = 2.5e-06 s\)"):
        bits_from_levels([0.0, 1.0], 1.8, times=[1e-6, 2.5e-6])


# comparator threshold under mismatch

def decisions_with_offset(offset, x2, flips=()):
    x2 = np.asarray(x2, dtype=float)
    bits = np.where(x2 > offset, 1, -1)
    for index in flips:
        bits[index] = -bits[index]
    return Decisions(np.arange(x2.size) * 1e-6, x2, bits)


@pytest.mark.parametrize("offset", [-0.012, 0.007])
def test_fitted_threshold_takes_a_static_offset(offset):
    x2 = np.linspace(-0.03, 0.03, 61)
    decisions = decisions_with_offset(offset, x2)
    threshold = fitted_threshold(decisions)
    assert abs(threshold - offset) <= 0.00051
    shifted = Decisions(decisions.times, decisions.x2 - threshold, decisions.bits)
    assert shifted.against().sum() == 0
    assert decisions.against().sum() > 5


@pytest.mark.parametrize("flips", [(3,), (57,), (3, 57)])
def test_fitted_threshold_leaves_scattered_misses(flips):
    # misses far from the threshold, early or late in the record, stay misses
    x2 = np.linspace(-0.03, 0.03, 61)
    decisions = decisions_with_offset(0.0, x2, flips)
    threshold = fitted_threshold(decisions)
    assert abs(threshold) <= 0.00051
    shifted = Decisions(decisions.times, decisions.x2 - threshold, decisions.bits)
    assert shifted.against().sum() == len(flips)


def test_fitted_threshold_nearest_zero_when_separated():
    decisions = decisions_with_offset(0.0, [-0.02, -0.01, 0.01, 0.02])
    assert fitted_threshold(decisions) == 0.0
    assert fitted_threshold(Decisions(np.zeros(0), np.zeros(0), np.zeros(0))) == 0.0
