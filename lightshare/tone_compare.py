"""Shaped noise of transistor tone records against the model on the same input.

Run as: python3 -m lightshare.tone_compare --record BITSTREAM PARAMETERS [--record ...]
"""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lightshare.bitstream import crossing_times
from lightshare.post import Record, supply
from lightshare.spectrum import noise_dbfs, windowed_power

# the samples that lightshare.post tone reads
SKIP = 20
SAMPLES = 4096
# octaves from the band edge, fs/256, up to fs/8
OCTAVES = 5
LIMIT_DB = 3.0
SPREAD_SEEDS = 16
# rms of the random moves of cs1, cs2 and cf2 in the ratio scatter, about the
# size by which a1 and a2 fitted to the 256 kHz ss_cold record differ from 0.1
# and 0.4
RATIO_SCATTER = 0.005
DECISION_STEPS = Path(__file__).resolve().parents[1] / "benches" / "decision_steps.inc"
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


@dataclass
class ToneRecord:
    path: Path
    corner: str
    bits: np.ndarray
    inputs: np.ndarray
    fs: float
    figures: list


@dataclass
class Comparison:
    record: ToneRecord
    setting: str
    parameters: dict
    sources: dict
    terms: tuple
    commit: str
    edges: np.ndarray
    transistors: np.ndarray
    model: np.ndarray
    ideal: np.ndarray
    noise_spread: np.ndarray
    ratio_spread: np.ndarray
    spectra: dict
    seeds: int

    @property
    def difference(self):
        return self.model - self.transistors

    @property
    def worst(self):
        return int(np.argmax(np.abs(self.difference)))

    @property
    def missed(self):
        return np.abs(self.difference) > LIMIT_DB


def record_commit(path):
    """The commit that make wrote beside a record it ran (OUT/commit.txt), or ''."""
    parts = Path(path).resolve().parents
    if len(parts) > 3:
        stamp = parts[3] / "commit.txt"
        if stamp.is_file():
            text = stamp.read_text().strip()
            return f"commit {text}" if text else ""
    return ""


def record_corner(path):
    """The corner of a signoff sim record, from its folder (spec/BENCH/CORNER/), or ''."""
    path = Path(path)
    parts = path.resolve().parent.parts
    if len(parts) >= 3 and parts[-3] == "spec":
        return parts[-1]
    return ""


def read_record(path, vdd):
    """Valid bits of a tone record and the differential input where Cs1 took it."""
    record = Record(str(path), vdd, {"bit": "bit", "inp": "inp", "inn": "inn"})
    bits = record.bits(vdd).astype(float)
    if record.times.size < 2:
        raise ValueError(f"{path}: {record.times.size} valid samples")

    # Cs1 takes the input where p2 falls, about 1.4 ns after the rising clk
    # edge that starts the period whose bit is read at the next falling edge.
    # The fall of p2 kicks the pins by up to 2 mV (notes/tone-pin-kick.md), so
    # the input is read at the rising edge, where they have settled.
    rises = crossing_times(record.time, record.clk, vdd / 2, rising=True)
    before = np.searchsorted(rises, record.times) - 1
    if before[0] < 0:
        raise ValueError(f"{path}: no rising clk edge before the first valid sample")
    differential = record.column("inp") - record.column("inn")
    inputs = np.interp(rises[before], record.time, differential)

    fs = 1 / float(np.median(np.diff(record.times)))
    return ToneRecord(Path(path), record_corner(path), bits, inputs, fs, list(record.figures))


def octave_edges(fs):
    return fs / 256 * 2.0 ** np.arange(OCTAVES + 1)


def octave_noise(bits, fs, edges):
    return np.array([noise_dbfs(bits, fs, low, high) for low, high in zip(edges[:-1], edges[1:])])


