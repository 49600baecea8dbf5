import math
import re
from pathlib import Path

import numpy as np

STEP = 1e-9              # s, the model's time step (STEP in model/column_model.sv)
FIT_SPAN = 1e-6          # s, amplify window of the settling fit, from the rise of amp
SAMPLE_LEAD = 5e-9       # s, x read this long before the fall of az_early
SLEW_RANGE = (0.05, 2000.0)   # V/us
TAU_RANGE = (1.0, 1000.0)     # ns
GRID = 61
REFINE_GRID = 25
REFINE_SPAN = 3          # previous grid steps on each side of the best point
REFINE_ROUNDS = 6

PARAM_NAMES = ("gain", "offset_mv", "ota_offset_mv", "slew_v_per_us", "tau_ns", "wake_ns",
               "droop_uv_per_us", "noise_uv")


class FitError(ValueError):
    """A fit found no answer inside its range."""


# MODEL STEP

def settle_path(target, start, slew_v_per_us, tau_ns):
    """The model's amplify response on its own time grid: each step moves towards that step's
    target by the share 1 - exp(-STEP/tau), limited to the slew rate. slew and tau may be arrays of
    one shape, which gives one path each."""
    slew = np.asarray(slew_v_per_us, dtype=float) * 1e6 * STEP
    share = 1.0 - np.exp(-STEP * 1e9 / np.asarray(tau_ns, dtype=float))
    level = np.broadcast_to(np.asarray(start, dtype=float), np.broadcast(slew, share).shape).copy()
    path = np.empty((len(target),) + level.shape)
    for index, goal in enumerate(target):
        level = level + np.clip((goal - level) * share, -slew, slew)
        path[index] = level
    return path


# SETTLING FIT

def amplify_target(time, col, t_amp, v_sig, gain, offset, vref, droop=0.0):
    """Output that the model settles towards in amplify, from the live column."""
    return vref + gain * (v_sig - np.asarray(col)) + offset + droop * (np.asarray(time) - t_amp)


