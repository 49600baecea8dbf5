import numpy as np

from measure_common import GAIN, VREF, Guard, crossing, settled_after, span, value_at

STEP_TARGET = 0.250      # V, column step of the settle and wake benches
STEP_TOLERANCE = 0.05    # share of STEP_TARGET
OUT_WINDOW = 0.025       # V, final output against vref - GAIN * step
COLUMN_STEADY = 0.05e-3  # V, column span from amp + 1 us to amp + 5 us
SETTLE_BAND = 0.5e-3     # V
AMP_TO_CHECK = 1.0e-6    # s, settling instant after amp
AMP_TO_FINAL = 5.0e-6    # s, final value after amp
DROOP_WINDOW = 2e-6      # s
FIT_START = 2.0e-6       # s after amp, start of the droop line
HOLD_DRIFT = 0.5e-3      # V
SLOPE_FLOOR = 1.0        # uV/us, the smallest output slope that the droop window resolves
LATE_DELAY = 3.0e-6      # s, late run's sample after the first run's
LATE_TOLERANCE = 0.1e-6  # s
SAME_WAKE = 1e-9         # s, pd release of the two runs
SAME_COLUMN = 25e-6      # V, the two runs' columns before the first run's sample
COLUMN_BAND = 0.25e-3    # V, column against its settled value
LATE_STEADY_WINDOW = 1.0e-6  # s, before the late sample
EDGE_CLEARANCE = 1e-9    # s, column read this far ahead of the az_early crossing
BIAS_QUIET_BEFORE_AMP = 50e-9  # s, end of the bias start-up window, before amp


def readout(table, half_vdd):
    """Levels of one readout: pd release, amp edge, sampled signal and reset levels, output."""
    time = table["time"]
    t_release = crossing(time, table["pd"], half_vdd, rising=False)
    t_sample = crossing(time, table["az_early"], half_vdd, rising=False, after=t_release)
    t_amp = crossing(time, table["amp"], half_vdd, rising=True, after=t_sample)
    t_check, t_final = t_amp + AMP_TO_CHECK, t_amp + AMP_TO_FINAL
    v_sig = value_at(time, table["col"], t_sample)
    v_rst = value_at(time, table["col"], t_final)
    return {
        "t_release": t_release, "t_sample": t_sample, "t_amp": t_amp, "t_check": t_check, "t_final": t_final,
        "v_sig": v_sig, "v_rst": v_rst, "step": v_rst - v_sig,
        "out_check": value_at(time, table["out"], t_check),
        "out_final": value_at(time, table["out"], t_final),
        "column_span": span(time, table["col"], t_check, t_final),
    }


def check_readout(levels, step_target=None):
    """The review's guards: a dead circuit must not pass by matching its own late value."""
    expected = VREF - GAIN * levels["step"]
    if abs(levels["out_final"] - expected) > OUT_WINDOW:
        raise Guard(f"final out {levels['out_final']:.4f} V, expected {expected:.4f} V within {OUT_WINDOW} V")
    if levels["column_span"] > COLUMN_STEADY:
        raise Guard(f"column moved {levels['column_span'] * 1e3:.4f} mV after amp + 1 us")
    if step_target is not None and abs(levels["step"] - step_target) > STEP_TOLERANCE * step_target:
        raise Guard(f"column step {levels['step'] * 1e3:.1f} mV, not {step_target * 1e3:.0f} mV within 5%")


def settle(table, half_vdd):
    levels = readout(table, half_vdd)
    check_readout(levels, STEP_TARGET)
    # slope of the settled output over the end of the window (leakage into x), V/s = uV/us
    time = table["time"]
    slope = (levels["out_final"] - value_at(time, table["out"], levels["t_final"] - DROOP_WINDOW)) / DROOP_WINDOW
    return {
        "error_mv": abs(levels["out_check"] - levels["out_final"]) * 1e3,
        "error_droop_free_mv": droop_free_error(table, levels) * 1e3,
        "step_mv": levels["step"] * 1e3,
        "out_final_v": levels["out_final"],
        "out_slope_uv_per_us": slope,
        "hold_us": hold_time(slope),
    }


def droop_free_error(table, levels):
    """Settling error at amp + 1 us against a straight line fitted to out from amp + 2 us to
    amp + 5 us and extrapolated back, so the leakage droop is not counted as settling."""
    time = table["time"]
    start = levels["t_amp"] + FIT_START
    # Fit on an even grid, because the simulator's own steps crowd round the edges.
    grid = np.linspace(start, levels["t_final"], 301)
    slope, intercept = np.polyfit(grid - start, np.interp(grid, time, table["out"]), 1)
    line = intercept + slope * (levels["t_check"] - start)
    return float(abs(levels["out_check"] - line))


