from pathlib import Path

import numpy as np

from measure_common import GAIN, VCM, Guard, read_levels, read_table
from measure_loop import ota_guard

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

