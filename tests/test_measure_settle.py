import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure_common  # noqa: E402
import measure_settle  # noqa: E402
from synthetic import VDD, column_readout, drooping_readout, readout_waves, write_table  # noqa: E402


# SETTLE

def test_settle_known_error():
    figures = measure_settle.settle(readout_waves(check_error=0.3e-3), VDD / 2)
    assert figures["error_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["step_mv"] == pytest.approx(250, abs=0.1)
    assert measure_settle.settle(readout_waves(check_error=-0.6e-3), VDD / 2)["error_mv"] == pytest.approx(0.6, abs=0.01)


def test_settle_output_slope():
    # an error of -0.3 mV at amp + 1 us that decays linearly to zero at amp + 5 us: out rises
    # at 75 uV/us, and falls at that rate for the opposite error
    figures = measure_settle.settle(readout_waves(check_error=-0.3e-3), VDD / 2)
    assert figures["out_slope_uv_per_us"] == pytest.approx(75.0, rel=1e-3)
    figures = measure_settle.settle(readout_waves(check_error=0.3e-3), VDD / 2)
    assert figures["out_slope_uv_per_us"] == pytest.approx(-75.0, rel=1e-3)


def test_settle_exponential_error():
    tau = 0.15e-6
    figures = measure_settle.settle(readout_waves(tau=tau), VDD / 2)
    assert figures["error_mv"] == pytest.approx(500 * math.exp(-1e-6 / tau), rel=0.02)


def test_settle_dead_output_prints_nothing():
    with pytest.raises(measure_common.Guard):
        measure_settle.settle(readout_waves(out_final=measure_common.VREF, check_error=0.0), VDD / 2)


def test_settle_moving_column_prints_nothing():
    with pytest.raises(measure_common.Guard):
        measure_settle.settle(readout_waves(column_drift=0.2e-3), VDD / 2)


def test_settle_wrong_step_prints_nothing():
    with pytest.raises(measure_common.Guard):
        measure_settle.settle(readout_waves(step=0.2), VDD / 2)


def test_settle_gain_of_half_is_caught():
    # an output that moved by the column step instead of twice it
    with pytest.raises(measure_common.Guard):
        measure_settle.settle(readout_waves(out_final=measure_common.VREF - 0.25), VDD / 2)


# DROOP-FREE ERROR AND HOLD

def test_droop_free_error_is_the_exponential_residue():
    # 56 uV/us of droop either way adds to or takes from error_mv, and leaves the residue alone
    residue = 500 * math.exp(-1e-6 / 0.15e-6)
    for droop, error in ((56.0, residue - 4 * 0.056), (-56.0, residue + 4 * 0.056)):
        figures = measure_settle.settle(drooping_readout(droop), VDD / 2)
        assert figures["error_droop_free_mv"] == pytest.approx(residue, rel=0.01)
        assert figures["error_mv"] == pytest.approx(error, rel=0.01)


def test_droop_free_error_of_a_straight_drift_is_zero():
    figures = measure_settle.settle(readout_waves(check_error=0.3e-3), VDD / 2)
    assert figures["error_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["error_droop_free_mv"] == pytest.approx(0.0, abs=1e-4)


def test_hold_time_of_known_slopes():
    for check_error in (-0.3e-3, 0.3e-3):
        figures = measure_settle.settle(readout_waves(check_error=check_error), VDD / 2)
        assert figures["hold_us"] == pytest.approx(500 / 75, rel=1e-3)
    figures = measure_settle.settle(drooping_readout(-56.0), VDD / 2)
    assert figures["out_slope_uv_per_us"] == pytest.approx(-56.0, rel=1e-3)
    assert figures["hold_us"] == pytest.approx(500 / 56, rel=1e-3)


def test_hold_time_of_a_flat_output_is_a_finite_bound():
    figures = measure_settle.settle(readout_waves(check_error=0.0), VDD / 2)
    assert figures["hold_us"] == pytest.approx(500 / measure_settle.SLOPE_FLOOR)
    assert measure_settle.hold_time(-0.2) == measure_settle.hold_time(0.2) == pytest.approx(500.0)


# COLUMN AT THE SAMPLE

def column_figures(late, **options):
    return measure_settle.column_at_sample(column_readout(**options), late, VDD / 2)


def test_column_short_at_the_sample():
    # 1.5 V of column rise with a 94.7 ns time constant is 0.32 mV short at the sample, and
    # enters the 0.25 mV band 23 ns after it
    tau = 0.0947e-6
    figures = column_figures(column_readout(delay=3e-6, tau_column=tau), tau_column=tau)
    read_at = 0.8e-6 - measure_settle.EDGE_CLEARANCE
    assert figures["column_sample_mv"] == pytest.approx(1.5e3 * math.exp(-read_at / tau), rel=0.01)
    assert figures["column_sample_mv"] == pytest.approx(0.32, rel=0.02)
    assert figures["column_settled_ns"] == pytest.approx(800 - tau * 1e9 * math.log(1.5 / 0.25e-3), abs=1)
    assert figures["column_settled_ns"] < 0


def test_column_settled_well_before_the_sample():
    tau = 0.05e-6
    figures = column_figures(column_readout(delay=3e-6, tau_column=tau), tau_column=tau)
    assert figures["column_sample_mv"] == pytest.approx(1.5e3 * math.exp(-0.799e-6 / tau), rel=0.02)
    assert figures["column_settled_ns"] == pytest.approx(800 - 50 * math.log(1.5 / 0.25e-3), abs=1)


def test_column_sample_is_an_absolute_difference():
    # a column falling onto its level gives the same figure as one rising onto it
    tau = 0.0947e-6
    figures = column_figures(column_readout(delay=3e-6, tau_column=tau, amplitude=-1.5), tau_column=tau,
                             amplitude=-1.5)
    assert figures["column_sample_mv"] == pytest.approx(0.32, rel=0.02)


@pytest.mark.parametrize("delay", [0.0, 1.5e-6, 4e-6])
def test_late_run_not_sampled_3_us_later_prints_nothing(delay):
    with pytest.raises(measure_common.Guard):
        column_figures(column_readout(delay=delay))


def test_late_run_with_another_flash_prints_nothing():
    late = column_readout(delay=3e-6)
    late["col"] = late["col"] + 2e-3
    with pytest.raises(measure_common.Guard):
        column_figures(late)


def test_late_run_waking_at_another_time_prints_nothing():
    with pytest.raises(measure_common.Guard):
        column_figures(column_readout(delay=2.9e-6, t_wake=2.6e-6))


def test_late_column_still_moving_prints_nothing():
    # 0.2 mV of creep between the two samples, 0.07 mV of it in the last microsecond
    late = column_readout(delay=3e-6)
    time = late["time"]
    late["col"] = late["col"] + 0.2e-3 * np.clip((time - 3.4e-6) / 2.9e-6, 0.0, 1.0)
    with pytest.raises(measure_common.Guard):
        column_figures(late)


def test_late_run_that_did_not_read_out_prints_nothing():
    late = column_readout(delay=3e-6)
    late["out"] = np.full_like(late["out"], measure_common.VREF)
    with pytest.raises(measure_common.Guard):
        column_figures(late)


# COMMAND LINE

def run_settle(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "settle", "--folder", str(folder),
                           "--vdd", str(VDD)], capture_output=True, text=True)


def test_command_line_prints_every_figure(tmp_path):
    write_table(tmp_path / "settle.dat", column_readout())
    write_table(tmp_path / "settle_late.dat", column_readout(delay=3e-6))
    result = run_settle(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"error_mv", "error_droop_free_mv", "step_mv", "out_final_v", "out_slope_uv_per_us",
                            "hold_us", "column_sample_mv", "column_settled_ns"}
    assert float(figures["error_mv"]) == pytest.approx(0.3, abs=0.01)


def test_command_line_without_late_run_fails(tmp_path):
    write_table(tmp_path / "settle.dat", column_readout())
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_line_with_garbled_late_run_fails(tmp_path):
    write_table(tmp_path / "settle.dat", column_readout())
    write_table(tmp_path / "settle_late.dat", column_readout(delay=3e-6))
    lines = (tmp_path / "settle_late.dat").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "settle_late.dat").write_text("\n".join(lines) + "\n")
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_line_with_late_run_missing_the_column_fails(tmp_path):
    write_table(tmp_path / "settle.dat", column_readout())
    late = column_readout(delay=3e-6)
    del late["col"]
    write_table(tmp_path / "settle_late.dat", late)
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