def spectrum_dbfs(bits, fs):
    """Power of each bin against a full-scale sine, as noise_dbfs reads it."""
    power = windowed_power(bits, fs)
    n = np.asarray(bits).size
    reference = windowed_power(np.sin(2 * np.pi * (n // 4) * np.arange(n) / n), fs).sum()
    frequency = np.arange(power.size) * fs / n
    with np.errstate(divide="ignore"):
        return frequency, 10 * np.log10(power / reference)


def model_setting(parameters, fs):
    """The model's speed setting whose sampling rate is the record's."""
    for name, setting in parameters["settings"].items():
        if abs(setting["fs_hz"] / fs - 1) < 0.01:
            return name
    rates = ", ".join(f"{name} {setting['fs_hz']:g} Hz" for name, setting in parameters["settings"].items())
    raise ValueError(f"the record samples at {fs:.6g} Hz, the parameters have {rates}")


def run_model(model, parameters, setting, inputs, terms, seed):
    """Model bits from reset on the record's own input samples."""
    fs = parameters["settings"][setting]["fs_hz"]
    grid = np.arange(inputs.size) / fs

    def signal(time):
        return np.interp(time, grid, inputs)

    result = model.simulate(model.load_parameters(parameters), setting, signal, inputs.size,
                            terms=terms, seed=seed)
    bits = np.asarray(result.bits, dtype=float)
    if bits.shape != inputs.shape:
        raise ValueError(f"the model gave {bits.size} bits for {inputs.size} samples")
    return bits


def bench_comparator_noise(path=DECISION_STEPS):
    """The comparator noise that the whole-modulator benches draw, in volts rms."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    found = re.search(r"^\.param\s.*\bcomparator_noise=([0-9.]+(?:e-?[0-9]+)?)([mun]?)\b", text,
                      re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError(f"{path}: no .param comparator_noise")
    return float(found.group(1)) * SUFFIXES[found.group(2).lower()]


def moved_ratios(parameters, seed):
    """A copy of the parameters with cs1, cs2 and cf2 each moved at random."""
    moved = json.loads(json.dumps(parameters))
    draws = np.random.default_rng(seed).normal(0.0, RATIO_SCATTER, 3)
    for name, draw in zip(("cs1", "cs2", "cf2"), draws):
        moved["capacitors_f"][name] *= 1 + draw
    return moved


def read_parameters(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    sources_path = path.with_name("parameters_sources.json")
    sources = json.loads(sources_path.read_text()) if sources_path.is_file() else {}
    return parameters, sources.get("sources", sources)


def compare(model, record, parameters, sources, commit, skip=SKIP, samples=SAMPLES, spread_seeds=SPREAD_SEEDS):
    corner = parameters.get("corner", "")
    if record.corner and corner != record.corner:
        raise ValueError(f"{record.path}: a record at {record.corner} against parameters of {corner!r}")
    if record.bits.size < skip + samples:
        raise ValueError(f"{record.path}: {record.bits.size} valid samples, the comparison reads "
                         f"{samples} after {skip}")
    setting = model_setting(parameters, record.fs)
    fs = parameters["settings"][setting]["fs_hz"]
    edges = octave_edges(fs)
    window = slice(skip, skip + samples)
    model.load_parameters(parameters)

    # every term but the noise, which the transistors in a transient lack
    terms = tuple(term for term in model.TERMS if term not in model.NOISE_TERMS)
    inputs = record.inputs[: skip + samples]
    bits = run_model(model, parameters, setting, inputs, terms, seed=0)
    ideal = run_model(model, parameters, setting, inputs, (), seed=0)
    transistors = record.bits[window]

    # The octaves of one 4,096-sample record move by a dB or more with any
    # small change of the loop's path, so two scatters are printed beside
    # them: the model with the benches' own comparator noise (a seeded source
    # in the transistor records) at several seeds, and the model with its
    # capacitor ratios moved by RATIO_SCATTER at as many seeds
    noise_scatter = np.full((1, OCTAVES), np.nan)
    ratio_scatter = np.full((1, OCTAVES), np.nan)
    if spread_seeds:
        noisy = json.loads(json.dumps(parameters))
        noisy["comparator"]["noise_v_rms"] = bench_comparator_noise()
        noise_scatter = np.array([
            octave_noise(run_model(model, noisy, setting, inputs, terms + ("comparator_noise",), seed)[window],
                         fs, edges)
            for seed in range(1, spread_seeds + 1)
        ])
        ratio_scatter = np.array([
            octave_noise(run_model(model, moved_ratios(parameters, seed), setting, inputs, terms, 0)[window],
                         fs, edges)
            for seed in range(1, spread_seeds + 1)
        ])

    spectra = {"transistors": spectrum_dbfs(transistors, fs), "model": spectrum_dbfs(bits[window], fs)}
    return Comparison(record, setting, parameters, sources, terms, commit, edges,
                      octave_noise(transistors, fs, edges), octave_noise(bits[window], fs, edges),
                      octave_noise(ideal[window], fs, edges), np.std(noise_scatter, axis=0),
                      np.std(ratio_scatter, axis=0), spectra, spread_seeds)


def flatten(parameters, setting):
    """The parameters that a run at one setting uses, as (key, value) pairs."""
    rows = []
    for key, value in parameters.items():
        if key == "settings":
            rows += [(f"settings.{setting}.{name}", item) for name, item in value[setting].items()]
        elif isinstance(value, dict):
            rows += [(f"{key}.{name}", item) for name, item in value.items()]
        else:
            rows.append((key, value))
    return rows


def source_of(sources, key):
    for candidate in (key, key.split(".")[-1]):
        if candidate in sources:
            return sources[candidate]
    return ""


def report(comparison, model, label):
    record = comparison.record
    fs = comparison.parameters["settings"][comparison.setting]["fs_hz"]
    corner = comparison.parameters.get("corner", "?")
    lines = [
        f"== {label}",
        f"record = {record.path}",
        f"transistors: corner {record.corner or corner}, {fs / 1e3:g} kHz, {comparison.commit}",
        f"model: corner {corner}, setting {comparison.setting}, from reset on the record's input",
        f"samples = {SAMPLES} (valid samples {SKIP} to {SKIP + SAMPLES - 1} of {record.bits.size})",
    ]
    lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in record.figures]
    lines.append("")
    lines.append(f"{'octave (Hz)':>15}  {'transistors':>11}  {'model':>7}  {'model-tr':>8}  "
                 f"{'noise sd':>8}  {'ratio sd':>8}  {'ideal':>7}  within {LIMIT_DB:g} dB")
    for number in range(OCTAVES):
        low, high = comparison.edges[number], comparison.edges[number + 1]
        verdict = "MISS" if comparison.missed[number] else "yes"
        lines.append(f"{low:7.0f}-{high:<7.0f}  {comparison.transistors[number]:11.1f}  "
                     f"{comparison.model[number]:7.1f}  {comparison.difference[number]:+8.1f}  "
                     f"{comparison.noise_spread[number]:8.1f}  {comparison.ratio_spread[number]:8.1f}  "
                     f"{comparison.ideal[number]:7.1f}  {verdict}")
    lines.append("(dBFS, mean of one bin against a full-scale sine. The sd columns are the standard deviation "
                 f"of the model's octave over {comparison.seeds} runs, with the benches' comparator noise of "
                 f"{1e3 * bench_comparator_noise():.2g} mV rms at as many seeds, or with cs1, cs2 and cf2 "
                 f"moved by {100 * RATIO_SCATTER:g}% rms; ideal is the model with no term.)")
    lines.append("")
    worst = comparison.worst
    lines.append(f"worst_difference_db = {comparison.difference[worst]:+.2f}")
    lines.append(f"worst_octave_hz = {comparison.edges[worst]:.0f} to {comparison.edges[worst + 1]:.0f}")
    lines.append(f"octaves_missed = {int(comparison.missed.sum())} of {OCTAVES}")
    off = [term for term in model.TERMS if term not in comparison.terms]
    lines.append(f"model_terms = {' '.join(comparison.terms)} (off: {' '.join(off)})")
    capacitors = comparison.parameters["capacitors_f"]
    lines.append(f"model_a1 = {capacitors['cs1'] / capacitors['ci1']:.6g}")
    lines.append(f"model_a2 = {capacitors['cs2'] / capacitors['ci2']:.6g}")
    lines.append(f"model_b2 = {capacitors['cf2'] / capacitors['ci2']:.6g}")
    for key, value in flatten(comparison.parameters, comparison.setting):
        source = source_of(comparison.sources, key)
        text = f"{value:.6g}" if isinstance(value, (int, float)) and not isinstance(value, bool) else str(value)
        lines.append(f"parameter {key} = {text}" + (f"  [{source}]" if source else ""))
    return "\n".join(lines)


def plot(path, comparisons, labels):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(comparisons), 1, figsize=(6.4, 2.4 * len(comparisons)), dpi=100,
                                squeeze=False)
    for row, (comparison, label) in enumerate(zip(comparisons, labels)):
        panel = axes[row][0]
        for name, style in (("transistors", dict(color="black", linewidth=0.6)),
                            ("model", dict(color="tab:red", linewidth=0.6, alpha=0.8))):
            frequency, power = comparison.spectra[name]
            panel.semilogx(frequency[1:], power[1:], label=name, **style)
        for number in range(OCTAVES):
            middle = np.sqrt(comparison.edges[number] * comparison.edges[number + 1])
            panel.plot([comparison.edges[number], comparison.edges[number + 1]],
                       [comparison.transistors[number]] * 2, color="black", linewidth=2)
            panel.plot([comparison.edges[number], comparison.edges[number + 1]],
                       [comparison.model[number]] * 2, color="tab:red", linewidth=2)
            panel.text(middle, comparison.transistors[number] + 4, f"{comparison.difference[number]:+.1f}",
                       ha="center", fontsize=7)
        for edge in comparison.edges:
            panel.axvline(edge, color="grey", linewidth=0.3)
        panel.set_xlim(comparison.edges[0] / 8, comparison.edges[-1] * 2)
        panel.set_ylim(-140, 0)
        panel.set_ylabel("dBFS per bin")
        panel.set_title(label, fontsize=8)
        panel.grid(True, which="major", linewidth=0.3)
        panel.legend(fontsize=7, loc="upper left")
    axes[-1][0].set_xlabel("frequency (Hz); bars: octave means, figures: model less transistors (dB)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def label_of(comparison):
    fs = comparison.parameters["settings"][comparison.setting]["fs_hz"]
    corner = comparison.record.corner or comparison.parameters.get("corner", "?")
    return f"{corner}, {fs / 1e3:g} kHz: transistors ({comparison.commit}) and model (noise off)"


def parser():
    top = argparse.ArgumentParser(prog="python3 -m lightshare.tone_compare", description=__doc__.splitlines()[0])
    top.add_argument("--record", nargs=2, action="append", required=True, metavar=("BITSTREAM", "PARAMETERS"),
                     help="a tone record's bitstream.txt and the parameters.json of its corner; may repeat")
    top.add_argument("--commit", action="append", default=[], metavar="TEXT",
                     help="the circuit each record was run on (once, or once a record; default the "
                     "commit.txt that make writes beside a record it runs)")
    top.add_argument("--plot", metavar="PNG", help="spectra of every record against the model")
    top.add_argument("--seeds", type=int, default=SPREAD_SEEDS, metavar="N",
                     help=f"runs of each of the model's scatters (default {SPREAD_SEEDS}, 0 for none)")
    top.add_argument("--vdd", type=float, help="supply for the bit reads (default SIGNOFF_VDDD, else 1.8)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if len(args.commit) not in (0, 1, len(args.record)):
        print("lightshare.tone_compare: give --commit once or once for each --record", file=sys.stderr)
        return 2
    if len(args.commit) == 1:
        commits = args.commit * len(args.record)
    elif args.commit:
        commits = args.commit
    else:
        commits = [record_commit(path) or "commit not recorded" for path, _ in args.record]
    try:
        from lightshare import model

        vdd = supply(args.vdd)
        comparisons, labels = [], []
        for (bitstream, parameters_path), commit in zip(args.record, commits):
            parameters, sources = read_parameters(parameters_path)
            record = read_record(bitstream, vdd)
            comparison = compare(model, record, parameters, sources, commit, spread_seeds=args.seeds)
            label = label_of(comparison)
            print(report(comparison, model, label), flush=True)
            print()
            comparisons.append(comparison)
            labels.append(label)
        if args.plot:
            plot(args.plot, comparisons, labels)
    except (ValueError, KeyError, ImportError, OSError) as error:
        print(f"lightshare.tone_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
