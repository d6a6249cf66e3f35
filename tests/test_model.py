import copy
import json
import math
import re

import numpy as np
import pytest

from lightshare import model
from lightshare.decimate import sinc2_filter
from lightshare.model import ParameterError, load_parameters, simulate
from lightshare.spectrum import sndr_db

FS_SLOW = 256e3
BAND = 1000.0
SAMPLES = 65536
FULL_SCALE = 0.8
A1, A2, B2 = 0.1, 0.4, 0.04
PHASE = 1.76e-6  # settle time at 256 kHz in the settling cases
KT = 1.380649e-23 * (27.0 + 273.15)


def parameters(top=None, capacitors=None, **slow):
    """Ideal parameters with some values replaced (settings apply to slow)."""
    values = model.ideal_parameters()
    values.update(copy.deepcopy(top or {}))
    values["capacitors_f"].update(capacitors or {})
    values["settings"]["slow"].update(slow)
    return values


def sndr(values, terms, tone=250.0, seed=0, setting="slow", band=BAND):
    return model.tone_sndr(values, setting, -6.0, tone, band, SAMPLES, terms, seed)["sndr_db"]


def reference_loop(u):
    """The ideal loop written out, independent of the model."""
    x1 = x2 = 0.0
    bits = np.empty(len(u))
    for n, sample in enumerate(u):
        v = 1.0 if x2 >= 0 else -1.0
        x1 += A1 * (sample - v * FULL_SCALE)
        x2 += A2 * x1 - B2 * v * FULL_SCALE
        bits[n] = v
    return bits


def tone(frequency, samples=SAMPLES, fs=FS_SLOW):
    return FULL_SCALE * 10 ** (-6 / 20) * np.sin(2 * np.pi * frequency * (np.arange(samples) / fs))


def power_sum_db(*sndrs):
    return -10 * np.log10(sum(10 ** (-value / 10) for value in sndrs))


IDEAL_SQNR = sndr_db(reference_loop(tone(model.coherent_tone(250.0, FS_SLOW, SAMPLES))),
                     FS_SLOW, BAND, tone_hz=model.coherent_tone(250.0, FS_SLOW, SAMPLES))


def dc_error_bound(record):
    """Largest sinc-squared error that the ideal integrators allow.

    Summing the two integrator equations over the two 128-sample halves of a
    window gives error = (second difference of x2 / a2 - second difference
    of x1) / (128^2 a1), whatever the comparator does, so each window is
    within 2 (range of x2 / a2 + range of x1) / (128^2 a1).
    """
    spread = np.ptp(record.x2) / A2 + np.ptp(record.x1)
    return 2 * spread / (128**2 * A1)


# Ideal loop

@pytest.mark.parametrize("volts", [0.0, 0.2937, -0.3113, 0.6937])
def test_terms_off_give_the_reference_bits(volts):
    record = simulate(model.ideal_parameters(), "slow", lambda t: np.full(t.shape, volts), 8192, ())
    np.testing.assert_array_equal(record.bits, reference_loop(np.full(8192, volts)))


def test_every_term_of_the_ideal_parameters_is_inert():
    frequency = model.coherent_tone(250.0, FS_SLOW, SAMPLES)
    record = simulate(model.ideal_parameters(), "slow",
                      lambda t: FULL_SCALE * 10 ** (-6 / 20) * np.sin(2 * np.pi * frequency * t), SAMPLES)
    np.testing.assert_array_equal(record.u, tone(frequency))
    np.testing.assert_array_equal(record.bits, reference_loop(record.u))


def test_ideal_tone_matches_the_reference_sqnr():
    frequency = model.coherent_tone(250.0, FS_SLOW, SAMPLES)
    record = simulate(model.ideal_parameters(), "slow",
                      lambda t: FULL_SCALE * 10 ** (-6 / 20) * np.sin(2 * np.pi * frequency * t), SAMPLES, ())
    np.testing.assert_array_equal(record.u, tone(frequency))
    np.testing.assert_array_equal(record.bits, reference_loop(record.u))
    assert sndr(model.ideal_parameters(), ()) == IDEAL_SQNR
    # second order, OSR 128, single bit: well above the 70 dB row
    assert 80 < IDEAL_SQNR < 95


