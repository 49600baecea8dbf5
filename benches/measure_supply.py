from pathlib import Path

import numpy as np

from measure_common import GAIN, VREF, Guard, crossing, read_table, span, value_at
from measure_settle import OUT_WINDOW, check_readout, readout

SUPPLIES = ("vdd", "vpix")
PHASES = (0, 90, 180, 270)       # deg, ripple phase at pd release
COLUMNS = ["time", "pd", "az_early", "amp", "col", "out", "vdd", "vpix", "vdd_logic"]
RIPPLE = 0.010                   # V, amplitude that the deck puts on one supply
RIPPLE_TOLERANCE = 0.02          # share of RIPPLE
PHASE_TOLERANCE = 0.1            # share of RIPPLE, supply at pd release against its sine
CLEAN_SPAN = 1e-6                # V, peak-to-peak of a supply without ripple
AMP_AFTER_RELEASE = 0.9e-6       # s, row timing of the datasheet
VALID_AFTER_RELEASE = 1.9e-6     # s
EDGE_TOLERANCE = 10e-9           # s
MIN_STEP = 0.1                   # V, column step of a working readout
OUT_BAND = 0.5e-3                # V, change of out at valid that sets the ripple limit


def file_name(supply=None, phase=None):
    return "supply_clean.dat" if supply is None else f"supply_{supply}_{phase}.dat"


def at_valid(table, half_vdd):
    """Column step and out at valid, 1.9 us after pd release, of one readout."""
    time = table["time"]
    t_release = crossing(time, table["pd"], half_vdd, rising=False)
    t_sample = crossing(time, table["az_early"], half_vdd, rising=False, after=t_release)
    t_amp = crossing(time, table["amp"], half_vdd, rising=True, after=t_sample)
    # The deck's drive must follow the sequencer, or valid is not where the datasheet puts it.
    if abs(t_amp - t_release - AMP_AFTER_RELEASE) > EDGE_TOLERANCE:
        raise ValueError(f"amp rises {(t_amp - t_release) * 1e6:.4f} us after pd release, not "
                         f"{AMP_AFTER_RELEASE * 1e6} us")
    t_valid = t_release + VALID_AFTER_RELEASE
    step = value_at(time, table["col"], t_valid) - value_at(time, table["col"], t_sample)
    out = value_at(time, table["out"], t_valid)
    if step < MIN_STEP:
        raise Guard(f"column step {step * 1e3:.1f} mV at valid, under {MIN_STEP * 1e3:.0f} mV")
    expected = VREF - GAIN * step
    if abs(out - expected) > OUT_WINDOW:
        raise Guard(f"out {out:.4f} V at valid, expected {expected:.4f} V within {OUT_WINDOW} V")
    return {"t_release": t_release, "t_valid": t_valid, "step": step, "out": out}


def ripple_amplitude(table, supply, phase, t_release):
    """Amplitude of the ripple on the named supply, checked against the deck's amplitude and
    phase, with the other supplies clean."""
    time = table["time"]
    for name in ("vdd", "vpix", "vdd_logic"):
        if name != supply and span(time, table[name], time[0], time[-1]) > CLEAN_SPAN:
            raise ValueError(f"{name} carries ripple in the run with ripple on {supply}")
    wave = table[supply]
    amplitude = (wave.max() - wave.min()) / 2
    if abs(amplitude - RIPPLE) > RIPPLE_TOLERANCE * RIPPLE:
        raise ValueError(f"ripple of {amplitude * 1e3:.3f} mV on {supply}, not {RIPPLE * 1e3:.0f} mV")
    middle = (wave.max() + wave.min()) / 2
    offset = value_at(time, wave, t_release) - middle
    if abs(offset - amplitude * np.sin(np.radians(phase))) > PHASE_TOLERANCE * RIPPLE:
        raise ValueError(f"{supply} at pd release is {offset * 1e3:.2f} mV from its middle, "
                         f"not that of a {phase} deg phase")
    return amplitude


def any_phase(changes):
    """Worst change over every ripple phase. out at valid is linear in a small ripple, so its
    change is c + a cos(phase) + b sin(phase), and opposite phases give a and b. c is what the
    four phases share, a second-order remainder. Where the change is at the solver's tolerance
    the sine fits less well, so the figure is never below the largest sample."""
    a = (changes[0] - changes[180]) / 2
    b = (changes[90] - changes[270]) / 2
    common = sum(changes.values()) / len(changes)
    return float(max(np.hypot(a, b) + abs(common), max(abs(change) for change in changes.values())))


def supply(clean, runs, half_vdd):
    """Worst change of out at valid over the ripple phases on each supply, against the clean
    readout, in mV, and the vpix ripple that keeps the change within OUT_BAND."""
    expected = {(name, phase) for name in SUPPLIES for phase in PHASES}
    if set(runs) != expected:
        raise ValueError(f"runs {sorted(runs)} are not every supply at every phase")

    levels = readout(clean, half_vdd)
    check_readout(levels)
    for name in ("vdd", "vpix", "vdd_logic"):
        if span(clean["time"], clean[name], clean["time"][0], clean["time"][-1]) > CLEAN_SPAN:
            raise ValueError(f"{name} carries ripple in the clean readout")
    reference = at_valid(clean, half_vdd)["out"]

    figures, worst, amplitude = {}, {}, {}
    for name in SUPPLIES:
        changes = {}
        for phase in PHASES:
            table = runs[(name, phase)]
            rippled = at_valid(table, half_vdd)
            amplitude[(name, phase)] = ripple_amplitude(table, name, phase, rippled["t_release"])
            changes[phase] = rippled["out"] - reference
            figures[f"{name}_{phase}_mv"] = changes[phase] * 1e3
        worst[name] = max(PHASES, key=lambda phase: abs(changes[phase]))
        figures[f"{name}_mv"] = abs(changes[worst[name]]) * 1e3
        figures[f"{name}_any_phase_mv"] = any_phase(changes) * 1e3

    # Scaled linearly from the worst vpix phase, whose change is taken to follow the ripple's
    # amplitude.
    worst_change = figures["vpix_mv"] * 1e-3
    if worst_change < 1e-6:
        raise Guard("out does not move with ripple on vpix, so no ripple limit can be scaled")
    figures["vpix_ripple_mv"] = amplitude[("vpix", worst["vpix"])] * OUT_BAND / worst_change * 1e3
    order = ["vdd_mv", "vpix_mv", "vpix_ripple_mv"]
    return {name: float(figures[name]) for name in order + [key for key in figures if key not in order]}


def supply_from_folder(folder, half_vdd):
    folder = Path(folder)
    clean = read_table(folder / file_name(), COLUMNS)
    runs = {(name, phase): read_table(folder / file_name(name, phase), COLUMNS)
            for name in SUPPLIES for phase in PHASES}
    return supply(clean, runs, half_vdd)
