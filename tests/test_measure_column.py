import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure_column  # noqa: E402
import measure_common  # noqa: E402
from synthetic import VDD, write_table  # noqa: E402


# COLUMN

VPIX = 3.3


ROW_STARTS = [1e-6, 6e-6, 11e-6, 16e-6, 21e-6, 26e-6]


def column_table(gains=(2.0, 2.0, 2.0), steps=(0.12, 0.12, 0.10), x_dip=None, reset_at=1.15e-6, order=120e-9,
                 clamps=((9.0e-6, 0.5),)):
    """Six rows of 5 us. Rows 2, 4 and 6 read steps with the given gains, row 3 is over-range, and
    the sequencer reset cuts row 5 at reset_at after its start. The pixel reset falls 2 ns after
    the reset and sel `order` after the pixel reset. The photodiode rests at 2.4 V and falls to each
    (instant, level) of clamps for 0.5 us."""
    time = np.linspace(0, 30e-6, 60001)
    diode = np.full_like(time, 2.4)
    for instant, level in clamps:
        diode[(time >= instant) & (time < instant + 0.5e-6)] = level
    az_early = np.zeros_like(time)
    valid = np.zeros_like(time)
    rst_hv = np.zeros_like(time)
    sel_hv = np.zeros_like(time)
    rst_n = np.full_like(time, VDD)
    col = np.full_like(time, 1.6)
    out = np.full_like(time, measure_common.VREF)
    row_steps = [0.0, steps[0], 0.9, steps[1], 0.0, steps[2]]
    row_gains = [2.0, gains[0], 2.0, gains[1], 2.0, gains[2]]
    reset = ROW_STARTS[4] + reset_at
    for row, (start, step, gain) in enumerate(zip(ROW_STARTS, row_steps, row_gains)):
        end = start + 2.0e-6
        az_early[(time >= start) & (time < start + 0.8e-6)] = VDD
        if row == 4:
            reset_fall = min(reset, start + 1.25e-6) + 2e-9
            rst_hv[(time >= start + 1.05e-6) & (time < reset_fall)] = VPIX
            sel_hv[(time >= start) & (time < reset_fall + order)] = VPIX
            rst_n[(time >= reset) & (time < reset + 2e-6)] = 0.0
            continue
        valid[(time >= start + 1.9e-6) & (time < start + 1.95e-6)] = VDD
        rst_hv[(time >= start + 1.05e-6) & (time < start + 1.25e-6)] = VPIX
        sel_hv[(time >= start) & (time < end)] = VPIX
        window = (time >= start) & (time < start + 4e-6)
        col[window & (time < start + 1.0e-6)] = 1.6 - step
        out[window & (time >= start + 1.0e-6)] = max(measure_common.VREF - gain * step, 0.0)
    x = np.full_like(time, 0.3)
    if x_dip is not None:
        x[13000] = x_dip  # inside row 2
    return {"time": time, "rst_n": rst_n, "diode": diode, "az_early": az_early, "valid": valid, "col": col,
            "out": out, "vref": np.full_like(time, measure_common.VREF), "x": x, "rst_hv": rst_hv,
            "sel_hv": sel_hv}


def column_figures(table):
    return measure_column.column(table, VDD / 2, VPIX / 2)


def test_column_known_gain():
    figures = column_figures(column_table(gains=(2.01, 1.99, 1.98)))
    assert figures["cycle_gain_row2"] == pytest.approx(2.01, abs=1e-4)
    assert figures["cycle_gain_row4"] == pytest.approx(1.99, abs=1e-4)
    assert figures["cycle_gain_row6"] == pytest.approx(1.98, abs=1e-4)
    assert figures["hv_gate_max_v"] == pytest.approx(3.3)


def test_column_worst_row_both_orders():
    assert column_figures(column_table(gains=(2.0, 2.0, 1.95)))["cycle_gain"] == pytest.approx(1.95, abs=1e-4)
    assert column_figures(column_table(gains=(1.95, 2.0, 2.0)))["cycle_gain"] == pytest.approx(1.95, abs=1e-4)
    assert column_figures(column_table(gains=(2.03, 1.98, 2.0)))["cycle_gain"] == pytest.approx(2.03, abs=1e-4)
    assert column_figures(column_table(gains=(1.98, 2.0, 2.03)))["cycle_gain"] == pytest.approx(2.03, abs=1e-4)


