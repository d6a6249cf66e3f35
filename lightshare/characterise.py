"""Parameters of the behavioural model from the block benches of benches/model/ at one corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lightshare.bitstream import find_column, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "model"

FULL_SCALE_V = 0.8
JITTER_S_RMS = 100e-12
SETTINGS = {"slow": (0, 256e3), "fast": (1, 1.024e6)}

# benches/model/amp_phases.sp: differential input and the running periods
# left out after reset
BENCH_INPUT_V = 0.6
SKIPPED_PERIODS = 4
# the end value of a phase is read this long before its switch opens
END_MARGIN_S = 2e-9
# distance levels of the settling time constant, as fractions of the
# largest distance from the end value after the transfer starts
TAU_LEVELS = (0.1, 0.01)
SMALLEST_EXCURSION_V = 2e-3
# the bottom-plate switches close within this after p1e or p2d crosses half vddd
EDGE_SKIP_S = 3e-9

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAPACITORS = {
    "cs1": ("spice/integrator1.spice", ("XCs1p", "XCs1n")),
    "ci1": ("spice/integrator1.spice", ("XCi1p", "XCi1n")),
    "cs2": ("spice/integrator2.spice", ("XCs2p", "XCs2n")),
    "ci2": ("spice/integrator2.spice", ("XCi2p", "XCi2n")),
    "cf2": ("spice/integrator2.spice", ("XCf2p", "XCf2n")),
}
CAPACITOR_MARKER = "* instances from the integrator files"
# the comparator's input stage, copied into benches/model/comparator_noise.sp
COMPARATOR_STAGE = {"XMP0": ("0.25", "4"), "XMP1": ("0.15", "2"), "XMP2": ("0.15", "2")}

SETTING_KEYS = (
    "gain_two_stage", "gain_one_stage", "loop_gain_phase1", "loop_gain_phase2",
    "tau_phase1_s", "tau_phase2_s", "slew_phase1_v_per_s", "slew_phase2_v_per_s",
    "settle_time_phase1_s", "settle_time_phase2_s", "amp_noise_inband_v_rms",
    "swing_o1_v", "swing_o2_v", "kick_phase1", "kick_phase2",
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


class BenchError(RuntimeError):
    """A simulation, measure or record that cannot be trusted."""


# ngspice output

def parse_figures(text, deck, names):
    """Read the figures `names` from ngspice output printed as "name = value".

    Any ngspice error or failed measure fails the deck. A figure that is
    missing, printed twice with different values, or not a finite number
    fails with its name.
    """
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("Error") or stripped.endswith("failed!"):
            raise BenchError(f"{deck}: ngspice reported: {stripped}")
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"{deck} {name}: not a number: {field!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{deck} {name}: not finite: {field!r}")
        if name in found and found[name] != value:
            raise BenchError(f"{deck} {name}: printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} {missing[0]}: not printed" + (
            f" (nor {', '.join(missing[1:])})" if len(missing) > 1 else ""))
    return found


# capacitor instances

def logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation line without a line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_instances(text, names, source):
    """The MIM instance lines `names` of a SPICE file, as name -> fields."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in logical_lines(text):
        fields = line.split()
        key = fields[0].lower()
        if key not in wanted:
            continue
        name = wanted[key]
        if name in found:
            raise BenchError(f"{source}: instance {name} appears twice")
        if len(fields) < 5 or fields[3].lower() != MIM_MODEL:
            raise BenchError(f"{source}: {name} is not a {MIM_MODEL} instance: {line!r}")
        parameters = {}
        for field in fields[4:]:
            if "=" not in field:
                raise BenchError(f"{source}: {name}: unexpected field {field!r}")
            key_text, value = field.split("=", 1)
            parameters[key_text.lower()] = value
        for needed in ("w", "l"):
            if needed not in parameters:
                raise BenchError(f"{source}: {name} has no {needed.upper()}")
        found[name] = {"fields": fields, "w": float(parameters["w"]), "l": float(parameters["l"])}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no instance {', '.join(missing)}")
    return found


def capacitor_instances(root=ROOT):
    instances = {}
    for key, (path, names) in CAPACITORS.items():
        text = (root / path).read_text()
        for name, instance in read_instances(text, names, path).items():
            instance["source"] = path
            instances[name] = instance
    return instances


def capacitor_lines(instances):
    """Each instance with its own model and parameters, from a source node to ground."""
    lines = []
    for name, instance in instances.items():
        node = name[1:].lower()
        parameters = " ".join(instance["fields"][4:])
        lines.append(f"{name} {node} 0 {MIM_MODEL} {parameters}")
    return lines


def capacitor_figures(names):
    return [f"{name[1:].lower()}_f" for name in names]


# decks

