import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VDD = 1.2


def readout_waves(step=0.25, out_final=None, check_error=0.3e-3, column_drift=0.0, v_sig=1.5,
                  t0=2.5e-6, tau=None):
    """A synthetic readout: pd falls at t0, az_early falls at t0 + 0.8 us, amp rises at t0 + 0.9 us."""
    time = np.linspace(0, t0 + 6e-6, 20001)
    pd = np.where(time < t0, VDD, 0.0)
    az_early = np.where((time >= t0) & (time < t0 + 0.8e-6), VDD, 0.0)
    t_amp = t0 + 0.9e-6
    amp = np.where(time >= t_amp, VDD, 0.0)
    col = np.where(time < t_amp + 0.1e-6, v_sig, v_sig + step) + column_drift * (time - t_amp) / 5e-6
    if out_final is None:
        out_final = measure.VREF - 2 * step
    out = np.full_like(time, measure.VREF)
    after = time >= t_amp
    if tau is None:
        # exact error at amp + 1 us, decaying linearly to zero at amp + 5 us
        out[after] = out_final + check_error * np.clip((t_amp + 5e-6 - time[after]) / 4e-6, 0, None)
    else:
        out[after] = out_final + (measure.VREF - out_final) * np.exp(-(time[after] - t_amp) / tau)
    return {"time": time, "pd": pd, "az_early": az_early, "amp": amp, "col": col, "out": out}


# WAVEFORM HELPERS

def test_crossing_finds_edge_and_direction():
    time = np.linspace(0, 1, 101)
    ramp_up = time.copy()
    assert measure.crossing(time, ramp_up, 0.25, rising=True) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        measure.crossing(time, ramp_up, 0.25, rising=False)
    pulse = np.where((time > 0.2) & (time < 0.6), 1.0, 0.0)
    assert measure.crossing(time, pulse, 0.5, rising=False) == pytest.approx(0.595, abs=0.006)
    assert measure.crossing(time, pulse, 0.5, rising=True) == pytest.approx(0.205, abs=0.006)


def test_value_at_refuses_outside():
    time = np.array([0.0, 1.0])
    assert measure.value_at(time, np.array([0.0, 2.0]), 0.25) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        measure.value_at(time, np.array([0.0, 2.0]), 1.5)


def test_span_counts_peak_to_peak():
    time = np.linspace(0, 1, 1001)
    wave = 0.001 * np.sin(2 * math.pi * 3 * time)
    assert measure.span(time, wave, 0.0, 1.0) == pytest.approx(0.002, rel=1e-3)
    assert measure.span(time, wave, 0.0, 0.05) < 0.001


def test_settled_after_exponential():
    tau = 1e-7
    time = np.linspace(0, 2e-6, 200001)
    wave = np.exp(-time / tau)
    result = measure.settled_after(time, wave, 0.0, 0.01, 0.0)
    assert result == pytest.approx(tau * math.log(100), rel=1e-3)
    # twice the time constant doubles the answer
    assert measure.settled_after(time, np.exp(-time / (2 * tau)), 0.0, 0.01, 0.0) == pytest.approx(
        2 * tau * math.log(100), rel=1e-3)


def test_settled_after_never():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.Guard):
        measure.settled_after(time, np.ones(11), 0.0, 0.1, 0.0)


# SETTLE