def test_fast_setting_scales_with_fs():
    # same OSR and the tone at the same fraction of fs give the same samples
    fast = sndr(model.ideal_parameters(), (), tone=1000.0, setting="fast", band=4000.0)
    assert fast == IDEAL_SQNR


@pytest.mark.parametrize("volts", [0.0, 0.05, 0.2937, -0.3113, 0.6937])
def test_ideal_dc_output_follows_the_input(volts):
    record = simulate(model.ideal_parameters(), "slow", lambda t: np.full(t.shape, volts), 8192, ())
    windows = model.dc_windows(model.ideal_parameters(), "slow", volts, 8192, ())
    np.testing.assert_array_equal(windows, sinc2_filter(record.bits) * FULL_SCALE)
    bound = dc_error_bound(record)
    assert bound < 0.002  # 0.25 % FS
    assert np.abs(windows - volts).max() <= bound
    # the mean telescopes to 2 max|x1| / (a1 windows)
    assert abs(windows.mean() - volts) <= 2 * np.abs(record.x1).max() / (A1 * windows.size)


# Finite gain

def leaky_rise_db(T0, k=1 / B2):
    """In-band NTF power of the linearised loop with both integrators
    leaking by 1 / (1 + 1 / T0), against the ideal loop."""
    w = np.linspace(1e-7, np.pi / 128, 4001)
    z = np.exp(-1j * w)

    def power(pole):
        d = 1 - pole * z
        ntf = d * d / (d * d + k * pole * z * (A1 * A2 * pole + B2 * d))
        return np.trapezoid(np.abs(ntf) ** 2, w)

    return 10 * np.log10(power(1 / (1 + 1 / T0)) / power(1.0))


@pytest.mark.parametrize("T0", [20.0, 40.0])
def test_low_loop_gain_raises_the_floor(T0):
    measured = IDEAL_SQNR - sndr(parameters(loop_gain_phase1=T0, loop_gain_phase2=T0), ("gain",))
    predicted = leaky_rise_db(T0)
    assert predicted > 9
    # the linearised NTF takes the quantisation error as white, and the ideal
    # loop's own floor at -6 dBFS is partly tones, so the rise comes out a
    # little lower than predicted
    assert predicted - 3 < measured < predicted + 1


def test_gain_of_one_phase_alone_leaks():
    both = sndr(parameters(loop_gain_phase1=30.0, loop_gain_phase2=30.0), ("gain",))
    first = sndr(parameters(loop_gain_phase1=30.0), ("gain",))
    second = sndr(parameters(loop_gain_phase2=30.0), ("gain",))
    assert IDEAL_SQNR - first > 3 and IDEAL_SQNR - second > 3
    assert both < min(first, second)


def test_very_large_gain_changes_nothing():
    # a leak of 1e-6 raises the floor by under 1e-4 dB; what is left is the
    # spread of the SQNR between bit patterns (about 0.5 dB)
    assert leaky_rise_db(1e6) < 1e-4
    assert sndr(parameters(loop_gain_phase1=1e6, loop_gain_phase2=1e6), ("gain",)) == pytest.approx(
        IDEAL_SQNR, abs=1.0)
    assert sndr(parameters(loop_gain_phase1=1e15, loop_gain_phase2=1e15), ("gain",)) == pytest.approx(
        IDEAL_SQNR, abs=0.01)


def test_leak_follows_the_charge_equation():
    T0_two, T0_one = 50.0, 80.0
    values = parameters(loop_gain_phase1=T0_two, loop_gain_phase2=T0_one)
    record = simulate(values, "slow", lambda t: 0.3 * np.sin(2e3 * t), 500, ("gain",))
    x1 = np.concatenate([[0.0], record.x1[:-1]])
    x2 = np.concatenate([[0.0], record.x2[:-1]])
    v = record.bits
    np.testing.assert_allclose(record.x1, (x1 + A1 * (record.u - v * FULL_SCALE)) / (1 + 1 / T0_two), atol=1e-15)
    np.testing.assert_allclose(record.x2, (x2 + A2 * record.x1 - B2 * v * FULL_SCALE) / (1 + 1 / T0_one),
                               atol=1e-15)


