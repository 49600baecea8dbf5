#!/usr/bin/env python3
"""Figures of the lemcds column benches, read from the waveforms that the decks write."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

VREF = 0.80              # V, dark output level
GAIN = 2.0               # Cin / Cf
STEP_TARGET = 0.250      # V, column step of the settle and wake benches
STEP_TOLERANCE = 0.05    # share of STEP_TARGET
OUT_WINDOW = 0.025       # V, final output against vref - GAIN * step
COLUMN_STEADY = 0.05e-3  # V, column span from amp + 1 us to amp + 5 us
SETTLE_BAND = 0.5e-3     # V
AMP_TO_CHECK = 1.0e-6    # s, settling instant after amp
AMP_TO_FINAL = 5.0e-6    # s, final value after amp
DROOP_WINDOW = 2e-6      # s
BIAS_QUIET_BEFORE_AMP = 50e-9  # s, end of the bias start-up window, before amp


class Guard(Exception):
    """The circuit did not do its job, so no figure is printed."""


# WAVEFORM ACCESS

def read_table(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into named arrays."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    # node voltages may be written as v(name)
    header = [name.lower() for name in lines[0].split()]
    header = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    # vectors read from another plot carry its name, as in ac8.a_re
    header = [re.sub(r"^[a-z]+[0-9]+\.", "", name) for name in header]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise ValueError(f"{path}: columns {missing} missing from {header}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: ragged or short table")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    table = {name: data[:, header.index(name.lower())] for name in columns}
    if np.any(np.diff(table[columns[0]]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return table


def value_at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:.4g} s outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(instant, time, wave))


def crossing(time, wave, level, rising, after=0.0):
    """First time after `after` that the wave crosses level in the given direction."""
    for instant in crossings(time, wave, level, rising):
        if instant > after:
            return instant
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after:.4g} s")


def crossings(time, wave, level, rising):
    """Every crossing of level in the given direction."""
    above = wave > level
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    return [float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))
            for i in edges]


def span(time, wave, start, stop):
    """Peak-to-peak of the wave over [start, stop], the end points interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("span window outside the waveform")
    inside = (time > start) & (time < stop)
    values = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return float(values.max() - values.min())