def write_deck(body_name, work, header, netlist, inserts=None, root=ROOT):
    body = (BENCHES / body_name).read_text().replace("$ROOT", str(root)).splitlines()
    if not body or not body[0].strip():
        raise BenchError(f"benches/model/{body_name}: no title line")
    lines = [body[0], f".include {header}", f".include {netlist}"]
    marker_seen = False
    for line in body[1:]:
        lines.append(line)
        if inserts and line.strip() == inserts[0]:
            if marker_seen:
                raise BenchError(f"benches/model/{body_name}: marker {inserts[0]!r} twice")
            marker_seen = True
            lines.extend(inserts[1])
    if inserts and not marker_seen:
        raise BenchError(f"benches/model/{body_name}: no marker {inserts[0]!r}")
    path = work / body_name
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(path):
    """ngspice -b on one deck in its folder; the log is returned and kept."""
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=path.parent,
            stdout=handle, stderr=subprocess.STDOUT, env=os.environ.copy(),
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = " | ".join(line.strip() for line in text.splitlines()[-3:])
        raise BenchError(f"{path.name}: ngspice exited with {result.returncode}: {tail}")
    return text


# record analysis

def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(edges, t, what):
    later = edges[edges > t]
    if not len(later):
        raise BenchError(f"no {what} after {t:.4e} s")
    return later[0]


def last_above(time, distance, level):
    """Last time the distance is above level, interpolated in its logarithm."""
    above = np.nonzero(distance > level)[0]
    if not len(above) or above[-1] == len(distance) - 1:
        return None
    i = above[-1]
    d0, d1 = distance[i], distance[i + 1]
    if d1 > 0:
        fraction = (math.log(d0) - math.log(level)) / (math.log(d0) - math.log(d1))
    else:
        fraction = (d0 - level) / (d0 - d1)
    return time[i] + fraction * (time[i + 1] - time[i])


def settle_phase(time, output, start, end):
    """Start and end values, largest distance and tail time constant of one phase."""
    t_end = end - END_MARGIN_S
    inside = (time >= start) & (time <= t_end)
    t = np.concatenate(([start], time[inside], [t_end]))
    y = np.interp(t, time, output)
    final = y[-1]
    distance = np.abs(y - final)
    largest = distance.max()
    result = {"start": y[0], "end": final, "excursion": largest, "tau": None, "slope": None}
    if largest < SMALLEST_EXCURSION_V:
        return result
    high, low = (level * largest for level in TAU_LEVELS)
    t_high = last_above(t, distance, high)
    t_low = last_above(t, distance, low)
    if t_high is None or t_low is None or t_low <= t_high:
        return result
    result["tau"] = (t_low - t_high) / math.log(high / low)
    result["t_low"] = t_low
    result["d_low"] = low
    return result


def largest_slope(time, output, t_from, t_to):
    """Largest slope back toward the end value, after the largest distance from it.

    The step of the bottom plates moves the summing node and, through the
    integrating capacitor, the output within the switch edge, before the
    amplifier answers; that jump, toward the end value or away from it, is
    not the amplifier's slew and is left out with the first EDGE_SKIP_S.
    """
    inside = (time >= t_from + EDGE_SKIP_S) & (time <= t_to)
    t, y = time[inside], output[inside]
    if len(t) < 3:
        raise BenchError(f"too few record points between {t_from:.4e} and {t_to:.4e} s")
    farthest = int(np.argmax(np.abs(y - y[-1])))
    if farthest >= len(t) - 2:
        raise BenchError(f"the output is farthest from its end value at the end, {t[-1]:.4e} s")
    return float(np.max(np.abs(np.diff(y[farthest:]) / np.diff(t[farthest:]))))


def fit(columns, target):
    """Least squares with the standard error of each coefficient."""
    design = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise BenchError("fit has dependent regressors")
    residual = target - design @ coefficients
    dof = max(len(target) - design.shape[1], 1)
    variance = residual @ residual / dof
    covariance = variance * np.linalg.inv(design.T @ design)
    return coefficients, np.sqrt(np.diag(covariance)), math.sqrt(variance)


