"""Figures of merit from modulator transient records.

Run as: python3 -m lightshare.post MODE [options] FILE
"""

import argparse
import os
import sys

import numpy as np

from lightshare.bitstream import (
    AGAINST_MARGIN,
    RAIL_MARGIN,
    Decisions,
    changes_of,
    comparator_decisions,
    crossing_times,
    fitted_threshold,
    find_column,
    off_rail,
    read_wrdata,
    sample_at_falling_edges,
)
from lightshare.decimate import TAPS, sinc2_filter, sinc2_weights
from lightshare.spectrum import floor_dbc, noise_dbfs, sndr_db

FULL_SCALE = 0.8
DEFAULT_VDD = 1.8
# The loop's idle patterns near zero input (1100, 11110000) hold runs of up to
# five equal bits, so a window of six always holds both values unless the
# loop or the latch is stuck.
ALTERNATION_SPAN = 6
# The settled level of each wake-up monitor is the mean of the last eight
# valid samples, and the band must hold for as many samples before them.
SETTLE_SAMPLES = 8
# bit may change only early in phase 1, from the rising clk edge through this
# share of the period; the latch must hold it through phase 2.
DECISION_WINDOW = 0.25
# A change caused by the clk edge itself can be interpolated up to this far
# ahead of the edge's mid-rail crossing (1 ns of the 2 ns edge, and the time
# step across it); such a change counts as the edge's own.
EDGE_LEAD = 2e-9
# The settled record of a DC run starts this many valid samples after rst
# falls; reset_alternation holds the loop's start to 10.
DC_SKIP = 16
IBIAS_TOLERANCE = 0.01
CM_TOLERANCE = 0.010
RECOVERY_TOLERANCE = 0.01
MONITOR_DEFAULTS = {"ibias": "v(ibias_mon)", "vcmi": "v(vcmi)", "cm1": "v(cm1)", "cm2": "v(cm2)"}


# Records whose bits a mode has read, so that main() prints their bit
# figures after the mode's own.
READ = []


