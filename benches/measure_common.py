import re
from pathlib import Path

import numpy as np

VREF = 0.80              # V, dark output level
GAIN = 2.0               # Cin / Cf
VCM = 0.30               # V, OTA input level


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



def average(time, wave, start, stop):
    """Time average over [start, stop] by the trapezoid rule, the end points interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))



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