def analyse_record(path, first_phase1, stretch, period, vddd, skipped=SKIPPED_PERIODS):
    """Per-phase figures of the settled record of benches/model/amp_phases.sp.

    The regular periods give the carried charge, the linear settling, the
    slope and the loop coefficients; the last phase 1, stretched to a whole
    period, gives the error left where it would have ended.
    """
    data = read_wrdata(path)
    time = data["time"]

    def column(name):
        return find_column(data, name)

    def differential(p, n):
        return column(p) - column(n)

    o1 = differential("o1p", "o1n")
    o2 = differential("o2p", "o2n")
    x1 = differential("xint1.x1p", "xint1.x1n")
    x2 = differential("x2p", "x2n")
    amp_in = differential("ampinp", "ampinn")
    bit = column("bit")
    half = vddd / 2
    p1e_on = crossings(time, column("p1e"), half, True)
    p1_off = crossings(time, column("p1"), half, False)
    p2d_on = crossings(time, column("p2d"), half, True)
    p2_off = crossings(time, column("p2"), half, False)

    def at(values, t):
        return float(np.interp(t, time, values))

    rows = []
    rise = first_phase1
    while rise + period < stretch:
        start1 = first_after(p1e_on, rise, "p1e rise")
        end1 = first_after(p1_off, start1, "p1 fall")
        start2 = first_after(p2d_on, end1, "p2d rise")
        end2 = first_after(p2_off, start2, "p2 fall")
        if end2 > rise + 1.5 * period:
            raise BenchError(f"{path.name}: phase 2 after {rise:.4e} s does not end in its period")
        rows.append({
            "start1": start1, "end1": end1, "start2": start2, "end2": end2,
            "fall": rise + period / 2,
            "v": 1.0 if at(bit, end1 - END_MARGIN_S) > half else -1.0,
            "x1": at(x1, end1 - END_MARGIN_S), "x2": at(x2, end2 - END_MARGIN_S),
            "in1": at(amp_in, end1 - END_MARGIN_S), "in2": at(amp_in, end2 - END_MARGIN_S),
            "one": settle_phase(time, o2, start1, end1),
            "two": settle_phase(time, o1, start2, end2),
        })
        rise += period
    if len(rows) <= skipped + 4:
        raise BenchError(f"{path.name}: {len(rows)} whole periods in the record")

    # carried charge: o2 at the start of phase 1 against x1 from the phase 1
    # before, with x2 from the phase 2 between; o1 at the start of phase 2
    # against that x2, with x1 from the phase 1 just before
    used = rows[skipped:]
    previous = rows[skipped - 1:-1]
    x1_before = np.array([row["x1"] for row in previous])
    x2_before = np.array([row["x2"] for row in previous])
    x1_now = np.array([row["x1"] for row in used])
    x2_now = np.array([row["x2"] for row in used])
    ones = np.ones(len(used))
    start_o2 = np.array([row["one"]["start"] for row in used])
    start_o1 = np.array([row["two"]["start"] for row in used])
    kick1, kick1_error, kick1_rms = fit((ones, x2_before, x1_before), start_o2 - x1_before)
    kick2, kick2_error, kick2_rms = fit((ones, x1_now, x2_before), start_o1 - x2_before)

    # coefficients of the loop, as checks: x1 steps against u - v FS, x2
    # steps against x1, v FS and x2 itself
    v = np.array([row["v"] for row in used])
    a1, _, _ = fit((BENCH_INPUT_V - v * FULL_SCALE_V,), x1_now - x1_before)
    loop, _, _ = fit((x1_now, -v * FULL_SCALE_V, -x2_before), x2_now - x2_before)

    # amplifier input at the end of each phase against its output
    error1, _, _ = fit((ones, x1_now), np.array([row["in1"] for row in used]))
    error2, _, _ = fit((ones, x2_now), np.array([row["in2"] for row in used]))

    figures = {
        "phases": len(used),
        "kick_phase1": kick1[1], "kick_phase1_error": kick1_error[1], "kick_phase1_rms_v": kick1_rms,
        "start_phase1_x1": kick1[2], "start_phase1_offset_v": kick1[0],
        "kick_phase2": kick2[1], "kick_phase2_error": kick2_error[1], "kick_phase2_rms_v": kick2_rms,
        "start_phase2_x2": kick2[2], "start_phase2_offset_v": kick2[0],
        "a1": a1[0], "a2": loop[0], "b2": loop[1], "leak_x2": loop[2],
        "input_error_phase1": error1[1], "input_error_phase2": error2[1],
        "x2_span_v": float(np.ptp(x2_before)), "x1_span_v": float(np.ptp(x1_before)),
    }

    for phase, output, key in ((1, o2, "one"), (2, o1, "two")):
        results = [row[key] for row in used]
        taus = [result["tau"] for result in results if result["tau"] is not None]
        if len(taus) < len(results) // 2:
            raise BenchError(f"{path.name}: phase {phase} time constant read in {len(taus)} "
                             f"of {len(results)} phases")
        figures[f"linear_tau_phase{phase}_s"] = float(np.median(taus))
        figures[f"linear_tau_phase{phase}_spread"] = float((max(taus) - min(taus)) / np.median(taus))
        steps = [abs(result["end"] - result["start"]) for result in results]
        largest = int(np.argmax(steps))
        row = used[largest]
        start, end = (row["start1"], row["end1"]) if phase == 1 else (row["start2"], row["end2"])
        figures[f"largest_step_phase{phase}_v"] = steps[largest]
        figures[f"excursion_phase{phase}_v"] = results[largest]["excursion"]
        figures[f"slew_phase{phase}_v_per_s"] = largest_slope(time, output, start, end - END_MARGIN_S)
        figures[f"settle_time_phase{phase}_s"] = float(np.median(
            [(r["end1"] - r["start1"]) if phase == 1 else (r["end2"] - r["start2"]) for r in used]))

    # the stretched phase 1: its settled value is the last point; the error
    # left at the nominal end, against its step, sets the time constant
    # that a linear settling from the step would need to leave it
    start = first_after(p1e_on, rise, "p1e rise of the stretched phase")
    lag = float(np.median([row["end1"] - row["fall"] for row in rows]))
    nominal_end = stretch + lag
    if time[-1] < nominal_end + 0.25 * period:
        raise BenchError(f"{path.name}: the stretched phase 1 ends {time[-1] - nominal_end:.3e} s "
                         f"after its nominal end")
    settled = float(o2[-1])
    step = settled - at(o2, start)
    left = abs(at(o2, nominal_end - END_MARGIN_S) - settled)
    if left <= 0 or abs(step) < SMALLEST_EXCURSION_V:
        raise BenchError(f"{path.name}: stretched phase 1 step {step:.3e} V, error {left:.3e} V")
    figures["stretched_step_v"] = abs(step)
    figures["stretched_error"] = left / abs(step)
    figures["stretched_x2_v"] = rows[-1]["x2"]
    figures["tau_phase1_s"] = (nominal_end - start) / math.log(abs(step) / left)
    figures["tau_phase2_s"] = figures["linear_tau_phase2_s"]
    return figures