class Record:
    """Valid samples of one record: falling clk edges after rst has fallen.

    Only the trailing run of edges with rst low counts, so a reset pulse
    inside the record restarts the valid samples.
    """

    fit_threshold = False

    def __init__(self, path, vdd, names):
        self.path = path
        self.data = read_wrdata(path)
        time = self.column("time")
        clk = self.column("clk")
        signals = {name: self.column(column) for name, column in names.items()}
        signals["rst"] = self.column("rst")

        edge_times, samples = sample_at_falling_edges(time, clk, signals, vdd)
        self.clk = clk
        self.vdd = vdd
        in_reset = samples["rst"] >= vdd / 2
        first = int(np.flatnonzero(in_reset)[-1]) + 1 if in_reset.any() else 0
        self.time = time
        self.edge_count = edge_times.size
        self.times = edge_times[first:]
        self.samples = {name: values[first:] for name, values in samples.items()}

    def column(self, name):
        try:
            return find_column(self.data, name)
        except ValueError as error:
            raise ValueError(f"{self.path}: {error}") from None

    def bits(self, vdd):
        """Valid bits as +1 or -1, split at half the supply.

        A read more than RAIL_MARGIN from both rails is counted, not failed,
        so that a row can hold the count at zero.
        """
        levels = self.samples["bit"]
        stray = np.flatnonzero(off_rail(levels, vdd))
        if stray.size:
            first = int(stray[0])
            print(f"{self.path}: {stray.size} valid bit sample(s) more than {RAIL_MARGIN} V from "
                  f"both rails (first: valid bit sample {first}, t = {self.times[first]:.6g} s, "
                  f"{levels[first]:.4f} V)", file=sys.stderr)
        self.check_bit_changes()
        self.check_decisions()
        self.figures = [
            ("bit_off_rail", int(stray.size)),
            ("decisions_against_x2", self.decisions_against),
            ("against_x2_max_mv", self.against_max_mv),
        ]
        if self.fit_threshold:
            self.figures.append(("comparator_threshold_mv", self.threshold_mv))
        READ.append(self)
        return np.where(levels > vdd / 2, 1, -1)

    def check_decisions(self):
        """Count the comparator's decisions against the sign of x2 by more
        than AGAINST_MARGIN, after rst has fallen.

        x2 is read at the input pair's gates, so that it holds the
        comparator's own noise draw: a draw that outweighs x2 is the
        device's decision, and only the solver's misses count.
        """
        time = self.time
        x2 = self.column("xmod.xcmp.inp_gate") - self.column("xmod.x2n")
        falls = crossing_times(time, self.column("rst"), self.vdd / 2)
        after = float(falls[-1]) if falls.size else 0.0
        decisions = comparator_decisions(time, x2, self.column("xmod.cclk"), self.column("bit"),
                                         self.vdd, after=after)
        if self.times.size and decisions.times.size == 0:
            raise ValueError(f"{self.path}: cclk never rises after rst falls")
        # Under mismatch the comparator has an offset of its own, which is
        # the device's decision and not the solver's: it is fitted and the
        # count is taken against it
        self.threshold_mv = 0.0
        if self.fit_threshold:
            threshold = fitted_threshold(decisions)
            self.threshold_mv = 1000 * threshold
            decisions = Decisions(decisions.times, decisions.x2 - threshold, decisions.bits)
        against = decisions.against()
        self.decisions_against = int(against.sum())
        self.against_max_mv = 1000 * decisions.worst_against()
        if self.decisions_against:
            first = int(np.flatnonzero(against)[0])
            print(f"{self.path}: {self.decisions_against} of {decisions.times.size} decisions against "
                  f"the sign of x2 by more than {1000 * AGAINST_MARGIN:g} mV (first at t = "
                  f"{decisions.times[first]:.6g} s, x2 = {1000 * decisions.x2[first]:.3f} mV)",
                  file=sys.stderr)

    def check_bit_changes(self):
        """Fail on a change of bit outside the decision window of its period,
        and count the periods whose window holds more than one change.

        Changes are checked from the rising clk edge before the first valid
        sample, so a late first decision counts too.
        """
        self.bit_glitches = 0
        if self.times.size == 0:
            return
        changes = changes_of(self.time, self.column("bit"), self.vdd / 2)
        rises = crossing_times(self.time, self.clk, self.vdd / 2, rising=True)
        if rises.size < 2:
            raise ValueError(f"{self.path}: fewer than two rising clk edges")
        period = float(np.median(np.diff(rises)))
        start = rises[rises < self.times[0]]
        if start.size == 0:
            raise ValueError(f"{self.path}: no rising clk edge before the first valid sample")
        changes = changes[changes >= start[-1] - EDGE_LEAD]
        last_rise = rises[np.searchsorted(rises, changes + EDGE_LEAD, side="right") - 1]
        late = changes - last_rise > DECISION_WINDOW * period
        if late.any():
            when = changes[late]
            phase = (when - last_rise[late]) / period
            raise ValueError(
                f"{self.path}: {when.size} change(s) of bit outside the decision window "
                f"(first at t = {when[0]:.6g} s, {phase[0]:.3f} of a period after the "
                f"rising clk edge, window {DECISION_WINDOW})"
            )

        # One decision a period: a drop at the edge that comes back with the
        # decision is a glitch on bit, which a register at the edge can take.
        # It is printed as a figure, so that a row can hold it at zero.
        edge, count = np.unique(last_rise, return_counts=True)
        self.bit_glitches = int((count > 1).sum())
        if self.bit_glitches:
            first = edge[count > 1][0]
            print(f"{self.path}: bit changed {count.max()} times in the decision window of "
                  f"{self.bit_glitches} period(s) (first at the rising clk edge at t = {first:.6g} s)",
                  file=sys.stderr)

    def input_fs(self):
        return (self.samples["inp"] - self.samples["inn"]) / FULL_SCALE

    def require(self, count, what):
        if self.times.size < count:
            raise ValueError(
                f"{self.path}: {what} needs {count} valid samples, found "
                f"{self.times.size} ({self.edge_count} falling clk edges in all)"
            )


def bits_and_input(args, vdd, mode):
    """Valid bits and input in full-scale units, after --skip."""
    record = Record(args.file, vdd, {"bit": "bit", "inp": "inp", "inn": "inn"})
    record.require(args.skip + TAPS, f"{mode} with --skip {args.skip}")
    bits = record.bits(vdd)[args.skip :]
    return bits, record.input_fs()[args.skip :], record.bit_glitches


