import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lightshare.decimate import sinc2_weights
from lightshare.post import main
from lightshare.spectrum import noise_dbfs

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 256e3
EDGE = 2e-9
VDD = 1.8
PATTERN = [1, 1, 1, -1]  # sinc2 average exactly 0.5
X2_COMMON = 0.65
X2_LEVEL = 0.005
STATES = ("xmod.x2p", "xmod.x2n", "xmod.xcmp.inp_gate")
BIT_FIGURES = {"bit_off_rail": 0, "decisions_against_x2": 0, "against_x2_max_mv": 0}


# Record writer

def write_record(path, cycles, names=None, invert_clock=False, decision=20e-9, late=(), lead=None):
    """Write a wrdata-style record from per-cycle levels.

    Every level moves from its old to its new value over the decision time
    after the rising clk edge of its cycle and holds through the falling
    edge, where it is read. With decision None it moves with the edge itself.
    """
    names = names or {}
    count = len(next(iter(cycles.values())))
    times, clk, index, cycle = [0.0], [0.0], [0], [0]
    for k in range(count):
        rise = k * PERIOD + EDGE
        fall = rise + PERIOD / 2
        first = len(times)
        if lead is not None and k > 0:
            # clk ramps over the edge, so points inside it take its value
            start, end = rise - lead - 0.2e-9, rise - lead
            edge = lambda t: VDD * min(max((t - rise + EDGE / 2) / EDGE, 0.0), 1.0)
            points = sorted([(start, max(k - 1, 0)), (end, k), (rise - EDGE / 2, None),
                             (rise + EDGE / 2, None), (fall - EDGE / 2, k)])
            for time, level in points:
                times.append(time)
                clk.append(edge(time))
                index.append(level if level is not None else (k if time >= end else max(k - 1, 0)))
            times.append(fall + EDGE / 2)
            clk.append(0.0)
            index.append(k)
        elif decision is None:
            times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
            clk += [0.0, VDD, VDD, 0.0]
            index += [max(k - 1, 0), k, k, k]
        elif k in late:
            times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2 - decision,
                      fall - EDGE / 2, fall + EDGE / 2]
            clk += [0.0, VDD, VDD, VDD, 0.0]
            index += [max(k - 1, 0), max(k - 1, 0), max(k - 1, 0), k, k]
        else:
            times += [rise - EDGE / 2, rise + EDGE / 2, rise + EDGE / 2 + decision,
                      fall - EDGE / 2, fall + EDGE / 2]
            clk += [0.0, VDD, VDD, VDD, 0.0]
            index += [max(k - 1, 0), max(k - 1, 0), k, k, k]
        cycle += [k] * (len(times) - first)
    clk = np.array(clk)
    if invert_clock:
        clk = VDD - clk
    columns = {"time": np.array(times), names.get("clk", "v(clk)"): clk}
    states = {name: cycles[name] for name in STATES if name in cycles}
    for name, levels in cycles.items():
        if name not in states:
            columns[names.get(name, f"v({name})")] = np.asarray(levels, dtype=float)[index]

    # x2 of cycle k is in place from its rising clk edge and moves during
    # phase 2; cclk is high from after the edge to its falling one, where
    # the comparator's bit is read
    time = np.array(times)
    rises = np.arange(count) * PERIOD + EDGE
    for name, levels in states.items():
        columns[names.get(name, f"v({name})")] = np.asarray(levels, dtype=float)[cycle]
    if "cclk" not in names or names["cclk"]:
        cclk = (time > rises[cycle] + EDGE / 2) & (time <= rises[cycle] + PERIOD / 2 - EDGE / 2)
        columns[names.get("cclk", "v(xmod.cclk)")] = VDD * cclk
    lines = [" " + "".join(f"{name:<15} " for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def modulator_cycles(bits, inputs=0.0, reset_cycles=3, x2=X2_LEVEL):
    """Per-cycle levels for valid bits (+-1) and differential inputs (V).

    x2 is the comparator's input of each valid bit, with the sign that
    makes bit high for a positive x2 (V, differential).
    """
    bits = np.asarray(bits)
    inputs = np.broadcast_to(np.asarray(inputs, dtype=float), bits.shape)
    low = np.zeros(reset_cycles)
    state = np.concatenate([low - x2, np.where(bits > 0, x2, -x2)])
    return {
        "bit": np.concatenate([low, np.where(bits > 0, VDD, 0.0)]),
        "inp": np.concatenate([low + 0.9, 0.9 + inputs / 2]),
        "inn": np.concatenate([low + 0.9, 0.9 - inputs / 2]),
        "rst": np.concatenate([low + VDD, np.zeros(bits.size)]),
        "xmod.x2p": X2_COMMON + state / 2,
        "xmod.x2n": X2_COMMON - state / 2,
        "xmod.xcmp.inp_gate": X2_COMMON + state / 2,
    }


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, err


def check_fails(capsys, message, *argv):
    code, values, err = run(capsys, *argv)
    assert code != 0
    assert values == {}
    assert message in err


# dc mode

def dc_record(tmp_path, volts, valid=300, flip=False, **options):
    bits = np.resize(PATTERN, valid)
    return write_record(tmp_path / "dc.txt", modulator_cycles(-bits if flip else bits, volts), **options)


def test_dc_known_average(tmp_path, capsys):
    code, values, err = run(capsys, "dc", dc_record(tmp_path, 0.404))
    assert code == 0, err
    assert values == pytest.approx({"average": 0.5, "input_fs": 0.505, "dc_error_pct": 0.5,
                                    "dc_mean_error_pct": -0.5, "worst_window": 0, "windows": 30,
                                    "bit_glitches": 0, **BIT_FIGURES}, rel=1e-6)


@pytest.mark.parametrize("flipped", [40, 260])
def test_dc_worst_window_of_the_whole_record(tmp_path, capsys, flipped):
    # one bit flipped early or late in the settled record: the windows that
    # hold it are off by twice its weight, the others are exact
    bits = np.resize(PATTERN, 300)
    bits[flipped] = -bits[flipped]
    path = write_record(tmp_path / "dc.txt", modulator_cycles(bits, 0.4))
    code, values, err = run(capsys, "dc", path)
    assert code == 0, err
    output = np.convolve(bits[16:].astype(float), sinc2_weights(), mode="valid")
    error = output - 0.5
    assert values["windows"] == 30
    assert values["dc_error_pct"] == pytest.approx(100 * np.abs(error).max(), rel=1e-7)
    assert values["dc_error_pct"] > 0.1
    assert values["worst_window"] == int(np.argmax(np.abs(error)))
    assert values["dc_mean_error_pct"] == pytest.approx(100 * error.mean(), rel=1e-7)
    assert abs(values["dc_mean_error_pct"]) < values["dc_error_pct"]


def test_dc_each_window_against_its_own_input(tmp_path, capsys):
    volts = np.where(np.arange(300) < 150, 0.404, 0.396)
    path = write_record(tmp_path / "dc.txt", modulator_cycles(np.resize(PATTERN, 300), volts))
    _, values, _ = run(capsys, "dc", path)
    level = volts[16:] / 0.8
    reference = np.convolve(level, sinc2_weights(), mode="valid")
    assert values["dc_error_pct"] == pytest.approx(100 * np.abs(0.5 - reference).max(), rel=1e-7)
    assert 0.1 < values["dc_error_pct"] < 0.5
    assert values["input_fs"] == pytest.approx(reference.mean(), rel=1e-7)


def test_dc_inverted_bits_are_wrong(tmp_path, capsys):
    _, values, _ = run(capsys, "dc", dc_record(tmp_path, 0.4, flip=True))
    assert values["average"] == pytest.approx(-0.5)
    assert values["dc_error_pct"] == pytest.approx(100.0)


def test_dc_rising_edge_read_fails(tmp_path, capsys):
    # The bit changes across the rising edge, so reading there lands mid-rail,
    # and every change then lies outside the decision window
    path = dc_record(tmp_path, 0.4, invert_clock=True, decision=None)
    code, values, err = run(capsys, "dc", path)
    assert code != 0 and values == {}
    assert "from both rails" in err and "outside the decision window" in err


@pytest.mark.parametrize("decision", [5e-9, 20e-9, 0.4 * PERIOD])
def test_bit_changes_early_in_phase_one_pass(tmp_path, capsys, decision):
    code, _, err = run(capsys, "dc", dc_record(tmp_path, 0.4, decision=decision))
    assert code == 0, err


@pytest.mark.parametrize("cycle", [10, 202])
def test_one_late_change_fails(tmp_path, capsys, cycle):
    path = dc_record(tmp_path, 0.4, late=(cycle,))
    check_fails(capsys, "1 change(s) of bit outside the decision window", "dc", path)


@pytest.mark.parametrize("lead, fails", [(0.5e-9, False), (1.5e-9, False), (3e-9, True), (20e-9, True)])
def test_change_just_ahead_of_the_rising_edge(tmp_path, capsys, lead, fails):
    # a change up to EDGE_LEAD before the edge's crossing belongs to the edge
    code, values, err = run(capsys, "dc", dc_record(tmp_path, 0.4, lead=lead))
    if fails:
        assert code != 0 and "outside the decision window" in err
    else:
        assert code == 0, err


def test_late_changes_before_the_valid_samples_are_not_judged(tmp_path, capsys):
    # reset_cycles is 3, so cycle 1 is inside reset
    code, _, err = run(capsys, "dc", dc_record(tmp_path, 0.4, late=(1,)))
    assert code == 0, err


def add_bit_pulse(path, cycle, start, width):
    """Invert bit from start to start + width after the rising clk edge of a cycle."""
    lines = Path(path).read_text().splitlines()
    data = np.loadtxt(lines[1:], ndmin=2)
    bit = lines[0].split().index("v(bit)")
    rise = cycle * PERIOD + EDGE
    times = np.array([start, start + 0.1e-9, start + width, start + width + 0.1e-9]) + rise
    rows = np.column_stack([times] + [np.interp(times, data[:, 0], data[:, i]) for i in range(1, data.shape[1])])
    data = np.vstack([data, rows])
    data = data[np.argsort(data[:, 0], kind="stable")]
    inside = (data[:, 0] >= times[1]) & (data[:, 0] <= times[2])
    data[inside, bit] = VDD - data[inside, bit]
    body = [" ".join(f"{value: .8e}" for value in row) + " " for row in data]
    Path(path).write_text("\n".join(lines[:1] + body) + "\n")
    return path


# bit holds in cycles 52, 120 and 205 (reset_cycles is 3, PATTERN has four bits)
@pytest.mark.parametrize("cycles, periods", [((52,), 1), ((52, 205), 2)])
def test_pulse_on_bit_in_the_decision_window_is_counted(tmp_path, capsys, cycles, periods):
    # bit flips 11.5 ns after the edge and comes back 2 ns later, long before the window closes
    path = dc_record(tmp_path, 0.4)
    for cycle in cycles:
        add_bit_pulse(path, cycle, 11.5e-9, 2e-9)
    code, values, err = run(capsys, "dc", path)
    assert code == 0, err
    assert values["bit_glitches"] == periods
    assert f"bit changed 2 times in the decision window of {periods} period(s)" in err


def test_drop_at_the_edge_that_returns_with_the_decision_is_counted(tmp_path, capsys):
    # the first change lies within EDGE_LEAD ahead of the edge, so both belong to its window
    path = add_bit_pulse(dc_record(tmp_path, 0.4), 120, -0.8e-9, 15e-9)
    code, values, err = run(capsys, "dc", path)
    assert code == 0, err
    assert values["bit_glitches"] == 1


def test_pulse_on_bit_inside_reset_is_not_judged(tmp_path, capsys):
    path = add_bit_pulse(dc_record(tmp_path, 0.4), 1, 11.5e-9, 2e-9)
    code, values, err = run(capsys, "dc", path)
    assert code == 0, err
    assert values["bit_glitches"] == 0


@pytest.mark.parametrize("volts, offset_mv", [(0.39, 10.0), (0.41, -10.0)])
def test_offset_prefix_is_signed(tmp_path, capsys, volts, offset_mv):
    code, values, _ = run(capsys, "dc", "--prefix", "offset", dc_record(tmp_path, volts))
    assert code == 0
    assert values == pytest.approx({"offset_error_pct": 1.25, "offset_mean_pct": offset_mv / 8,
                                    "offset_mv": offset_mv, "windows": 30, "bit_glitches": 0, **BIT_FIGURES}, rel=1e-6)


def test_dc_skip_and_count(tmp_path, capsys):
    path = dc_record(tmp_path, 0.4, valid=300)
    assert run(capsys, "dc", "--skip", 45, path)[0] == 0
    check_fails(capsys, "needs 301 valid samples, found 300", "dc", "--skip", 46, path)
    check_fails(capsys, "needs 271 valid samples, found 270", "dc", dc_record(tmp_path, 0.4, valid=270))
    assert run(capsys, "dc", "--skip", 0, dc_record(tmp_path, 0.4, valid=255))[0] == 0


def test_reset_samples_do_not_count(tmp_path, capsys):
    cycles = modulator_cycles(np.resize(PATTERN, 300), 0.4, reset_cycles=3)
    cycles["rst"][150] = VDD  # a second reset pulse restarts the valid samples
    path = write_record(tmp_path / "pulse.txt", cycles)
    check_fails(capsys, "found 152", "dc", path)


def test_supply_from_environment(tmp_path, capsys, monkeypatch):
    path = dc_record(tmp_path, 0.4)
    text = path.read_text().replace("1.80000000e+00", "1.50000000e+00")
    path.write_text(text)
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    code, values, err = run(capsys, "dc", path)
    # read against 1.8 V, every high bit of the 1.5 V record is 0.3 V off its rail
    assert code == 0 and values["bit_off_rail"] == 225 and "from both rails" in err
    monkeypatch.setenv("SIGNOFF_VDDD", "1.5")
    assert run(capsys, "dc", path)[1]["bit_off_rail"] == 0
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    assert run(capsys, "dc", "--vdd", 1.5, path)[1]["bit_off_rail"] == 0
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8V")
    check_fails(capsys, "SIGNOFF_VDDD", "dc", path)


def test_bare_column_names(tmp_path, capsys):
    bare = {name: name for name in ("clk", "bit", "inp", "inn", "rst")}
    path = dc_record(tmp_path, 0.404, names=bare)
    assert path.read_text().split()[:3] == ["time", "clk", "bit"]
    _, values, _ = run(capsys, "dc", path)
    assert values["dc_error_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "empty"),
        ("header_only.txt", "no data rows"),
        ("garbled.txt", "not a number"),
        ("short_row.txt", "fields"),
    ],
)
def test_bad_files_fail(capsys, case, message):
    check_fails(capsys, message, "dc", CASES / case)


@pytest.mark.parametrize("column", ["inn", "xmod.xcmp.inp_gate", "xmod.x2n"])
def test_missing_column_fails(tmp_path, capsys, column):
    cycles = modulator_cycles(np.resize(PATTERN, 300), 0.4)
    del cycles[column]
    check_fails(capsys, f"no column '{column}'", "dc", write_record(tmp_path / "x.txt", cycles))


def test_command_line_exit_codes(tmp_path):
    path = dc_record(tmp_path, 0.404)
    environment = {**os.environ, "SIGNOFF_VDDD": ""}
    good = subprocess.run(
        [sys.executable, "-m", "lightshare.post", "dc", path],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )
    assert good.returncode == 0, good.stderr
    assert good.stdout.splitlines() == ["average = 0.5", "input_fs = 0.505", "dc_error_pct = 0.5", "dc_mean_error_pct = -0.5",
                                      "worst_window = 0", "windows = 30", "bit_glitches = 0",
                                      "bit_off_rail = 0", "decisions_against_x2 = 0", "against_x2_max_mv = 0"]

    bad = subprocess.run(
        [sys.executable, "-m", "lightshare.post", "dc", CASES / "garbled.txt"],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "garbled.txt:" in bad.stderr

    usage = subprocess.run(
        [sys.executable, "-m", "lightshare.post", "dc"],
        cwd=ROOT, capture_output=True, text=True, env=environment,
    )
    assert usage.returncode == 2 and usage.stdout == "" and "FILE" in usage.stderr


def test_missing_cclk_fails(tmp_path, capsys):
    cycles = modulator_cycles(np.resize(PATTERN, 300), 0.4)
    path = write_record(tmp_path / "x.txt", cycles, names={"cclk": ""})
    check_fails(capsys, "no column 'xmod.cclk'", "dc", path)


def test_record_with_no_decision_fails(tmp_path, capsys):
    path = dc_record(tmp_path, 0.4)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(xmod.cclk)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0.00000000e+00"
    path.write_text("\n".join(lines[:1] + [" ".join(row) for row in rows]) + "\n")
    check_fails(capsys, "cclk never rises after rst falls", "dc", path)


# bit reads off the rails and decisions against x2

def test_midrail_read_is_counted(capsys):
    code, values, err = run(capsys, "alternation", CASES / "midrail.txt")
    assert code == 0, err
    assert values["bit_off_rail"] == 1
    assert "first: valid bit sample 5" in err and "0.9000 V" in err


@pytest.mark.parametrize("levels, count", [((0.9,), 1), ((0.25, 1.55), 2), ((0.19, 1.61), 0)])
def test_reads_off_the_rails_are_counted(tmp_path, capsys, levels, count):
    cycles = modulator_cycles(np.resize(PATTERN, 300), 0.4)
    for offset, level in enumerate(levels):
        cycles["bit"][3 + 40 + 100 * offset] = level
    code, values, err = run(capsys, "dc", write_record(tmp_path / "x.txt", cycles))
    assert code == 0, err
    assert values["bit_off_rail"] == count


def plant(cycles, cycle, x2, noise=0.0):
    """Set the comparator's input x2 in one cycle, and its noise draw."""
    cycles["xmod.x2p"][cycle] = X2_COMMON + x2 / 2
    cycles["xmod.x2n"][cycle] = X2_COMMON - x2 / 2
    cycles["xmod.xcmp.inp_gate"][cycle] = X2_COMMON + x2 / 2 + noise


def against_record(tmp_path, wrong, bits=None):
    """A dc record whose comparator input has the given x2 (V) in the listed
    valid cycles, whatever the bit."""
    bits = np.resize(PATTERN, 300) if bits is None else np.asarray(bits)
    cycles = modulator_cycles(bits, 0.4)
    for cycle, x2 in wrong.items():
        plant(cycles, 3 + cycle, x2)
    return write_record(tmp_path / "against.txt", cycles)


# PATTERN gives bit high in cycles 0, 1, 2 and low in 3 (mod 4)
@pytest.mark.parametrize("cycle, x2", [(8, -0.005), (11, 0.005), (101, -0.0015), (203, 0.0015)])
def test_decision_against_x2_either_polarity(tmp_path, capsys, cycle, x2):
    code, values, err = run(capsys, "dc", against_record(tmp_path, {cycle: x2}))
    assert code == 0, err
    assert values["decisions_against_x2"] == 1
    assert values["against_x2_max_mv"] == pytest.approx(1000 * abs(x2), rel=1e-6)
    # rst falls with the first valid cycle's decision, which is left out
    assert "1 of 299 decisions against the sign of x2" in err


def test_decision_with_x2_is_not_counted(tmp_path, capsys):
    # the same x2 values as above, each on the side that its bit reads
    path = against_record(tmp_path, {8: 0.005, 11: -0.005, 101: 0.0015, 203: -0.0015})
    _, values, err = run(capsys, "dc", path)
    assert {name: values[name] for name in BIT_FIGURES} == BIT_FIGURES, err


@pytest.mark.parametrize("x2, count", [(-0.0009, 0), (-0.0011, 1)])
def test_decisions_against_within_the_margin_show_only_in_the_worst(tmp_path, capsys, x2, count):
    _, values, err = run(capsys, "dc", against_record(tmp_path, {20: x2}))
    assert values["decisions_against_x2"] == count, err
    assert values["against_x2_max_mv"] == pytest.approx(1000 * abs(x2), rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.002, 0.007), (0.007, 0.002)])