def settled_after(time, wave, reference, band, start, stop=None):
    """Time after `start` from which |wave - reference| stays within band up to `stop` (default:
    the end). reference is a number or an array on the same time base."""
    error = np.abs(wave - reference)
    window = (time >= start) & (time <= (time[-1] if stop is None else stop))
    outside = np.nonzero(window & (error > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1 or (stop is not None and time[last + 1] > stop):
        raise Guard("never settles within the band")
    # interpolate the exit from the band between the last outside and the next sample
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    exit_time = t0 + (e0 - band) * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return float(exit_time - start)


# OPERATING POINTS

VCM = 0.30               # V, OTA input level
LEVEL_WINDOW = 5e-3      # V, out and x against their targets

# Smallest V_DS of each OTA device, read from nets that are labelled in the drawn core, so that the
# guard works on its extraction too. Each bound is the largest V_DSsat that the kit's model gives
# for that device over the four corners at the loop bench's operating points (schematic), rounded
# up. M9, which has no probe, is the same PMOS unit as M5 and M7.
SATURATION = (
    ("M1", lambda v, vdd: v["tail"] - v["f2"], 0.18),
    ("M2", lambda v, vdd: v["tail"] - v["f1"], 0.18),
    ("M13", lambda v, vdd: v["f2"] - v["n2"], 0.18),
    ("M14", lambda v, vdd: v["f1"] - v["n1"], 0.18),
    ("M15", lambda v, vdd: v["f2"], 0.38),
    ("M16", lambda v, vdd: v["f1"], 0.38),
    ("M3", lambda v, vdd: v["n2"], 0.18),
    ("M4", lambda v, vdd: v["n1"], 0.18),
    ("M5", lambda v, vdd: vdd - v["tail"], 0.20),
    ("M6", lambda v, vdd: v["out"], 0.18),
    ("M7", lambda v, vdd: vdd - v["out"], 0.20),
    ("M9", lambda v, vdd: vdd - v["vg12"], 0.20),
)
LEVEL_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_levels(path):
    """Values printed by ngspice as 'name = value' lines (print v(...) > file, or echo). A node is
    keyed by its last hierarchical name without the open column's o_ prefix, so
    v(xo_core.xota.tail) gives tail and v(o_out) gives out. On an extracted core the same probe
    reads v(xo_core.xota_tail), which gives tail too."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    levels = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = LEVEL_LINE.match(line)
        if not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        name = match.group(1).lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if "." in name:
            name = re.sub(r"^x[a-z0-9]*_", "", name.split(".")[-1])
        if name.startswith("o_"):
            name = name[2:]
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: unparsed value in {line!r}") from None
        if not np.isfinite(value):
            raise ValueError(f"{path}: non-finite value in {line!r}")
        if name in levels:
            raise ValueError(f"{path}: {name} printed twice")
        levels[name] = value
    if not levels:
        raise ValueError(f"{path}: empty")
    return levels


def ota_guard(levels, vdd, out_target, x_target=VCM):
    """The OTA's operating point from its labelled nets: out and x on their targets, and every
    device of the signal path saturated."""
    missing = [name for name in ("out", "x", "tail", "f1", "f2", "n1", "n2", "vg12") if name not in levels]
    if missing:
        raise ValueError(f"operating point lacks {missing}")
    if abs(levels["out"] - out_target) > LEVEL_WINDOW:
        raise Guard(f"out at {levels['out']:.4f} V, not {out_target:.2f} V")
    if abs(levels["x"] - x_target) > LEVEL_WINDOW:
        raise Guard(f"x at {levels['x']:.4f} V, not {x_target:.2f} V")
    for device, drain_source, least in SATURATION:
        if drain_source(levels, vdd) < least:
            raise Guard(f"{device} out of saturation, V_DS {drain_source(levels, vdd):.3f} V under {least} V")


def device_guard(path):
    """Device lines 'name vds vdss' printed by a schematic deck: every device saturated."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    devices = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            name, vds, vdss = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: unparsed line {line!r}") from None
        if len(words) != 3:
            raise ValueError(f"{path}: unparsed line {line!r}")
        if not abs(vds) > abs(vdss):
            raise Guard(f"{name} out of saturation, V_DS {vds:.3f} V against V_DSsat {vdss:.3f} V")
        devices += 1
    if devices == 0:
        raise ValueError(f"{path}: no devices")
    return devices


# BENCH FIGURES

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
        "t_release": t_release, "t_amp": t_amp, "t_check": t_check, "t_final": t_final,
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
        "step_mv": levels["step"] * 1e3,
        "out_final_v": levels["out_final"],
        "out_slope_uv_per_us": slope,
    }


def steps_and_outputs(tables, half_vdd):
    """Column step and final output of each readout, every readout checked."""
    steps, outs = [], []
    for table in tables:
        levels = readout(table, half_vdd)
        check_readout(levels)
        steps.append(levels["step"])
        outs.append(levels["out_final"])
    return np.array(steps), np.array(outs)


def gain(tables, half_vdd):
    """Slope of out against the column step over two or more readouts."""
    steps, outs = steps_and_outputs(tables, half_vdd)
    if len(steps) < 2 or steps.max() - steps.min() < 0.05:
        raise Guard("the readouts do not span 50 mV of column step")
    slope = np.polyfit(steps, outs, 1)[0]
    return {"cds_gain": float(-slope)}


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


SLEEP_LENGTH = 10e-6     # s, sleep after the row
IDLE_WINDOW = 2e-6       # s, idle current averaged over the end of the sleep