def run_dc(args, vdd):
    bits, level, glitches = bits_and_input(args, vdd, "dc")

    # Every complete window of the settled record counts, against the mean
    # input over that window. One window can land on the 1/8192 grid of the
    # average by chance, so the worst window is the figure and the mean of
    # all windows is printed beside it.
    output = sinc2_filter(bits)
    reference = sinc2_filter_input(level)
    error = output - reference
    worst = int(np.argmax(np.abs(error)))
    error_pct = 100 * abs(float(error[worst]))
    mean_pct = 100 * float(np.mean(error))
    if args.prefix == "offset":
        offset_mv = 1000 * FULL_SCALE * float(np.mean(error))
        return [("offset_error_pct", error_pct), ("offset_mean_pct", mean_pct), ("offset_mv", offset_mv),
                ("windows", output.size), ("bit_glitches", glitches)]
    return [("average", float(np.mean(output))), ("input_fs", float(np.mean(reference))),
            ("dc_error_pct", error_pct), ("dc_mean_error_pct", mean_pct), ("worst_window", worst),
            ("windows", output.size), ("bit_glitches", glitches)]


def sinc2_filter_input(level):
    """Mean input of each window, with the same weights as the bits."""
    return np.convolve(level, sinc2_weights(), mode="valid")


def run_ramp(args, vdd):
    bits, level, glitches = bits_and_input(args, vdd, "ramp")

    # The loop passes the input to bit with a fixed delay, so each window is
    # compared with the input that far before its centre.
    output = sinc2_filter(bits)
    centre = TAPS // 2
    position = centre + np.arange(output.size) - args.delay
    if position[0] < 0:
        raise ValueError(f"{args.file}: --delay {args.delay} reaches before the first valid sample")
    reference = np.interp(position, np.arange(level.size), level)
    error_pct = 100 * float(np.max(np.abs(output - reference)))

    if args.plot:
        plot_ramp(args.plot, output, reference, centre)
    results = [("ramp_error_pct", error_pct), ("windows", output.size), ("bit_glitches", glitches)]
    for index in range(0, output.size, args.every) if args.every else ():
        results.append((f"window_{index}_output_fs", float(output[index])))
        results.append((f"window_{index}_input_fs", float(reference[index])))
    return results


def plot_ramp(path, output, reference, centre):
    try:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise ValueError("--plot needs matplotlib") from None

    sample = centre + np.arange(output.size)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(sample, reference, label="input, delayed", linewidth=1)
    top.plot(sample, output, label="sinc2 output", linewidth=1)
    top.set_ylabel("level (full scale)")
    top.legend()
    bottom.plot(sample, 100 * (output - reference), linewidth=1, color="black")
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("window centre, valid sample after skip")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=100)
    except OSError as error:
        raise ValueError(f"cannot write plot {path}: {error}") from None
    finally:
        plt.close(figure)


def run_recovery(args, vdd):
    bits, level, _ = bits_and_input(args, vdd, "recovery")
    output = sinc2_filter(bits)

    # steps are where the input moves by more than the tolerance between samples
    steps = [int(k) for k in np.flatnonzero(np.abs(np.diff(level)) > RECOVERY_TOLERANCE) + 1]
    if not steps:
        raise ValueError(f"{args.file}: the input has no step to recover from")
    ends = steps[1:] + [level.size]
    results = []
    worst = 0
    for number, (step, end) in enumerate(zip(steps, ends), start=1):
        target = float(np.median(level[step:end]))
        # window i ends at sample i + TAPS - 1 and sees the input delay samples late
        first = step + int(np.ceil(args.delay))
        last = end - TAPS + 1
        if last <= first:
            raise ValueError(f"{args.file}: step {number} at sample {step} leaves no full window")
        inside = np.abs(output[first:last] - target) <= RECOVERY_TOLERANCE
        outside = np.flatnonzero(~inside)
        settled = first + (int(outside[-1]) + 1 if outside.size else 0)
        samples = settled + TAPS - 1 - step if settled < last else -1
        results.append((f"recovery_step{number}_samples", samples))
        # a step that never recovers makes the whole record -1
        worst = -1 if samples < 0 or worst < 0 else max(worst, samples)
    results.append(("recovery_samples", worst))
    return results


def run_alternation(args, vdd):
    record = Record(args.file, vdd, {"bit": "bit"})
    record.require(args.span, "alternation")
    bits = record.bits(vdd)

    spans = np.lib.stride_tricks.sliding_window_view(bits, args.span)
    constant = np.flatnonzero(np.all(spans == spans[:, :1], axis=1))
    index = int(constant[-1]) + 1 if constant.size else 0
    if index >= spans.shape[0]:
        raise ValueError(
            f"{args.file}: bit never alternates, the last {args.span} "
            "valid bits are equal"
        )
    return [("alternation_index", index)]