# WAKE

def wake_tables(bias_final=1e-6, tau_bias=50e-9, delay=0.2e-6):
    awake = readout_waves()
    asleep = readout_waves()
    time = asleep["time"]
    t0 = 2.5e-6
    # the output from power-down lags the awake one by a decaying error
    lag = np.where(time > t0, 2e-3 * np.exp(-(time - t0) / 0.3e-6), 0.0)
    asleep["out"] = asleep["out"] + lag
    asleep["ibias"] = np.where(time > t0 + delay, bias_final * (1 - np.exp(-(time - t0 - delay) / tau_bias)), 0.0)
    return asleep, awake


def test_wake_known_times():
    asleep, awake = wake_tables()
    figures = measure_settle.wake(asleep, awake, VDD / 2, 1e-6)
    assert figures["match_us"] == pytest.approx(0.3 * math.log(4), rel=0.01)
    assert figures["bias_us"] == pytest.approx(0.2 + 0.05 * math.log(100), rel=0.01)


def test_wake_settle_later_than_match():
    # both readouts settle slowly after amp, so they agree long before out is settled
    awake = readout_waves(tau=0.2e-6)
    asleep, _ = wake_tables()
    asleep["out"] = awake["out"] + np.where(awake["time"] > 2.5e-6,
                                            2e-3 * np.exp(-(awake["time"] - 2.5e-6) / 0.3e-6), 0.0)
    figures = measure_settle.wake(asleep, awake, VDD / 2, 1e-6)
    assert figures["settle_us"] == pytest.approx(0.9 + 0.2 * math.log(0.5 / 0.5e-3), rel=0.01)
    assert figures["match_us"] == pytest.approx(0.3 * math.log(4), rel=0.01)