def average(time, wave, start, stop):
    """Time average over [start, stop] by the trapezoid rule, the end points interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def power(table, vdd, vpix):
    """Active power from pd release to valid, and the idle current at the end of a 10 us sleep,
    both summed over the core and pixel supplies."""
    time = table["time"]
    half = vdd / 2
    t_release = crossing(time, table["pd"], half, rising=False)
    t_valid = crossing(time, table["valid"], half, rising=True, after=t_release)
    t_sleep = crossing(time, table["pd"], half, rising=True, after=t_valid)
    active = vdd * average(time, table["idd"], t_release, t_valid) + vpix * average(
        time, table["ipix"], t_release, t_valid)
    stop = t_sleep + SLEEP_LENGTH
    idle = average(time, table["idd"], stop - IDLE_WINDOW, stop) + average(
        time, table["ipix"], stop - IDLE_WINDOW, stop)
    if active <= 0:
        raise Guard("no active supply current")
    return {"active_uw": active * 1e6, "pd_ua": idle * 1e6}


X_FLOOR = -0.010         # V, lowest the summing node may go
WAKE_TO_SAMPLE = 0.8e-6  # s, pd release to the fall of az_early
ROWS = 6                 # rows of the column bench
NORMAL_ROWS = (1, 3, 5)  # rows 2, 4 and 6; row 1 resets the pixel, row 3 is over-range
RESET_ROW = 4            # row 5, cut by the sequencer's reset during the pixel reset pulse
UNDISTURBED_ROW = 3      # row 4, the same exposure as row 6 with no reset before it
NEXT_ROW = 5             # row 6, the first after the reset


def worst_gain(gains):
    """The gain farthest from GAIN."""
    return max(gains, key=lambda value: abs(value - GAIN))


def column(table, half_vdd, half_vpix):
    """Gain of the whole column over its normal rows, (vref - out) / (V_rst - V_sig) at valid, and
    the row after a sequencer reset: its reading against the undisturbed row's gain, and how long
    the pixel reset was off before sel fell."""
    time = table["time"]
    samples = crossings(time, table["az_early"], half_vdd, rising=False)
    valids = crossings(time, table["valid"], half_vdd, rising=True)
    if len(samples) != ROWS:
        raise Guard(f"{len(samples)} samples, not {ROWS} rows")
    row_valids = []
    for row, sample in enumerate(samples):
        end = samples[row + 1] if row + 1 < ROWS else time[-1]
        row_valids.append([instant for instant in valids if sample < instant < end])
    for row, found in enumerate(row_valids):
        expected = 0 if row == RESET_ROW else 1
        if len(found) != expected:
            raise Guard(f"row {row + 1}: {len(found)} valid edges, not {expected}")

    levels = {}
    for row in NORMAL_ROWS:
        sample, valid = samples[row], row_valids[row][0]
        v_sig = value_at(time, table["col"], sample)
        v_rst = value_at(time, table["col"], valid)
        if v_rst - v_sig < 0.02:
            raise Guard(f"row {row + 1}: column step {(v_rst - v_sig) * 1e3:.1f} mV, the flash did nothing")
        read = value_at(time, table["vref"], valid) - value_at(time, table["out"], valid)
        levels[row] = {"v_sig": v_sig, "step": v_rst - v_sig, "read": read, "gain": read / (v_rst - v_sig)}
    gains = [levels[row]["gain"] for row in NORMAL_ROWS]

    # from the first wake on; the run before it starts from zero
    awake = time >= samples[0] - WAKE_TO_SAMPLE
    x_min = float(table["x"][awake].min())
    if x_min < X_FLOOR:
        raise Guard(f"summing node x fell to {x_min * 1e3:.1f} mV")

    # SEQUENCER RESET
    resets = [instant for instant in crossings(time, table["rst_n"], half_vdd, rising=False) if instant > samples[0]]
    if len(resets) != 1 or not samples[RESET_ROW] < resets[0] < samples[NEXT_ROW]:
        raise Guard(f"{len(resets)} sequencer resets, not one in row {RESET_ROW + 1}")
    reset = resets[0]
    if value_at(time, table["rst_hv"], reset) < half_vpix:
        raise Guard("the sequencer reset missed the pixel reset pulse")
    undisturbed, following = levels[UNDISTURBED_ROW], levels[NEXT_ROW]
    reading_error = following["read"] - undisturbed["gain"] * following["step"]

    # The pixel reset must be off before sel falls and pd parks the column.
    reset_fall = crossing(time, table["rst_hv"], half_vpix, rising=False, after=samples[RESET_ROW])
    unselected = crossing(time, table["sel_hv"], half_vpix, rising=False, after=samples[RESET_ROW])

    figures = {"cycle_gain": worst_gain(gains)}
    figures.update({f"cycle_gain_row{row + 1}": levels[row]["gain"] for row in NORMAL_ROWS})
    figures["x_min_mv"] = x_min * 1e3
    figures["reset_row_error_mv"] = abs(reading_error) * 1e3
    figures["reset_order_ns"] = (unselected - reset_fall) * 1e9
    # the cut pixel reset leaves the next frame's signal level elsewhere
    figures["reset_next_sig_shift_mv"] = (following["v_sig"] - undisturbed["v_sig"]) * 1e3
    figures["hv_gate_max_v"] = float(max(table["rst_hv"].max(), table["sel_hv"].max()))
    return figures


def offset(table, half_vdd):
    """Output error of a readout referred to the column, in mV."""
    levels = readout(table, half_vdd)
    check_readout(levels)
    return {"column_mv": ((VREF - levels["out_final"]) / GAIN - levels["step"]) * 1e3}


def linearity(tables, half_vdd):
    """Largest deviation of out from its best-fit line against the column step, referred to
    the column, in mV."""
    steps, outs = steps_and_outputs(tables, half_vdd)
    if len(steps) < 3 or steps.max() - steps.min() < 0.2:
        raise Guard("the readouts do not span 200 mV of column step")
    slope, intercept = np.polyfit(steps, outs, 1)
    deviation = np.abs(outs - (slope * steps + intercept)).max() / abs(slope)
    return {"inl_mv": float(deviation * 1e3), "fit_gain": float(-slope)}


LINEARITY_FLASHES = ("0", "0.64n", "1.28n", "1.92n", "2.56n", "3.2n")
LOOP_CASES = ("amp030", "amp055", "amp080", "az")
LOOP_COLUMNS = ["frequency", "a_re", "a_im", "b_re", "b_im", "i_re", "i_im"]
BANDWIDTH_REFERENCE = 100e3  # Hz, where the closed-loop gain is taken as its flat value


def tian_loop_gain(table):
    """Loop gain from a voltage injection (A driver side, B load side) and a current injection
    into B through the zero-volt probe from B to A: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    driver = table["a_re"] + 1j * table["a_im"]
    load = table["b_re"] + 1j * table["b_im"]
    probe = table["i_re"] + 1j * table["i_im"]
    voltage_ratio = -driver / load
    current_ratio = probe / (1 - probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain."""
    magnitude = np.abs(gain)
    if magnitude[0] < 10:
        raise Guard(f"loop gain only {magnitude[0]:.2f} at {frequency[0]:.3g} Hz, the loop is not closed")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise Guard("loop gain never falls below one")
    index = below[0]
    # interpolate on log magnitude against log frequency
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = m0 / (m0 - m1)
    phase = np.unwrap(np.angle(gain))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + np.degrees(crossing_phase)), float(np.exp(f0 + share * (f1 - f0)))


def bandwidth(frequency, response):
    """-3 dB frequency of a low-pass response against its value at the reference frequency."""
    magnitude = np.abs(response)
    flat = float(np.interp(np.log(BANDWIDTH_REFERENCE), np.log(frequency), magnitude))
    below = np.nonzero((frequency > BANDWIDTH_REFERENCE) & (magnitude < flat / np.sqrt(2)))[0]
    if below.size == 0:
        raise Guard("closed-loop response never falls 3 dB")
    index = below[0]
    share = (magnitude[index - 1] - flat / np.sqrt(2)) / (magnitude[index - 1] - magnitude[index])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


LOOP_TARGETS = {"amp030": 0.30, "amp055": 0.55, "amp080": 0.80, "az": VCM}


def loop(folder, vdd, devices=False):
    """Phase margin of every case and the closed-loop bandwidth, each case's operating point
    guarded from its labelled nets, and from its devices too where the deck printed them."""
    figures = {}
    margins = []
    for case in LOOP_CASES:
        ota_guard(read_levels(Path(folder) / f"op_{case}.txt"), vdd, LOOP_TARGETS[case])
        if devices:
            device_guard(Path(folder) / f"devices_{case}.txt")
        table = read_table(Path(folder) / f"loop_{case}.dat", LOOP_COLUMNS)
        margin, unity = phase_margin(table["frequency"], tian_loop_gain(table))
        figures[f"pm_{case}_deg"] = margin
        figures[f"ugf_{case}_mhz"] = unity / 1e6
        margins.append(margin)
    closed = read_table(Path(folder) / "closed_loop.dat", ["frequency", "col_re", "col_im", "out_re", "out_im"])
    response = (closed["out_re"] + 1j * closed["out_im"]) / (closed["col_re"] + 1j * closed["col_im"])
    figures["pm_deg"] = min(margins)
    figures["bw_mhz"] = bandwidth(closed["frequency"], response) / 1e6
    return figures


OTA_LEVELS = ("030", "080")
OTA_COLUMNS = ["frequency", "out_re", "out_im", "inn_re", "inn_im"]


def ota_gain(folder):
    """Open-loop DC gain of the OTA alone at out = 0.30 and 0.80 V, from the lowest frequency of
    each AC run, with every device saturated and out on its level. The lower gain is judged."""
    figures = {}
    for level in OTA_LEVELS:
        target = int(level) / 100
        levels = read_levels(Path(folder) / f"ota_op_{level}.txt")
        if abs(levels["out"] - target) > LEVEL_WINDOW:
            raise Guard(f"out at {levels['out']:.4f} V, not {target:.2f} V")
        device_guard(Path(folder) / f"ota_devices_{level}.txt")
        table = read_table(Path(folder) / f"ota_{level}.dat", OTA_COLUMNS)
        out = complex(table["out_re"][0], table["out_im"][0])
        inn = complex(table["inn_re"][0], table["inn_im"][0])
        if abs(inn) == 0:
            raise ValueError("no signal at the OTA input")
        figures[f"gain_{'low' if level == '030' else 'high'}_db"] = float(20 * np.log10(abs(out / inn)))
    figures["gain_db"] = min(figures.values())
    return figures


# NOISE

CDS_INTERVAL = 1.1e-6    # s, fall of az_early to valid
NOISE_PHASES = ("az", "amp")
NOISE_GRID = 2000        # points per decade of the integration grid
SINK_WINDOW = 0.10       # share, held sink current against its reference
SINK_DESIGN = 5e-6       # A
DIODE_WINDOW = 5e-3      # V, held photodiode against its level
CX_RANGE = (0.0, 200.0)  # fF, parasitic capacitance on x besides Cin and Cf


def noise_power(frequency, density, interval=None):
    """Power of a noise density (V/sqrt(Hz)) over its frequency range, weighted by the CDS
    transfer when an interval is given. The power density is interpolated as a power law
    between points, so flat and 1/f spectra integrate exactly."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("spectrum needs matching frequency and density columns of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("spectrum frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("spectrum holds a density of zero or below")

    # The CDS weight is 2 sin^2(pi f T) below 1/(2T) and 1 above, where it swings faster than the
    # spectrum changes. The grid is split at that corner, where the weight steps from 2 to 1.
    edges = [frequency[0], frequency[-1]]
    corner = None
    if interval is not None:
        if interval <= 0:
            raise ValueError("CDS interval must be positive")
        corner = 1 / (2 * interval)
        if frequency[0] < corner < frequency[-1]:
            edges.insert(1, corner)
    total = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        points = max(int(np.ceil(np.log10(stop / start) * NOISE_GRID)), 2) + 1
        grid = np.geomspace(start, stop, points)
        power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
        if corner is not None and stop <= corner:
            power = power * 2 * np.sin(np.pi * grid * interval) ** 2
        total += float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))
    return total


