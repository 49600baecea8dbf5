import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure_common  # noqa: E402
import measure_settle  # noqa: E402
from synthetic import VDD, readout_waves  # noqa: E402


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