def test_wake_match_later_than_settle():
    # an ideal step at amp, and a slow 1 mV difference from power-down that outlasts it
    awake = readout_waves(check_error=0.0)
    asleep, _ = wake_tables()
    time = awake["time"]
    asleep["out"] = awake["out"] + np.where(time > 2.5e-6, 1e-3 * np.exp(-(time - 2.5e-6) / 3e-6), 0.0)
    figures = measure_settle.wake(asleep, awake, VDD / 2, 1e-6)
    final_lag = 1e-3 * math.exp(-5.9 / 3)
    assert figures["settle_us"] == pytest.approx(-3 * math.log((0.5e-3 + final_lag) / 1e-3), rel=0.01)
    assert figures["match_us"] == pytest.approx(3 * math.log(2), rel=0.01)


def test_wake_kick_in_readout_is_reported_apart():
    asleep, awake = wake_tables()
    time = asleep["time"]
    kick = (time > 2.5e-6 + 1.0e-6) & (time < 2.5e-6 + 1.1e-6)
    asleep["ibias"][kick] *= 0.97
    figures = measure_settle.wake(asleep, awake, VDD / 2, 1e-6)
    assert figures["bias_us"] == pytest.approx(0.2 + 0.05 * math.log(100), rel=0.01)
    assert figures["bias_kick_pct"] == pytest.approx(3.0, rel=0.01)


def test_wake_slow_bias_is_caught():
    # a bias that creeps up through the whole wake phase never settles before amp
    asleep, awake = wake_tables(tau_bias=0.5e-6)
    with pytest.raises(measure_common.Guard):
        measure_settle.wake(asleep, awake, VDD / 2, 1e-6)


def test_wake_dead_bias_prints_nothing():
    asleep, awake = wake_tables(bias_final=0.0)
    with pytest.raises(measure_common.Guard):
        measure_settle.wake(asleep, awake, VDD / 2, 1e-6)