def test_settle_known_error():
    figures = measure.settle(readout_waves(check_error=0.3e-3), VDD / 2)
    assert figures["error_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["step_mv"] == pytest.approx(250, abs=0.1)
    assert measure.settle(readout_waves(check_error=-0.6e-3), VDD / 2)["error_mv"] == pytest.approx(0.6, abs=0.01)


def test_settle_output_slope():
    # an error of -0.3 mV at amp + 1 us that decays linearly to zero at amp + 5 us: out rises
    # at 75 uV/us, and falls at that rate for the opposite error
    figures = measure.settle(readout_waves(check_error=-0.3e-3), VDD / 2)
    assert figures["out_slope_uv_per_us"] == pytest.approx(75.0, rel=1e-3)
    figures = measure.settle(readout_waves(check_error=0.3e-3), VDD / 2)
    assert figures["out_slope_uv_per_us"] == pytest.approx(-75.0, rel=1e-3)


def test_settle_exponential_error():
    tau = 0.15e-6
    figures = measure.settle(readout_waves(tau=tau), VDD / 2)
    assert figures["error_mv"] == pytest.approx(500 * math.exp(-1e-6 / tau), rel=0.02)


def test_settle_dead_output_prints_nothing():
    with pytest.raises(measure.Guard):
        measure.settle(readout_waves(out_final=measure.VREF, check_error=0.0), VDD / 2)


def test_settle_moving_column_prints_nothing():
    with pytest.raises(measure.Guard):
        measure.settle(readout_waves(column_drift=0.2e-3), VDD / 2)


def test_settle_wrong_step_prints_nothing():
    with pytest.raises(measure.Guard):
        measure.settle(readout_waves(step=0.2), VDD / 2)


def test_settle_gain_of_half_is_caught():
    # an output that moved by the column step instead of twice it
    with pytest.raises(measure.Guard):
        measure.settle(readout_waves(out_final=measure.VREF - 0.25), VDD / 2)


# GAIN

def test_gain_known_slope_both_orders():
    small = readout_waves(step=0.05, out_final=measure.VREF - 2.02 * 0.05)
    large = readout_waves(step=0.25, out_final=measure.VREF - 2.02 * 0.25)
    assert measure.gain([small, large], VDD / 2)["cds_gain"] == pytest.approx(2.02, abs=1e-3)
    assert measure.gain([large, small], VDD / 2)["cds_gain"] == pytest.approx(2.02, abs=1e-3)


def test_gain_needs_a_spread():
    with pytest.raises(measure.Guard):
        measure.gain([readout_waves(step=0.25), readout_waves(step=0.24)], VDD / 2)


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
    figures = measure.wake(asleep, awake, VDD / 2, 1e-6)
    assert figures["match_us"] == pytest.approx(0.3 * math.log(4), rel=0.01)
    assert figures["bias_us"] == pytest.approx(0.2 + 0.05 * math.log(100), rel=0.01)


def test_wake_settle_later_than_match():
    # both readouts settle slowly after amp, so they agree long before out is settled
    awake = readout_waves(tau=0.2e-6)
    asleep, _ = wake_tables()
    asleep["out"] = awake["out"] + np.where(awake["time"] > 2.5e-6,
                                            2e-3 * np.exp(-(awake["time"] - 2.5e-6) / 0.3e-6), 0.0)
    figures = measure.wake(asleep, awake, VDD / 2, 1e-6)
    assert figures["settle_us"] == pytest.approx(0.9 + 0.2 * math.log(0.5 / 0.5e-3), rel=0.01)
    assert figures["match_us"] == pytest.approx(0.3 * math.log(4), rel=0.01)


def test_wake_match_later_than_settle():
    # an ideal step at amp, and a slow 1 mV difference from power-down that outlasts it
    awake = readout_waves(check_error=0.0)
    asleep, _ = wake_tables()
    time = awake["time"]
    asleep["out"] = awake["out"] + np.where(time > 2.5e-6, 1e-3 * np.exp(-(time - 2.5e-6) / 3e-6), 0.0)
    figures = measure.wake(asleep, awake, VDD / 2, 1e-6)
    final_lag = 1e-3 * math.exp(-5.9 / 3)
    assert figures["settle_us"] == pytest.approx(-3 * math.log((0.5e-3 + final_lag) / 1e-3), rel=0.01)
    assert figures["match_us"] == pytest.approx(3 * math.log(2), rel=0.01)


def test_wake_kick_in_readout_is_reported_apart():
    asleep, awake = wake_tables()
    time = asleep["time"]
    kick = (time > 2.5e-6 + 1.0e-6) & (time < 2.5e-6 + 1.1e-6)
    asleep["ibias"][kick] *= 0.97
    figures = measure.wake(asleep, awake, VDD / 2, 1e-6)
    assert figures["bias_us"] == pytest.approx(0.2 + 0.05 * math.log(100), rel=0.01)
    assert figures["bias_kick_pct"] == pytest.approx(3.0, rel=0.01)


def test_wake_slow_bias_is_caught():
    # a bias that creeps up through the whole wake phase never settles before amp
    asleep, awake = wake_tables(tau_bias=0.5e-6)
    with pytest.raises(measure.Guard):
        measure.wake(asleep, awake, VDD / 2, 1e-6)


def test_wake_dead_bias_prints_nothing():
    asleep, awake = wake_tables(bias_final=0.0)
    with pytest.raises(measure.Guard):
        measure.wake(asleep, awake, VDD / 2, 1e-6)


# FILES

def write_table(path, table):
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][i]:.9e}" for name in names)
                                 for i in range(len(table["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_table(tmp_path / "none.dat", ["time"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(out)\n0 1\n1e-9 nan-ish\n")
    with pytest.raises(ValueError):
        measure.read_table(garbled, ["time", "v(out)"])
    short = tmp_path / "short.dat"
    short.write_text("time out\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        measure.read_table(short, ["time", "col"])


def test_command_line_settle(tmp_path):
    table = readout_waves(check_error=0.3e-3)
    write_table(tmp_path / "settle.dat", table)
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "settle",
                             "--folder", str(tmp_path), "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_mv"]) == pytest.approx(0.3, abs=0.01)


def test_command_line_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "settle",
                             "--folder", str(tmp_path), "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0


# COLUMN

VPIX = 3.3
ROW_STARTS = [1e-6, 6e-6, 11e-6, 16e-6, 21e-6, 26e-6]


def column_table(gains=(2.0, 2.0, 2.0), steps=(0.12, 0.12, 0.10), x_dip=None, reset_at=1.15e-6, order=120e-9):
    """Six rows of 5 us. Rows 2, 4 and 6 read steps with the given gains, row 3 is over-range, and
    the sequencer reset cuts row 5 at reset_at after its start. The pixel reset falls 2 ns after
    the reset and sel `order` after the pixel reset."""
    time = np.linspace(0, 30e-6, 60001)
    az_early = np.zeros_like(time)
    valid = np.zeros_like(time)
    rst_hv = np.zeros_like(time)
    sel_hv = np.zeros_like(time)
    rst_n = np.full_like(time, VDD)
    col = np.full_like(time, 1.6)
    out = np.full_like(time, measure.VREF)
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
        out[window & (time >= start + 1.0e-6)] = max(measure.VREF - gain * step, 0.0)
    x = np.full_like(time, 0.3)
    if x_dip is not None:
        x[13000] = x_dip  # inside row 2
    return {"time": time, "rst_n": rst_n, "az_early": az_early, "valid": valid, "col": col, "out": out,
            "vref": np.full_like(time, measure.VREF), "x": x, "rst_hv": rst_hv, "sel_hv": sel_hv}


def column_figures(table):
    return measure.column(table, VDD / 2, VPIX / 2)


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
    with pytest.raises(measure.Guard):
        column_figures(column_table(x_dip=-0.3))


def test_column_start_from_zero_is_ignored():
    table = column_table()
    table["x"][table["time"] < 0.1e-6] = -0.2
    assert column_figures(table)["x_min_mv"] == pytest.approx(300.0)
    # a dip inside the first row still counts
    table["x"][(table["time"] > 1.2e-6) & (table["time"] < 1.22e-6)] = -0.2
    with pytest.raises(measure.Guard):
        column_figures(table)


def test_column_missing_row_prints_nothing():
    table = column_table()
    table["valid"][table["time"] > 25e-6] = 0.0
    with pytest.raises(measure.Guard):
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


def test_column_reset_outside_pixel_reset_prints_nothing():
    with pytest.raises(measure.Guard):
        column_figures(column_table(reset_at=1.5e-6))


def test_column_without_reset_prints_nothing():
    table = column_table()
    table["rst_n"][:] = VDD
    with pytest.raises(measure.Guard):
        column_figures(table)


def test_column_command_needs_pixel_supply(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "column", "--folder", str(tmp_path),
                             "--vdd", "1.2"], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_read_table_node_names(tmp_path):
    path = tmp_path / "nodes.dat"
    path.write_text("time v(out) ibias\n0 0.8 1e-6\n1e-9 0.7 2e-6\n")
    table = measure.read_table(path, ["time", "out", "ibias"])
    assert table["out"][1] == pytest.approx(0.7)
    assert table["ibias"][1] == pytest.approx(2e-6)


# POWER

def power_table(active_dd=40e-6, active_pix=5e-6, idle_dd=0.2e-6, idle_pix=0.05e-6):
    time = np.linspace(0, 14e-6, 14001)
    pd = np.where((time >= 0.5e-6) & (time < 2.5e-6), 0.0, VDD)
    valid = np.where((time >= 2.4e-6) & (time < 2.45e-6), VDD, 0.0)
    awake = pd < VDD / 2
    idd = np.where(awake, active_dd, idle_dd)
    ipix = np.where(awake, active_pix, idle_pix)
    # a late leak in the idle window must be seen
    return {"time": time, "pd": pd, "valid": valid, "idd": idd, "ipix": ipix}


def test_power_known_values():
    figures = measure.power(power_table(), 1.2, 3.3)
    assert figures["active_uw"] == pytest.approx(40 * 1.2 + 5 * 3.3, rel=1e-3)
    assert figures["pd_ua"] == pytest.approx(0.25, rel=1e-3)


def test_power_supplies_not_swapped():
    figures = measure.power(power_table(active_dd=5e-6, active_pix=40e-6), 1.2, 3.3)
    assert figures["active_uw"] == pytest.approx(5 * 1.2 + 40 * 3.3, rel=1e-3)


def test_power_idle_window_is_the_end_of_sleep():
    table = power_table()
    table["idd"][table["time"] > 10e-6] = 2e-6
    assert measure.power(table, 1.2, 3.3)["pd_ua"] == pytest.approx(2.05, rel=1e-3)


def test_power_no_row_fails():
    table = power_table()
    table["valid"][:] = 0.0
    with pytest.raises(ValueError):
        measure.power(table, 1.2, 3.3)


# LOOP

def tian_table(frequency, forward=1000.0, pole=100e3, source=10e3, feedback=20e3, ground=10e3, cap=1e-12):
    """Both injections into an amplifier of gain -forward with one pole, output resistance
    `source`, and a resistive divider with a capacitor back to its input."""
    s = 2j * np.pi * frequency
    gain = forward / (1 + s / (2 * np.pi * pole))
    shunt = 1 / (1 / ground + s * cap)
    load = feedback + shunt
    beta = shunt / load
    # voltage injection of 1 V from the driver side A to the load side B
    v_b = 1 / (1 + gain * beta + source / load)
    v_a = v_b - 1
    # current injection of 1 A into B, probe current from B to A
    node = 1 / (1 / load + (1 + gain * beta) / source)
    probe = (node + gain * beta * node) / source
    exact = gain * beta * load / (load + source)
    table = {"frequency": frequency, "a_re": v_a.real, "a_im": v_a.imag, "b_re": v_b.real,
             "b_im": v_b.imag, "i_re": probe.real, "i_im": probe.imag}
    return table, exact


def test_tian_matches_return_ratio():
    frequency = np.logspace(3, 9, 121)
    table, exact = tian_table(frequency)
    assert np.allclose(measure.tian_loop_gain(table), exact, rtol=1e-9)
    # heavier loading at the break still gives the exact return ratio
    table, exact = tian_table(frequency, source=200e3)
    assert np.allclose(measure.tian_loop_gain(table), exact, rtol=1e-9)


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_known_two_pole():
    frequency = np.logspace(3, 9, 2401)
    # crossover exactly at the second pole, with the dominant pole far below
    first, second = 1e3, 1e6
    unity = second
    dc_gain = abs((1 + 1j * unity / first) * (1 + 1j * unity / second))
    gain = two_pole(frequency, dc_gain, first, second)
    margin, crossover = measure.phase_margin(frequency, gain)
    expected = 180 - np.degrees(np.arctan(unity / first) + np.arctan(1.0))
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(unity, rel=0.005)
    # the second pole at twice the crossover gives more margin, at half gives less
    unity = 1e6
    for ratio, more in ((2.0, True), (0.5, False)):
        second = unity * ratio
        dc_gain = abs((1 + 1j * unity / first) * (1 + 1j * unity / second))
        result, _ = measure.phase_margin(frequency, two_pole(frequency, dc_gain, first, second))
        assert (result > margin) == more


def test_phase_margin_open_loop_prints_nothing():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(measure.Guard):
        measure.phase_margin(frequency, two_pole(frequency, 2.0, 1e6, 1e8))


def test_bandwidth_one_pole():
    frequency = np.logspace(3, 9, 601)
    response = 2.0 / (1 + 1j * frequency / 6e6)
    assert measure.bandwidth(frequency, response) == pytest.approx(6e6, rel=0.01)
    assert measure.bandwidth(frequency, 2.0 / (1 + 1j * frequency / 3e6)) == pytest.approx(3e6, rel=0.01)


def test_loop_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.loop(tmp_path, VDD)


def test_read_table_plot_prefix(tmp_path):
    path = tmp_path / "plot.dat"
    path.write_text("frequency ac8.a_re i_re\n1e4 0.2 0.9\n2e4 0.1 0.8\n")
    table = measure.read_table(path, ["frequency", "a_re", "i_re"])
    assert table["a_re"][0] == pytest.approx(0.2)


# OFFSET AND LINEARITY

def test_offset_known_error():
    # out 2 mV below the ideal dark level is 1 mV at the column
    table = readout_waves(step=0.0, out_final=measure.VREF - 0.002)
    assert measure.offset(table, VDD / 2)["column_mv"] == pytest.approx(1.0, abs=0.01)
    table = readout_waves(step=0.0, out_final=measure.VREF + 0.004)
    assert measure.offset(table, VDD / 2)["column_mv"] == pytest.approx(-2.0, abs=0.01)


def test_linearity_known_bow():
    steps = np.linspace(0, 0.25, 6)
    bow = 1e-3 * np.array([0, 1, 1.6, 1.6, 1, 0])
    tables = [readout_waves(step=step, out_final=measure.VREF - 2 * step + b) for step, b in zip(steps, bow)]
    figures = measure.linearity(tables, VDD / 2)
    fit = np.polyfit(steps, measure.VREF - 2 * steps + bow, 1)
    expected = np.abs(measure.VREF - 2 * steps + bow - np.polyval(fit, steps)).max() / abs(fit[0])
    assert figures["inl_mv"] == pytest.approx(expected * 1e3, rel=1e-3)
    assert 0.3 < figures["inl_mv"] < 0.6
    # a straight line, whatever its gain, has no deviation
    straight = [readout_waves(step=step, out_final=measure.VREF - 1.99 * step) for step in steps]
    assert measure.linearity(straight, VDD / 2)["inl_mv"] == pytest.approx(0.0, abs=1e-3)


# OPERATING POINTS

GOOD_LEVELS = {"out": 0.30, "x": 0.30, "tail": 0.82, "f1": 0.57, "f2": 0.57, "n1": 0.33, "n2": 0.33,
               "vg12": 0.76}


def write_levels(path, levels, prefix="xo_core.xota."):
    lines = []
    for name, value in levels.items():
        node = f"o_{name}" if name in ("out", "x") else prefix + name
        lines.append(f"v({node}) = {value:.10e}")
    path.write_text("\n".join(lines) + "\n")


def test_read_levels_names(tmp_path):
    path = tmp_path / "op.txt"
    write_levels(path, GOOD_LEVELS)
    levels = measure.read_levels(path)
    assert levels == pytest.approx(GOOD_LEVELS)


def test_read_levels_extracted_names(tmp_path):
    # an extracted core flattens xota.tail into xota_tail
    path = tmp_path / "op.txt"
    write_levels(path, GOOD_LEVELS, prefix="xo_core.xota_")
    assert measure.read_levels(path) == pytest.approx(GOOD_LEVELS)


def test_read_levels_missing_garbled_and_doubled(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_levels(tmp_path / "none.txt")
    for text in ("v(o_out) = 3.0e-01\nv(o_x) 3.0e-01\n", "v(o_out) = high\n", "",
                 "v(o_out) = 0.3\nv(xopen.out) = 0.3\n", "v(o_out) = nan\n"):
        path = tmp_path / "bad.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            measure.read_levels(path)


def test_ota_guard_passes_a_good_point():
    measure.ota_guard(GOOD_LEVELS, 1.2, 0.30)


def test_ota_guard_catches_each_fault():
    faults = [
        ("out", 0.31, 0.30),          # out 10 mV off its target
        ("x", 0.29, 0.30),            # x 10 mV off
        ("f1", 0.70, 0.30),           # M2 at V_DS 0.12 V
        ("n2", 0.45, 0.30),           # M13 at V_DS 0.12 V
        ("f2", 0.35, 0.30),           # M15 at V_DS 0.35 V
        ("tail", 1.05, 0.30),         # M5 at V_DS 0.15 V
        ("vg12", 1.05, 0.30),         # M9 at V_DS 0.15 V
    ]
    for name, value, target in faults:
        levels = dict(GOOD_LEVELS, **{name: value})
        with pytest.raises(measure.Guard):
            measure.ota_guard(levels, 1.2, target)
    # out at 0.80 V is right for its own target and wrong for another
    high = dict(GOOD_LEVELS, out=0.80)
    measure.ota_guard(high, 1.2, 0.80)
    with pytest.raises(measure.Guard):
        measure.ota_guard(high, 1.2, 0.55)
    # M7 needs vdd - out: at out 1.05 V of 1.2 V it is out of saturation
    with pytest.raises(measure.Guard):
        measure.ota_guard(dict(GOOD_LEVELS, out=1.05), 1.2, 1.05)


def test_ota_guard_missing_net_fails():
    levels = dict(GOOD_LEVELS)
    del levels["n1"]
    with pytest.raises(ValueError):
        measure.ota_guard(levels, 1.2, 0.30)


def test_device_guard(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("xm1a 0.26 0.17\nxm6 0.30 0.17\n")
    assert measure.device_guard(path) == 2
    path.write_text("xm1a 0.26 0.17\nxm6 0.15 0.17\n")
    with pytest.raises(measure.Guard):
        measure.device_guard(path)
    # a negative PMOS V_DS is judged by its magnitude
    path.write_text("xm7 -0.30 -0.20\n")
    assert measure.device_guard(path) == 1
    for text in ("", "xm1a 0.26\n", "xm1a 0.26 low\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            measure.device_guard(path)
    with pytest.raises(FileNotFoundError):
        measure.device_guard(tmp_path / "none.txt")


def write_loop_case(folder, case, out_level, frequency, dc_gain=1000.0, second=20e6):
    table, _ = tian_table(frequency, forward=dc_gain, pole=second / 200)
    names = measure.LOOP_COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{table[name][i]:.9e}" for name in names)
                                 for i in range(len(frequency))]
    (folder / f"loop_{case}.dat").write_text("\n".join(lines) + "\n")
    write_levels(folder / f"op_{case}.txt", dict(GOOD_LEVELS, out=out_level))


def write_closed_loop(folder, frequency, corner=5e6):
    response = 2.0 / (1 + 1j * frequency / corner)
    lines = ["frequency col_re col_im out_re out_im"] + [
        f"{f:.9e} 1 0 {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response)]
    (folder / "closed_loop.dat").write_text("\n".join(lines) + "\n")


def test_loop_guards_each_case(tmp_path):
    frequency = np.logspace(3, 9, 241)
    for case, level in (("amp030", 0.30), ("amp055", 0.55), ("amp080", 0.80), ("az", 0.30)):
        write_loop_case(tmp_path, case, level, frequency)
    write_closed_loop(tmp_path, frequency)
    figures = measure.loop(tmp_path, 1.2)
    assert figures["bw_mhz"] == pytest.approx(5.0, rel=0.01)
    assert figures["pm_deg"] == min(figures[f"pm_{case}_deg"] for case in measure.LOOP_CASES)
    # the 0.55 V case sitting at 0.30 V means a collapsed loop
    write_levels(tmp_path / "op_amp055.txt", GOOD_LEVELS)
    with pytest.raises(measure.Guard):
        measure.loop(tmp_path, 1.2)


def test_loop_device_guard_on_request(tmp_path):
    frequency = np.logspace(3, 9, 241)
    for case, level in (("amp030", 0.30), ("amp055", 0.55), ("amp080", 0.80), ("az", 0.30)):
        write_loop_case(tmp_path, case, level, frequency)
        (tmp_path / f"devices_{case}.txt").write_text("xm1a 0.26 0.17\n")
    write_closed_loop(tmp_path, frequency)
    measure.loop(tmp_path, 1.2, devices=True)
    (tmp_path / "devices_az.txt").write_text("xm1a 0.10 0.17\n")
    measure.loop(tmp_path, 1.2)
    with pytest.raises(measure.Guard):
        measure.loop(tmp_path, 1.2, devices=True)


# OTA GAIN

def write_ota_level(folder, level, gain, out_level=None):
    target = int(level) / 100
    frequency = np.logspace(0, 2, 21)
    lines = ["frequency out_re out_im inn_re inn_im"] + [f"{f:.6e} {-gain:.9e} 0 1 0" for f in frequency]
    (folder / f"ota_{level}.dat").write_text("\n".join(lines) + "\n")
    (folder / f"ota_op_{level}.txt").write_text(f"v(out) = {target if out_level is None else out_level}\n")
    (folder / f"ota_devices_{level}.txt").write_text("xm1a 0.26 0.17\nxm6 0.30 0.17\n")


def test_ota_gain_known_and_worst_both_orders(tmp_path):
    for low, high in ((3162.3, 10000.0), (10000.0, 3162.3)):
        write_ota_level(tmp_path, "030", low)
        write_ota_level(tmp_path, "080", high)
        figures = measure.ota_gain(tmp_path)
        assert figures["gain_db"] == pytest.approx(70.0, abs=0.01)
        assert figures["gain_low_db"] == pytest.approx(20 * math.log10(low), abs=0.01)


def test_ota_gain_guards(tmp_path):
    write_ota_level(tmp_path, "030", 5000.0)
    write_ota_level(tmp_path, "080", 5000.0, out_level=0.03)
    with pytest.raises(measure.Guard):
        measure.ota_gain(tmp_path)
    write_ota_level(tmp_path, "080", 5000.0)
    (tmp_path / "ota_devices_080.txt").write_text("xm7 0.10 0.20\n")
    with pytest.raises(measure.Guard):
        measure.ota_gain(tmp_path)
    write_ota_level(tmp_path, "080", 5000.0)
    (tmp_path / "ota_080.dat").unlink()
    with pytest.raises(FileNotFoundError):
        measure.ota_gain(tmp_path)
