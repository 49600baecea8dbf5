import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure_common  # noqa: E402
import measure_gain  # noqa: E402
from synthetic import VDD, readout_waves  # noqa: E402


# GAIN

def test_gain_known_slope_both_orders():
    small = readout_waves(step=0.05, out_final=measure_common.VREF - 2.02 * 0.05)
    large = readout_waves(step=0.25, out_final=measure_common.VREF - 2.02 * 0.25)
    assert measure_gain.gain([small, large], VDD / 2)["cds_gain"] == pytest.approx(2.02, abs=1e-3)
    assert measure_gain.gain([large, small], VDD / 2)["cds_gain"] == pytest.approx(2.02, abs=1e-3)


@pytest.mark.parametrize("dark", [3.8e-3, -1.5e-3])
def test_dark_level_known_intercept_both_orders(dark):
    # unequal steps, so a fit through the mean or a swapped pair would miss the intercept
    small = readout_waves(step=0.047, out_final=measure_common.VREF + dark - 2.02 * 0.047)
    large = readout_waves(step=0.262, out_final=measure_common.VREF + dark - 2.02 * 0.262)
    for tables in ([small, large], [large, small]):
        figures = measure_gain.gain(tables, VDD / 2)
        assert figures["dark_mv"] == pytest.approx(dark * 1e3, abs=0.01)
        assert figures["cds_gain"] == pytest.approx(2.02, abs=1e-3)


def test_dark_level_zero_on_an_ideal_line():
    tables = [readout_waves(step=step) for step in (0.05, 0.25)]
    assert measure_gain.gain(tables, VDD / 2)["dark_mv"] == pytest.approx(0.0, abs=0.01)


def test_gain_needs_a_spread():
    with pytest.raises(measure_common.Guard):
        measure_gain.gain([readout_waves(step=0.25), readout_waves(step=0.24)], VDD / 2)


# OFFSET AND LINEARITY

def test_offset_known_error():
    # out 2 mV below the ideal dark level is 1 mV at the column
    table = readout_waves(step=0.0, out_final=measure_common.VREF - 0.002)
    assert measure_gain.offset(table, VDD / 2)["column_mv"] == pytest.approx(1.0, abs=0.01)
    table = readout_waves(step=0.0, out_final=measure_common.VREF + 0.004)
    assert measure_gain.offset(table, VDD / 2)["column_mv"] == pytest.approx(-2.0, abs=0.01)


def test_linearity_known_bow():
    steps = np.linspace(0, 0.25, 6)
    bow = 1e-3 * np.array([0, 1, 1.6, 1.6, 1, 0])
    tables = [readout_waves(step=step, out_final=measure_common.VREF - 2 * step + b) for step, b in zip(steps, bow)]
    figures = measure_gain.linearity(tables, VDD / 2)
    fit = np.polyfit(steps, measure_common.VREF - 2 * steps + bow, 1)
    expected = np.abs(measure_common.VREF - 2 * steps + bow - np.polyval(fit, steps)).max() / abs(fit[0])
    assert figures["inl_mv"] == pytest.approx(expected * 1e3, rel=1e-3)
    assert 0.3 < figures["inl_mv"] < 0.6
    # a straight line, whatever its gain, has no deviation
    straight = [readout_waves(step=step, out_final=measure_common.VREF - 1.99 * step) for step in steps]
    assert measure_gain.linearity(straight, VDD / 2)["inl_mv"] == pytest.approx(0.0, abs=1e-3)