def test_worst_decision_against_in_both_orders(tmp_path, capsys, first, second):
    # cycles 8 and 40 are high bits, so a negative x2 is against them
    _, values, err = run(capsys, "ramp", against_record(tmp_path, {48: -first, 80: -second}))
    assert values["decisions_against_x2"] == 2, err
    assert values["against_x2_max_mv"] == pytest.approx(7.0, rel=1e-6)


def test_polarity_is_the_circuit_s_not_the_majority(tmp_path, capsys):
    # every decision against its input: a polarity taken by majority vote
    # would see none
    bits = np.resize(PATTERN, 300)
    cycles = modulator_cycles(bits, 0.4, x2=-X2_LEVEL)
    _, values, err = run(capsys, "dc", write_record(tmp_path / "x.txt", cycles))
    assert values["decisions_against_x2"] == 299, err
    assert values["against_x2_max_mv"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("x2, noise, count", [(0.002, -0.004, 0), (-0.002, 0.004, 1), (0.002, 0.001, 1)])
def test_decisions_are_read_with_the_comparator_noise(tmp_path, capsys, x2, noise, count):
    # valid cycle 11 is a low bit; its decision follows x2 plus the noise draw
    cycles = modulator_cycles(np.resize(PATTERN, 300), 0.4)
    plant(cycles, 3 + 11, x2, noise)
    _, values, err = run(capsys, "dc", write_record(tmp_path / "x.txt", cycles))
    assert values["decisions_against_x2"] == count, err


def test_decisions_in_reset_are_not_counted(tmp_path, capsys):
    cycles = modulator_cycles(np.resize(PATTERN, 300), 0.4)
    plant(cycles, 1, 0.02)
    _, values, err = run(capsys, "dc", write_record(tmp_path / "x.txt", cycles))
    assert values["decisions_against_x2"] == 0, err
    assert values["against_x2_max_mv"] == 0


@pytest.mark.parametrize("mode", ["alternation", "recovery", "tone"])
def test_every_mode_that_reads_bit_prints_the_bit_figures(tmp_path, capsys, mode):
    count = 4116 if mode == "tone" else 1000
    levels = 0.5 * np.sin(2 * np.pi * 625 * np.arange(count) / 256e3) if mode == "tone" else stepped_levels()
    cycles = modulator_cycles(ideal_modulator(levels), FULL_SCALE * levels)
    # valid cycle 30 against its bit by 20 mV
    plant(cycles, 3 + 30, 0.02 if cycles["bit"][3 + 30] < VDD / 2 else -0.02)
    options = {"tone": ["--band", 2000, "--floor-band", 2000, "--tone", 625],
               "recovery": ["--delay", 1.5]}.get(mode, [])
    code, values, err = run(capsys, mode, *options, write_record(tmp_path / "x.txt", cycles))
    assert code == 0, err
    assert (values["bit_off_rail"], values["decisions_against_x2"]) == (0, 1)
    assert values["against_x2_max_mv"] == pytest.approx(20.0, rel=1e-6)


# ramp mode

def flat_ramp_record(tmp_path, deviations, valid=340):
    levels = np.full(valid, 0.5)
    for index, deviation in deviations.items():
        levels[40 + index] += deviation
    cycles = modulator_cycles(np.resize(PATTERN, valid), FULL_SCALE * levels)
    return write_record(tmp_path / "ramp.txt", cycles)


FULL_SCALE = 0.8


@pytest.mark.parametrize(
    "deviations",
    [{132: 0.01, 157: -0.02}, {132: -0.02, 157: 0.01}, {132: 0.02, 157: -0.01}, {132: -0.01, 157: 0.02}],
)
def test_ramp_reports_worst_window(tmp_path, capsys, deviations):
    code, values, err = run(capsys, "ramp", flat_ramp_record(tmp_path, deviations))
    assert code == 0, err
    assert values == pytest.approx({"ramp_error_pct": 2.0, "windows": 46, "bit_glitches": 0, **BIT_FIGURES}, rel=1e-5)


def ideal_modulator(levels):
    """Ideal second-order single-bit loop, levels in units of full scale."""
    first = second = 0.0
    bits = np.empty(levels.size, dtype=int)
    for n, level in enumerate(levels):
        bit = 1 if second >= 0 else -1
        first += level - bit
        second += first - bit
        bits[n] = bit
    return bits


def test_ramp_from_ideal_loop(tmp_path, capsys):
    levels = np.linspace(-0.6, 0.6, 420)
    cycles = modulator_cycles(ideal_modulator(levels), FULL_SCALE * levels)
    path = write_record(tmp_path / "ramp.txt", cycles)
    plot = tmp_path / "ramp.png"
    code, values, err = run(capsys, "ramp", "--plot", plot, path)
    assert code == 0, err
    assert values["windows"] == 420 - 40 - 254
    # A window read against its last sample instead of its centre is 127 * 1.2/419 = 36% FS off
    assert values["ramp_error_pct"] < 0.5

    data = plot.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (600, 400)
    assert len(data) < 100_000


def test_ramp_delay_alignment(tmp_path, capsys):
    levels = np.linspace(-0.6, 0.6, 420)
    late = np.concatenate([np.full(3, levels[0]), levels[:-3]])
    cycles = modulator_cycles(ideal_modulator(late), FULL_SCALE * levels)
    path = write_record(tmp_path / "ramp.txt", cycles)
    code, aligned, err = run(capsys, "ramp", "--delay", "3", path)
    assert code == 0, err
    code, plain, err = run(capsys, "ramp", path)
    assert code == 0, err
    # three samples of a 1.2 FS ramp over 419 samples is 0.86% FS
    assert aligned["ramp_error_pct"] < 0.5 < 0.7 < plain["ramp_error_pct"]


def test_ramp_prints_every_nth_window(tmp_path, capsys):
    levels = np.linspace(-0.6, 0.6, 420)
    cycles = modulator_cycles(ideal_modulator(levels), FULL_SCALE * levels)
    code, values, err = run(capsys, "ramp", "--every", "50", write_record(tmp_path / "ramp.txt", cycles))
    assert code == 0, err
    assert sorted(k for k in values if k.endswith("_input_fs")) == [f"window_{i}_input_fs" for i in (0, 100, 50)]
    # window 0 is centred on valid sample 40 + 127 of a 1.2 FS ramp over 419 samples
    assert values["window_0_input_fs"] == pytest.approx(-0.6 + 1.2 * 167 / 419, abs=1e-6)
    assert abs(values["window_50_output_fs"] - values["window_50_input_fs"]) < 0.005


def test_ramp_delay_before_record_fails(tmp_path, capsys):
    check_fails(capsys, "reaches before", "ramp", "--skip", "0", "--delay", "200", flat_ramp_record(tmp_path, {}))


def test_ramp_needs_a_window(tmp_path, capsys):
    check_fails(capsys, "needs 295 valid samples, found 294", "ramp", flat_ramp_record(tmp_path, {}, valid=294))


# recovery mode

def stepped_levels():
    return np.concatenate([np.full(300, 0.9), np.full(700, 0.5)])


def test_recovery_after_a_step(tmp_path, capsys):
    levels = stepped_levels()
    cycles = modulator_cycles(ideal_modulator(levels), FULL_SCALE * levels)
    code, values, err = run(capsys, "recovery", write_record(tmp_path / "step.txt", cycles))
    assert code == 0, err
    # an ideal loop needs one window length after the step, and a little noise margin
    assert 254 <= values["recovery_step1_samples"] <= 300
    assert values["recovery_samples"] == values["recovery_step1_samples"]


def test_recovery_never(tmp_path, capsys):
    levels = stepped_levels()
    bits = ideal_modulator(levels)
    bits[300:] = 1
    cycles = modulator_cycles(bits, FULL_SCALE * levels)
    code, values, err = run(capsys, "recovery", write_record(tmp_path / "stuck.txt", cycles))
    assert code == 0, err
    assert values["recovery_step1_samples"] == -1 and values["recovery_samples"] == -1


@pytest.mark.parametrize("slow", [1, 2])
def test_recovery_reports_the_slower_step(tmp_path, capsys, slow):
    levels = np.concatenate([np.full(300, 0.9), np.full(700, 0.5), np.full(700, -0.3)])
    step = 300 if slow == 1 else 1000
    bits = ideal_modulator(levels)
    bits[step:step + 100] = 1
    bits[step + 100:] = ideal_modulator(levels[step + 100:])
    cycles = modulator_cycles(bits, FULL_SCALE * levels)
    code, values, err = run(capsys, "recovery", write_record(tmp_path / "two.txt", cycles))
    assert code == 0, err
    fast = 3 - slow
    assert values[f"recovery_step{slow}_samples"] > values[f"recovery_step{fast}_samples"] + 50
    assert values["recovery_samples"] == values[f"recovery_step{slow}_samples"]


def test_recovery_never_outweighs_a_later_recovery(tmp_path, capsys):
    levels = np.concatenate([np.full(300, 0.9), np.full(700, 0.5), np.full(700, -0.3)])
    bits = ideal_modulator(levels)
    bits[300:1000] = 1
    cycles = modulator_cycles(bits, FULL_SCALE * levels)
    code, values, err = run(capsys, "recovery", write_record(tmp_path / "late.txt", cycles))
    assert code == 0, err
    assert values["recovery_step1_samples"] == -1 and values["recovery_step2_samples"] > 0
    assert values["recovery_samples"] == -1


def test_recovery_needs_a_step(tmp_path, capsys):
    check_fails(capsys, "no step", "recovery", flat_ramp_record(tmp_path, {}))


# alternation mode

def test_alternation_case_file(capsys):
    code, values, err = run(capsys, "alternation", "--span", "4", CASES / "short_valid.txt")
    assert code == 0, err
    assert values == {"alternation_index": 9, **BIT_FIGURES}
    # its longest run is five bits, which the default span of six accepts
    assert run(capsys, "alternation", CASES / "short_valid.txt")[1]["alternation_index"] == 0


@pytest.mark.parametrize(
    "bits, index",
    [
        ([1, -1] * 10, 0),
        ([-1] * 6 + [1, -1] * 8, 3),
        ([1, -1] * 5 + [1] * 4 + [-1, 1] * 5, 11),
        ([1, 1, 1, 1, -1, -1, -1, -1, 1, -1, 1, -1], 5),
    ],
)
def test_alternation_index(tmp_path, capsys, bits, index):
    path = write_record(tmp_path / "alt.txt", modulator_cycles(bits))
    assert run(capsys, "alternation", "--span", "4", path)[1]["alternation_index"] == index


@pytest.mark.parametrize(
    "bits, index",
    [
        ([1, 1, 1, 1, -1, -1, -1, -1] * 4, 0),
        ([1] * 7 + [-1, 1] * 8, 2),
        ([1, -1] * 4 + [-1] * 6 + [1, -1] * 6, 9),
    ],
)
def test_alternation_default_span(tmp_path, capsys, bits, index):
    path = write_record(tmp_path / "alt.txt", modulator_cycles(bits))
    assert run(capsys, "alternation", path)[1]["alternation_index"] == index


@pytest.mark.parametrize("bits", [[1, -1] * 5 + [-1] * 3, [-1] * 20, [1, -1, 1]])
def test_alternation_never(tmp_path, capsys, bits):
    path = write_record(tmp_path / "alt.txt", modulator_cycles(bits))
    code, values, err = run(capsys, "alternation", "--span", "4", path)
    assert code != 0 and values == {} and err


# wakeup mode

PD_CYCLE = 2
RESET_CYCLES = 6


def wakeup_record(tmp_path, late=None, valid=24, names=None, ibias=0.05, vcmi=0.0, cm1=0.020, cm2=-0.015,
                  cm2_trace=None):
    """Monitors start off by the given errors and settle at valid samples 3, 4, 5 and 7.

    late names the monitor that settles last, at sample 7. cm2_trace, when
    given, replaces the cm2 monitor of the valid samples (V from 0.9 V).
    """
    order = {"ibias": 3, "vcmi": 4, "cm1": 5, "cm2": 7}
    if late:
        order[late], order["cm2"] = order["cm2"], order[late]
    total = RESET_CYCLES + valid
    cycles = modulator_cycles([1, -1] * (valid // 2), reset_cycles=RESET_CYCLES)
    cycles["pd"] = np.where(np.arange(total) < PD_CYCLE, VDD, 0.0)
    settled = np.arange(total) >= RESET_CYCLES + np.array([[order[name]] for name in ("ibias", "vcmi", "cm1", "cm2")])
    cycles["ibias_mon"] = np.where(settled[0], 0.5, 0.5 * (1 + ibias))
    cycles["vcmi"] = np.where(settled[1], 0.5, 0.5 * (1 + vcmi))
    cycles["cm1"] = np.where(settled[2], 0.9, 0.9 + cm1)
    cycles["cm2"] = np.where(settled[3], 0.9, 0.9 + cm2)
    if cm2_trace is not None:
        cycles["cm2"][RESET_CYCLES:] = 0.9 + np.asarray(cm2_trace)
    return write_record(tmp_path / "wake.txt", cycles, names=names)


def wake_time(sample):
    # pd crosses mid-rail halfway through its 20 ns move after the rising edge
    return 1e6 * (((RESET_CYCLES + sample + 0.5) - PD_CYCLE) * PERIOD - EDGE / 2 - 10e-9)


@pytest.mark.parametrize("late", ["ibias", "vcmi", "cm1", "cm2"])
def test_wakeup_waits_for_the_last_monitor(tmp_path, capsys, late):
    code, values, err = run(capsys, "wakeup", wakeup_record(tmp_path, late, vcmi=-0.03))
    assert code == 0, err
    assert values == pytest.approx(
        {"t_wake_us": wake_time(7), "t_next_us": wake_time(8), "wake_sample": 7, "cm1_error_first_mv": 20.0,
         "cm2_error_first_mv": -15.0, "ibias_error_first_pct": 5.0, "vcmi_error_first_pct": -3.0,
         "cm1_settled_spread_mv": 0.0, "cm2_settled_spread_mv": 0.0, **BIT_FIGURES},
        rel=1e-5, abs=1e-9,
    )


@pytest.mark.parametrize(
    "errors, sample",
    [
        ({"ibias": 0.008, "cm1": 0.0, "cm2": 0.0}, 0),
        ({"ibias": -0.012, "cm1": 0.0, "cm2": 0.0}, 3),
        ({"ibias": 0.0, "vcmi": 0.008, "cm1": 0.0, "cm2": 0.0}, 0),
        ({"ibias": 0.0, "vcmi": -0.012, "cm1": 0.0, "cm2": 0.0}, 4),
        ({"ibias": 0.0, "cm1": -0.008, "cm2": 0.0}, 0),
        ({"ibias": 0.0, "cm1": 0.012, "cm2": 0.0}, 5),
        ({"ibias": 0.0, "cm1": 0.0, "cm2": 0.008}, 0),
        ({"ibias": 0.0, "cm1": 0.0, "cm2": -0.012}, 7),
    ],
)
def test_wakeup_tolerances(tmp_path, capsys, errors, sample):
    _, values, err = run(capsys, "wakeup", wakeup_record(tmp_path, **errors))
    assert values["t_wake_us"] == pytest.approx(wake_time(sample), rel=1e-6), err


def test_wakeup_counts_from_the_last_exit_from_the_band(tmp_path, capsys):
    # in the band at sample 2, out at 4 and 9, in for good from 10
    trace = np.zeros(30)
    trace[:2] = 0.030
    trace[4] = -0.015
    trace[9] = 0.011
    path = wakeup_record(tmp_path, valid=30, cm2_trace=trace, cm2=0.0, cm1=0.0, ibias=0.0)
    _, values, err = run(capsys, "wakeup", path)
    assert values["wake_sample"] == 10, err
    assert values["t_wake_us"] == pytest.approx(wake_time(10), rel=1e-6)
    assert values["t_next_us"] == pytest.approx(wake_time(11), rel=1e-6)


@pytest.mark.parametrize("errors, sample", [
    ({"ibias": 0.0, "cm1": 0.0, "cm2": 0.0}, 0),
    ({"ibias": 0.0, "cm1": 0.0, "cm2": -0.012}, 7),
])
def test_wakeup_next_sample_is_one_period_later(tmp_path, capsys, errors, sample):
    _, values, err = run(capsys, "wakeup", wakeup_record(tmp_path, **errors))
    assert values["t_next_us"] == pytest.approx(wake_time(sample + 1), rel=1e-6), err
    assert values["t_next_us"] - values["t_wake_us"] == pytest.approx(1e6 * PERIOD, rel=1e-6)


@pytest.mark.parametrize("ripple, sample", [(0.006, 0), (0.011, None)])
def test_wakeup_settled_level_is_the_mean_of_the_last_samples(tmp_path, capsys, ripple, sample):
    # a settled level that alternates by +-ripple: against the last sample
    # every other sample would be 2 ripple off, against the mean only ripple
    trace = ripple * np.resize([1, -1], 24)
    path = wakeup_record(tmp_path, cm2_trace=trace, cm2=0.0, cm1=0.0, ibias=0.0)
    if sample is None:
        check_fails(capsys, "the band holds only from valid sample 24 of 24", "wakeup", path)
    else:
        _, values, err = run(capsys, "wakeup", path)
        assert values["wake_sample"] == sample, err
        assert values["cm2_settled_spread_mv"] == pytest.approx(1000 * ripple)


def test_wakeup_needs_settled_samples_before_the_average(tmp_path, capsys):
    # cm2 settles at sample 7, so 7 + 8 + 8 valid samples are needed
    check_fails(capsys, "the band holds only from valid sample 7 of 22", "wakeup", wakeup_record(tmp_path, valid=22))
    code, values, err = run(capsys, "wakeup", wakeup_record(tmp_path, valid=24))
    assert code == 0 and values["wake_sample"] == 7, err


def test_wakeup_named_columns(tmp_path, capsys):
    names = {"ibias_mon": "v(xb.ib)", "cm1": "v(xa.cmfb1)", "cm2": "cmfb2"}
    path = wakeup_record(tmp_path, names=names)
    check_fails(capsys, "no column 'v(ibias_mon)'", "wakeup", path)
    code, values, err = run(capsys, "wakeup", "--columns", "ibias=v(xb.ib),cm1=v(xa.cmfb1),cm2=cmfb2", path)
    assert code == 0, err
    assert values["t_wake_us"] == pytest.approx(wake_time(7), rel=1e-6)
    check_fails(capsys, "--columns", "wakeup", "--columns", "bias=v(x)", path)


def test_wakeup_needs_sixteen_samples(tmp_path, capsys):
    check_fails(capsys, "needs 16 valid samples, found 14", "wakeup", wakeup_record(tmp_path, valid=14))


# tone mode

def ideal_loop(inputs):
    """Bits of the ideal second-order loop of the modulator's coefficients."""
    x1 = x2 = 0.0
    bits = []
    v = -1.0
    for u in inputs:
        x1 += 0.1 * (u - v)
        x2 += 0.4 * x1 - 0.04 * v
        v = 1.0 if x2 >= 0 else -1.0
        bits.append(v)
    return np.array(bits)


def tone_record(tmp_path, count=4116, fs=256e3, tone_hz=10 * 256e3 / 4096, amplitude=0.5):
    time = np.arange(count) / fs
    bits = ideal_loop(amplitude * np.sin(2 * np.pi * tone_hz * time))
    return write_record(tmp_path / "tone.txt", modulator_cycles(bits, reset_cycles=2))


def test_tone_of_the_ideal_loop(tmp_path, capsys):
    path = tone_record(tmp_path)
    code, values, err = run(capsys, "tone", "--band", 2000, "--floor-band", 2000, "--tone", 625,
                            "--pieces", 2, "--piece-low", 1000, path)
    assert code == 0, err
    assert values["fs_hz"] == pytest.approx(256e3, rel=1e-6)
    # an ideal second-order loop at OSR 64 gives roughly 60 to 80 dB
    assert 55 < values["sndr_db"] < 90
    assert values["floor_dbc"] < -70
    assert abs(values["piece_0_noise_dbfs"] - values["piece_1_noise_dbfs"]) < 6


def test_tone_floor_rises_with_noise(tmp_path, capsys):
    path = tone_record(tmp_path)
    _, clean, _ = run(capsys, "tone", "--band", 2000, "--floor-band", 2000, "--tone", 625, path)
    count = 4116
    time = np.arange(count) / 256e3
    noise = np.random.default_rng(1).normal(0, 0.05, count)
    bits = ideal_loop(0.5 * np.sin(2 * np.pi * 625 * time) + noise)
    noisy_path = write_record(tmp_path / "noisy.txt", modulator_cycles(bits, reset_cycles=2))
    _, noisy, _ = run(capsys, "tone", "--band", 2000, "--floor-band", 2000, "--tone", 625, noisy_path)
    assert noisy["floor_dbc"] > clean["floor_dbc"] + 10
    assert noisy["sndr_db"] < clean["sndr_db"] - 10


def test_tone_in_the_dc_skirt_reads_the_noise_above_it(tmp_path, capsys):
    # 250 Hz over 4,096 samples at 256 kHz is bin 4, inside the window's DC
    # skirt: no in-band SNDR, so the noise from --piece-low to --floor-band
    # stands in, the same figure that spectrum.noise_dbfs gives for the bits
    path = tone_record(tmp_path, tone_hz=250.0)
    check_fails(capsys, "tone 250.0 Hz is outside the band", "tone", "--band", 1000,
                "--floor-band", 4000, "--tone", 250, path)
    code, values, err = run(capsys, "tone", "--floor-band", 4000, "--pieces", 4,
                            "--piece-low", 1250, path)
    assert code == 0, err
    assert "sndr_db" not in values and "floor_dbc" not in values
    bits = ideal_loop(0.5 * np.sin(2 * np.pi * 250.0 * np.arange(4116) / 256e3))[20:4116]
    assert values["noise_dbfs"] == pytest.approx(noise_dbfs(bits, 256e3, 1250, 4000), abs=1e-6)
    assert values["noise_dbfs"] < -60
    assert "piece_3_noise_dbfs" in values


@pytest.mark.parametrize("given", [["--band", 1000], ["--tone", 250]])
def test_tone_band_and_tone_go_together(tmp_path, capsys, given):
    with pytest.raises(SystemExit):
        main([str(arg) for arg in ["tone", "--floor-band", 4000, *given, tone_record(tmp_path)]])
    assert "--band and --tone go together" in capsys.readouterr().err


def test_tone_needs_the_samples(tmp_path, capsys):
    check_fails(capsys, "needs 4117 valid samples, found 4116", "tone", "--band", 2000,
                "--floor-band", 2000, "--tone", 625, "--skip", 21, tone_record(tmp_path))
