"""Per-period residual of each integrator in a whole-modulator record.

Integrator 1 takes the input on Cs1 in phase 2 and moves it into Ci1 in
phase 1, so with its state X1 read while the output plate floats (end of
phase 2, summing plate at vcmi):

    X1[k+1] = X1[k] + a1 * (VIN[k] - D[k]) + e1[k]

where VIN is the differential input at the instant the top plate opens,
D = bit * (refp - refn) is the ideal DAC level and a1 is Cs1 / Ci1 fitted
by least squares, with a leak term g * X1[k]. Whatever the fit leaves, e1,
enters the loop where the input does, so e1 / a1 over the full-scale DAC
level is an input-referred error that the loop passes to the output
unshaped. Its in-band noise per bin in dBFS, on the same scale as the tone
post script's piece noise, says how much of the output floor it carries.

Integrator 2 is read the same way, with its state X2 read while its output
plates float (end of phase 1) and its input the sampled o2 on Cs2:

    X2[k+1] = X2[k] + a2 * O2[k] - c2 * D[k] + e2[k]

The residuals are then regressed on the quantities that the design review
names as candidates (the carried X2, the bit, a change of bit, the step
of the phase), so that the part of e1 each explains is printed.
"""

import argparse
import sys

import numpy as np

from lightshare.bitstream import (
    BIT_HIGH_SIGN,
    Decisions,
    comparator_decisions,
    crossing_times,
    find_column,
    read_wrdata,
)
from lightshare.spectrum import noise_dbfs

DAC_LEVEL = 0.8  # refp - refn of the benches, V; full scale of the input


def diff(data, node):
    return find_column(data, f"{node}p") - find_column(data, f"{node}n")


def at(time, values, instants):
    return np.interp(instants, time, values)


def periods(p1_falls, p2_falls):
    """Pair each phase-2 end with the phase-1 end that follows it and the
    next phase-2 end, so that index k walks one whole period."""
    starts, ends, nexts = [], [], []
    for t2 in p2_falls:
        later1 = p1_falls[p1_falls > t2]
        later2 = p2_falls[p2_falls > t2]
        if later1.size == 0 or later2.size == 0 or later1[0] > later2[0]:
            continue
        starts.append(t2)
        ends.append(later1[0])
        nexts.append(later2[0])
    return np.array(starts), np.array(ends), np.array(nexts)


def fit(target, regressors):
    """Least-squares coefficients and residual of target on the columns."""
    matrix = np.column_stack(regressors)
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coefficients, target - matrix @ coefficients


def in_band(error, fs, low_hz, high_hz):
    """Noise of one bin of error / DAC_LEVEL between the edges, in dBFS
    (minus infinity for an error that is exactly zero)."""
    with np.errstate(divide="ignore"):
        return noise_dbfs(error / DAC_LEVEL, fs, low_hz, high_hz)


