#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure_common import (Guard, average, crossing, crossings, read_levels, read_table, report,  # noqa: E402
                            settled_after, value_at)
from measure_loop import device_guard  # noqa: E402


def peak(time, wave, start, stop):
    """Largest value of the wave over [start, stop], the end points interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("peak window outside the waveform")
    inside = (time > start) & (time < stop)
    values = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return float(values.max())


# PIXEL

PIXEL_COLUMNS = ["time", "col", "diode", "pd", "rst_hv", "sel_hv", "vvdd#branch", "vvpix#branch"]
PARK_AT = 0.99e-6        # s, column parked, just before wake
AWAKE_AT = 1.99e-6       # s, column on the diode's level
FLASH_WINDOW = (2.9e-6, 3.9e-6)
SIGNAL_AT = 4.0e-6
RESET_AT = 5.05e-6
FINAL_AT = 9.05e-6
SETTLE_FROM = 4.2e-6
SETTLE_BAND = 50e-6      # V
SLEEP_AT = 11.9e-6
SLEEP_WINDOW = (10e-6, 12e-6)
PARK_WINDOW = 10e-3      # V, parked column against ground


def pixel(folder, vdd, vpix):
    table = read_table(Path(folder) / "pixel.dat", PIXEL_COLUMNS)
    time, col = table["time"], table["col"]

    # levels
    col_park = value_at(time, col, PARK_AT)
    col_awake = value_at(time, col, AWAKE_AT)
    flash = value_at(time, table["diode"], FLASH_WINDOW[0]) - value_at(time, table["diode"], FLASH_WINDOW[1])
    v_sig = value_at(time, col, SIGNAL_AT)
    v_rst = value_at(time, col, RESET_AT)
    col_final = value_at(time, col, FINAL_AT)
    col_sleep = value_at(time, col, SLEEP_AT)

    # park, wake, flash, reset and sleep
    if abs(col_park) >= PARK_WINDOW:
        raise Guard(f"column at {col_park * 1e3:.2f} mV before wake, not parked")
    if col_awake <= 0.3:
        raise Guard(f"column at {col_awake:.3f} V after wake")
    if flash <= 50e-3:
        raise Guard(f"the flash moved the diode by {flash * 1e3:.1f} mV")
    if v_rst - v_sig <= 20e-3:
        raise Guard(f"column step {(v_rst - v_sig) * 1e3:.1f} mV after reset")
    if abs(col_sleep) >= PARK_WINDOW:
        raise Guard(f"column at {col_sleep * 1e3:.2f} mV in power-down, not parked")

    # wake and settling times
    t_wake = crossing(time, table["pd"], vdd / 2, rising=False)
    t_col_90 = crossing(time, col, col_park + 0.9 * (col_awake - col_park), rising=True, after=t_wake)
    falls = crossings(time, table["rst_hv"], vpix / 2, rising=False)
    if len(falls) < 3:
        raise ValueError(f"{len(falls)} falls of rst_hv, not 3 reset pulses")
    settle = settled_after(time, col, col_final, SETTLE_BAND, SETTLE_FROM, FINAL_AT)
    if settle == 0.0:
        raise Guard("column never left the settling band after reset")

    return {
        "v_sig": v_sig,
        "v_rst": v_rst,
        "col_step": v_rst - v_sig,
        "flash_mv": flash * 1e3,
        "col_settle_us": (SETTLE_FROM + settle - falls[2]) * 1e6,
        "col_rise_ns": (t_col_90 - t_wake) * 1e9,
        "hv_gate_max": float(max(table["rst_hv"].max(), table["sel_hv"].max())),
        "pd_vdd_na": abs(average(time, table["vvdd#branch"], *SLEEP_WINDOW)) * 1e9,
        "pd_vpix_na": abs(average(time, table["vvpix#branch"], *SLEEP_WINDOW)) * 1e9,
    }


# LEVEL SHIFTER

HIGH_WINDOW = (2.5e-6, 2.9e-6)
LOW_WINDOW = (3.5e-6, 3.9e-6)
RAIL_WINDOW = 0.05       # V, output against its rail


def edge_delays(time, wave_in, wave_out, vdd, low, high):
    """Input to output delays of both edges, the output read at the middle of its own swing."""
    middle = (low + high) / 2
    t_in_rise = crossing(time, wave_in, vdd / 2, rising=True)
    t_out_rise = crossing(time, wave_out, middle, rising=True)
    t_in_fall = crossing(time, wave_in, vdd / 2, rising=False)
    t_out_fall = crossing(time, wave_out, middle, rising=False)
    if t_out_rise <= t_in_rise or t_out_fall <= t_in_fall:
        raise Guard("output switched ahead of its input")
    return (t_out_rise - t_in_rise) * 1e9, (t_out_fall - t_in_fall) * 1e9


def lshv(folder, vdd, vpix):
    table = read_table(Path(folder) / "lshv.dat", ["time", "in", "out", "in_rst", "out_rst", "vvdd#branch",
                                                   "vvpix#branch", "vvdd_rst#branch", "vvpix_rst#branch"])
    time, out, out_rst = table["time"], table["out"], table["out_rst"]

    out_high = average(time, out, *HIGH_WINDOW)
    out_low = average(time, out, *LOW_WINDOW)
    if out_high <= vpix - RAIL_WINDOW or out_low >= RAIL_WINDOW:
        raise Guard(f"output at {out_high:.3f} V high and {out_low:.3f} V low, not at full levels")
    # the reset driver's low level is vdd
    rst_high = average(time, out_rst, *HIGH_WINDOW)
    rst_low = average(time, out_rst, *LOW_WINDOW)
    if rst_high <= vpix - RAIL_WINDOW or abs(rst_low - vdd) >= RAIL_WINDOW:
        raise Guard(f"reset driver at {rst_high:.3f} V high and {rst_low:.3f} V low, not at vpix and vdd")

    rise, fall = edge_delays(time, table["in"], out, vdd, 0.0, vpix)
    rst_rise, rst_fall = edge_delays(time, table["in_rst"], out_rst, vdd, vdd, vpix)

    def idle(window, suffix=""):
        return (abs(average(time, table[f"vvdd{suffix}#branch"], *window))
                + abs(average(time, table[f"vvpix{suffix}#branch"], *window))) * 1e9

    return {
        "rise_ns": rise,
        "fall_ns": fall,
        "out_high": out_high,
        "out_low": out_low,
        "idle_high_na": idle(HIGH_WINDOW),
        "idle_low_na": idle(LOW_WINDOW),
        "rst_rise_ns": rst_rise,
        "rst_fall_ns": rst_fall,
        "rst_out_high": rst_high,
        "rst_out_low": rst_low,
        "rst_idle_high_na": idle(HIGH_WINDOW, "_rst"),
        "rst_idle_low_na": idle(LOW_WINDOW, "_rst"),
    }


# LEVEL SHIFTER AT POWER-UP

POWERUP_RAMPS = (("", "20n"), ("_slow", "100n"))
ABSENT_WINDOW = (1.5e-6, 2.9e-6)   # vpix up, vdd still at 0 V
HIGH_AT = 4.9e-6
LOW_AT = 5.9e-6


def lshv_powerup(folder, vdd, vpix):
    figures = {}
    for suffix, ramp in POWERUP_RAMPS:
        table = read_table(Path(folder) / f"lshv_powerup_{ramp}.dat", ["time", "rst_hv", "sel_hv", "vvpix#branch"])
        time = table["time"]

        absent = max(peak(time, table["rst_hv"], *ABSENT_WINDOW), peak(time, table["sel_hv"], *ABSENT_WINDOW))
        if absent > RAIL_WINDOW:
            raise Guard(f"{ramp} ramp: a shifter output reached {absent:.3f} V without vdd")
        # the reset driver's low level is vdd, the select driver's vss
        for name, floor in (("rst_hv", vdd), ("sel_hv", 0.0)):
            high = value_at(time, table[name], HIGH_AT)
            low = value_at(time, table[name], LOW_AT)
            if high < vpix - RAIL_WINDOW or abs(low - floor) > RAIL_WINDOW:
                raise Guard(f"{ramp} ramp: {name} at {high:.3f} V high and {low:.3f} V low once vdd arrived")

        figures[f"ipix{suffix}_ua"] = abs(average(time, table["vvpix#branch"], *ABSENT_WINDOW)) * 1e6
        figures[f"out_absent{suffix}_v"] = absent
    return figures


# BIAS

RELEASE = 1e-6           # s, pd release
SLEEP_BIAS_WINDOW = (0.5e-6, 0.95e-6)
UNIT_RANGE = (0.5e-6, 2e-6)  # A, one vbp unit
BIAS_BAND = 0.01         # share of the final unit current
BIAS_SETTLED_BY = 10e-6
BIAS_RUN_END = 10.9e-6


def bias(folder, vdd, vpix):
    table = read_table(Path(folder) / "bias.dat", ["time", "vbp", "i(vunit)", "i(viref)", "i(vddbias)"])
    time, unit = table["time"], table["i(vunit)"]
    if time[-1] <= BIAS_RUN_END:
        raise ValueError(f"run ends at {time[-1] * 1e6:.3f} us")

    unit_final = unit[-1]
    if not UNIT_RANGE[0] < unit_final < UNIT_RANGE[1]:
        raise Guard(f"unit current {unit_final * 1e6:.3f} uA outside 0.5 to 2 uA")
    settle = settled_after(time, unit, unit_final, BIAS_BAND * abs(unit_final), RELEASE)
    if RELEASE + settle >= BIAS_SETTLED_BY:
        raise Guard(f"unit current settles only at {(RELEASE + settle) * 1e6:.2f} us")

    supply_final = table["i(vddbias)"][-1]
    iref_final = table["i(viref)"][-1]
    return {
        "bias_us": settle * 1e6,
        "core_ua": (abs(supply_final) - abs(iref_final)) * 1e6,
        "i_unit_ua": unit_final * 1e6,
        "iref_ua": iref_final * 1e6,
        "vbp": float(table["vbp"][-1]),
        "pd_na": abs(average(time, table["i(vddbias)"], *SLEEP_BIAS_WINDOW)) * 1e9,
    }


# TRANSMISSION GATE

SWEEP = (0.25, 0.85, 121)  # V, Va from, to, points
SWEEP_VCM = 0.30
PROBE_STEP = 1e-3        # V, b against a


def tgate(folder, vdd, vpix):
    table = read_table(Path(folder) / "tgate_on.dat", ["a", "i(vab)"])
    level, current = table["a"], table["i(vab)"]
    if len(level) != SWEEP[2] or abs(level[0] - SWEEP[0]) > 1e-6 or abs(level[-1] - SWEEP[1]) > 1e-6:
        raise ValueError(f"sweep of {len(level)} points from {level[0]:.3f} to {level[-1]:.3f} V")
    if np.any(current == 0):
        raise ValueError("zero current through the closed switch")
    resistance = PROBE_STEP / np.abs(current)
    index = int(np.argmin(np.abs(level - SWEEP_VCM)))
    if abs(level[index] - SWEEP_VCM) > 1e-6:
        raise ValueError(f"no sweep point at {SWEEP_VCM} V")

    off = read_levels(Path(folder) / "tgate_off.txt")
    missing = [name for name in ("i(vd1)", "i(vd2)", "i(vddoff)") if name not in off]
    if missing:
        raise ValueError(f"tgate_off.txt lacks {missing}")

    # the supply feeds both open switches
    return {
        "r_max_kohm": float(resistance.max()) / 1e3,
        "r_vcm_kohm": float(resistance[index]) / 1e3,
        "i_off_na": max(abs(off["i(vd1)"]), abs(off["i(vd2)"])) * 1e9,
        "i_supply_off_na": abs(off["i(vddoff)"]) / 2 * 1e9,
    }


# TRACKING BIAS

TRACKBIAS_LOADS = (("amp", "0.85p", 0.85e-12), ("az", "1.8p", 1.8e-12))
MILLER = 1.5e-12         # F, Cc
SERVO_WINDOW = 5e-3      # V, out against the common mode


def loop_margin(frequency, loop):
    """Phase margin in degrees at the first point below unity gain, with the magnitude and the
    continuous phase interpolated linearly between points."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero(magnitude[1:] < 1)[0]
    if below.size == 0:
        raise Guard("loop gain never falls below one")
    k = below[0] + 1
    fraction = (1 - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    return float(180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1]))


