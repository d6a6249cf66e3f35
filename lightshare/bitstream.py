"""Reading ngspice wrdata records and sampling them on the clock."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

RAIL_MARGIN = 0.2
# bit goes high when x2p is above x2n: the StrongARM's PMOS pair then steers
# more of the tail into the inn side, xb wins and sets the SR latch
# (xschem/comparator.sch, and decisions 0 to 7 of benches/comparator.sp)
BIT_HIGH_SIGN = 1
# a decision against the sign of x2 counts when x2 is further than this from 0
AGAINST_MARGIN = 1e-3


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from header name (as written, e.g. "v(clk)") to array,
    in column order.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: file is empty")

    header_line, names = rows[0]
    if looks_numeric(names[0]):
        raise ValueError(
            f"{path}:{header_line}: no header line (write with 'set wr_vecnames')"
        )
    if len(set(name.lower() for name in names)) != len(names):
        duplicated = sorted({name for name in names if names.count(name) > 1})
        hint = " (write with 'set wr_singlescale')" if "time" in duplicated else ""
        raise ValueError(f"{path}: repeated column names {duplicated}{hint}")
    if len(rows) == 1:
        raise ValueError(f"{path}: header but no data rows")

    data = np.empty((len(rows) - 1, len(names)))
    for row, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}"
            )
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(
                    f"{path}:{number}: field {column + 1} ({names[column]}) "
                    f"is not a number: {field!r}"
                ) from None
            if not np.isfinite(value):
                raise ValueError(
                    f"{path}:{number}: field {column + 1} ({names[column]}) "
                    f"is not finite: {field!r}"
                )
            data[row, column] = value
    return {name: data[:, column] for column, name in enumerate(names)}


def looks_numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def find_column(data, name):
    """Look up a vector as either v(name) or name, ignoring case."""
    wanted = name.strip().lower()
    bare = wanted[2:-1] if wanted.startswith("v(") and wanted.endswith(")") else wanted
    candidates = (wanted, bare, f"v({bare})")
    lowered = {key.lower(): key for key in data}
    for candidate in candidates:
        if candidate in lowered:
            return data[lowered[candidate]]
    raise ValueError(f"no column {name!r} (columns: {', '.join(data)})")


def falling_crossings(time, wave, threshold):
    """Indices and interpolation fractions of every falling crossing."""
    above = wave >= threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (wave[index] - threshold) / (wave[index] - wave[index + 1])
    return index, fraction


def crossing_times(time, wave, threshold, rising=False):
    """Interpolated times of every falling (or rising) crossing."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if rising:
        wave = 2 * threshold - wave
    index, fraction = falling_crossings(time, wave, threshold)
    return time[index] + fraction * (time[index + 1] - time[index])


def changes_of(time, wave, threshold):
    """Interpolated times of every crossing in either direction."""
    both = np.concatenate([
        crossing_times(time, wave, threshold),
        crossing_times(time, wave, threshold, rising=True),
    ])
    return np.sort(both)