def test_column_gain_of_one_is_caught():
    figures = column_figures(column_table(gains=(1.0, 2.0, 2.0)))
    assert figures["cycle_gain"] == pytest.approx(1.0, abs=1e-4)


def test_column_x_below_ground_prints_nothing():
    with pytest.raises(measure_common.Guard):
        column_figures(column_table(x_dip=-0.3))


def test_column_start_from_zero_is_ignored():
    table = column_table()
    table["x"][table["time"] < 0.1e-6] = -0.2
    assert column_figures(table)["x_min_mv"] == pytest.approx(300.0)
    # a dip inside the first row still counts
    table["x"][(table["time"] > 1.2e-6) & (table["time"] < 1.22e-6)] = -0.2
    with pytest.raises(measure_common.Guard):
        column_figures(table)


def test_column_missing_row_prints_nothing():
    table = column_table()
    table["valid"][table["time"] > 25e-6] = 0.0
    with pytest.raises(measure_common.Guard):
        column_figures(table)


def test_column_row_after_reset_read_against_undisturbed_gain():
    # row 6 reads its 100 mV step with gain 1.99 where row 4 read with 2.0: 1 mV off
    figures = column_figures(column_table(gains=(2.0, 2.0, 1.99)))
    assert figures["reset_row_error_mv"] == pytest.approx(1.0, abs=1e-3)
    figures = column_figures(column_table(gains=(2.0, 1.99, 2.0)))
    assert figures["reset_row_error_mv"] == pytest.approx(1.0, abs=1e-3)
    assert column_figures(column_table())["reset_row_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_column_signal_level_after_reset():
    # row 6 reads a 100 mV step from the same reset level as row 4's 120 mV, so its V_sig is 20 mV higher
    assert column_figures(column_table())["reset_next_sig_shift_mv"] == pytest.approx(20.0, abs=1e-3)
    assert column_figures(column_table(steps=(0.12, 0.10, 0.12)))["reset_next_sig_shift_mv"] == pytest.approx(
        -20.0, abs=1e-3)


def test_column_reset_order():
    assert column_figures(column_table(order=120e-9))["reset_order_ns"] == pytest.approx(120.0, abs=1.0)
    # sel falling before the pixel reset is a negative order
    assert column_figures(column_table(order=-3e-9))["reset_order_ns"] == pytest.approx(-3.0, abs=1.0)


def test_column_clamp_level():
    assert column_figures(column_table())["diode_clamp_v"] == pytest.approx(0.5)
    # the lowest level before row 3's sample, whichever comes first
    assert column_figures(column_table(clamps=((8.5e-6, 0.45), (10.0e-6, 0.6))))["diode_clamp_v"] == pytest.approx(0.45)
    assert column_figures(column_table(clamps=((8.5e-6, 0.6), (10.0e-6, 0.45))))["diode_clamp_v"] == pytest.approx(0.45)
    # a photodiode below ground is printed as it is
    assert column_figures(column_table(clamps=((9.0e-6, -0.41),)))["diode_clamp_v"] == pytest.approx(-0.41)


def test_column_clamp_read_only_under_the_emptying_flash():
    # dips after row 3's sample at 11.8 us and before row 2's valid at 7.9 us are not the clamp
    table = column_table(clamps=((9.0e-6, 0.5), (12.0e-6, 0.2), (7.0e-6, 0.1)))
    assert column_figures(table)["diode_clamp_v"] == pytest.approx(0.5)


def test_column_photodiode_not_emptied_prints_nothing():
    with pytest.raises(measure_common.Guard):
        column_figures(column_table(clamps=()))
    with pytest.raises(measure_common.Guard):
        column_figures(column_table(clamps=((9.0e-6, VDD + 0.01),)))


def test_column_command_without_photodiode_fails(tmp_path):
    table = column_table()
    del table["diode"]
    write_table(tmp_path / "column.dat", table)
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "column", "--folder", str(tmp_path),
                             "--vdd", str(VDD), "--vpix", str(VPIX)], capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_column_command_prints_clamp(tmp_path):
    write_table(tmp_path / "column.dat", column_table())
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "column", "--folder", str(tmp_path),
                             "--vdd", str(VDD), "--vpix", str(VPIX)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "diode_clamp_v = 0.5\n" in result.stdout


