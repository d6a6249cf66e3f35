"""SNDR against input amplitude from the model, with dynamic range and figure of merit.

Run as: python3 -m lightshare.sweeps --parameters CORNER=PARAMETERS [...] [--power CORNER:SPEED=RUN_LOG ...]
"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# -6 dBFS joins the sweep for the specification's SNDR point
AMPLITUDES_DBFS = tuple(range(-80, 1, 5)) + (-6, -3, -2, -1)
SPEEDS = {
    "slow": {"band_hz": 1000.0, "tone_hz": 250.0},
    "fast": {"band_hz": 4000.0, "tone_hz": 1000.0},
}
SAMPLES = 65536
SEED = 1
# The SNDR rises by a dB a dB from the bottom of the sweep up to here, and
# the line through these points is carried down to 0 dB for the range
FIT_TOP_DBFS = -40
POWER_FIGURE = re.compile(r"^\s*p_total_uw\s*=\s*(\S+)", re.MULTILINE)


@dataclass
class Curve:
    corner: str
    speed: str
    amplitudes: np.ndarray
    sndr: np.ndarray
    terms: tuple
    power_w: float = math.nan
    power_source: str = ""
    fit: tuple = field(default=(math.nan, math.nan))
    tone_hz: float = math.nan

    @property
    def band_hz(self):
        return SPEEDS[self.speed]["band_hz"]

    @property
    def dynamic_range_db(self):
        slope, intercept = self.fit
        return intercept / slope

    @property
    def peak(self):
        index = int(np.argmax(self.sndr))
        return float(self.amplitudes[index]), float(self.sndr[index])

    @property
    def fom_db(self):
        if not self.power_w > 0:
            return math.nan
        return self.dynamic_range_db + 10 * math.log10(self.band_hz / self.power_w)


def low_amplitude_fit(amplitudes, sndr, top=FIT_TOP_DBFS):
    """Slope and intercept of the least-squares line of SNDR on amplitude
    through the points at or below top."""
    low = amplitudes <= top
    if low.sum() < 3:
        raise ValueError(f"{int(low.sum())} points at or below {top} dBFS, the fit needs 3")
    slope, intercept = np.polyfit(amplitudes[low], sndr[low], 1)
    if not slope > 0:
        raise ValueError(f"the SNDR falls with amplitude below {top} dBFS (slope {slope:.3g} dB/dB)")
    return float(slope), float(intercept)


def sweep(model, parameters, corner, speed, samples=SAMPLES, seed=SEED, amplitudes=AMPLITUDES_DBFS):
    amplitudes = np.array(sorted(amplitudes), dtype=float)
    tone = SPEEDS[speed]
    loaded = model.load_parameters(parameters)
    values, terms, tone_hz = [], None, math.nan
    for amplitude in amplitudes:
        result = model.tone_sndr(loaded, speed, float(amplitude), tone["tone_hz"], tone["band_hz"],
                                 samples=samples, terms=model.TERMS, seed=seed)
        value = float(result["sndr_db"])
        if not math.isfinite(value):
            raise ValueError(f"{corner} {speed} at {amplitude:g} dBFS: SNDR is {value}")
        values.append(value)
        terms = tuple(result.get("terms", model.TERMS))
        tone_hz = float(result.get("tone_hz", tone["tone_hz"]))
    sndr = np.array(values)
    return Curve(corner, speed, amplitudes, sndr, terms, fit=low_amplitude_fit(amplitudes, sndr), tone_hz=tone_hz)


def read_power(path):
    """Average power in watts from a power bench's run.log, or from the one
    run.log under a signoff sim folder."""
    path = Path(path)
    if path.is_dir():
        logs = sorted(path.glob("spec/power/*/run.log"))
        if len(logs) != 1:
            raise ValueError(f"{path}: {len(logs)} power runs under spec/power, expected one")
        path = logs[0]
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    found = POWER_FIGURE.findall(text)
    if not found:
        raise ValueError(f"{path}: no p_total_uw line")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"{path}: p_total_uw is not a number: {found[-1]!r}") from None
    if not 0 < value < 1e5:
        raise ValueError(f"{path}: p_total_uw = {value} is not a power")
    return value * 1e-6


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text!r}")
    return corner, path


def power_argument(text):
    key, separator, path = text.partition("=")
    corner, colon, speed = key.partition(":")
    if not separator or not colon or speed not in SPEEDS or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER:slow=RUN_LOG or CORNER:fast=RUN_LOG, got {text!r}")
    return (corner, speed), path


def table(curves):
    header = "amplitude dBFS" + "".join(f"  {curve.corner + ' ' + curve.speed:>12}" for curve in curves)
    lines = [header]
    for row, amplitude in enumerate(curves[0].amplitudes):
        lines.append(f"{amplitude:14.0f}" + "".join(f"  {curve.sndr[row]:12.1f}" for curve in curves))
    return lines


def summary(curves):
    lines = [f"{'corner':8} {'speed':5} {'band Hz':>7} {'peak SNDR dB':>12} {'at dBFS':>7} {'-6 dBFS':>7} "
             f"{'slope':>5} {'DR dB':>6} {'P uW':>6} {'FOM dB':>6}"]
    for curve in curves:
        at, peak = curve.peak
        six = np.flatnonzero(curve.amplitudes == -6)
        at_six = f"{curve.sndr[six[0]]:7.1f}" if six.size else f"{'-':>7}"
        power = f"{curve.power_w * 1e6:6.1f}" if curve.power_w > 0 else f"{'none':>6}"
        fom = f"{curve.fom_db:6.1f}" if math.isfinite(curve.fom_db) else f"{'-':>6}"
        lines.append(f"{curve.corner:8} {curve.speed:5} {curve.band_hz:7.0f} {peak:12.1f} {at:7.0f} {at_six} "
                     f"{curve.fit[0]:5.2f} {curve.dynamic_range_db:6.1f} {power} {fom}")
    return lines


def plot(path, curves, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {}
    palette = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for curve in curves:
        colour = colours.setdefault(curve.corner, palette[len(colours) % len(palette)])
        style = "-" if curve.speed == "slow" else "--"
        label = f"{curve.corner} {curve.speed} ({curve.band_hz / 1e3:g} kHz band), DR {curve.dynamic_range_db:.1f} dB"
        axes.plot(curve.amplitudes, curve.sndr, style, marker=".", markersize=4, linewidth=1,
                  color=colour, label=label)
        slope, intercept = curve.fit
        start = -curve.dynamic_range_db
        axes.plot([start, FIT_TOP_DBFS], [0, slope * FIT_TOP_DBFS + intercept], ":", linewidth=0.8,
                  color=colour)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(-100, 2)
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m lightshare.sweeps", description=__doc__.splitlines()[0])
    top.add_argument("--parameters", type=corner_argument, action="append", required=True,
                     metavar="CORNER=PARAMETERS", help="a corner's parameters.json; may repeat")
    top.add_argument("--power", type=power_argument, action="append", default=[],
                     metavar="CORNER:SPEED=RUN", help="the power bench's run.log, or its signoff sim folder, "
                     "at that corner and speed")
    top.add_argument("--speed", choices=sorted(SPEEDS), action="append",
                     help="speed settings to sweep (default both)")
    top.add_argument("--samples", type=int, default=SAMPLES, metavar="N")
    top.add_argument("--seed", type=int, default=SEED)
    top.add_argument("--commit", default="commit not given", metavar="TEXT",
                     help="the circuit that the parameters were measured on")
    top.add_argument("--plot", metavar="PNG")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    speeds = args.speed or list(SPEEDS)
    if args.samples < 16384:
        print("lightshare.sweeps: --samples must be 16384 or more", file=sys.stderr)
        return 2
    try:
        from lightshare import model

        powers = {key: (read_power(path), path) for key, path in args.power}
        curves = []
        for corner, path in args.parameters:
            parameters = json.loads(Path(path).read_text())
            if parameters.get("corner") != corner:
                raise ValueError(f"{path}: parameters of corner {parameters.get('corner')!r}, given as {corner}")
            for speed in speeds:
                curve = sweep(model, parameters, corner, speed, args.samples, args.seed)
                curve.power_w, curve.power_source = powers.get((corner, speed), (math.nan, ""))
                curves.append(curve)
                print(f"swept {corner} {speed}", file=sys.stderr, flush=True)
        unused = sorted(set(powers) - {(curve.corner, curve.speed) for curve in curves})
        if unused:
            raise ValueError(f"power given for {unused}, which are not swept")
    except (ValueError, KeyError, ImportError, OSError) as error:
        print(f"lightshare.sweeps: {error}", file=sys.stderr)
        return 1

    tones = ", ".join(sorted({f"{curve.tone_hz:.1f} Hz in {curve.band_hz / 1e3:g} kHz ({curve.speed})"
                              for curve in curves}))
    print(f"SNDR (dB) from the model, every term on ({' '.join(curves[0].terms)}), {args.samples} samples a point, "
          f"seed {args.seed}, coherent tone at {tones}")
    for corner, path in args.parameters:
        print(f"parameters {corner}: {path} (block benches on transistors, {args.commit})")
    print()
    print("\n".join(table(curves)))
    print()
    print("\n".join(summary(curves)))
    print()
    print(f"DR is full scale less the amplitude at which the least-squares line through the points at or below "
          f"{FIT_TOP_DBFS} dBFS reaches 0 dB SNDR (slope in dB/dB). FOM = DR + 10 log10(BW / P) "
          f"(Schreier), with P from the power bench at the same corner and speed.")
    for curve in curves:
        if curve.power_w > 0:
            print(f"power {curve.corner} {curve.speed}: {curve.power_w * 1e6:.2f} uW from {curve.power_source} "
                  f"(power bench on transistors, {args.commit})")
        else:
            print(f"power {curve.corner} {curve.speed}: no power figure, so no FOM")
    for curve in curves:
        name = f"{curve.corner}_{curve.speed}"
        print(f"{name}_dr_db = {curve.dynamic_range_db:.2f}")
        if math.isfinite(curve.fom_db):
            print(f"{name}_fom_db = {curve.fom_db:.2f}")
    if args.plot:
        plot(args.plot, curves, f"model, every term on, {args.samples} samples a point, seed {args.seed}\n"
                                f"parameters from each corner's block benches, {args.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
