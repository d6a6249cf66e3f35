"""Figure parsing, capacitor instances and the parameters file of lightshare.characterise.

Cases: characterise_probe.txt is the output of `ngspice -b characterise_probe.cir`
(ngspice 45, in tests/cases), with a failed measure, an -INF, a garbled
value and a name printed twice; characterise_capacitors.txt is the log of
benches/model/capacitors.sp from `signoff sim sweeps/modulator_sweeps.toml
model_parameters --corner tt`.
"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from lightshare import characterise
from lightshare.characterise import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def probe_text(errors=True):
    text = (CASES / "characterise_probe.txt").read_text()
    if errors:
        return text
    kept = [line for line in text.splitlines()
            if not line.strip().startswith("Error") and not line.strip().endswith("failed!")]
    return "\n".join(kept)


# figures

def test_capacitor_log_is_read_exactly():
    text = (CASES / "characterise_capacitors.txt").read_text()
    names = ["cs1p_f", "cs1n_f", "ci1p_f", "ci2n_f", "cf2p_f"]
    figures = characterise.parse_figures(text, "capacitors.sp", names)
    assert figures["cs1p_f"] == pytest.approx(2.00345e-12, rel=1e-9)
    assert figures["ci1p_f"] == pytest.approx(2e-11, rel=1e-9)
    assert figures["cf2p_f"] == pytest.approx(4.01408e-14, rel=1e-9)


def test_a_name_is_not_matched_by_its_prefix():
    figures = characterise.parse_figures(probe_text(errors=False), "probe", ["rise_s"])
    assert figures["rise_s"] == pytest.approx(2.23543e-09, rel=1e-9)


def test_ngspice_error_fails_the_deck():
    with pytest.raises(BenchError, match=r"probe: ngspice reported: Error: measure  t_never"):
        characterise.parse_figures(probe_text(), "probe", ["rise_s"])


def test_failed_measure_line_fails_the_deck():
    text = "rise_s = 1e-9\n meas tran t_never when v(out)=2 rise=1 failed!\n"
    with pytest.raises(BenchError, match="failed!"):
        characterise.parse_figures(text, "probe", ["rise_s"])


def test_missing_figure_is_named():
    with pytest.raises(BenchError, match=r"probe gain_1_0: not printed"):
        characterise.parse_figures(probe_text(errors=False), "probe", ["rise_s", "gain_1_0"])


@pytest.mark.parametrize("name, message", [
    ("never_s", "not a number"),
    ("garbled", "not a number"),
    ("lost", "not finite"),
    ("twice", "printed twice"),
])
def test_bad_values_fail_with_their_name(name, message):
    with pytest.raises(BenchError, match=rf"probe {name}: {message}"):
        characterise.parse_figures(probe_text(errors=False), "probe", [name])


def test_nan_fails():
    with pytest.raises(BenchError, match="gain: not finite"):
        characterise.parse_figures("gain = nan\n", "amp_phases.sp", ["gain"])


# capacitor instances

def integrator_texts():
    return {path: (ROOT / path).read_text() for path, _ in characterise.CAPACITORS.values()}


def test_every_capacitor_instance_is_found():
    instances = characterise.capacitor_instances()
    assert sorted(instances) == sorted(
        name for _, names in characterise.CAPACITORS.values() for name in names)
    assert instances["XCs1p"]["w"] == 31.5
    assert instances["XCf2n"]["l"] == 4.33


def test_changed_width_changes_the_deck_line():
    text = integrator_texts()["spice/integrator1.spice"]
    changed = text.replace("XCs1p s1p b1p sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5",
                           "XCs1p s1p b1p sky130_fd_pr__cap_mim_m3_1 W=32 L=31.5")
    assert changed != text
    before = characterise.read_instances(text, ["XCs1p", "XCs1n"], "integrator1")
    after = characterise.read_instances(changed, ["XCs1p", "XCs1n"], "integrator1")
    assert before["XCs1p"]["w"] == 31.5 and after["XCs1p"]["w"] == 32
    lines = characterise.capacitor_lines(after)
    assert lines[0] == "XCs1p cs1p 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=31.5 MF=1"
    assert lines[1] == characterise.capacitor_lines(before)[1]


def test_continuation_lines_are_joined():
    text = "XCi2p s2p x2p sky130_fd_pr__cap_mim_m3_1\n+ W=22.2 L=20 MF=1\n"
    found = characterise.read_instances(text, ["XCi2p"], "case")
    assert found["XCi2p"]["l"] == 20


def test_missing_instance_fails():
    text = integrator_texts()["spice/integrator2.spice"]
    without = "\n".join(line for line in text.splitlines() if not line.startswith("XCf2n"))
    with pytest.raises(BenchError, match="no instance XCf2n"):
        characterise.read_instances(without, ["XCf2p", "XCf2n"], "integrator2")


def test_other_model_fails():
    text = "XCs2p s2p b2p sky130_fd_pr__cap_mim_m3_2 W=14 L=14 MF=1\n"
    with pytest.raises(BenchError, match="not a sky130_fd_pr__cap_mim_m3_1 instance"):
        characterise.read_instances(text, ["XCs2p"], "case")


def test_comparator_copy_check():
    good = (".subckt comparator vddd vssd inp inn clk rst bit bitb\n"
            "XMP0 tail pre vddd vddd sky130_fd_pr__pfet_01v8 l=0.25 w=4 nf=1\n"
            "XMP1 da inp_gate tail vddd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1\n"
            "XMP2 db inn tail vddd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1\n.ends\n")
    characterise.check_comparator_copy(good)
    with pytest.raises(BenchError, match="XMP1"):
        characterise.check_comparator_copy(good.replace("inp_gate tail vddd sky130_fd_pr__pfet_01v8 l=0.15 w=2",
                                                        "inp_gate tail vddd sky130_fd_pr__pfet_01v8 l=0.15 w=3"))


# parameters file

def complete_parameters():
    setting = {key: 1.0 for key in characterise.SETTING_KEYS}
    return {
        "corner": "tt", "temp_c": 27.0, "vdd": 1.8, "full_scale_v": 0.8,
        "capacitors_f": {"cs1": 2e-12, "ci1": 20e-12, "cs2": 0.4e-12, "ci2": 1e-12, "cf2": 40e-15},
        "amp_input_f": 1.4e-13,
        "comparator": {"offset_v": 0.0, "noise_v_rms": 5e-4},
        "jitter_s_rms": 1e-10,
        "settings": {"slow": dict(setting, fs_hz=256e3), "fast": dict(setting, fs_hz=1.024e6)},
    }


INTERFACE_SETTING_KEYS = (
    "fs_hz", "gain_two_stage", "gain_one_stage", "loop_gain_phase1", "loop_gain_phase2",
    "tau_phase1_s", "tau_phase2_s", "slew_phase1_v_per_s", "slew_phase2_v_per_s",
    "settle_time_phase1_s", "settle_time_phase2_s", "amp_noise_inband_v_rms",
    "swing_o1_v", "swing_o2_v", "kick_phase1", "kick_phase2",
)


def test_written_file_holds_every_key(tmp_path):
    out = tmp_path / "parameters.json"
    characterise.write_parameters(out, complete_parameters(), {"amp_input_f": "amp_phases.sp"})
    written = json.loads(out.read_text())
    for key in ("corner", "temp_c", "vdd", "full_scale_v", "amp_input_f", "jitter_s_rms"):
        assert key in written
    assert sorted(written["capacitors_f"]) == ["cf2", "ci1", "ci2", "cs1", "cs2"]
    assert sorted(written["comparator"]) == ["noise_v_rms", "offset_v"]
    for setting in ("slow", "fast"):
        assert set(INTERFACE_SETTING_KEYS) <= set(written["settings"][setting])
    side = json.loads((tmp_path / "parameters_sources.json").read_text())
    assert side["sources"]["amp_input_f"] == "amp_phases.sp"


def test_missing_key_is_named(tmp_path):
    parameters = complete_parameters()
    del parameters["settings"]["fast"]["kick_phase2"]
    with pytest.raises(BenchError, match="settings.fast.kick_phase2"):
        characterise.write_parameters(tmp_path / "parameters.json", parameters, {})
    assert not (tmp_path / "parameters.json").exists()


def test_non_finite_value_is_named(tmp_path):
    parameters = complete_parameters()
    parameters["capacitors_f"]["cf2"] = math.nan
    with pytest.raises(BenchError, match="capacitors_f_cf2"):
        characterise.write_parameters(tmp_path / "parameters.json", parameters, {})


# record analysis

def test_tail_time_constant_of_an_exponential():
    tau = 50e-9
    time = np.concatenate(([0.0], np.sort(np.random.default_rng(1).uniform(0, 500e-9, 400)), [500e-9]))
    output = 0.1 - 0.08 * np.exp(-time / tau)
    result = characterise.settle_phase(time, output, 0.0, 500e-9 + characterise.END_MARGIN_S)
    # the end value still holds 0.08 exp(-10), which biases the 1% level
    assert result["tau"] == pytest.approx(tau, rel=1e-2)
    assert result["start"] == pytest.approx(0.02, abs=1e-9)


def test_ringing_does_not_shorten_the_time_constant():
    tau = 40e-9
    time = np.linspace(0, 600e-9, 3001)
    output = 0.05 * np.exp(-time / tau) * np.cos(2 * np.pi * time / 60e-9)
    result = characterise.settle_phase(time, output, 0.0, 600e-9 + characterise.END_MARGIN_S)
    # the last crossings of each level lie on the envelope's peaks
    assert result["tau"] == pytest.approx(tau, rel=0.15)


def test_swing_of_a_saturating_amplifier(tmp_path):
    gain, limit = 1e4, 0.6
    paths = []
    for name, end in (("up", 0.5), ("down", -0.5)):
        tap = np.linspace(0, end, 41)
        # o = f(tap + o / 2), a tanh output stage of slope -A, solved by bisection
        low, high = np.full_like(tap, -limit), np.full_like(tap, limit)
        for _ in range(200):
            output = (low + high) / 2
            above = output - limit * np.tanh(-gain * (tap + output / 2) / limit) > 0
            high = np.where(above, output, high)
            low = np.where(above, low, output)
        amp_in = tap + output / 2
        rows = ["v-sweep v(o1p) v(o1n) v(o2p) v(o2n) v(ampinp) v(ampinn)"]
        for x, o, a in zip(tap + 0.5, output, amp_in):
            rows.append(f"{x:.12e} 0.65 0.65 {0.65 + o / 2:.12e} {0.65 - o / 2:.12e} "
                        f"{0.5 + a / 2:.15e} {0.5 - a / 2:.15e}")
        path = tmp_path / f"swing_1_0_{name}.txt"
        path.write_text("\n".join(rows) + "\n")
        paths.append(path)
    result = characterise.analyse_swing(paths[0], paths[1], 1, 0.0)
    # tanh falls to a tenth of its slope where cosh^2 = 10
    expected = limit * math.tanh(math.acosh(math.sqrt(10)))
    assert result["peak_gain"] == pytest.approx(gain, rel=0.05)
    assert result["swing_v"] == pytest.approx(expected, rel=0.05)


def test_comparator_threshold_of_a_clean_staircase():
    levels = list(np.arange(-10, 11) * 25e-6) + list(np.arange(10, -11, -1) * 25e-6)
    decisions = [1 if level > 30e-6 else 0 for level in levels]
    result = characterise.comparator_threshold(levels, decisions)
    assert result["threshold_v"] == pytest.approx(37.5e-6)
    assert result["contradicting"] == 0


def test_comparator_threshold_of_mixed_decisions():
    # decisions that alternate over a band, as at tt, centre on it
    levels = list(np.arange(-10, 11) * 25e-6)
    decisions = [0] * 7 + [1, 0, 1, 0, 1, 0, 1] + [1] * 7
    result = characterise.comparator_threshold(levels, decisions)
    assert -50e-6 <= result["threshold_v"] <= 50e-6
    assert result["contradicting"] == 3
    with pytest.raises(BenchError, match="bracket"):
        characterise.comparator_threshold(levels, [1] * len(levels))


def test_printed_figures_carry_their_prefix():
    printed = dict(characterise.printed(complete_parameters()))
    assert "param_corner" not in printed
    assert printed["param_capacitors_cs1_ff"] == pytest.approx(2000)
    assert printed["param_jitter_ps_rms"] == pytest.approx(100)
    assert printed["param_slow_tau_phase1_ns"] == pytest.approx(1e9)
    assert printed["param_fast_swing_o2_mv"] == pytest.approx(1e3)
    assert printed["param_slow_fs_khz"] == pytest.approx(256)