def analyse_swing(up_path, down_path, config, record_out):
    """Largest differential output at which the DC gain is still a tenth of its peak.

    Each half of the sweep runs from the record's state outward; the gain
    of each step is the change of the output over the change of the
    amplifier's input, placed at the step's middle output.
    """
    halves = []
    for path in (down_path, up_path):
        data = read_wrdata(path)
        sweep = data[next(iter(data))]
        output = (find_column(data, "o2p") - find_column(data, "o2n") if config == 1
                  else find_column(data, "o1p") - find_column(data, "o1n"))
        amp_in = find_column(data, "ampinp") - find_column(data, "ampinn")
        halves.append((sweep, output, amp_in))
    sweep = np.concatenate((halves[0][0][::-1], halves[1][0][1:]))
    output = np.concatenate((halves[0][1][::-1], halves[1][1][1:]))
    amp_in = np.concatenate((halves[0][2][::-1], halves[1][2][1:]))
    middle = len(halves[0][0]) - 1
    if len(sweep) < 9 or np.any(np.diff(sweep) <= 0):
        raise BenchError(f"{up_path.name}: the sweep has {len(sweep)} points or does not rise")
    if abs(output[middle] - record_out) > 0.02:
        raise BenchError(f"{up_path.name}: the sweep starts at {output[middle]:.4f} V, "
                         f"the record at {record_out:.4f} V")
    step = np.diff(output)
    if np.any(step * np.sign(np.median(step)) < -1e-3):
        raise BenchError(f"{up_path.name}: the output turns back along the sweep "
                         f"(a point in another DC state)")
    gain = np.abs(step / np.diff(amp_in))
    level = np.abs((output[1:] + output[:-1]) / 2)
    peak = float(np.max(gain))
    limits = []
    for first, direction in ((middle, 1), (middle - 1, -1)):
        index = first
        while 0 <= index < len(gain) and gain[index] >= peak / 10:
            index += direction
        if not 0 <= index < len(gain):
            raise BenchError(f"{up_path.name}: gain stays above a tenth of its peak to the sweep's end")
        inside = index - direction
        if not 0 <= inside < len(gain):
            raise BenchError(f"{up_path.name}: gain is under a tenth of its peak at the record's state")
        # interpolated in the gain's logarithm between the last step above
        # a tenth of the peak and the first one under it
        g0, g1 = math.log(gain[inside]), math.log(max(gain[index], 1e-12 * peak))
        share = (g0 - math.log(peak / 10)) / (g0 - g1)
        limits.append(level[inside] + share * (level[index] - level[inside]))
    return {"swing_v": min(limits), "swing_high_v": limits[0], "swing_low_v": limits[1],
            "peak_gain": peak}


