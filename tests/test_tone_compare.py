import json
from pathlib import Path

import numpy as np
import pytest

from lightshare import model
from lightshare.tone_compare import (
    SAMPLES,
    SKIP,
    bench_comparator_noise,
    compare,
    main,
    moved_ratios,
    octave_edges,
    read_record,
    record_commit,
)

VDD = 1.8
FS = 256e3
PERIOD = 1 / FS
RESET = 5
VALID = SKIP + SAMPLES
AMPLITUDE = 0.4
TONE = 250.0
X2_LEVEL = 0.005


def sine(time):
    return AMPLITUDE * np.sin(2 * np.pi * TONE * time)


def write_tone_record(path, bits, signal, start):
    """A wrdata tone record in the bench's columns: RESET periods of reset,
    then one bit a period, with the input read from signal(t - start)."""
    count = RESET + bits.size
    times, clk, level, x2, cclk, rst = [], [], [], [], [], []
    for k in range(count):
        rise = start + (k - RESET) * PERIOD
        bit = VDD * (bits[k - RESET] > 0) if k >= RESET else 0.0
        old = level[-1] if level else 0.0
        state = X2_LEVEL * (1 if bit else -1)
        # clk crosses half the supply exactly on the rise, where the input is read
        points = [
            (rise - 1e-9, 0.0, old, 0.0),
            (rise, VDD / 2, old, 0.0),
            (rise + 1e-9, VDD, old, 0.0),
            (rise + 4e-9, VDD, old, VDD),
            (rise + 6e-9, VDD, bit, VDD),
            (rise + PERIOD / 2 - 4e-9, VDD, bit, 0.0),
            (rise + PERIOD / 2 - 1e-9, VDD, bit, 0.0),
            (rise + PERIOD / 2 + 1e-9, 0.0, bit, 0.0),
        ]
        for time, clock, value, comparator_clock in points:
            times.append(time)
            clk.append(clock)
            level.append(value)
            x2.append(state)
            cclk.append(comparator_clock)
            rst.append(VDD if time < start - PERIOD / 4 else 0.0)
    times = np.array(times) + RESET * PERIOD
    start = start + RESET * PERIOD
    signal_values = np.where(times >= start - 2e-9, signal(times - start), 0.0)
    columns = {
        "time": times,
        "v(clk)": np.array(clk),
        "v(bit)": np.array(level),
        "v(inp)": 0.9 + signal_values / 2,
        "v(inn)": 0.9 - signal_values / 2,
        "v(rst)": np.array(rst),
        "v(xmod.x2p)": 0.65 + np.array(x2) / 2,
        "v(xmod.x2n)": 0.65 - np.array(x2) / 2,
        "v(xmod.xcmp.inp_gate)": 0.65 + np.array(x2) / 2,
        "v(xmod.cclk)": np.array(cclk),
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + "".join(f"{name:<22} " for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value: .12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def parameters_for(corner):
    parameters = model.ideal_parameters()
    parameters["corner"] = corner
    return parameters


def ideal_bits(signal, count, noise_v=0.0):
    """The model's ideal loop on signal sampled at k / fs, with optional white
    noise added to the input."""
    noise = np.random.default_rng(7).normal(0.0, noise_v, count)
    grid = np.arange(count) / FS
    values = signal(grid) + noise
    record = model.simulate(parameters_for("tt"), "slow", lambda t: np.interp(t, grid, values), count, terms=())
    return record.bits


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tone")
    matching = write_tone_record(folder / "same/spec/tone_slow/tt/bitstream.txt",
                                 ideal_bits(sine, VALID), sine, 50e-6)
    noisy = write_tone_record(folder / "noisy/spec/tone_slow/tt/bitstream.txt",
                              ideal_bits(sine, VALID, noise_v=2e-3), sine, 50e-6)
    short = write_tone_record(folder / "short/spec/tone_slow/tt/bitstream.txt",
                              ideal_bits(sine, 2000), sine, 50e-6)
    parameters = folder / "tt.json"
    parameters.write_text(json.dumps(parameters_for("tt")))
    cold = folder / "ss_cold.json"
    cold.write_text(json.dumps(parameters_for("ss_cold")))
    return {"same": matching, "noisy": noisy, "short": short, "tt": parameters, "ss_cold": cold}


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    values = {}
    for line in out.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and " " not in name:
            values[name] = value
    return values


def test_octaves_run_from_band_edge_to_an_eighth_of_fs():
    assert list(octave_edges(256e3)) == [1000, 2000, 4000, 8000, 16000, 32000]
    assert list(octave_edges(1.024e6)) == [4000, 8000, 16000, 32000, 64000, 128000]


def test_record_gives_bits_and_input_at_the_rising_edges(records):
    record = read_record(records["same"], VDD)
    assert record.corner == "tt"
    assert record.fs == pytest.approx(FS)
    assert record.bits.size == VALID
    np.testing.assert_array_equal(record.bits, ideal_bits(sine, VALID))
    np.testing.assert_allclose(record.inputs, sine(np.arange(VALID) / FS), atol=1e-9)


def test_model_on_its_own_record_matches_every_octave(records):
    record = read_record(records["same"], VDD)
    comparison = compare(model, record, parameters_for("tt"), {}, "commit test", spread_seeds=2)
    assert comparison.setting == "slow"
    np.testing.assert_allclose(comparison.difference, 0.0, atol=1e-9)
    assert not comparison.missed.any()
    assert np.all(comparison.transistors[1:] > comparison.transistors[:-1])


def test_report_prints_octaves_worst_and_parameters(records, capsys):
    code, out, err = run(capsys, "--record", records["same"], records["tt"], "--seeds", "2", "--commit", "commit abc")
    assert code == 0, err
    values = figures(out)
    assert values["worst_difference_db"] == "+0.00"
    assert values["octaves_missed"] == "0 of 5"
    assert values["decisions_against_x2"] == "0"
    assert "commit abc" in out
    assert "model_terms = gain settling carry comparator_offset swing" in out
    assert "parameter capacitors_f.cs1 = 2e-12" in out
    assert "parameter settings.slow.fs_hz = 256000" in out
    assert out.count(" yes") == 5


def test_octave_that_parts_is_a_miss_not_a_failure(records, capsys):
    code, out, err = run(capsys, "--record", records["noisy"], records["tt"], "--seeds", "0")
    assert code == 0, err
    assert "MISS" in out
    assert figures(out)["octaves_missed"] != "0 of 5"
    assert float(figures(out)["worst_difference_db"]) < -3


def test_parameters_of_another_corner_fail(records, capsys):
    code, out, err = run(capsys, "--record", records["same"], records["ss_cold"], "--seeds", "0")
    assert code == 1
    assert "a record at tt against parameters of 'ss_cold'" in err


def test_short_record_fails(records, capsys):
    code, out, err = run(capsys, "--record", records["short"], records["tt"], "--seeds", "0")
    assert code == 1
    assert "2000 valid samples" in err


def test_missing_record_fails(records, tmp_path, capsys):
    code, out, err = run(capsys, "--record", tmp_path / "none.txt", records["tt"])
    assert code == 1
    assert "no such file" in err


def test_plot_is_written(records, tmp_path, capsys):
    png = tmp_path / "spectra.png"
    code, out, err = run(capsys, "--record", records["same"], records["tt"], "--seeds", "0", "--plot", png)
    assert code == 0, err
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_commit_is_read_beside_a_record_that_make_ran(tmp_path):
    record = tmp_path / "tone_slow_tt/spec/tone_slow/tt/bitstream.txt"
    record.parent.mkdir(parents=True)
    assert record_commit(record) == ""
    (tmp_path / "tone_slow_tt/commit.txt").write_text("88be9d7\n")
    assert record_commit(record) == "commit 88be9d7"


def test_comparator_noise_comes_from_the_benches(tmp_path):
    assert bench_comparator_noise() == pytest.approx(0.5e-3)
    include = tmp_path / "steps.inc"
    include.write_text(".param decision_start=11n\n")
    with pytest.raises(ValueError, match="no .param comparator_noise"):
        bench_comparator_noise(include)


def test_ratio_scatter_moves_a_copy_of_the_capacitors():
    parameters = parameters_for("tt")
    moved = moved_ratios(parameters, 3)
    assert parameters["capacitors_f"] == model.ideal_parameters()["capacitors_f"]
    assert moved == moved_ratios(parameters, 3)
    for name in ("cs1", "cs2", "cf2"):
        ratio = moved["capacitors_f"][name] / parameters["capacitors_f"][name]
        assert ratio != 1 and abs(ratio - 1) < 0.03
    assert moved["capacitors_f"]["ci1"] == parameters["capacitors_f"]["ci1"]
