"""Residuals of the integrators from a synthetic record of a known loop."""

import numpy as np
import pytest

from lightshare.residual import analyse

PERIOD = 1e-6
MID = 0.9
STATE_NODES = ["xmod.xint1.x1", "xmod.xint1.b1", "xmod.xint1.s1", "xmod.ain", "xmod.o1",
               "xmod.o2", "xmod.x2", "xmod.xint2.b2", "xmod.xint2.f2", "xmod.xint2.s2"]


def loop(count, u, a1=0.1, a2=0.4, c2=-0.04, carried=0.0):
    """States of the ideal loop, with e1 = carried * X2 planted in integrator 1."""
    x1, x2 = 0.0, 0.0
    X1, X2, O2, bits = [x1], [], [], []
    for _ in range(count):
        bit = 1.0 if x2 >= 0 else -1.0
        X2.append(x2)
        x1 = x1 + a1 * (u - 0.8 * bit) + carried * x2
        x2 = x2 + a2 * x1 + c2 * 0.8 * bit
        X1.append(x1)
        O2.append(x1)
        bits.append(bit)
    return np.array(X1), np.array(X2), np.array(O2), np.array(bits)


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def record(tmp_path, count=600, u=0.2137, carried=0.0, against=()):
    """Phase 2 from 0.05 to 0.45 of each period and phase 1 from 0.55 to
    0.95, with cclk high from 0.6 to 0.95. Values move at 0.25 (phase 2)
    and 0.75 (phase 1), so every edge reads a settled value. In the periods
    listed in against, the comparator's input has the other sign."""
    X1, X2, O2, bits = loop(count, u, carried=carried)
    state_names = ["v(xmod.p1)", "v(xmod.p2)", "v(xmod.p1d)", "v(xmod.p2d)", "v(xmod.cclk)",
                   "v(xmod.xcmp.inp_gate)"]
    for node in STATE_NODES:
        state_names += [f"v({node}p)", f"v({node}n)"]
    states, stream = [], []
    for k in range(count):
        for step in range(20):
            fraction = step / 20
            t = (k + fraction) * PERIOD
            p2 = 1.8 if 0.05 <= fraction < 0.45 else 0.0
            p1 = 1.8 if 0.55 <= fraction < 0.95 else 0.0
            late = fraction >= 0.75
            x1 = X1[k + 1] if late else X1[k]
            x2 = X2[k] if fraction >= 0.25 else (X2[k - 1] if k else 0.0)
            if (k in against and fraction >= 0.25) or (k - 1 in against and fraction < 0.25):
                x2 = -x2
            b1 = 0.8 * bits[k] if late else u
            bit = bits[k] if late else (bits[k - 1] if k else -1.0)
            values = {"xmod.xint1.x1": x1, "xmod.xint1.b1": b1, "xmod.x2": x2,
                      "xmod.xint2.b2": O2[k] if late else 0.0}
            cclk = 1.8 if 0.6 <= fraction < 0.95 else 0.0
            row = [t, p1, p2, p1, p2, cclk, MID + x2 / 2]
            for node in STATE_NODES:
                value = values.get(node, 0.0)
                row += [MID + value / 2, MID - value / 2]
            states.append(row)
            rst = 1.8 if k < 2 else 0.0
            stream.append([t, p1, 1.8 if bit > 0 else 0.0, MID + u / 2, MID - u / 2, rst])
    write(tmp_path / "states.txt", state_names, states)
    write(tmp_path / "bitstream.txt", ["v(clk)", "v(bit)", "v(inp)", "v(inn)", "v(rst)"], stream)
    return tmp_path / "states.txt", tmp_path / "bitstream.txt"


def figures(results):
    return dict(results)


def test_ideal_loop_leaves_no_residual(tmp_path):
    states, stream = record(tmp_path)
    result = figures(analyse(states, stream, skip=10, bands=((20e3, 100e3),)))
    assert result["a1"] == pytest.approx(0.1, rel=1e-6)
    assert result["a2"] == pytest.approx(0.4, rel=1e-6)
    assert result["c2"] == pytest.approx(-0.04, rel=1e-6)
    assert result["e1_rms_uv"] < 1e-3
    assert result["comparator_agreement_pct"] == 100
    assert result["decisions_against_x2"] == 0


def test_planted_carried_charge_is_found(tmp_path):
    states, stream = record(tmp_path, carried=1e-4)
    result = figures(analyse(states, stream, skip=10, bands=((20e3, 100e3),)))
    assert result["e1_on_x2_carried_coeff"] == pytest.approx(1e-4, rel=1e-3)
    assert result["e1_on_x2_carried_explained_pct"] > 99
    assert result["e1_on_bit_change_explained_pct"] < 50


def test_decisions_against_the_comparator_input(tmp_path):
    # the loop decides on X2, while the comparator's input is inverted in
    # two periods; X2 near zero in one of them shows only in the worst
    X2 = loop(600, 0.2137)[1]
    small = next(k for k in range(300, 600) if 1e-4 < abs(X2[k]) < 1e-3)
    large = next(k for k in range(100, 600) if abs(X2[k]) > 2e-3)
    states, stream = record(tmp_path, against=(large, small))
    result = figures(analyse(states, stream, skip=10, bands=((20e3, 100e3),)))
    assert result["decisions_against_x2"] == 1
    assert result["against_x2_max_mv"] == pytest.approx(1e3 * abs(X2[large]), rel=1e-6)
    assert result["comparator_agreement_pct"] == pytest.approx(100 * (1 - 2 / result["periods"]), rel=1e-9)


def test_missing_cclk_fails(tmp_path):
    states, stream = record(tmp_path, count=100)
    lines = states.read_text().splitlines()
    column = lines[0].split().index("v(xmod.cclk)")
    states.write_text("\n".join(" ".join(word for i, word in enumerate(line.split()) if i != column)
                                for line in lines) + "\n")
    with pytest.raises(ValueError, match="no column 'xmod.cclk'"):
        analyse(states, stream, skip=10)


def test_short_record_fails(tmp_path):
    states, stream = record(tmp_path, count=60)
    with pytest.raises(ValueError, match="whole periods"):
        analyse(states, stream, skip=10)