def analyse(states, bitstream, skip, bands=((5000, 16000),), vdd=1.8):
    data = read_wrdata(states)
    time = find_column(data, "time")
    record = read_wrdata(bitstream)
    rtime = find_column(record, "time")
    threshold = vdd / 2

    p1_falls = crossing_times(time, find_column(data, "xmod.p1"), threshold)
    p2_falls = crossing_times(time, find_column(data, "xmod.p2"), threshold)
    rst_falls = crossing_times(rtime, find_column(record, "rst"), threshold)
    if rst_falls.size == 0:
        raise ValueError(f"{bitstream}: rst never falls")
    p2_falls = p2_falls[p2_falls > rst_falls[-1]]
    start, end, after = periods(p1_falls, p2_falls)
    if start.size <= skip + 64:
        raise ValueError(f"{states}: {start.size} whole periods after rst, need more than {skip + 64}")
    start, end, after = start[skip:], end[skip:], after[skip:]
    fs = 1 / float(np.median(np.diff(start)))

    s1 = diff(data, "xmod.xint1.s1")
    x1 = diff(data, "xmod.xint1.x1") - s1  # Ci1 state, output plate against summing plate
    cs1 = diff(data, "xmod.xint1.b1") - s1  # Cs1 charge over Cs1
    s2 = diff(data, "xmod.xint2.s2")
    x2 = diff(data, "xmod.x2") - s2
    cs2 = diff(data, "xmod.xint2.b2") - s2
    ain = diff(data, "xmod.ain")
    pin = diff(record, "in")  # v(inp) - v(inn) after the pins' 1 kOhm
    bit_wave = find_column(record, "bit")

    # one decision in each period's phase 1
    gates = find_column(data, "xmod.xcmp.inp_gate") - find_column(data, "xmod.x2n")
    decisions = comparator_decisions(time, gates, find_column(data, "xmod.cclk"),
                                     at(rtime, bit_wave, time), vdd, after=rst_falls[-1])
    index = np.minimum(np.searchsorted(decisions.times, start), decisions.times.size - 1)
    found = (decisions.times.size > 0) & (decisions.times[index] > start) & (decisions.times[index] < end)
    if not found.all():
        missing = start[~found][0]
        raise ValueError(f"{states}: no rising cclk edge in the phase 1 after t = {missing:.6g} s")
    bits = decisions.bits[index].astype(float)
    XC = decisions.x2[index]  # the comparator's input where it decides
    dac = bits * DAC_LEVEL
    X1 = at(time, x1, start)
    X1_next = at(time, x1, after)
    VIN = at(time, cs1, start)
    VPIN = at(rtime, pin, start)
    X2 = at(time, x2, end)  # carried into the next phase 2; read while x2 floats
    O2 = at(time, cs2, end)
    O2_p2 = at(time, diff(data, "xmod.o2"), start)  # second-stage output left by phase 2
    AIN_p2 = at(time, ain, start)  # amplifier input at the end of phase 2
    AIN_p1 = at(time, ain, end)  # and at the end of phase 1
    change = np.concatenate([[0.0], (bits[1:] != bits[:-1]).astype(float)])

    usable = slice(1, -1)
    # input sampling: what Cs1 holds against the pins, less a gain and an offset
    (sampling_gain, _), sampling = fit(VIN[usable], [VPIN[usable], np.ones(VIN[usable].size)])
    step1 = X1_next - X1
    ones = np.ones_like(X1)
    (a1, g1, o1), e1 = fit(step1[usable], [VIN[usable] - dac[usable], X1[usable], ones[usable]])
    e1_in = e1 / a1

    X2_next = np.concatenate([X2[1:], [np.nan]])
    step2 = (X2_next - X2)[usable]
    (a2, c2, g2, o2), e2 = fit(step2, [O2[usable], dac[usable], X2[usable], ones[usable]])

    results = [
        ("periods", start.size),
        ("fs_hz", fs),
        ("a1", a1),
        ("leak1", g1),
        ("e1_rms_uv", 1e6 * e1.std()),
        ("e1_input_rms_uv", 1e6 * e1_in.std()),
        ("sampling_gain", sampling_gain),
        ("sampling_rms_uv", 1e6 * sampling.std()),
        ("a2", a2),
        ("c2", c2),
        ("leak2", g2),
        ("e2_rms_uv", 1e6 * e2.std()),
    ]
    # the comparator against its input, then the ideal loop at the fitted
    # coefficients on the record's own sampled input
    period_decisions = Decisions(decisions.times[index], XC, decisions.bits[index])
    agree = 1 - np.mean(period_decisions.against(0.0))
    polarity = float(BIT_HIGH_SIGN)
    threshold_v, hysteresis_v, best = comparator_fit(polarity * XC, polarity * bits)
    inputs = VIN[usable] / sampling_gain
    ideal = ideal_loop(inputs, a1, a2, c2, polarity, X1[1], X2[0])
    fitted = ideal_loop(inputs, a1, a2, c2, polarity, X1[1], X2[0], threshold_v, hysteresis_v)
    results.append(("comparator_agreement_pct", 100 * agree))
    results.append(("decisions_against_x2", int(period_decisions.against().sum())))
    results.append(("against_x2_max_mv", 1e3 * period_decisions.worst_against()))
    results.append(("comparator_threshold_mv", 1e3 * threshold_v))
    results.append(("comparator_hysteresis_mv", 1e3 * hysteresis_v))
    results.append(("comparator_fit_agreement_pct", 100 * best))
    e2_in = np.diff(e2) / (a1 * a2)
    results.append(("e2_input_rms_uv", 1e6 * e2_in.std()))
    for low, high in bands:
        results.append((f"bits_{low:g}_{high:g}_dbfs", noise_dbfs(bits[usable], fs, low, high)))
        results.append((f"ideal_{low:g}_{high:g}_dbfs", noise_dbfs(ideal, fs, low, high)))
        results.append((f"fitted_comparator_{low:g}_{high:g}_dbfs", noise_dbfs(fitted, fs, low, high)))
        results.append((f"e2_input_{low:g}_{high:g}_dbfs", in_band(e2_in, fs, low, high)))
    for low, high in bands:
        results.append((f"e1_input_{low:g}_{high:g}_dbfs", in_band(e1_in, fs, low, high)))
        results.append((f"sampling_{low:g}_{high:g}_dbfs",
                        in_band(sampling, fs, low, high)))

    # what each candidate explains of e1, one at a time and all together
    candidates = {
        "x2_carried": X2[usable],
        "o2_end_p2": O2_p2[usable],
        "bit": bits[usable],
        "bit_change": change[usable],
        "step_size": np.abs(VIN - dac)[usable],
        "ain_end_p2": AIN_p2[usable],
        "ain_end_p1": AIN_p1[usable],
    }
    base = [(VIN - dac)[usable], X1[usable], ones[usable]]
    for name, column in candidates.items():
        coefficients, rest = fit(step1[usable], base + [column])
        results.append((f"e1_on_{name}_coeff", coefficients[-1]))
        results.append((f"e1_on_{name}_explained_pct", 100 * (1 - rest.var() / e1.var())))
    _, rest = fit(step1[usable], base + list(candidates.values()))
    results.append(("e1_all_explained_pct", 100 * (1 - rest.var() / e1.var())))
    results.append(("e1_unexplained_input_rms_uv", 1e6 * (rest / a1).std()))
    for low, high in bands:
        results.append((f"e1_unexplained_input_{low:g}_{high:g}_dbfs",
                        in_band(rest / a1, fs, low, high)))
    return results