# Settling

def test_settle_follows_malcovati():
    tau, slew, time = 10e-9, 1e7, 60e-9
    # linear: the step needs 0.05 V / 10 ns = 5e6 V/s, under the slew rate
    assert model.settle(0.0, 0.05, tau, slew, time) == pytest.approx(0.05 * (1 - math.exp(-6)), rel=1e-12)
    # slewing: 0.2 V slews 20 ns less tau, then settles linearly
    t0 = 0.2 / slew - tau
    expected = 0.2 - slew * tau * math.exp(-(time - t0) / tau)
    assert model.settle(0.0, 0.2, tau, slew, time) == pytest.approx(expected, rel=1e-12)
    assert model.settle(0.1, -0.1, tau, slew, time) == pytest.approx(0.1 - expected, rel=1e-12)
    # still slewing when the phase ends
    assert model.settle(0.0, 1.0, tau, slew, time) == pytest.approx(slew * time, rel=1e-12)
    # the two regimes meet where the step is slew times tau
    edge = slew * tau
    assert model.settle(0.0, edge * (1 + 1e-9), tau, slew, time) == pytest.approx(
        model.settle(0.0, edge, tau, slew, time), rel=1e-8)


def largest_slewing_error(values, terms=("settling",)):
    """Error left by the largest phase-1 step of the tone, from the slewing
    equation (the larger steps of a tone are in integrator 1)."""
    slow = values["settings"]["slow"]
    frequency = model.coherent_tone(250.0, FS_SLOW, SAMPLES)
    record = simulate(values, "slow", lambda t: FULL_SCALE * 10 ** (-6 / 20) * np.sin(2 * np.pi * frequency * t),
                      SAMPLES, terms)
    step = np.abs(A1 * (record.u - record.bits * FULL_SCALE)).max()
    tau, slew, time = slow["tau_phase1_s"], slow["slew_phase1_v_per_s"], slow["settle_time_phase1_s"]
    if step <= slew * tau:
        return 0.0
    return slew * tau * math.exp(-(time - (step / slew - tau)) / tau)


def settling_case(tau, slew, time):
    return parameters(tau_phase1_s=tau, tau_phase2_s=tau, slew_phase1_v_per_s=slew, slew_phase2_v_per_s=slew,
                      settle_time_phase1_s=time, settle_time_phase2_s=time)


def test_linear_settling_error_is_a_gain_error():
    # exp(-t / tau) scales a1 and b1 together, which a single-bit loop
    # absorbs, so even tau at a fifth of the phase leaves the SQNR
    values = settling_case(PHASE / 5, 1e12, PHASE)
    assert sndr(values, ("settling",)) == pytest.approx(IDEAL_SQNR, abs=1.0)


def test_shorter_settle_time_hurts_once_tau_is_a_sizeable_share():
    tau, slew = 70e-9, 5e5
    long_phase = settling_case(tau, slew, PHASE)
    short_phase = settling_case(tau, slew, 0.4e-6)
    # 1e-6 V left on the largest step, input-referred 1e-5 V on a few samples,
    # is far under the 16 uV in-band floor of the ideal loop
    assert largest_slewing_error(long_phase) < 1e-6
    assert sndr(long_phase, ("settling",)) == pytest.approx(IDEAL_SQNR, abs=1.0)
    # tau at a sixth of the phase leaves the largest steps 1e-3 V short
    assert largest_slewing_error(short_phase) > 1e-4
    assert IDEAL_SQNR - sndr(short_phase, ("settling",)) > 6


