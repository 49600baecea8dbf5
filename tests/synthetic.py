import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure_common  # noqa: E402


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
        out_final = measure_common.VREF - 2 * step
    out = np.full_like(time, measure_common.VREF)
    after = time >= t_amp
    if tau is None:
        # exact error at amp + 1 us, decaying linearly to zero at amp + 5 us
        out[after] = out_final + check_error * np.clip((t_amp + 5e-6 - time[after]) / 4e-6, 0, None)
    else:
        out[after] = out_final + (measure_common.VREF - out_final) * np.exp(-(time[after] - t_amp) / tau)
    return {"time": time, "pd": pd, "az_early": az_early, "amp": amp, "col": col, "out": out}


def write_table(path, table):
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][i]:.9e}" for name in names)
                                 for i in range(len(table["time"]))]
    path.write_text("\n".join(lines) + "\n")


GOOD_LEVELS = {"out": 0.30, "x": 0.30, "tail": 0.82, "f1": 0.57, "f2": 0.57, "n1": 0.33, "n2": 0.33,
               "vg12": 0.76}


def write_levels(path, levels, prefix="xo_core.xota."):
    lines = []
    for name, value in levels.items():
        node = f"o_{name}" if name in ("out", "x") else prefix + name
        lines.append(f"v({node}) = {value:.10e}")
    path.write_text("\n".join(lines) + "\n")


def drooping_readout(droop, tau=0.15e-6):
    """readout_waves settling exponentially after amp, with out drifting at droop (V/s) from amp on."""
    table = readout_waves(tau=tau)
    t_amp = 2.5e-6 + 0.9e-6
    table["out"] = table["out"] + np.where(table["time"] >= t_amp, droop * (table["time"] - t_amp), 0.0)
    return table


def column_readout(delay=0.0, amplitude=1.5, tau_column=0.1e-6, t_wake=2.5e-6):
    """readout_waves whose column rises from power-down as v_sig - amplitude exp(-t / tau_column),
    with az_early's fall, amp and everything after them delay later than in the normal readout."""
    table = readout_waves(t0=t_wake + delay)
    time = table["time"]
    table["pd"] = np.where(time < t_wake, VDD, 0.0)
    t_sample = t_wake + delay + 0.8e-6
    table["az_early"] = np.where((time >= t_wake) & (time < t_sample), VDD, 0.0)
    rise = np.exp(-np.clip(time - t_wake, 0.0, None) / tau_column)
    table["col"] = table["col"] - amplitude * rise
    return table