def trackbias(folder, vdd, vpix):
    folder = Path(folder)
    figures = {}
    for case, load, _ in TRACKBIAS_LOADS:
        levels = read_levels(folder / f"trackbias_op_{load}.txt")
        missing = [name for name in ("out", "cmsource", "vg12", "gm6", "g12", "m9_vdsat") if name not in levels]
        if missing:
            raise ValueError(f"trackbias_op_{load}.txt lacks {missing}")
        device_guard(folder / f"trackbias_devices_{load}.txt")
        if abs(levels["out"] - levels["cmsource"]) >= SERVO_WINDOW:
            raise Guard(f"{case}: out at {levels['out']:.4f} V, off the common mode {levels['cmsource']:.3f} V")

        if case == "amp":
            gm6, g12 = levels["gm6"], levels["g12"]
            zero = 1 / (2 * np.pi * MILLER * (1 / g12 - 1 / gm6))
            figures["vg12"] = levels["vg12"]
            figures["margin_v"] = vdd - levels["vg12"] - levels["m9_vdsat"]
            figures["gm6_us"] = gm6 * 1e6
            figures["g12_us"] = g12 * 1e6
            for name, _, capacitance in TRACKBIAS_LOADS:
                figures[f"zp_ratio_{name}"] = zero / (gm6 / (2 * np.pi * capacitance))

        # the drive at inn breaks the loop at the OTA input
        table = read_table(folder / f"trackbias_{load}.dat", ["frequency", "out_re", "out_im", "inn_re", "inn_im"])
        inn = table["inn_re"] + 1j * table["inn_im"]
        if np.any(inn == 0):
            raise ValueError("no signal at the OTA input")
        loop = -(table["out_re"] + 1j * table["out_im"]) / inn
        figures[f"pm_{case}_deg"] = loop_margin(table["frequency"], loop)
    return figures