def read_spectrum(path):
    table = read_table(path, ["frequency", "onoise_spectrum"])
    return table["frequency"], table["onoise_spectrum"]


def load_guard(load):
    """The held sink gate and the photodiode of the open column at their operating point."""
    missing = [name for name in ("sink_current", "reference_current", "diode_error") if name not in load]
    if missing:
        raise ValueError(f"load operating point lacks {missing}")
    sink, reference = abs(load["sink_current"]), abs(load["reference_current"])
    if not 0.5 * SINK_DESIGN <= reference <= 2 * SINK_DESIGN:
        raise Guard(f"reference current {reference * 1e6:.3f} uA outside 0.5 to 2 times {SINK_DESIGN * 1e6:g} uA")
    if abs(sink - reference) > SINK_WINDOW * reference:
        raise Guard(f"sink current {sink * 1e6:.3f} uA, not within 10% of its reference {reference * 1e6:.3f} uA")
    if abs(load["diode_error"]) > DIODE_WINDOW:
        raise Guard(f"photodiode {load['diode_error'] * 1e3:.2f} mV off its level")


CX_FREQUENCY = 10e6      # Hz, where the noise deck probes x
CX_AGREEMENT = 1e-3      # share, deck's Cx against this one


def cx_from_probe(probe, frequency=CX_FREQUENCY):
    """Cx and Cu in F from the noise deck's AC probe: 1 A into x and into a lone unit capacitor,
    with v(col)/v(x) and v(f)/v(x). The current into x charges Cx, the two Cin units across
    x - col and the Cf unit across x - f."""
    missing = [name for name in ("x_re", "x_im", "col_re", "col_im", "f_re", "f_im", "unit_re", "unit_im")
               if name not in probe]
    if missing:
        raise ValueError(f"Cx probe lacks {missing}")
    omega = 2 * np.pi * frequency
    v_x = complex(probe["x_re"], probe["x_im"])
    v_unit = complex(probe["unit_re"], probe["unit_im"])
    if v_x == 0 or v_unit == 0:
        raise ValueError("Cx probe holds a zero phasor")
    ratio_col = complex(probe["col_re"], probe["col_im"])
    ratio_f = complex(probe["f_re"], probe["f_im"])
    unit = (1 / v_unit).imag / omega
    cx = (1 / v_x).imag / omega - (2 * unit * (1 - ratio_col) + unit * (1 - ratio_f)).real
    return cx, unit