def test_slower_slew_hurts_only_with_a_sizeable_tau():
    short_tau = PHASE / 50
    for slew in (1e7, 1e5):
        values = settling_case(short_tau, slew, PHASE)
        # slewing takes most of the phase, but the 14 tau after it are enough
        assert largest_slewing_error(values) < 1e-6
        assert sndr(values, ("settling",)) == pytest.approx(IDEAL_SQNR, abs=1.0)

    long_tau = PHASE / 5
    assert sndr(settling_case(long_tau, 1e7, PHASE), ("settling",)) == pytest.approx(IDEAL_SQNR, abs=1.0)
    slow_slew = settling_case(long_tau, 1e5, PHASE)
    assert largest_slewing_error(slow_slew) > 1e-3
    assert IDEAL_SQNR - sndr(slow_slew, ("settling",)) > 6


# Carried charge

def carry_case(**slow):
    return parameters(top={"amp_input_f": 0.5e-12}, gain_two_stage=300.0, gain_one_stage=100.0, **slow)


def test_carried_charge_shifts_x1_by_cp_over_ci1():
    values = carry_case()
    Cp, Ci1, Ci2 = 0.5e-12, 20e-12, 1e-12
    record = simulate(values, "slow", lambda t: 0.3 * np.sin(2e3 * t), 2000, ("carry",))
    x1 = np.concatenate([[0.0], record.x1[:-1]])
    x2 = np.concatenate([[0.0], record.x2[:-1]])
    v = record.bits

    carried = -x2 / 100.0  # integrator 2's error, one-stage gain
    residual1 = record.x1 - (x1 + A1 * (record.u - v * FULL_SCALE))
    np.testing.assert_allclose(residual1, Cp / Ci1 * carried, rtol=1e-6, atol=1e-15)
    assert np.all(residual1 * x2 <= 0)  # opposes x2
    assert np.abs(residual1).max() > 1e-6

    carried = -record.x1 / 300.0
    residual2 = record.x2 - (x2 + (A2 * record.x1 - B2 * v * FULL_SCALE))
    np.testing.assert_allclose(residual2, Cp / Ci2 * carried, rtol=1e-6, atol=1e-15)


def test_kick_moves_the_start_of_settling():
    tau = PHASE / 5
    kick1, kick2 = 0.2, -0.1
    values = carry_case(tau_phase1_s=tau, tau_phase2_s=tau, slew_phase1_v_per_s=1e12, slew_phase2_v_per_s=1e12,
                        settle_time_phase1_s=PHASE, settle_time_phase2_s=PHASE, kick_phase1=kick1, kick_phase2=kick2)
    record = simulate(values, "slow", lambda t: 0.3 * np.sin(2e3 * t), 2000, ("carry", "settling"))
    x1 = np.concatenate([[0.0], record.x1[:-1]])
    x2 = np.concatenate([[0.0], record.x2[:-1]])
    v = record.bits
    left = math.exp(-PHASE / tau)

    target1 = x1 + A1 * (record.u - v * FULL_SCALE) + 0.5e-12 / 20e-12 * (-x2 / 100.0)
    np.testing.assert_allclose(record.x1, target1 - left * (target1 - (x1 + kick1 * x2)), rtol=1e-9, atol=1e-15)
    target2 = x2 + (A2 * record.x1 - B2 * v * FULL_SCALE) + 0.5e-12 / 1e-12 * (-record.x1 / 300.0)
    np.testing.assert_allclose(record.x2, target2 - left * (target2 - (x2 + kick2 * record.x1)), rtol=1e-9,
                               atol=1e-15)

    # without incomplete settling the floating plate leaves no trace
    plain = simulate(values, "slow", lambda t: 0.3 * np.sin(2e3 * t), 2000, ("carry",))
    without = simulate(carry_case(), "slow", lambda t: 0.3 * np.sin(2e3 * t), 2000, ("carry",))
    np.testing.assert_array_equal(plain.x1, without.x1)


# Noise