# COLUMN LOAD

HOLD_SETTLED = 0.1e-6    # s, held gate read after the fall of park
EARLY_AT = 4.9e-6
LATE_AT = 8.9e-6
SINK_WINDOW = 0.10       # share, held sink against its reference
PARK_EARLIEST = 1.3e-6
# The park edge kicks the reference by a few percent for a nanosecond through the switch's gate,
# so the reference is read just before the edge, where the held level is set.
PARK_LEAD = 5e-9


def colload(folder, vdd, vpix):
    table = read_table(Path(folder) / "colload.dat",
                       ["time", "col", "park", "iref", "xload.hold", "viref#branch", "vsink#branch"])
    time, hold, col = table["time"], table["xload.hold"], table["col"]

    t_park = crossing(time, table["park"], vdd / 2, rising=False)
    iref_park = value_at(time, table["viref#branch"], t_park - PARK_LEAD)
    iref_final = value_at(time, table["viref#branch"], LATE_AT)
    sink_final = value_at(time, table["vsink#branch"], LATE_AT)
    col_early = value_at(time, col, EARLY_AT)
    col_late = value_at(time, col, LATE_AT)

    # woke, with the held sink on its reference
    if col_late <= 0.3:
        raise Guard(f"column at {col_late:.3f} V")
    if iref_final == 0 or abs(abs(sink_final / iref_final) - 1) >= SINK_WINDOW:
        raise Guard(f"held sink {abs(sink_final) * 1e6:.3f} uA against reference {abs(iref_final) * 1e6:.3f} uA")
    if t_park <= PARK_EARLIEST:
        raise Guard(f"park fell at {t_park * 1e6:.3f} us")

    hold_start = value_at(time, hold, t_park + HOLD_SETTLED)
    interval_us = (LATE_AT - EARLY_AT) * 1e6
    return {
        "iref_settle_pct": abs(iref_park - iref_final) / abs(iref_final) * 100,
        "gate_error_mv": (hold_start - value_at(time, table["iref"], LATE_AT)) * 1e3,
        "hold_slope_uv_per_us": (value_at(time, hold, LATE_AT) - value_at(time, hold, EARLY_AT)) / interval_us * 1e6,
        "col_slope_uv_per_us": (col_late - col_early) / interval_us * 1e6,
        "sink_ua": abs(sink_final) * 1e6,
        "iref_ua": abs(iref_final) * 1e6,
    }


BENCHES = {"pixel": pixel, "lshv": lshv, "lshv_powerup": lshv_powerup, "bias": bias, "tgate": tgate,
           "trackbias": trackbias, "colload": colload}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the lemcds block benches")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vpix", type=float, default=os.environ.get("SIGNOFF_VPIX"))
    args = parser.parse_args(argv)
    if args.vdd is None or args.vpix is None:
        parser.error("no supplies: give --vdd and --vpix or set SIGNOFF_VDD and SIGNOFF_VPIX")
    return report(lambda: BENCHES[args.bench](Path(args.folder), float(args.vdd), float(args.vpix)))


if __name__ == "__main__":
    sys.exit(main())
