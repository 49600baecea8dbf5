from measure_common import GAIN, VREF, Guard, average, crossing, crossings, value_at

SLEEP_LENGTH = 10e-6     # s, sleep after the row
IDLE_WINDOW = 2e-6       # s, idle current averaged over the end of the sleep
POWER_ROWS = 2           # a row that resets the pixel, then the measured readout
STEP_RANGE = (0.02, 0.25)  # V, column step of an in-range readout that the flash moved
OUT_TOLERANCE = 0.01     # V, out at valid against vref - GAIN * step


def power(table, vdd, vpix):
    """Active power of the last row, an in-range readout, from its pd release to valid, and the
    idle current at the end of a 10 us sleep after it, both summed over the core and pixel
    supplies. The row's column step, V_rst at valid less V_sig at the fall of az_early, must be in
    the input range and out must follow it, so that the row is not read over range."""
    time = table["time"]
    half = vdd / 2
    releases = crossings(time, table["pd"], half, rising=False)
    if len(releases) != POWER_ROWS:
        raise Guard(f"{len(releases)} pd releases, not {POWER_ROWS} rows")
    t_release = releases[-1]
    t_sample = crossing(time, table["az_early"], half, rising=False, after=t_release)
    t_valid = crossing(time, table["valid"], half, rising=True, after=t_release)
    t_sleep = crossing(time, table["pd"], half, rising=True, after=t_valid)
    step = value_at(time, table["col"], t_valid) - value_at(time, table["col"], t_sample)
    if not STEP_RANGE[0] <= step <= STEP_RANGE[1]:
        raise Guard(f"column step {step * 1e3:.1f} mV, not an in-range readout "
                    f"({STEP_RANGE[0] * 1e3:.0f} to {STEP_RANGE[1] * 1e3:.0f} mV)")
    out = value_at(time, table["out"], t_valid)
    if abs(out - (VREF - GAIN * step)) > OUT_TOLERANCE:
        raise Guard(f"out {out:.4f} V at valid, not {VREF - GAIN * step:.4f} V for a {step * 1e3:.1f} mV step")
    active_vdd = vdd * average(time, table["idd"], t_release, t_valid)
    active_vpix = vpix * average(time, table["ipix"], t_release, t_valid)
    stop = t_sleep + SLEEP_LENGTH
    idle = average(time, table["idd"], stop - IDLE_WINDOW, stop) + average(
        time, table["ipix"], stop - IDLE_WINDOW, stop)
    if active_vdd + active_vpix <= 0:
        raise Guard("no active supply current")
    return {"active_uw": (active_vdd + active_vpix) * 1e6, "active_vdd_uw": active_vdd * 1e6,
            "active_vpix_uw": active_vpix * 1e6, "step_mv": step * 1e3, "pd_ua": idle * 1e6}



X_FLOOR = -0.010         # V, lowest the summing node may go
WAKE_TO_SAMPLE = 0.8e-6  # s, pd release to the fall of az_early
ROWS = 6                 # rows of the column bench
NORMAL_ROWS = (1, 3, 5)  # rows 2, 4 and 6; row 1 resets the pixel, row 3 is over-range
EMPTIED_ROW = 2          # row 3, read after a flash that empties the photodiode
RESET_ROW = 4            # row 5, cut by the sequencer's reset during the pixel reset pulse
UNDISTURBED_ROW = 3      # row 4, the same exposure as row 6 with no reset before it
NEXT_ROW = 5             # row 6, the first after the reset


def worst_gain(gains):
    """The gain farthest from GAIN."""
    return max(gains, key=lambda value: abs(value - GAIN))


def column(table, half_vdd, half_vpix):
    """Gain of the whole column over its normal rows, (vref - out) / (V_rst - V_sig) at valid, the
    lowest photodiode level under the emptying flash before row 3, and the row after a sequencer
    reset: its reading against the undisturbed row's gain, and how long the pixel reset was off
    before sel fell."""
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

    # ANTI-BLOOMING CLAMP
    # An emptied photodiode sits below vdd less the reset device's threshold, so a level at or
    # above vdd means the flash never emptied it.
    flash = (time > row_valids[EMPTIED_ROW - 1][0]) & (time < samples[EMPTIED_ROW])
    clamp = float(table["diode"][flash].min())
    if clamp >= 2 * half_vdd:
        raise Guard(f"photodiode no lower than {clamp:.3f} V before row {EMPTIED_ROW + 1}, not emptied")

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
    figures["diode_clamp_v"] = clamp
    figures["reset_row_error_mv"] = abs(reading_error) * 1e3
    figures["reset_order_ns"] = (unselected - reset_fall) * 1e9
    # the cut pixel reset leaves the next frame's signal level elsewhere
    figures["reset_next_sig_shift_mv"] = (following["v_sig"] - undisturbed["v_sig"]) * 1e3
    figures["hv_gate_max_v"] = float(max(table["rst_hv"].max(), table["sel_hv"].max()))
    return figures