def hold_time(slope_uv_per_us):
    """Time in us for out to drift by HOLD_DRIFT at the measured slope. A slope below
    SLOPE_FLOOR is not resolved, and the hold is then printed at the floor's value, a lower bound."""
    return HOLD_DRIFT * 1e6 / max(abs(slope_uv_per_us), SLOPE_FLOOR)


def column_at_sample(table, late, half_vdd):
    """The column at the fall of az_early against its settled value, read from a late run with the
    same flash and wake whose az_early and everything after it come LATE_DELAY later.
    column_sample_mv is the difference at the sample, and column_settled_ns how long before the
    sample the column entered COLUMN_BAND round its settled value (negative if it did so after)."""
    levels = readout(table, half_vdd)
    check_readout(levels, STEP_TARGET)
    late_levels = readout(late, half_vdd)
    check_readout(late_levels, STEP_TARGET)
    time, column = table["time"], table["col"]
    late_time, late_column = late["time"], late["col"]

    # The az_early edge kicks col by about 1 mV in the last 0.2 ns before its crossing, the same in
    # both runs, so both columns are read EDGE_CLEARANCE ahead of their own crossing.
    t_sample = levels["t_sample"] - EDGE_CLEARANCE
    t_late_sample = late_levels["t_sample"] - EDGE_CLEARANCE

    # same readout, sampled later
    if abs(late_levels["t_release"] - levels["t_release"]) > SAME_WAKE:
        raise Guard(f"late run wakes at {late_levels['t_release'] * 1e6:.4f} us, "
                    f"not at {levels['t_release'] * 1e6:.4f} us")
    delay = t_late_sample - t_sample
    if abs(delay - LATE_DELAY) > LATE_TOLERANCE:
        raise Guard(f"late run samples {delay * 1e6:.3f} us after the first, not {LATE_DELAY * 1e6:.1f} us")
    sampled = value_at(time, column, t_sample)
    apart = abs(value_at(late_time, late_column, t_sample) - sampled)
    if apart > SAME_COLUMN:
        raise Guard(f"the runs' columns differ by {apart * 1e3:.4f} mV before the first sample")

    # settled value
    settled = value_at(late_time, late_column, t_late_sample)
    drift = span(late_time, late_column, t_late_sample - LATE_STEADY_WINDOW, t_late_sample)
    if drift > COLUMN_STEADY:
        raise Guard(f"late column still moved {drift * 1e3:.4f} mV in the last "
                    f"{LATE_STEADY_WINDOW * 1e6:.1f} us before its sample")

    entered = levels["t_release"] + settled_after(late_time, late_column, settled, COLUMN_BAND,
                                                  levels["t_release"], t_late_sample)
    return {
        "column_sample_mv": abs(sampled - settled) * 1e3,
        "column_settled_ns": (levels["t_sample"] - entered) * 1e9,
    }



def wake(asleep, awake, half_vdd, bias_design):
    """Wake figures of a readout from power-down: settle_us, from pd release until out stays within
    the band of its own final value; match_us, from pd release until out stays within the band of
    the same readout taken with the column awake; and the bias current's start-up time."""
    levels = readout(asleep, half_vdd)
    check_readout(levels, STEP_TARGET)
    time = asleep["time"]
    settle_time = settled_after(time, asleep["out"], levels["out_final"], SETTLE_BAND, levels["t_release"],
                                levels["t_final"])
    reference = np.interp(time, awake["time"], awake["out"])
    match_time = settled_after(time, asleep["out"], reference, SETTLE_BAND, levels["t_release"])
    # Start-up must bring the current within 1% of its final value before amp, and is judged up
    # to there. The readout's own steps then kick vbp through the mirrors' gate-drain
    # capacitance, which is reported apart.
    current = asleep["ibias"]
    t_quiet = levels["t_amp"] - BIAS_QUIET_BEFORE_AMP
    final = value_at(time, current, levels["t_final"])
    if not 0.5 * bias_design <= abs(final) <= 2.0 * bias_design:
        raise Guard(f"final bias current {final:.3g} A outside 0.5 to 2 times {bias_design:.3g} A")
    bias_time = settled_after(time, current, final, 0.01 * abs(final), levels["t_release"], t_quiet)
    in_readout = time >= t_quiet
    kick = float(np.max(np.abs(current[in_readout] - final)) / abs(final))
    return {"settle_us": settle_time * 1e6, "match_us": match_time * 1e6, "bias_us": bias_time * 1e6,
            "ibias_ua": abs(final) * 1e6, "bias_kick_pct": kick * 100}