def run_wakeup(args, vdd):
    names = {"bit": "bit", **monitor_columns(args.columns)}
    record = Record(args.file, vdd, names)
    record.require(2 * SETTLE_SAMPLES, "wakeup")
    record.bits(vdd)

    falls = crossing_times(record.time, record.column("pd"), vdd / 2)
    if falls.size == 0:
        raise ValueError(f"{args.file}: pd never falls through {vdd / 2} V")
    t_pd = falls[0]
    if t_pd > record.times[0]:
        raise ValueError(f"{args.file}: pd falls after the first valid sample")

    settled_level = {
        name: float(np.mean(record.samples[name][-SETTLE_SAMPLES:]))
        for name in MONITOR_DEFAULTS
    }
    # the bias block's current and its vcmi output are both held to 1%
    for name in ("ibias", "vcmi"):
        if settled_level[name] == 0:
            raise ValueError(f"{args.file}: settled {name} monitor is 0")
    ibias_error = record.samples["ibias"] / settled_level["ibias"] - 1
    vcmi_error = record.samples["vcmi"] / settled_level["vcmi"] - 1
    cm1_error = record.samples["cm1"] - settled_level["cm1"]
    cm2_error = record.samples["cm2"] - settled_level["cm2"]

    inside = (
        (np.abs(ibias_error) <= IBIAS_TOLERANCE)
        & (np.abs(vcmi_error) <= IBIAS_TOLERANCE)
        & (np.abs(cm1_error) <= CM_TOLERANCE)
        & (np.abs(cm2_error) <= CM_TOLERANCE)
    )
    outside = np.flatnonzero(~inside)
    first = int(outside[-1]) + 1 if outside.size else 0
    if first > inside.size - 2 * SETTLE_SAMPLES:
        raise ValueError(
            f"{args.file}: the band holds only from valid sample {first} of {inside.size}, "
            f"too late to show {SETTLE_SAMPLES} settled samples before the "
            f"{SETTLE_SAMPLES} that are averaged"
        )
    tail = slice(-SETTLE_SAMPLES, None)

    # The next sample is where the wake-up lands if it takes one period more,
    # so a limit on it leaves a period of margin.
    return [
        ("t_wake_us", 1e6 * (record.times[first] - t_pd)),
        ("t_next_us", 1e6 * (record.times[first + 1] - t_pd)),
        ("wake_sample", first),
        ("cm1_error_first_mv", 1000 * cm1_error[0]),
        ("cm2_error_first_mv", 1000 * cm2_error[0]),
        ("ibias_error_first_pct", 100 * ibias_error[0]),
        ("vcmi_error_first_pct", 100 * vcmi_error[0]),
        ("cm1_settled_spread_mv", 1000 * float(np.max(np.abs(cm1_error[tail])))),
        ("cm2_settled_spread_mv", 1000 * float(np.max(np.abs(cm2_error[tail])))),
    ]


def run_tone(args, vdd):
    record = Record(args.file, vdd, {"bit": "bit"})
    record.require(args.skip + args.samples, f"tone with --skip {args.skip}")
    bits = record.bits(vdd)[args.skip : args.skip + args.samples]
    fs = 1 / float(np.median(np.diff(record.times)))

    results = [("fs_hz", fs)]
    if args.band is None:
        # A tone inside the window's DC skirt (a 4,096-sample record of a
        # 250 Hz tone at 256 kHz) gives no in-band SNDR: the record's noise
        # above the tone, from --piece-low to --floor-band, is read instead
        results.append(("noise_dbfs", noise_dbfs(bits, fs, args.piece_low, args.floor_band)))
    else:
        results += [
            ("sndr_db", sndr_db(bits, fs, args.band, args.tone)),
            ("floor_dbc", floor_dbc(bits, fs, args.floor_band, args.tone)),
        ]
    if args.pieces:
        size = bits.size // args.pieces
        for number in range(args.pieces):
            piece = bits[number * size : (number + 1) * size]
            noise = noise_dbfs(piece, fs, args.piece_low, args.floor_band)
            results.append((f"piece_{number}_noise_dbfs", noise))
    return results


def monitor_columns(text):
    columns = dict(MONITOR_DEFAULTS)
    if not text:
        return columns
    for item in text.split(","):
        key, separator, value = item.partition("=")
        key, value = key.strip(), value.strip()
        if not separator or key not in MONITOR_DEFAULTS or not value:
            raise ValueError(
                f"bad --columns entry {item!r}, expected ibias=NAME, vcmi=NAME, cm1=NAME or cm2=NAME"
            )
        columns[key] = value
    return columns


