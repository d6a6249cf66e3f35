import json
import math

import numpy as np
import pytest

from lightshare import model
from lightshare.sweeps import AMPLITUDES_DBFS, Curve, low_amplitude_fit, main, read_power, sweep

RUN_LOG = """power tt: p_avg=8.25428e-05, p_total_uw=82.5428
p_total_uw = 82.5428
"""


def parameters_for(corner):
    parameters = model.ideal_parameters()
    parameters["corner"] = corner
    return parameters


@pytest.fixture
def parameters_file(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(parameters_for("tt")))
    return path


def power_run(folder, corner="tt", text=RUN_LOG):
    log = folder / "spec" / "power" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return folder


def test_amplitudes_cover_the_sweep():
    assert min(AMPLITUDES_DBFS) == -80 and max(AMPLITUDES_DBFS) == 0
    assert {-75, -40, -5, -3, -2, -1, -6} <= set(AMPLITUDES_DBFS)


def test_dynamic_range_follows_the_low_amplitude_line():
    amplitudes = np.array(sorted(AMPLITUDES_DBFS), dtype=float)
    sndr = np.where(amplitudes <= -40, amplitudes + 92.0, 60.0)
    slope, intercept = low_amplitude_fit(amplitudes, sndr)
    assert slope == pytest.approx(1.0)
    curve = Curve("tt", "slow", amplitudes, sndr, (), fit=(slope, intercept))
    assert curve.dynamic_range_db == pytest.approx(92.0)


def test_figure_of_merit_of_the_reference_design():
    # 90 dB of range in 1 kHz at 354 uW gives the paper's 154.5 dB
    amplitudes = np.array([-80.0, -60.0, -40.0])
    curve = Curve("tt", "slow", amplitudes, amplitudes + 90.0, (), power_w=354e-6, fit=(1.0, 90.0))
    assert curve.fom_db == pytest.approx(154.5, abs=0.05)
    assert math.isnan(Curve("tt", "fast", amplitudes, amplitudes + 90.0, (), fit=(1.0, 90.0)).fom_db)


def test_fit_needs_points_that_rise():
    amplitudes = np.array([-80.0, -60.0, -40.0])
    with pytest.raises(ValueError, match="falls with amplitude"):
        low_amplitude_fit(amplitudes, np.array([30.0, 20.0, 10.0]))
    with pytest.raises(ValueError, match="the fit needs 3"):
        low_amplitude_fit(np.array([-40.0, -20.0]), np.array([50.0, 70.0]))


def test_power_from_a_log_or_a_run_folder(tmp_path):
    folder = power_run(tmp_path / "run")
    assert read_power(folder) == pytest.approx(82.5428e-6)
    assert read_power(folder / "spec/power/tt/run.log") == pytest.approx(82.5428e-6)


def test_power_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(ValueError, match="no p_total_uw line"):
        read_power(power_run(tmp_path / "empty", text="meas failed\n"))
    with pytest.raises(ValueError, match="0 power runs"):
        read_power(tmp_path)
    with pytest.raises(ValueError, match="No such file"):
        read_power(tmp_path / "none.log")


def test_ideal_loop_sweep():
    curve = sweep(model, parameters_for("tt"), "tt", "slow", samples=16384, seed=1)
    assert curve.amplitudes.size == len(AMPLITUDES_DBFS)
    at, peak = curve.peak
    assert -10 <= at <= -3
    assert 75 < peak < 95
    assert 0.8 < curve.fit[0] < 1.2
    assert 80 < curve.dynamic_range_db < 100


def test_main_prints_range_and_figure_of_merit_where_power_is_known(parameters_file, tmp_path, capsys):
    png = tmp_path / "sweep.png"
    code = main(["--parameters", f"tt={parameters_file}", "--samples", "16384",
                 "--power", f"tt:slow={power_run(tmp_path / 'power')}", "--plot", str(png)])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert "tt_slow_dr_db = " in out
    assert "tt_slow_fom_db = " in out
    assert "tt_fast_fom_db" not in out
    assert "power tt fast: no power figure, so no FOM" in out
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_main_fails_on_a_missing_power_run(parameters_file, tmp_path, capsys):
    code = main(["--parameters", f"tt={parameters_file}", "--samples", "16384", "--speed", "slow",
                 "--power", f"tt:slow={tmp_path / 'none.log'}"])
    assert code == 1
    assert "none.log" in capsys.readouterr().err


def test_main_fails_on_parameters_of_another_corner(parameters_file, capsys):
    code = main(["--parameters", f"ss_cold={parameters_file}", "--samples", "16384"])
    assert code == 1
    assert "parameters of corner 'tt', given as ss_cold" in capsys.readouterr().err


def test_main_refuses_short_records(parameters_file, capsys):
    assert main(["--parameters", f"tt={parameters_file}", "--samples", "4096"]) == 2
