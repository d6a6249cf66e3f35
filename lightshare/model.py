"""Behavioural model of the lightshare modulator, stepped phase by phase."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from lightshare.decimate import sinc2_filter
from lightshare.spectrum import sndr_db

TERMS = ("gain", "settling", "carry", "ktc", "amp_noise",
         "comparator_offset", "comparator_noise", "jitter", "swing")
NOISE_TERMS = ("ktc", "amp_noise", "comparator_noise", "jitter")
SETTINGS = ("slow", "fast")

OSR = 128
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# rule of each key: positive, non_negative, finite, text, or None for an object
TOP_KEYS = {
    "corner": "text",
    "temp_c": "finite",
    "vdd": "positive",
    "full_scale_v": "positive",
    "capacitors_f": None,
    "amp_input_f": "positive",
    "comparator": None,
    "jitter_s_rms": "non_negative",
    "settings": None,
}
CAPACITOR_KEYS = {"cs1": "positive", "ci1": "positive", "cs2": "positive",
                  "ci2": "positive", "cf2": "positive"}
COMPARATOR_KEYS = {"offset_v": "finite", "noise_v_rms": "non_negative"}
SETTING_KEYS = {
    "fs_hz": "positive",
    "gain_two_stage": "positive",
    "gain_one_stage": "positive",
    "loop_gain_phase1": "positive",
    "loop_gain_phase2": "positive",
    "tau_phase1_s": "positive",
    "tau_phase2_s": "positive",
    "slew_phase1_v_per_s": "positive",
    "slew_phase2_v_per_s": "positive",
    "settle_time_phase1_s": "positive",
    "settle_time_phase2_s": "positive",
    "amp_noise_inband_v_rms": "non_negative",
    "swing_o1_v": "positive",
    "swing_o2_v": "positive",
    "kick_phase1": "finite",
    "kick_phase2": "finite",
}


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Setting:
    name: str
    fs_hz: float
    gain_two_stage: float
    gain_one_stage: float
    loop_gain_phase1: float
    loop_gain_phase2: float
    tau_phase1_s: float
    tau_phase2_s: float
    slew_phase1_v_per_s: float
    slew_phase2_v_per_s: float
    settle_time_phase1_s: float
    settle_time_phase2_s: float
    amp_noise_inband_v_rms: float
    swing_o1_v: float
    swing_o2_v: float
    kick_phase1: float
    kick_phase2: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    vdd: float
    full_scale_v: float
    cs1: float
    ci1: float
    cs2: float
    ci2: float
    cf2: float
    amp_input_f: float
    comparator_offset_v: float
    comparator_noise_v_rms: float
    jitter_s_rms: float
    settings: dict = field(repr=False)
    source: str = "dict"

    def setting(self, name):
        if name not in self.settings:
            raise ParameterError(f"unknown setting {name!r} (known: {', '.join(SETTINGS)})")
        return self.settings[name]

    def flat(self, name):
        """Every value that a run of one setting uses, by name."""
        values = {"source": self.source, "corner": self.corner, "setting": name}
        for item in fields(self):
            if item.name not in ("settings", "source", "corner"):
                values[item.name] = getattr(self, item.name)
        for item in fields(Setting):
            if item.name != "name":
                values[item.name] = getattr(self.setting(name), item.name)
        return values


@dataclass
class Record:
    bits: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    u: np.ndarray
    noise: dict
    parameters: dict
    terms: tuple
    seed: int


# Parameters

def checked(value, key, rule):
    if rule == "text":
        if not isinstance(value, str) or not value.strip():
            raise ParameterError(f"{key}: expected a non-empty name, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{key}: value is not finite ({value!r})")
    if rule == "positive" and not value > 0:
        raise ParameterError(f"{key}: must be positive, got {value!r}")
    if rule == "non_negative" and value < 0:
        raise ParameterError(f"{key}: must not be negative, got {value!r}")
    return value


def checked_section(data, keys, prefix):
    if not isinstance(data, dict):
        raise ParameterError(f"{prefix.rstrip('.') or 'parameters'}: expected an object, got {data!r}")
    for key in data:
        if key not in keys:
            raise ParameterError(f"unknown key {prefix + str(key)!r}")
    for key in keys:
        if key not in data:
            raise ParameterError(f"missing key {prefix + key!r}")
    return {key: data[key] if rule is None else checked(data[key], prefix + key, rule)
            for key, rule in keys.items()}


def load_parameters(source):
    """Validated parameters from a parameters.json path or an equal dict."""
    if isinstance(source, Parameters):
        return source
    if isinstance(source, dict):
        data, origin = source, "dict"
    else:
        origin = str(source)
        try:
            data = json.loads(Path(source).read_text())
        except OSError as error:
            raise ParameterError(f"{origin}: {error.strerror or error}") from None
        except json.JSONDecodeError as error:
            raise ParameterError(f"{origin}: not JSON ({error})") from None

    top = checked_section(data, TOP_KEYS, "")
    capacitors = checked_section(top["capacitors_f"], CAPACITOR_KEYS, "capacitors_f.")
    comparator = checked_section(top["comparator"], COMPARATOR_KEYS, "comparator.")
    if top["temp_c"] < -ZERO_CELSIUS:
        raise ParameterError(f"temp_c: below absolute zero, got {top['temp_c']!r}")

    settings = {}
    blocks = checked_section(top["settings"], dict.fromkeys(SETTINGS), "settings.")
    for name in SETTINGS:
        prefix = f"settings.{name}."
        values = checked_section(blocks[name], SETTING_KEYS, prefix)
        for phase in (1, 2):
            key = f"settle_time_phase{phase}_s"
            if values[key] > 0.5 / values["fs_hz"]:
                raise ParameterError(f"{prefix}{key}: {values[key]!r} s is longer than half "
                                     f"a period at {values['fs_hz']!r} Hz")
        settings[name] = Setting(name=name, **values)

    return Parameters(
        corner=top["corner"], temp_c=top["temp_c"], vdd=top["vdd"],
        full_scale_v=top["full_scale_v"], **capacitors, amp_input_f=top["amp_input_f"],
        comparator_offset_v=comparator["offset_v"],
        comparator_noise_v_rms=comparator["noise_v_rms"],
        jitter_s_rms=top["jitter_s_rms"], settings=settings, source=origin,
    )


def ideal_parameters():
    """Nominal capacitors and every term inert, as a parameters.json dict.

    The corner sits at 0 K so that kT/C is zero while the capacitors keep
    their nominal values and exact ratios.
    """
    def setting(fs):
        return {
            "fs_hz": fs,
            "gain_two_stage": 1e30, "gain_one_stage": 1e30,
            "loop_gain_phase1": 1e30, "loop_gain_phase2": 1e30,
            "tau_phase1_s": 1e-30, "tau_phase2_s": 1e-30,
            "slew_phase1_v_per_s": 1e40, "slew_phase2_v_per_s": 1e40,
            "settle_time_phase1_s": 0.5 / fs, "settle_time_phase2_s": 0.5 / fs,
            "amp_noise_inband_v_rms": 0.0,
            "swing_o1_v": 1e3, "swing_o2_v": 1e3,
            "kick_phase1": 0.0, "kick_phase2": 0.0,
        }

    return {
        "corner": "ideal", "temp_c": -ZERO_CELSIUS, "vdd": 1.8, "full_scale_v": 0.8,
        "capacitors_f": {"cs1": 2e-12, "ci1": 20e-12, "cs2": 0.4e-12,
                         "ci2": 1e-12, "cf2": 0.04e-12},
        "amp_input_f": 0.3e-12,
        "comparator": {"offset_v": 0.0, "noise_v_rms": 0.0},
        "jitter_s_rms": 0.0,
        "settings": {"slow": setting(256000.0), "fast": setting(1024000.0)},
    }


def check_terms(terms):
    if isinstance(terms, str):
        terms = (terms,)
    terms = tuple(terms)
    for term in terms:
        if term not in TERMS:
            raise ValueError(f"unknown term {term!r} (known: {', '.join(TERMS)})")
    return terms


# Loop

def settle(start, target, tau, slew, time):
    """Output at the end of a phase that moves from start toward target.

    Linear settling with tau, or slewing at slew first where the step needs a
    faster start than slew allows (Malcovati's integrator model). The part of
    the step that is not made is lost.
    """
    step = target - start
    size = abs(step)
    if size <= slew * tau:
        return target - step * math.exp(-time / tau)
    direction = 1.0 if step > 0 else -1.0
    slewing = size / slew - tau
    if time <= slewing:
        return start + direction * slew * time
    return target - direction * slew * tau * math.exp(-(time - slewing) / tau)


def noise_streams(seed):
    streams = np.random.SeedSequence(seed).spawn(len(NOISE_TERMS))
    return {term: np.random.default_rng(stream) for term, stream in zip(NOISE_TERMS, streams)}


def simulate(parameters, setting, signal, samples, terms=TERMS, seed=0):
    """Run the loop for a number of periods on signal(t), t in seconds."""
    parameters = load_parameters(parameters)
    terms = check_terms(terms)
    chosen = parameters.setting(setting)
    samples = int(samples)
    if samples < 1:
        raise ValueError(f"samples must be at least 1, got {samples}")
    on = set(terms)

    FS = parameters.full_scale_v
    Cs1, Ci1 = parameters.cs1, parameters.ci1
    Cs2, Ci2, Cf2 = parameters.cs2, parameters.ci2, parameters.cf2
    Cp = parameters.amp_input_f
    a1, a2, b2 = Cs1 / Ci1, Cs2 / Ci2, Cf2 / Ci2
    fs = chosen.fs_hz
    T = parameters.temp_c + ZERO_CELSIUS
    kT = BOLTZMANN * T

    # an inert term takes the value that leaves its equation exact
    inf = math.inf
    T0_two = chosen.loop_gain_phase1 if "gain" in on else inf
    T0_one = chosen.loop_gain_phase2 if "gain" in on else inf
    A_two = chosen.gain_two_stage if "carry" in on else inf
    A_one = chosen.gain_one_stage if "carry" in on else inf
    kick1 = chosen.kick_phase1 if "carry" in on else 0.0
    kick2 = chosen.kick_phase2 if "carry" in on else 0.0
    offset = parameters.comparator_offset_v if "comparator_offset" in on else 0.0
    swing_o1 = chosen.swing_o1_v if "swing" in on else inf
    swing_o2 = chosen.swing_o2_v if "swing" in on else inf
    settling = "settling" in on
    tau1, tau2 = chosen.tau_phase1_s, chosen.tau_phase2_s
    SR1, SR2 = chosen.slew_phase1_v_per_s, chosen.slew_phase2_v_per_s
    t1, t2 = chosen.settle_time_phase1_s, chosen.settle_time_phase2_s

    # noise, drawn up front from one stream a term
    streams = noise_streams(seed)
    zeros = np.zeros(samples)

    def draw(term, sigma):
        return streams[term].normal(0.0, sigma, samples) if term in on else zeros

    ktc_input = draw("ktc", math.sqrt(2 * kT / Cs1))
    ktc_dac = draw("ktc", math.sqrt(2 * kT / Cs1))
    ktc_cs2 = draw("ktc", math.sqrt(4 * kT / Cs2))
    ktc_cf2 = draw("ktc", math.sqrt(4 * kT / Cf2))
    amp = draw("amp_noise", chosen.amp_noise_inband_v_rms * math.sqrt(OSR))
    comparator = draw("comparator_noise", parameters.comparator_noise_v_rms)
    jitter = draw("jitter", parameters.jitter_s_rms)

    # sampled input
    times = np.arange(samples) / fs + jitter
    u = np.broadcast_to(np.asarray(signal(times), dtype=float), times.shape).copy()
    if not np.all(np.isfinite(u)):
        raise ValueError("signal gives non-finite values")
    u_in = (u + ktc_input + ktc_dac + amp).tolist()
    n_cs2, n_cf2, n_cmp = ktc_cs2.tolist(), ktc_cf2.tolist(), comparator.tolist()

    p1, p2 = Cp / Ci1, Cp / Ci2
    leak1, leak2 = 1 + 1 / T0_two, 1 + 1 / T0_one
    bits, x1s, x2s = [0.0] * samples, [0.0] * samples, [0.0] * samples
    x1 = x2 = 0.0
    for n in range(samples):
        # decision on x2 at the start of phase 1
        v = 1.0 if x2 - offset + n_cmp[n] >= 0 else -1.0

        # phase 1: Cs1 into Ci1, two-stage amplifier
        # The floating Miller plate moves where the step starts, so the kick
        # shows only where settling is incomplete.
        ve2 = -x2 / A_one
        final = (x1 + a1 * (u_in[n] - v * FS) + p1 * ve2) / leak1
        if settling:
            final = settle(x1 + kick1 * x2, final, tau1, SR1, t1)
        x1 = min(max(final, -swing_o2), swing_o2)

        # phase 2: Cs2 and Cf2 into Ci2, one-stage amplifier
        ve1 = -x1 / A_two
        final = (x2 + (a2 * (x1 + n_cs2[n]) - b2 * (v * FS + n_cf2[n])) + p2 * ve1) / leak2
        if settling:
            final = settle(x2 + kick2 * x1, final, tau2, SR2, t2)
        x2 = min(max(final, -swing_o1), swing_o1)

        bits[n], x1s[n], x2s[n] = v, x1, x2

    noise = {"ktc_input_v": ktc_input + ktc_dac, "ktc_cs2_v": ktc_cs2, "ktc_cf2_v": ktc_cf2,
             "amp_noise_v": amp, "comparator_noise_v": comparator, "jitter_s": jitter}
    return Record(bits=np.array(bits), x1=np.array(x1s), x2=np.array(x2s), u=u, noise=noise,
                  parameters=parameters.flat(setting), terms=terms, seed=seed)


# Figures

def coherent_tone(tone_hz, fs, samples):
    """Nearest frequency with an odd number of cycles in the record."""
    cycles = max(1, 2 * int(math.floor(tone_hz * samples / fs / 2)) + 1)
    return cycles * fs / samples


def tone_sndr(parameters, setting, amplitude_dbfs, tone_hz, band_hz,
              samples=65536, terms=TERMS, seed=0):
    parameters = load_parameters(parameters)
    fs = parameters.setting(setting).fs_hz
    tone = coherent_tone(tone_hz, fs, samples)
    amplitude = parameters.full_scale_v * 10 ** (amplitude_dbfs / 20)
    record = simulate(parameters, setting, lambda t: amplitude * np.sin(2 * np.pi * tone * t),
                      samples, terms, seed)
    return {
        "sndr_db": sndr_db(record.bits, fs, band_hz, tone_hz=tone),
        "amplitude_dbfs": amplitude_dbfs,
        "tone_hz": tone,
        "band_hz": band_hz,
        "samples": samples,
        "seed": seed,
        "terms": record.terms,
        "parameters": record.parameters,
    }


def dc_windows(parameters, setting, volts, samples, terms=TERMS, seed=0):
    """Sinc-squared outputs of a DC run, in volts."""
    parameters = load_parameters(parameters)
    record = simulate(parameters, setting, lambda t: np.full(np.shape(t), float(volts)),
                      samples, terms, seed)
    return sinc2_filter(record.bits) * parameters.full_scale_v


# Command line

def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m lightshare.model",
                                  description="SNDR of a tone through the behavioural model")
    top.add_argument("parameters", help="parameters.json of one corner")
    top.add_argument("--setting", default="slow", help="slow or fast")
    top.add_argument("--amplitude-dbfs", type=float, default=-6.0)
    top.add_argument("--tone", type=float, default=250.0, help="tone in Hz, moved to an odd bin")
    top.add_argument("--band", type=float, help="band edge in Hz (default fs / 256)")
    top.add_argument("--samples", type=int, default=65536)
    top.add_argument("--terms", nargs="*", default=list(TERMS),
                     help="terms to include, none for the ideal loop (default all)")
    top.add_argument("--seed", type=int, default=0)
    args = top.parse_args(argv)

    terms = [term for item in args.terms for term in item.split(",") if term and term != "none"]
    try:
        parameters = load_parameters(args.parameters)
        band = args.band or parameters.setting(args.setting).fs_hz / (2 * OSR)
        result = tone_sndr(parameters, args.setting, args.amplitude_dbfs, args.tone, band,
                           args.samples, terms, args.seed)
    except ValueError as error:
        print(f"lightshare.model: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result['sndr_db']:.2f}")
    for key in ("amplitude_dbfs", "tone_hz", "band_hz", "samples", "seed"):
        print(f"{key} = {result[key]:.10g}")
    print(f"terms = {','.join(result['terms']) or 'none'}")
    for key, value in result["parameters"].items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