def sample_at_falling_edges(time, clk, signals, vdd):
    """Sample signals where clk falls through vdd/2.

    signals maps names to arrays on the same time base. Returns the edge
    times and a dict of the sampled values, both linearly interpolated
    between the two points around each crossing.
    """
    time = np.asarray(time, dtype=float)
    clk = np.asarray(clk, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D array of at least two points")
    if clk.shape != time.shape:
        raise ValueError(f"clk has {clk.size} points, time has {time.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    arrays = {}
    for name, values in signals.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise ValueError(f"{name} has {values.size} points, time has {time.size}")
        arrays[name] = values

    index, fraction = falling_crossings(time, clk, vdd / 2)
    edge_times = time[index] + fraction * (time[index + 1] - time[index])
    samples = {
        name: values[index] + fraction * (values[index + 1] - values[index])
        for name, values in arrays.items()
    }
    return edge_times, samples


def bits_from_levels(levels, vdd, times=None):
    """Map bit voltages to +1 (near vdd) or -1 (near 0 V).

    Raises ValueError for the first level more than 0.2 V from both rails.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1:
        raise ValueError(f"levels must be 1-D, got shape {levels.shape}")
    bad = np.flatnonzero(off_rail(levels, vdd))
    if bad.size:
        index = int(bad[0])
        where = f" (t = {times[index]:.6g} s)" if times is not None else ""
        raise ValueError(
            f"bit sample {index}{where} is {levels[index]:.4f} V, more than "
            f"{RAIL_MARGIN} V from both rails (0 and {vdd} V)"
        )
    return np.where(np.abs(levels - vdd) <= RAIL_MARGIN, 1, -1)


def off_rail(levels, vdd):
    """Mask of bit levels more than RAIL_MARGIN from both rails."""
    if not vdd > 2 * RAIL_MARGIN:
        raise ValueError(f"vdd must be above {2 * RAIL_MARGIN} V, got {vdd}")
    levels = np.asarray(levels, dtype=float)
    return ~((np.abs(levels - vdd) <= RAIL_MARGIN) | (np.abs(levels) <= RAIL_MARGIN))


@dataclass
class Decisions:
    """The comparator's decisions: its differential input where cclk rises,
    and bit (+1 or -1) where cclk falls again at the end of phase 1."""

    times: np.ndarray
    x2: np.ndarray
    bits: np.ndarray

    def against(self, margin=AGAINST_MARGIN):
        """Mask of decisions whose bit is against the sign of x2, with x2
        further than margin from zero."""
        return (np.sign(self.x2) == -BIT_HIGH_SIGN * self.bits) & (np.abs(self.x2) > margin)

    def worst_against(self):
        """Largest |x2| of a decision against its sign, 0 when there is none."""
        wrong = self.against(0.0)
        return float(np.max(np.abs(self.x2[wrong]))) if wrong.any() else 0.0


def fitted_threshold(decisions):
    """The comparator's own threshold: of the levels that leave the fewest
    decisions against x2, the one nearest zero.

    A static offset from mismatch moves every decision's boundary alike, so it
    fits a threshold; a solver's misses scatter in x2 and do not.
    """
    x2 = np.sort(np.asarray(decisions.x2, dtype=float))
    if x2.size == 0:
        return 0.0
    high = (BIT_HIGH_SIGN * decisions.bits > 0)[np.argsort(decisions.x2, kind="stable")]
    # a threshold between sorted levels k-1 and k puts levels 0..k-1 below it
    candidates = np.concatenate([[x2[0] - 1e-3], (x2[:-1] + x2[1:]) / 2, [x2[-1] + 1e-3], [0.0]])
    below_high = np.searchsorted(x2, candidates)  # count of levels below each candidate
    high_before = np.concatenate([[0], np.cumsum(high)])
    low_after = np.concatenate([np.cumsum((~high)[::-1])[::-1], [0]])
    errors = high_before[below_high] + low_after[below_high]
    best = candidates[errors == errors.min()]
    return float(best[np.argmin(np.abs(best))])


def comparator_decisions(time, x2, cclk, bit, vdd, after=0.0):
    """Decisions whose cclk rises after the given time, all on one time base.

    A rising cclk edge with no falling one after it, at the end of a record,
    is left out.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(values, dtype=float) for values in (x2, cclk, bit)]
    if any(values.shape != time.shape for values in arrays):
        raise ValueError("x2, cclk and bit must have one value for each time point")
    x2, cclk, bit = arrays
    rises = crossing_times(time, cclk, vdd / 2, rising=True)
    falls = crossing_times(time, cclk, vdd / 2)
    rises = rises[rises > after]
    ends = np.searchsorted(falls, rises, side="right")
    rises = rises[ends < falls.size]
    reads = falls[ends[ends < falls.size]]
    bits = np.where(np.interp(reads, time, bit) > vdd / 2, 1, -1)
    return Decisions(rises, np.interp(rises, time, x2), bits)