def comparator_threshold(levels, decisions):
    """The threshold that the fewest decisions contradict, with the band of mixed decisions.

    decisions are 1 for bit high; the threshold is the middle of the run of
    candidate thresholds (halfway between neighbouring levels) with the
    fewest decisions on their wrong side.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if decisions[np.argmin(levels)] > 0.5 or decisions[np.argmax(levels)] < 0.5:
        raise BenchError("the staircase does not bracket the threshold")
    unique = np.unique(levels)
    candidates = (unique[1:] + unique[:-1]) / 2
    wrong = np.array([np.sum((decisions > 0.5) & (levels < t)) + np.sum((decisions < 0.5) & (levels > t))
                      for t in candidates])
    best = candidates[wrong == wrong.min()]
    high_levels = levels[decisions > 0.5]
    low_levels = levels[decisions < 0.5]
    return {"threshold_v": float(np.median(best)), "contradicting": int(wrong.min()),
            "band_low_v": float(high_levels.min()), "band_high_v": float(low_levels.max())}


# checks against what the circuit should give

def check_range(name, value, low, high, why):
    if not (low <= value <= high):
        raise BenchError(f"{name} = {value:.6g} outside {low:.6g} to {high:.6g} ({why})")


# the run

def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDD",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR unset: signoff's .spiceinit (ngbehavior=hsa) "
                         "sets the width of multi-finger devices")
    return {name: os.environ[name] for name in names}


def check_comparator_copy(netlist_text):
    """The input stage copied into comparator_noise.sp must match the netlist."""
    inside = False
    seen = {}
    for line in logical_lines(netlist_text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == "comparator":
            inside = True
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and fields[0] in COMPARATOR_STAGE:
            sizes = {}
            for field in fields[5:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    sizes[key.lower()] = value
            seen[fields[0]] = (sizes.get("l"), sizes.get("w"))
    for name, sizes in COMPARATOR_STAGE.items():
        if seen.get(name) != sizes:
            raise BenchError(f"comparator {name} is L, W = {seen.get(name)} in the netlist, "
                             f"{sizes} in benches/model/comparator_noise.sp")


def characterise(work, jitter):
    env = environment()
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vddd = float(env["SIGNOFF_VDDD"])
    check_comparator_copy(Path(netlist).read_text())
    instances = capacitor_instances()

    decks = {
        "amp_phases.sp": write_deck("amp_phases.sp", work, header, netlist),
        "capacitors.sp": write_deck("capacitors.sp", work, header, netlist,
                                    (CAPACITOR_MARKER, capacitor_lines(instances))),
        "comparator_offset.sp": write_deck("comparator_offset.sp", work, header, netlist),
        "comparator_noise.sp": write_deck("comparator_noise.sp", work, header, netlist),
    }
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {name: pool.submit(run_deck, path) for name, path in decks.items()}
        logs = {name: run.result() for name, run in runs.items()}

    parameters = {"corner": env["SIGNOFF_CORNER"], "temp_c": float(env["SIGNOFF_TEMP"]),
                  "vdd": float(env["SIGNOFF_VDD"]), "full_scale_v": FULL_SCALE_V}
    sources = {"corner": "environment SIGNOFF_CORNER", "temp_c": "environment SIGNOFF_TEMP",
               "vdd": "environment SIGNOFF_VDD",
               "full_scale_v": "bench references refp 1.3 V and refn 0.5 V"}
    checks = {}

    # capacitors
    names = list(instances)
    capacitance = parse_figures(logs["capacitors.sp"], "capacitors.sp", capacitor_figures(names))
    parameters["capacitors_f"] = {}
    for key, (path, (positive, negative)) in CAPACITORS.items():
        sides = [capacitance[f"{name[1:].lower()}_f"] for name in (positive, negative)]
        parameters["capacitors_f"][key] = sum(sides) / 2
        sources[f"capacitors_f.{key}"] = (
            f"capacitors.sp {positive[1:].lower()}_f = {sides[0]:.6e} F, "
            f"{negative[1:].lower()}_f = {sides[1]:.6e} F (mean), instances {positive} "
            f"W={instances[positive]['w']} L={instances[positive]['l']} and {negative} "
            f"W={instances[negative]['w']} L={instances[negative]['l']} of {path}")
    caps = parameters["capacitors_f"]
    nominal = {"cs1": 2e-12, "ci1": 20e-12, "cs2": 0.4e-12, "ci2": 1e-12, "cf2": 40e-15}
    for key, value in nominal.items():
        check_range(f"capacitors_f.{key}", caps[key], 0.8 * value, 1.2 * value,
                    "the MIM's corner spread about its drawn value")
    checks["a1"] = caps["cs1"] / caps["ci1"]
    checks["a2"] = caps["cs2"] / caps["ci2"]
    checks["b2"] = caps["cf2"] / caps["ci2"]
    check_range("cs1/ci1", checks["a1"], 0.097, 0.104, "drawn for 0.1")
    check_range("cf2/ci2", checks["b2"], 0.038, 0.045, "drawn for 0.04")

    # comparator
    count = int(parse_figures(logs["comparator_offset.sp"], "comparator_offset.sp",
                              ["decisions"])["decisions"])
    names = [f"level_{k}_v" for k in range(count)] + [f"decision_{k}" for k in range(count)]
    staircase = parse_figures(logs["comparator_offset.sp"], "comparator_offset.sp", names)
    levels = [staircase[f"level_{k}_v"] for k in range(count)]
    decisions = [staircase[f"decision_{k}"] for k in range(count)]
    offset = comparator_threshold(levels, decisions)
    after = {}
    for previous in (0, 1):
        picked = [k for k in range(1, count) if decisions[k - 1] == previous]
        after[previous] = comparator_threshold([levels[k] for k in picked],
                                               [decisions[k] for k in picked])["threshold_v"]
    noise = parse_figures(logs["comparator_noise.sp"], "comparator_noise.sp",
                          ["sigma_v", "integration_s", "density_1ghz_v"])
    parameters["comparator"] = {"offset_v": offset["threshold_v"], "noise_v_rms": noise["sigma_v"]}
    sources["comparator.offset_v"] = (
        f"comparator_offset.sp: the threshold that the fewest of its {count} decisions contradict "
        f"({offset['contradicting']}), 25 uV staircase up and down; decisions mixed from "
        f"{offset['band_low_v'] * 1e6:.0f} to {offset['band_high_v'] * 1e6:.0f} uV; "
        f"{after[0] * 1e6:.1f} uV after a low bit and {after[1] * 1e6:.1f} uV after a high one "
        f"(not parameters)")
    sources["comparator.noise_v_rms"] = (
        f"comparator_noise.sp sigma_v, white input density {noise['density_1ghz_v']:.3e} V/rtHz "
        f"over 1/(2T), T = integration_s = {noise['integration_s']:.3e} s (estimate, .noise of "
        f"the input stage)")
    check_range("comparator.offset_v", offset["threshold_v"], -2e-3, 2e-3, "nominal, no mismatch")
    check_range("comparator.noise_v_rms", noise["sigma_v"], 0.1e-3, 2e-3,
                "0.37 to 0.87 mV over the corners in doc/notes/comparator-balance-noise.md")

    parameters["jitter_s_rms"] = jitter
    sources["jitter_s_rms"] = ("--jitter: assumed rms jitter of the clock source, not simulated "
                               "(the bench clock is ideal and transient devices are silent)")

    # amplifier
    amp_names = []
    for setting, (index, _) in SETTINGS.items():
        for config in (1, 2):
            amp_names += [f"op_error_{config}_{index}_mv", f"op_attempt_{config}_{index}",
                          f"gain_{config}_{index}",
                          f"loop_dc_{config}_{index}", f"beta_100k_{config}_{index}",
                          f"beta_300k_{config}_{index}", f"beta_1m_{config}_{index}",
                          f"pm_{config}_{index}_deg", f"crossover_{config}_{index}_hz",
                          f"node_rest_{config}_{index}_f", f"node_rest_300k_{config}_{index}_f",
                          f"port_open_{config}_{index}_f", f"record_out_{config}_{index}_v"]
        amp_names += [f"noise_{index}_v_rms", f"noise_density_1hz_{index}_v",
                      f"noise_density_band_{index}_v", f"first_phase1_{index}_s",
                      f"noise_gain_100hz_{index}", f"ac_gain_100hz_{index}", f"stretch_{index}_s",
                      f"period_{index}_s"]
    amp = parse_figures(logs["amp_phases.sp"], "amp_phases.sp", amp_names)

    parameters["settings"] = {}
    input_nodes = []
    for setting, (index, fs) in SETTINGS.items():
        values = {"fs_hz": fs}
        where = f"settings.{setting}"
        period = amp[f"period_{index}_s"]
        check_range(f"{where} bench period", period * fs, 0.999, 1.001, "the setting's rate")
        for config in (1, 2):
            check_range(f"amp_phases.sp op_attempt_{config}_{index}",
                        amp[f"op_attempt_{config}_{index}"], 1, 3,
                        "no DC solution within 20 mV of the record")
            check_range(f"amp_phases.sp op_error_{config}_{index}_mv",
                        amp[f"op_error_{config}_{index}_mv"], 0, 20,
                        "a wrong DC state of the tied network is hundreds of mV off the record; "
                        "the o2 common-mode tail of ac_operating_point leaves about 10 mV")
            spread = abs(amp[f"beta_300k_{config}_{index}"] / amp[f"beta_1m_{config}_{index}"] - 1)
            check_range(f"amp_phases.sp beta_300k/beta_1m - 1, config {config}, {setting}",
                        spread, 0, 0.01, "the feedback factor must be flat between the ties "
                        "and the crossover")

        values["gain_two_stage"] = amp[f"gain_1_{index}"]
        values["gain_one_stage"] = amp[f"gain_2_{index}"]
        values["loop_gain_phase1"] = amp[f"loop_dc_1_{index}"]
        values["loop_gain_phase2"] = amp[f"loop_dc_2_{index}"]
        sources[f"{where}.gain_two_stage"] = (
            f"amp_phases.sp gain_1_{index}: |o2/amplifier input| at 1 Hz, phase-1 DC state of "
            f"the record (op_error_1_{index}_mv = {amp[f'op_error_1_{index}_mv']:.3g}, attempt "
            f"{amp[f'op_attempt_1_{index}']:.0f})")
        sources[f"{where}.gain_one_stage"] = (
            f"amp_phases.sp gain_2_{index}: |o1/amplifier input| at 1 Hz, phase-2 DC state of "
            f"the record (op_error_2_{index}_mv = {amp[f'op_error_2_{index}_mv']:.3g}, attempt "
            f"{amp[f'op_attempt_2_{index}']:.0f})")
        for phase, config in ((1, 1), (2, 2)):
            sources[f"{where}.loop_gain_phase{phase}"] = (
                f"amp_phases.sp loop_dc_{config}_{index}: gain_{config}_{index} times the Tian "
                f"feedback factor beta_300k_{config}_{index} = "
                f"{amp[f'beta_300k_{config}_{index}']:.5f} (crossover "
                f"{amp[f'crossover_{config}_{index}_hz'] / 1e6:.3g} MHz, margin "
                f"{amp[f'pm_{config}_{index}_deg']:.3g} deg)")
        check_range(f"{where}.gain_two_stage", values["gain_two_stage"], 10 ** (90 / 20),
                    10 ** (120 / 20), "gain_two_stage of amp_loop: 99.2 to 109.7 dB")
        check_range(f"{where}.gain_one_stage", values["gain_one_stage"], 100, 1e5,
                    "a folded-cascode stage into its own load")

        values["amp_noise_inband_v_rms"] = amp[f"noise_{index}_v_rms"]
        band = 1e3 if setting == "slow" else 4e3
        sources[f"{where}.amp_noise_inband_v_rms"] = (
            f"amp_phases.sp noise_{index}_v_rms: .noise at the phase-1 DC state, referred to the "
            f"probe source in series with the amplifier input, 0.1 Hz to {band:g} Hz, 1/f included "
            f"(estimate, no periodic noise analysis; {amp[f'noise_density_1hz_{index}_v']:.3e} "
            f"V/rtHz at 1 Hz)")
        check_range(f"{where}.amp_noise_inband_v_rms", values["amp_noise_inband_v_rms"], 1e-7,
                    1e-3, "not zero, not a rail")
        check_range(f"amp_phases.sp noise_gain_100hz_{index} / ac_gain_100hz_{index}",
                    amp[f"noise_gain_100hz_{index}"] / amp[f"ac_gain_100hz_{index}"], 0.9, 1.1,
                    "the noise run found the DC state of the AC runs")

        # both estimates of the input node: each configuration's node less
        # its own integrator, plus that integrator's open port from the other
        estimates = (amp[f"node_rest_1_{index}_f"] + amp[f"port_open_2_{index}_f"],
                     amp[f"node_rest_2_{index}_f"] + amp[f"port_open_1_{index}_f"])
        input_nodes.append((setting, index, estimates))

        # swing
        for config, key in ((1, "swing_o2_v"), (2, "swing_o1_v")):
            swing = analyse_swing(work / f"swing_{config}_{index}_up.txt",
                                  work / f"swing_{config}_{index}_down.txt",
                                  config, amp[f"record_out_{config}_{index}_v"])
            values[key] = swing["swing_v"]
            output = "o2" if config == 1 else "o1"
            sources[f"{where}.{key}"] = (
                f"amp_phases.sp swing_{config}_{index}_up.txt and _down.txt: DC sweep of the tie "
                f"source from the phase-{config} state in 0.1 V steps of {output}, smaller of |{output}| "
                f"where the gain of a step, d{output} over the amplifier input's change, falls to a tenth "
                f"of its peak ({swing['peak_gain']:.4g}): {swing['swing_high_v']:.4f} V and "
                f"{swing['swing_low_v']:.4f} V")
            ratio = swing["peak_gain"] / amp[f"gain_{config}_{index}"]
            check_range(f"{where} swing peak gain / AC gain, config {config}", ratio, 0.7, 1.4,
                        "the sweep and the AC run see the same DC state")

        # settled record
        record = analyse_record(work / f"record_{index}.txt", amp[f"first_phase1_{index}_s"],
                                amp[f"stretch_{index}_s"], period, vddd)
        for key in ("tau_phase1_s", "tau_phase2_s", "slew_phase1_v_per_s", "slew_phase2_v_per_s",
                    "settle_time_phase1_s", "settle_time_phase2_s", "kick_phase1", "kick_phase2"):
            values[key] = record[key]
        sources[f"{where}.tau_phase1_s"] = (
            f"amp_phases.sp record_{index}.txt: the last phase 1, stretched to a whole period: "
            f"settle time / ln(step / error left at its nominal end) = "
            f"{values['settle_time_phase1_s'] * 1e9:.1f} ns / ln({record['stretched_step_v'] * 1e3:.1f} mV / "
            f"{record['stretched_error'] * record['stretched_step_v'] * 1e6:.2f} uV), error "
            f"{record['stretched_error'] * 100:.4f}% of the step, x2 carried "
            f"{record['stretched_x2_v'] * 1e3:.1f} mV; the linear part alone, 10% to 1% of the "
            f"largest distance, is {record['linear_tau_phase1_s'] * 1e9:.2f} ns (median of "
            f"{record['phases']} phases)")
        sources[f"{where}.tau_phase2_s"] = (
            f"amp_phases.sp record_{index}.txt: median over {record['phases']} phases 2 of the "
            f"log-slope of |o1 - end value| between 10% and 1% of its largest distance, each read "
            f"after the last time above it (spread {record['linear_tau_phase2_spread']:.2f} of "
            f"the median)")
        for phase in (1, 2):
            output = "o2" if phase == 1 else "o1"
            start = "p1e" if phase == 1 else "p2d"
            stop = "p1" if phase == 1 else "p2"
            sources[f"{where}.slew_phase{phase}_v_per_s"] = (
                f"amp_phases.sp record_{index}.txt: largest |d{output}/dt| back toward the end "
                f"value, after the largest distance from it and 3 ns after {start} rises, in the "
                f"phase {phase} with the largest step ({record[f'largest_step_phase{phase}_v'] * 1e3:.1f} mV, "
                f"largest distance from its end value "
                f"{record[f'excursion_phase{phase}_v'] * 1e3:.0f} mV)")
            sources[f"{where}.settle_time_phase{phase}_s"] = (
                f"amp_phases.sp record_{index}.txt: {start} rising to {stop} falling at half vddd, "
                f"clkgen's own edges, median")
        sources[f"{where}.kick_phase1"] = (
            f"amp_phases.sp record_{index}.txt: fit of o2 at p1e rising less x1 of the phase 1 "
            f"before, on x2 of the phase 2 between (+-{record['kick_phase1_error']:.2g}), x1 "
            f"({record['start_phase1_x1']:.4f}, not a parameter) and a constant "
            f"({record['start_phase1_offset_v'] * 1e3:.2f} mV), {record['phases']} phases, "
            f"x2 over {record['x2_span_v'] * 1e3:.0f} mV")
        sources[f"{where}.kick_phase2"] = (
            f"amp_phases.sp record_{index}.txt: fit of o1 at p2d rising less x2 of the phase 2 "
            f"before, on x1 of the phase 1 just before (+-{record['kick_phase2_error']:.2g}), x2 "
            f"({record['start_phase2_x2']:.4f}, not a parameter) and a constant "
            f"({record['start_phase2_offset_v'] * 1e3:.2f} mV), {record['phases']} phases")
        checks[setting] = {key: record[key] for key in (
            "a1", "a2", "b2", "leak_x2", "input_error_phase1", "input_error_phase2",
            "start_phase1_x1", "start_phase2_x2", "stretched_error", "stretched_step_v",
            "linear_tau_phase1_s", "linear_tau_phase2_s", "excursion_phase1_v",
            "excursion_phase2_v", "largest_step_phase1_v", "largest_step_phase2_v",
            "kick_phase1_error", "kick_phase2_error")}
        checks[setting]["leak_from_loop_gain_phase2"] = 1 / values["loop_gain_phase2"]
        check_range(f"{where} a1 from the record", record["a1"], 0.095, 0.106, "cs1/ci1 near 0.1")
        check_range(f"{where} b2 from the record", record["b2"], 0.035, 0.047, "cf2/ci2 near 0.04")
        for key in ("tau_phase1_s", "tau_phase2_s"):
            check_range(f"{where}.{key}", values[key], 1e-9, 0.1 * period,
                        "settles within its phase")
        for key in ("kick_phase1", "kick_phase2"):
            check_range(f"{where}.{key}", values[key], -1, 1, "a share of the carried state")
        parameters["settings"][setting] = values

    cp = [value for _, _, pair in input_nodes for value in pair]
    parameters["amp_input_f"] = float(np.mean(cp))
    sources["amp_input_f"] = "amp_phases.sp at 1 MHz, mean of " + "; ".join(
        f"{setting}: node_rest_1_{index}_f + port_open_2_{index}_f = {pair[0]:.4e} F and "
        f"node_rest_2_{index}_f + port_open_1_{index}_f = {pair[1]:.4e} F"
        for setting, index, pair in input_nodes) + (
        " (amplifier input, wires and both integrators' open switches, each side)")
    check_range("amp_input_f", parameters["amp_input_f"], 10e-15, 1e-12,
                "gate, wiring and switch junctions of the input pair")
    return parameters, sources, checks


def flatten(prefix, tree):
    for key, value in tree.items():
        name = f"{prefix}_{key}" if prefix else key
        if isinstance(value, dict):
            yield from flatten(name, value)
        else:
            yield name, value


def write_parameters(path, parameters, sources, checks=None):
    missing = missing_keys(parameters)
    if missing:
        raise BenchError(f"parameters without {', '.join(missing)}")
    path = Path(path)
    path.write_text(json.dumps(parameters, indent=2) + "\n")
    side = {"sources": sources}
    if checks:
        side["checks"] = checks
    (path.parent / "parameters_sources.json").write_text(json.dumps(side, indent=2) + "\n")


def missing_keys(parameters):
    top = ("corner", "temp_c", "vdd", "full_scale_v", "capacitors_f", "amp_input_f",
           "comparator", "jitter_s_rms", "settings")
    missing = [key for key in top if key not in parameters]
    for key in ("cs1", "ci1", "cs2", "ci2", "cf2"):
        if key not in parameters.get("capacitors_f", {}):
            missing.append(f"capacitors_f.{key}")
    for key in ("offset_v", "noise_v_rms"):
        if key not in parameters.get("comparator", {}):
            missing.append(f"comparator.{key}")
    for setting, (_, fs) in SETTINGS.items():
        values = parameters.get("settings", {}).get(setting)
        if values is None:
            missing.append(f"settings.{setting}")
            continue
        for key in ("fs_hz",) + SETTING_KEYS:
            if key not in values:
                missing.append(f"settings.{setting}.{key}")
    for name, value in flatten("", parameters):
        if name != "corner" and not (isinstance(value, (int, float)) and math.isfinite(value)):
            missing.append(f"{name} (not a finite number)")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="parameters.json to write")
    parser.add_argument("--work", help="folder for the decks (default SIGNOFF_DIR)")
    parser.add_argument("--jitter", type=float, default=JITTER_S_RMS,
                        help="assumed rms jitter of the clock source, s")
    args = parser.parse_args(argv)
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or Path(args.out).parent)
    work.mkdir(parents=True, exist_ok=True)
    try:
        parameters, sources, checks = characterise(work, args.jitter)
        write_parameters(args.out, parameters, sources, checks)
    except (BenchError, OSError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in printed(parameters):
        print(f"{name} = {value:.6g}")
    return 0


# units of the printed figures, so that each reads with its prefix
PRINTED_UNITS = (("_v_per_s", "_v_per_us", 1e-6), ("_v_rms", "_uv_rms", 1e6),
                 ("_s_rms", "_ps_rms", 1e12),
                 ("offset_v", "offset_uv", 1e6), ("swing_o1_v", "swing_o1_mv", 1e3),
                 ("swing_o2_v", "swing_o2_mv", 1e3), ("_s", "_ns", 1e9), ("_f", "_ff", 1e15),
                 ("_hz", "_khz", 1e-3))


def printed(parameters):
    """Parameters as param_NAME figures, settings without their prefix, in prefixed units."""
    for name, value in flatten("param", parameters):
        if name == "param_corner":
            continue
        name = name.replace("param_settings_", "param_")
        if name.startswith("param_capacitors_f_"):
            name = name.replace("_f_", "_") + "_f"
        for suffix, unit, scale in PRINTED_UNITS:
            if name.endswith(suffix):
                name, value = name[: -len(suffix)] + unit, value * scale
                break
        yield name, value


if __name__ == "__main__":
    sys.exit(main())