def test_ktc_at_a_quarter_of_the_capacitance_costs_6_db():
    nominal = model.ideal_parameters()["capacitors_f"]
    small = {key: value / 1000 for key, value in nominal.items()}
    quarter = {key: value / 4 for key, value in small.items()}
    hot = {"temp_c": 27.0}
    first = sndr(parameters(top=hot, capacitors=small), ("ktc",))
    second = sndr(parameters(top=hot, capacitors=quarter), ("ktc",))

    # Cs1 = 2 fF: 4 kT / Cs1 per sample, 1 / OSR of it in band
    in_band = math.sqrt(4 * KT / small["cs1"] / 128)
    predicted = 20 * np.log10(FULL_SCALE * 10 ** (-6 / 20) / math.sqrt(2) / in_band)
    assert predicted < IDEAL_SQNR - 20
    # one in-band estimate over about 120 independent bins scatters by 0.4 dB
    assert first == pytest.approx(power_sum_db(predicted, IDEAL_SQNR), abs=1.0)
    # the same seed draws the same vector, doubled, so only the quantisation
    # floor 24 dB down moves the difference
    assert first - second == pytest.approx(20 * np.log10(2), abs=0.3)


def test_ktc_follows_the_temperature():
    nominal = model.ideal_parameters()["capacitors_f"]
    small = {key: value / 1000 for key, value in nominal.items()}
    cold = sndr(parameters(top={"temp_c": -40.0}, capacitors=small), ("ktc",))
    hot = sndr(parameters(top={"temp_c": 125.0}, capacitors=small), ("ktc",))
    expected = 10 * np.log10((125.0 + 273.15) / (-40.0 + 273.15))
    assert cold - hot == pytest.approx(expected, abs=0.3)


def test_doubled_amplifier_noise_costs_6_db():
    first = sndr(parameters(amp_noise_inband_v_rms=300e-6), ("amp_noise",))
    second = sndr(parameters(amp_noise_inband_v_rms=600e-6), ("amp_noise",))
    predicted = 20 * np.log10(FULL_SCALE * 10 ** (-6 / 20) / math.sqrt(2) / 300e-6)
    # white at rms^2 OSR per sample puts rms^2 in band
    assert first == pytest.approx(power_sum_db(predicted, IDEAL_SQNR), abs=1.0)
    assert first - second == pytest.approx(20 * np.log10(2), abs=0.3)


def test_jitter_costs_in_proportion_to_the_slope():
    sigma = 4e-6
    values = parameters(top={"jitter_s_rms": sigma})
    results = {}
    for requested in (125.0, 500.0):
        frequency = model.coherent_tone(requested, FS_SLOW, SAMPLES)
        measured = sndr(values, ("jitter",), tone=requested)
        # slope error A w dt, white, 1 / OSR of it in band
        predicted = -20 * np.log10(2 * np.pi * frequency * sigma) + 10 * np.log10(128)
        assert measured == pytest.approx(power_sum_db(predicted, IDEAL_SQNR), abs=1.0)
        results[frequency] = measured
    (slow_tone, slow_sndr), (fast_tone, fast_sndr) = sorted(results.items())
    assert slow_sndr - fast_sndr == pytest.approx(20 * np.log10(fast_tone / slow_tone), abs=0.5)


def test_jitter_moves_the_sampling_instants():
    values = parameters(top={"jitter_s_rms": 1e-7})
    record = simulate(values, "slow", lambda t: t, 4096, ("jitter",), seed=3)
    np.testing.assert_allclose(record.u - np.arange(4096) / FS_SLOW, record.noise["jitter_s"], atol=1e-18)
    assert np.std(record.noise["jitter_s"]) == pytest.approx(1e-7, rel=0.05)