def comparator_fit(state, bits, span=0.04, step=0.001):
    """Threshold and hysteresis that make sign(state - threshold + h * previous
    bit) agree best with the bits, on a grid. A positive h holds the previous
    decision; the ideal comparator has both at zero."""
    previous = np.concatenate([[0.0], bits[:-1]])
    grid = np.arange(-span, span + step / 2, step)
    best = (-1.0, 0.0, 0.0)
    for threshold in grid:
        for hysteresis in grid:
            decided = np.where(state - threshold + hysteresis * previous >= 0, 1.0, -1.0)
            agreement = float(np.mean(decided == bits))
            if agreement > best[0] + 1e-12:
                best = (agreement, threshold, hysteresis)
    return best[1], best[2], best[0]


def ideal_loop(inputs, a1, a2, c2, polarity, x1, x2, threshold=0.0, hysteresis=0.0):
    """Bits of the loop with the fitted coefficients and nothing else, or with
    a comparator of the given threshold and hysteresis."""
    bits = np.empty(inputs.size)
    previous = 0.0
    for k, u in enumerate(inputs):
        decided = polarity * x2 - threshold + hysteresis * previous >= 0
        bit = polarity if decided else -polarity
        previous = 1.0 if decided else -1.0
        x1 = x1 + a1 * (u - bit * DAC_LEVEL)
        x2 = x2 + a2 * x1 + c2 * bit * DAC_LEVEL
        bits[k] = bit
    return bits


def band(text):
    low, separator, high = text.partition(":")
    try:
        edges = float(low), float(high)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected LOW:HIGH in Hz, got {text!r}") from None
    if not separator or not 0 < edges[0] < edges[1]:
        raise argparse.ArgumentTypeError(f"expected 0 < LOW < HIGH, got {text!r}")
    return edges


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m lightshare.residual", description=__doc__.splitlines()[0])
    top.add_argument("states", help="wrdata record of the integrator nodes (tone bench states.txt)")
    top.add_argument("bitstream", help="wrdata record with clk, bit, inp, inn and rst")
    top.add_argument("--skip", type=int, default=40, help="whole periods left out after rst")
    top.add_argument("--band", action="append", type=band, metavar="LOW:HIGH",
                     help="band for the noise figures in Hz (default 5000:16000); may repeat")
    args = top.parse_args(argv)
    try:
        results = analyse(args.states, args.bitstream, args.skip, args.band or ((5000, 16000),))
    except ValueError as error:
        print(f"lightshare.residual: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