def noise(folder, vdd, interval=CDS_INTERVAL):
    """Column-referred noise from the autozero and amplify spectra of the noise deck, weighted by
    the CDS transfer and unweighted. The autozero spectrum is already referred to the column, the
    amplify spectrum at out is referred through the gain."""
    folder = Path(folder)
    cx = read_levels(folder / "cx.txt")
    if "cx_ff" not in cx:
        raise ValueError("cx.txt lacks cx_ff")
    # The deck weighted its autozero output with its own Cx, so both must agree.
    probed, _ = cx_from_probe(read_levels(folder / "cx_probe.txt"))
    if abs(probed * 1e15 - cx["cx_ff"]) > CX_AGREEMENT * abs(probed * 1e15):
        raise ValueError(f"the deck's Cx of {cx['cx_ff']:.3f} fF differs from {probed * 1e15:.3f} fF from its probe")
    if not CX_RANGE[0] < cx["cx_ff"] < CX_RANGE[1]:
        raise Guard(f"Cx of {cx['cx_ff']:.1f} fF outside {CX_RANGE[0]:g} to {CX_RANGE[1]:g} fF")
    figures = {}
    for phase in NOISE_PHASES:
        ota_guard(read_levels(folder / f"op_{phase}.txt"), vdd, VCM)
        load_guard(read_levels(folder / f"load_{phase}.txt"))
        frequency, density = read_spectrum(folder / f"noise_{phase}.dat")
        if phase == "amp":
            density = density / GAIN
        figures[f"{phase}_uv"] = np.sqrt(noise_power(frequency, density, interval)) * 1e6
        figures[f"{phase}_unweighted_uv"] = np.sqrt(noise_power(frequency, density)) * 1e6
    figures["column_uv"] = float(np.hypot(figures["az_uv"], figures["amp_uv"]))
    figures["column_unweighted_uv"] = float(np.hypot(figures["az_unweighted_uv"], figures["amp_unweighted_uv"]))
    figures["cx_ff"] = cx["cx_ff"]
    return figures