@pytest.mark.parametrize("volts", [0.2937, -0.3113])
@pytest.mark.parametrize("offset", [0.03, -0.05])
def test_comparator_offset_leaves_the_dc_output(volts, offset):
    values = parameters(top={"comparator": {"offset_v": offset, "noise_v_rms": 0.0}})
    record = simulate(values, "slow", lambda t: np.full(t.shape, volts), 8192, ("comparator_offset",))
    plain = simulate(model.ideal_parameters(), "slow", lambda t: np.full(t.shape, volts), 8192, ())
    windows = sinc2_filter(record.bits) * FULL_SCALE

    # x2 less the offset obeys the ideal loop, so x2 moves by the offset...
    assert record.x2.mean() - plain.x2.mean() == pytest.approx(offset, abs=0.1 * abs(offset))
    # ...and the output stays within the second-order bound, which is more
    # than 20 times smaller than the offset
    bound = dc_error_bound(record)
    assert bound < abs(offset) / 20
    assert np.abs(windows - volts).max() <= bound
    assert abs(windows.mean() - volts) <= 2 * np.abs(record.x1).max() / (A1 * windows.size)


def test_comparator_noise_is_shaped():
    # noise at x2 is shaped like the quantisation error, so 1 mV costs under
    # 1 dB, where 1 mV at the input would give 20 log(0.28 / 88e-6) = 70 dB
    values = parameters(top={"comparator": {"offset_v": 0.0, "noise_v_rms": 1e-3}})
    assert sndr(values, ("comparator_noise",)) == pytest.approx(IDEAL_SQNR, abs=1.0)
    louder = parameters(top={"comparator": {"offset_v": 0.0, "noise_v_rms": 50e-3}})
    assert IDEAL_SQNR - sndr(louder, ("comparator_noise",)) > 6


def noisy_case():
    nominal = model.ideal_parameters()["capacitors_f"]
    return parameters(top={"temp_c": 27.0, "jitter_s_rms": 1e-8,
                           "comparator": {"offset_v": 0.0, "noise_v_rms": 1e-3}},
                      capacitors={key: value / 10 for key, value in nominal.items()},
                      amp_noise_inband_v_rms=1e-5)


def test_each_noise_term_has_its_own_stream():
    values = noisy_case()
    signal = lambda t: 0.2 * np.sin(2e3 * t)  # noqa: E731
    every = simulate(values, "slow", signal, 4096, model.NOISE_TERMS, seed=5)
    for term, key in [("ktc", "ktc_input_v"), ("amp_noise", "amp_noise_v"),
                      ("comparator_noise", "comparator_noise_v"), ("jitter", "jitter_s")]:
        alone = simulate(values, "slow", signal, 4096, (term,), seed=5)
        np.testing.assert_array_equal(alone.noise[key], every.noise[key])
        assert np.any(alone.noise[key] != 0)
        others = [other for other in model.NOISE_TERMS if other != term]
        off = simulate(values, "slow", signal, 4096, others, seed=5)
        assert not np.any(off.noise[key])

    again = simulate(values, "slow", signal, 4096, model.NOISE_TERMS, seed=5)
    np.testing.assert_array_equal(again.bits, every.bits)
    other_seed = simulate(values, "slow", signal, 4096, model.NOISE_TERMS, seed=6)
    assert np.any(other_seed.noise["ktc_input_v"] != every.noise["ktc_input_v"])


def test_noise_draws_have_their_equation_sigma():
    values = noisy_case()
    record = simulate(values, "slow", lambda t: np.zeros(np.shape(t)), 65536, model.NOISE_TERMS)
    assert np.std(record.noise["ktc_input_v"]) == pytest.approx(math.sqrt(4 * KT / 0.2e-12), rel=0.02)
    assert np.std(record.noise["ktc_cs2_v"]) == pytest.approx(math.sqrt(4 * KT / 0.04e-12), rel=0.02)
    assert np.std(record.noise["ktc_cf2_v"]) == pytest.approx(math.sqrt(4 * KT / 0.004e-12), rel=0.02)
    assert np.std(record.noise["amp_noise_v"]) == pytest.approx(1e-5 * math.sqrt(128), rel=0.02)
    assert np.std(record.noise["comparator_noise_v"]) == pytest.approx(1e-3, rel=0.02)


# Swing