def supply(option):
    if option is not None:
        value, source = option, "--vdd"
    else:
        text = os.environ.get("SIGNOFF_VDDD")
        if text is None or not text.strip():
            return DEFAULT_VDD
        try:
            value, source = float(text), "SIGNOFF_VDDD"
        except ValueError:
            raise ValueError(f"SIGNOFF_VDDD is not a number: {text!r}") from None
    if not 0.4 < value < 10:
        raise ValueError(f"{source} = {value} V is not a usable supply")
    return value


def skip_count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError("must be 0 or more")
    return value


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m lightshare.post",
        description="Figures of merit from a modulator wrdata record.",
    )
    modes = top.add_subparsers(dest="mode", required=True, metavar="MODE")

    def mode(name, help_text):
        sub = modes.add_parser(name, help=help_text)
        sub.add_argument("--fit-threshold", action="store_true",
                         help="count decisions against x2 less the comparator's fitted "
                         "threshold, for records under mismatch")
        sub.add_argument("--vdd", type=float, help="supply for the bit check "
                         "(default SIGNOFF_VDDD, else 1.8)")
        return sub

    dc = mode("dc", "worst and mean sinc2 window of the settled record against the input")
    dc.add_argument("--skip", type=skip_count, default=DC_SKIP, metavar="N",
                    help=f"valid samples left out as the loop's start (default {DC_SKIP})")
    dc.add_argument("--prefix", choices=["dc", "offset"], default="dc")

    ramp = mode("ramp", "worst sinc2 error against a slow input ramp")
    ramp.add_argument("--skip", type=skip_count, default=40, metavar="N")
    ramp.add_argument("--delay", type=float, default=0.0, metavar="SAMPLES",
                      help="signal delay from the input sample to bit")
    ramp.add_argument("--plot", metavar="PNG")
    ramp.add_argument("--every", type=skip_count, default=0, metavar="N",
                      help="also print the output and input of every Nth window")

    recovery = mode("recovery", "samples from each input step until the sinc2 output stays within 1% FS")
    recovery.add_argument("--skip", type=skip_count, default=0, metavar="N")
    recovery.add_argument("--delay", type=float, default=0.0, metavar="SAMPLES")

    alternation = mode("alternation", "first valid sample from which every span of bits holds both values")
    alternation.add_argument("--span", type=int, choices=range(2, 65), default=ALTERNATION_SPAN,
                             metavar="N", help=f"bits in a window (default {ALTERNATION_SPAN})")

    wakeup = mode("wakeup", "power-down release to the sample from which every monitor stays settled")
    wakeup.add_argument(
        "--columns",
        metavar="ibias=NAME,vcmi=NAME,cm1=NAME,cm2=NAME",
        help="monitor columns (default v(ibias_mon), v(vcmi), v(cm1), v(cm2))",
    )

    tone = mode("tone", "in-band SNDR and noise floor of a sine record")
    tone.add_argument("--skip", type=skip_count, default=20, metavar="N")
    tone.add_argument("--samples", type=skip_count, default=4096, metavar="N")
    tone.add_argument("--band", type=float, metavar="HZ",
                      help="SNDR band, with --tone; without both, noise_dbfs from "
                      "--piece-low to --floor-band stands in")
    tone.add_argument("--floor-band", type=float, required=True, metavar="HZ",
                      help="band over which the mean noise bin is taken")
    tone.add_argument("--tone", type=float, metavar="HZ")
    tone.add_argument("--pieces", type=skip_count, default=0, metavar="N",
                      help="also the noise of N equal pieces of the record, from --piece-low "
                      "to --floor-band, per bin against full scale")
    tone.add_argument("--piece-low", type=float, default=0.0, metavar="HZ")

    for sub in modes.choices.values():
        sub.add_argument("file", metavar="FILE")
    return top


RUNNERS = {
    "dc": run_dc,
    "ramp": run_ramp,
    "recovery": run_recovery,
    "alternation": run_alternation,
    "wakeup": run_wakeup,
    "tone": run_tone,
}


def main(argv=None):
    top = parser()
    args = top.parse_args(argv)
    if args.mode == "tone" and (args.band is None) != (args.tone is None):
        top.error("tone: --band and --tone go together")
    READ.clear()
    Record.fit_threshold = args.fit_threshold
    try:
        vdd = supply(args.vdd)
        results = RUNNERS[args.mode](args, vdd)
        results += [figure for record in READ for figure in record.figures]
    except ValueError as error:
        print(f"lightshare.post {args.mode}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.9g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