def fit_settling(time, out, col, t_amp, v_sig, gain, offset, vref, droop=0.0, span=FIT_SPAN):
    """Slew rate (V/us) and time constant (ns) for which the model's amplify response, driven by
    the same column, best matches out over [t_amp, t_amp + span] in least squares. Returns the
    two and the rms residual in V."""
    time = np.asarray(time, dtype=float)
    if not (time[0] <= t_amp and t_amp + span <= time[-1]):
        raise ValueError("settling window outside the waveform")
    grid = t_amp + STEP * np.arange(1, int(round(span / STEP)) + 1)
    column = np.interp(grid, time, col)
    measured = np.interp(grid, time, out)
    target = amplify_target(grid, column, t_amp, v_sig, gain, offset, vref, droop)
    start = float(np.interp(t_amp, time, out))

    def cost(slews, taus):
        path = settle_path(target, start, slews[:, None], taus[None, :])
        return np.mean((path - measured[:, None, None]) ** 2, axis=0)

    log_slew = np.linspace(*np.log(SLEW_RANGE), GRID)
    log_tau = np.linspace(*np.log(TAU_RANGE), GRID)
    for round_ in range(REFINE_ROUNDS + 1):
        costs = cost(np.exp(log_slew), np.exp(log_tau))
        best_slew, best_tau = np.unravel_index(np.argmin(costs), costs.shape)
        if round_ == 0 and (best_slew in (0, GRID - 1) or best_tau in (0, GRID - 1)):
            raise FitError(f"settling fit at the edge of its range (slew {math.exp(log_slew[best_slew]):.3g} V/us, "
                           f"tau {math.exp(log_tau[best_tau]):.3g} ns)")
        slew_width = REFINE_SPAN * (log_slew[1] - log_slew[0])
        tau_width = REFINE_SPAN * (log_tau[1] - log_tau[0])
        log_slew = np.linspace(log_slew[best_slew] - slew_width, log_slew[best_slew] + slew_width, REFINE_GRID)
        log_tau = np.linspace(log_tau[best_tau] - tau_width, log_tau[best_tau] + tau_width, REFINE_GRID)
    slew, tau = float(np.exp(log_slew[REFINE_GRID // 2])), float(np.exp(log_tau[REFINE_GRID // 2]))
    residual = float(np.sqrt(cost(np.array([slew]), np.array([tau]))[0, 0]))
    return slew, tau, residual


# OFFSETS

def fit_offset(steps, outs, gain, vref, hold, droop):
    """Output offset in V at the rise of amp: the readouts' mean of out + gain * step - vref, less
    the droop over the hold from amp to where out was read."""
    steps, outs = np.asarray(steps, dtype=float), np.asarray(outs, dtype=float)
    if steps.size < 1 or steps.shape != outs.shape:
        raise ValueError("offset fit needs matching steps and outputs")
    return float(np.mean(outs + gain * steps) - vref - droop * hold)


def ota_offset(time, x, vcm, t_sample, lead=SAMPLE_LEAD):
    """x against vcm just before the fall of az_early, in V."""
    instant = t_sample - lead
    if not time[0] <= instant <= time[-1]:
        raise ValueError("sampling instant outside the waveform")
    return float(np.interp(instant, time, x) - np.interp(instant, time, vcm))


# PARAMETER FILE

def write_params(path, values, comments):
    """column_model.params: comment lines, then one 'name value' line for each parameter."""
    missing = [name for name in PARAM_NAMES if name not in values]
    if missing:
        raise ValueError(f"parameters {missing} missing")
    for name in PARAM_NAMES:
        if not math.isfinite(values[name]):
            raise ValueError(f"parameter {name} is not finite")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {values[name]:.9g}" for name in PARAM_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


PARAM_LINE = re.compile(r"^(\S+)\s+(\S+)$")


def read_params(path):
    """The same rules as the model: every parameter once, no unknown or unparsed line."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such parameter file")
    values = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        name, text = match.groups()
        if name not in PARAM_NAMES:
            raise ValueError(f"{path}: unknown parameter {name}")
        if name in values:
            raise ValueError(f"{path}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}: unparsed value in {line!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    missing = [name for name in PARAM_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: parameters {missing} missing")
    return values


# REPLAY

LOGIC = ("pd", "park", "az_early", "az", "amp")


def stimulus_lines(table, half_vdd, vref, vcm):
    """Stimulus for model/replay_tb.sv from a readout: every sample of the column, and each logic
    edge at its crossing of half_vdd, with the column interpolated there."""
    time = np.asarray(table["time"], dtype=float)
    edges = {}
    instants = [time]
    for name in LOGIC:
        wave = np.asarray(table[name], dtype=float)
        above = wave > half_vdd
        index = np.nonzero(above[1:] != above[:-1])[0]
        crossing = time[index] + (half_vdd - wave[index]) * (time[index + 1] - time[index]) / (
            wave[index + 1] - wave[index])
        edges[name] = (crossing, bool(above[0]))
        instants.append(crossing)
    instants = np.unique(np.concatenate(instants))
    column = np.interp(instants, time, table["col"])
    states = {}
    for name, (crossing, first) in edges.items():
        flips = np.searchsorted(crossing, instants, side="right")
        states[name] = (flips % 2 == 0) == first
    # The testbench's resolution is 1 ps, so instants closer than that keep the later state.
    rows = {}
    for index, instant in enumerate(instants):
        bits = " ".join(str(int(states[name][index])) for name in LOGIC)
        rows[int(round(instant * 1e12))] = f"{bits} {column[index]:.9f} {vref:.6f} {vcm:.6f}"
    lines = ["# time_ns pd park az_early az amp col_v vref_v vcm_v"]
    lines += [f"{picoseconds / 1e3:.3f} {row}" for picoseconds, row in sorted(rows.items())]
    return lines


def read_trace(path):
    """time (s), x and out from the replay testbench's trace."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such trace")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"{path}: unparsed line {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}: unparsed line {line!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two trace lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite value or time that does not increase")
    return {"time": data[:, 0] * 1e-9, "x": data[:, 1], "out": data[:, 2]}