def test_outputs_clip_at_the_swings():
    values = parameters(swing_o1_v=0.05, swing_o2_v=0.08)
    record = simulate(values, "slow", lambda t: np.full(np.shape(t), 0.6), 4096, ("swing",))
    assert np.abs(record.x1).max() == 0.08
    assert np.abs(record.x2).max() == 0.05
    free = simulate(values, "slow", lambda t: np.full(np.shape(t), 0.6), 4096, ())
    assert np.abs(free.x1).max() > 0.08 and np.abs(free.x2).max() > 0.05


# Parameters

def test_loads_a_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(model.ideal_parameters()))
    loaded = load_parameters(path)
    assert loaded.cs1 == 2e-12
    assert loaded.setting("fast").fs_hz == 1024e3
    assert simulate(path, "slow", lambda t: np.zeros(np.shape(t)), 300, ()).parameters["source"] == str(path)


def without(values, key):
    *parents, last = key.split(".")
    node = values
    for parent in parents:
        node = node[parent]
    del node[last]
    return values


def replaced(values, key, value):
    *parents, last = key.split(".")
    node = values
    for parent in parents:
        node = node[parent]
    node[last] = value
    return values


MISSING = ["corner", "temp_c", "full_scale_v", "capacitors_f", "capacitors_f.ci1", "amp_input_f",
           "comparator.offset_v", "comparator.noise_v_rms", "jitter_s_rms", "settings.fast",
           "settings.slow.tau_phase1_s", "settings.fast.kick_phase2", "settings.slow.swing_o1_v"]


@pytest.mark.parametrize("key", MISSING)
def test_missing_key_names_it(key):
    with pytest.raises(ParameterError, match=re.escape(f"missing key '{key}'")):
        load_parameters(without(model.ideal_parameters(), key))


GARBLED = ["temp_c", "capacitors_f.cs2", "amp_input_f", "comparator.offset_v", "jitter_s_rms",
           "settings.slow.fs_hz", "settings.slow.loop_gain_phase1", "settings.fast.kick_phase1",
           "settings.fast.amp_noise_inband_v_rms"]


@pytest.mark.parametrize("value", ["abc", float("nan"), float("inf"), None, True, [1.0]])
@pytest.mark.parametrize("key", GARBLED)
def test_garbled_value_names_the_key(key, value):
    with pytest.raises(ParameterError, match=re.escape(key)):
        load_parameters(replaced(model.ideal_parameters(), key, value))


POSITIVE = ["vdd", "full_scale_v", "capacitors_f.cs1", "capacitors_f.ci1", "capacitors_f.cs2",
            "capacitors_f.ci2", "capacitors_f.cf2", "amp_input_f"] + [
    f"settings.{name}.{key}" for name in ("slow", "fast")
    for key in ("fs_hz", "gain_two_stage", "gain_one_stage", "loop_gain_phase1", "loop_gain_phase2",
                "tau_phase1_s", "tau_phase2_s", "slew_phase1_v_per_s", "slew_phase2_v_per_s",
                "settle_time_phase1_s", "settle_time_phase2_s", "swing_o1_v", "swing_o2_v")]
NON_NEGATIVE = ["comparator.noise_v_rms", "jitter_s_rms", "settings.slow.amp_noise_inband_v_rms",
                "settings.fast.amp_noise_inband_v_rms"]


@pytest.mark.parametrize("key", POSITIVE)
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_non_positive_value_names_the_key(key, value):
    with pytest.raises(ParameterError, match=re.escape(key)):
        load_parameters(replaced(model.ideal_parameters(), key, value))


@pytest.mark.parametrize("key", NON_NEGATIVE)
def test_negative_noise_names_the_key(key):
    with pytest.raises(ParameterError, match=re.escape(key)):
        load_parameters(replaced(model.ideal_parameters(), key, -1e-9))
    load_parameters(replaced(model.ideal_parameters(), key, 0.0))


def test_signed_values_pass():
    values = model.ideal_parameters()
    values["comparator"]["offset_v"] = -0.004
    values["settings"]["slow"]["kick_phase1"] = -0.02
    values["temp_c"] = -40.0
    load_parameters(values)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(ParameterError, match="temp_c"):
        load_parameters(replaced(model.ideal_parameters(), "temp_c", -300.0))