def report(compute):
    """Print the figures that compute() returns, or the guard that stopped it. A guard is no
    error: the bench prints no figure, and its row fails as not measured."""
    try:
        figures = compute()
    except Guard as guard:
        print(f"guard: {guard}; no figure printed")
        return 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["settle", "gain", "wake", "column", "power", "loop",
                                          "offset", "linearity", "ota", "noise"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vpix", type=float, default=os.environ.get("SIGNOFF_VPIX"))
    parser.add_argument("--bias-design", type=float, default=1e-6)
    parser.add_argument("--devices", action="store_true", help="also guard the devices that a schematic deck printed")
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("no core supply: give --vdd or set SIGNOFF_VDD")
    folder = Path(args.folder)
    columns = ["time", "pd", "az_early", "amp", "col", "out"]
    if args.bench in ("power", "column") and args.vpix is None:
        parser.error("no pixel supply: give --vpix or set SIGNOFF_VPIX")
    return report(lambda: figures_of(args, folder, columns))


def figures_of(args, folder, columns):
    """The figures of the bench that the command line names."""
    if args.bench == "loop":
        figures = loop(folder, args.vdd, args.devices)
    elif args.bench == "ota":
        figures = ota_gain(folder)
    elif args.bench == "noise":
        figures = noise(folder, args.vdd)
    elif args.bench == "offset":
        figures = offset(read_table(folder / "offset.dat", columns), args.vdd / 2)
    elif args.bench == "linearity":
        files = [folder / f"linearity_{flash}.dat" for flash in LINEARITY_FLASHES]
        figures = linearity([read_table(path, columns) for path in files], args.vdd / 2)
    elif args.bench == "settle":
        figures = settle(read_table(folder / "settle.dat", columns), args.vdd / 2)
    elif args.bench == "gain":
        files = [folder / "gain_small.dat", folder / "gain_large.dat"]
        figures = gain([read_table(path, columns) for path in files], args.vdd / 2)
    elif args.bench == "power":
        table = read_table(folder / "power.dat", ["time", "pd", "valid", "idd", "ipix"])
        figures = power(table, args.vdd, float(args.vpix))
    elif args.bench == "column":
        names = ["time", "rst_n", "az_early", "valid", "col", "out", "vref", "x", "rst_hv", "sel_hv"]
        figures = column(read_table(folder / "column.dat", names), args.vdd / 2, float(args.vpix) / 2)
    else:
        asleep = read_table(folder / "wake_asleep.dat", columns + ["ibias"])
        awake = read_table(folder / "wake_awake.dat", columns)
        figures = wake(asleep, awake, args.vdd / 2, args.bias_design)
    return figures


if __name__ == "__main__":
    sys.exit(main())