def test_column_reset_outside_pixel_reset_prints_nothing():
    with pytest.raises(measure_common.Guard):
        column_figures(column_table(reset_at=1.5e-6))


def test_column_without_reset_prints_nothing():
    table = column_table()
    table["rst_n"][:] = VDD
    with pytest.raises(measure_common.Guard):
        column_figures(table)


# POWER

ROW_RELEASES = (0.5e-6, 5.5e-6)   # s, pd release of the reset row and of the measured row


def power_table(active_dd=40e-6, active_pix=5e-6, idle_dd=0.2e-6, idle_pix=0.05e-6, step=0.2,
                first_dd=None):
    """Two rows of 2 us, each with az_early falling 0.8 us and valid rising 1.9 us after pd release,
    then sleep to 20 us. The column reads V_sig at the sample and V_sig + step by valid, and out
    follows it. The first row draws first_dd from vdd (default active_dd)."""
    time = np.linspace(0, 20e-6, 20001)
    pd = np.full_like(time, VDD)
    az_early = np.full_like(time, VDD)
    valid = np.zeros_like(time)
    col = np.full_like(time, 1.6)
    out = np.full_like(time, measure_common.VREF)
    idd = np.full_like(time, idle_dd)
    ipix = np.full_like(time, idle_pix)
    for row, release in enumerate(ROW_RELEASES):
        awake = (time >= release) & (time < release + 2e-6)
        pd[awake] = 0.0
        az_early[(time >= release + 0.8e-6) & (time < release + 2e-6)] = 0.0
        valid[(time >= release + 1.9e-6) & (time < release + 1.95e-6)] = VDD
        rising = (time >= release + 1.0e-6) & (time < release + 2e-6)
        col[rising] = 1.6 + step
        out[rising] = measure_common.VREF - 2.0 * step
        idd[awake] = active_dd if row or first_dd is None else first_dd
        ipix[awake] = active_pix
    return {"time": time, "pd": pd, "valid": valid, "az_early": az_early, "col": col, "out": out,
            "idd": idd, "ipix": ipix}


def test_power_known_values():
    figures = measure_column.power(power_table(), 1.2, 3.3)
    assert figures["active_uw"] == pytest.approx(40 * 1.2 + 5 * 3.3, rel=1e-3)
    assert figures["active_vdd_uw"] == pytest.approx(40 * 1.2, rel=1e-3)
    assert figures["active_vpix_uw"] == pytest.approx(5 * 3.3, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["pd_ua"] == pytest.approx(0.25, rel=1e-3)


def test_power_supplies_not_swapped():
    figures = measure_column.power(power_table(active_dd=5e-6, active_pix=40e-6), 1.2, 3.3)
    assert figures["active_uw"] == pytest.approx(5 * 1.2 + 40 * 3.3, rel=1e-3)
    assert figures["active_vpix_uw"] == pytest.approx(40 * 3.3, rel=1e-3)


def test_power_reads_the_second_row():
    # the reset row draws more, then less, than the measured one: only the measured one counts
    for first in (80e-6, 10e-6):
        figures = measure_column.power(power_table(first_dd=first), 1.2, 3.3)
        assert figures["active_vdd_uw"] == pytest.approx(40 * 1.2, rel=1e-3)


def test_power_idle_window_is_the_end_of_sleep():
    table = power_table()
    table["idd"][table["time"] > 15e-6] = 2e-6
    assert measure_column.power(table, 1.2, 3.3)["pd_ua"] == pytest.approx(2.05, rel=1e-3)


@pytest.mark.parametrize("step", [0.0, 0.01, 0.26, 1.36, -0.2])
def test_power_over_range_or_dark_row_prints_nothing(step):
    with pytest.raises(measure_common.Guard):
        measure_column.power(power_table(step=step), 1.2, 3.3)


def test_power_clipped_out_prints_nothing():
    table = power_table(step=0.25)
    table["out"][table["out"] < 0.31] = 0.32
    with pytest.raises(measure_common.Guard):
        measure_column.power(table, 1.2, 3.3)


def test_power_needs_the_reset_row():
    table = power_table()
    table["pd"][table["time"] < 3e-6] = VDD
    with pytest.raises(measure_common.Guard):
        measure_column.power(table, 1.2, 3.3)


def test_power_no_row_fails():
    table = power_table()
    table["valid"][:] = 0.0
    with pytest.raises(ValueError):
        measure_column.power(table, 1.2, 3.3)