def test_settle_time_longer_than_the_phase_fails():
    with pytest.raises(ParameterError, match=re.escape("settings.fast.settle_time_phase2_s")):
        load_parameters(replaced(model.ideal_parameters(), "settings.fast.settle_time_phase2_s", 0.6e-6))


@pytest.mark.parametrize("key, misspelt", [
    ("jitter_s_rms", "jiter_s_rms"),
    ("capacitors_f.cs1", "capacitors_f.cs_1"),
    ("comparator.offset_v", "comparator.offset"),
    ("settings.slow.tau_phase1_s", "settings.slow.tau_phase_1_s"),
])
def test_misspelt_key_names_it(key, misspelt):
    values = model.ideal_parameters()
    value = values
    for part in key.split("."):
        value = value[part]
    values = replaced(values, misspelt, value)
    with pytest.raises(ParameterError, match=re.escape(f"unknown key '{misspelt}'")):
        load_parameters(values)
    # the misspelling is reported even where the right key is missing too
    with pytest.raises(ParameterError, match=re.escape(misspelt)):
        load_parameters(without(values, key))


def test_unknown_setting_names_it():
    values = model.ideal_parameters()
    values["settings"]["medium"] = copy.deepcopy(values["settings"]["slow"])
    with pytest.raises(ParameterError, match=re.escape("settings.medium")):
        load_parameters(values)
    with pytest.raises(ParameterError, match="'medium'"):
        simulate(model.ideal_parameters(), "medium", lambda t: t, 300, ())
    with pytest.raises(ParameterError, match="'medium'"):
        model.tone_sndr(model.ideal_parameters(), "medium", -6, 250, 1000)


def test_bad_files_fail(tmp_path):
    with pytest.raises(ParameterError, match="parameters.json"):
        load_parameters(tmp_path / "parameters.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt",')
    with pytest.raises(ParameterError, match="not JSON"):
        load_parameters(garbled)
    nan = tmp_path / "nan.json"
    nan.write_text(json.dumps(replaced(model.ideal_parameters(), "settings.slow.tau_phase2_s", float("nan"))))
    with pytest.raises(ParameterError, match=re.escape("settings.slow.tau_phase2_s")):
        load_parameters(nan)


def test_unknown_term_fails():
    with pytest.raises(ValueError, match="jiter"):
        simulate(model.ideal_parameters(), "slow", lambda t: t, 300, ("jiter",))


# Command line

def test_command_line_prints_sndr_parameters_and_terms(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters(amp_noise_inband_v_rms=300e-6)))
    assert model.main([str(path), "--setting", "slow", "--amplitude-dbfs", "-6", "--tone", "250",
                       "--band", "1000", "--terms", "amp_noise", "--seed", "0"]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ", 1) for line in lines)
    assert lines[0].startswith("sndr_db = ")
    assert float(values["sndr_db"]) == pytest.approx(sndr(parameters(amp_noise_inband_v_rms=300e-6),
                                                          ("amp_noise",)), abs=0.01)
    assert values["terms"] == "amp_noise"
    assert values["source"] == str(path)
    assert float(values["amp_noise_inband_v_rms"]) == 300e-6
    assert float(values["tone_hz"]) == model.coherent_tone(250.0, FS_SLOW, SAMPLES)
    for key in model.SETTING_KEYS:
        assert key in values


def test_command_line_without_terms_is_the_ideal_loop(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(model.ideal_parameters()))
    assert model.main([str(path), "--terms"]) == 0
    values = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert values["terms"] == "none"
    assert float(values["sndr_db"]) == pytest.approx(IDEAL_SQNR, abs=0.01)


def test_command_line_fails_on_a_bad_file(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(without(model.ideal_parameters(), "settings.slow.tau_phase1_s")))
    assert model.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "settings.slow.tau_phase1_s" in captured.err
    assert captured.out == ""
