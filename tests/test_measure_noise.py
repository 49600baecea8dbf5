import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure_common  # noqa: E402
import measure_noise  # noqa: E402

T = measure_noise.CDS_INTERVAL
F_LOW, F_HIGH = 1e3, 10e9
LEVELS = {"out": 0.30, "x": 0.30, "tail": 0.82, "f1": 0.55, "f2": 0.55, "n1": 0.33, "n2": 0.31,
          "vg12": 0.76}


def frequencies(low=F_LOW, high=F_HIGH):
    return np.geomspace(low, high, int(round(20 * math.log10(high / low))) + 1)


def cin(x):
    """Integral of (1 - cos t) / t from 0 to x, by its power series."""
    total, term_sign = 0.0, 1.0
    for k in range(1, 40):
        total += term_sign * x ** (2 * k) / (2 * k * math.factorial(2 * k))
        term_sign = -term_sign
    return total


def flat_weighted(density, low, high, interval):
    corner = 1 / (2 * interval)
    below = corner - low + math.sin(2 * math.pi * low * interval) / (2 * math.pi * interval)
    return density ** 2 * (below + high - corner)


def flicker_weighted(k, low, high, interval):
    """Power of a density^2 = k / f spectrum under the CDS weight."""
    corner = 1 / (2 * interval)
    return k * (cin(math.pi) - cin(2 * math.pi * low * interval) + math.log(high / corner))


# KNOWN ANSWERS

def test_flat_spectrum():
    density = 10e-9
    frequency = frequencies(F_LOW, 2e6)
    flat = np.full_like(frequency, density)
    assert measure_noise.noise_power(frequency, flat) == pytest.approx(density ** 2 * (2e6 - F_LOW), rel=1e-6)
    weighted = measure_noise.noise_power(frequency, flat, T)
    # white noise keeps its power, because 2 sin^2 averages 1 below the corner
    assert weighted == pytest.approx(flat_weighted(density, F_LOW, 2e6, T), rel=1e-5)


def test_flicker_spectrum():
    k = 1e-9
    frequency = frequencies()
    flicker = np.sqrt(k / frequency)
    assert measure_noise.noise_power(frequency, flicker) == pytest.approx(k * math.log(F_HIGH / F_LOW), rel=1e-6)
    assert measure_noise.noise_power(frequency, flicker, T) == pytest.approx(
        flicker_weighted(k, F_LOW, F_HIGH, T), rel=1e-5)


def test_interval_off_by_two_is_caught():
    k = 1e-9
    frequency = frequencies()
    flicker = np.sqrt(k / frequency)
    right = flicker_weighted(k, F_LOW, F_HIGH, T)
    for wrong in (2 * T, T / 2):
        assert measure_noise.noise_power(frequency, flicker, wrong) != pytest.approx(right, rel=0.02)
    assert T == pytest.approx(1.1e-6)


def test_slow_noise_cancels():
    # a spectrum far below 1/T is nearly the same in both samples
    frequency = frequencies(F_LOW, 10e3)
    flat = np.full_like(frequency, 1e-6)
    assert measure_noise.noise_power(frequency, flat, T) < 1e-3 * measure_noise.noise_power(frequency, flat)


def test_spectrum_faults():
    frequency = frequencies()
    good = np.full_like(frequency, 1e-8)
    for bad_frequency, bad_density in (
            (frequency[::-1], good),                      # decreasing
            (frequency, np.where(frequency > 1e6, 0, good)),  # a zero density
            (frequency, np.where(frequency > 1e6, np.nan, good)),
            (frequency[:1], good[:1]),                    # one point
            (frequency, good[:-1])):                      # ragged
        with pytest.raises(ValueError):
            measure_noise.noise_power(bad_frequency, bad_density, T)


# BENCH FILES

def write_spectrum(path, frequency, density):
    lines = [" frequency         onoise_spectrum  "]
    lines += [f" {f:.10e}  {d:.10e} " for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, az_density=100e-9, amp_density=200e-9, sink=5.0e-6, reference=4.9e-6,
                diode_error=0.5e-3, cx_ff=39.0, levels=None):
    frequency = frequencies()
    for phase, density in (("az", az_density), ("amp", amp_density)):
        write_spectrum(folder / f"noise_{phase}.dat", frequency, np.full_like(frequency, density))
        nodes = []
        for name, value in (levels or LEVELS).items():
            node = f"o_{name}" if name in ("out", "x") else f"xo_core.xota.{name}"
            nodes.append(f"v({node}) = {value:.10e}")
        (folder / f"op_{phase}.txt").write_text("\n".join(nodes) + "\n")
        (folder / f"load_{phase}.txt").write_text(
            f"sink_current = {sink:.10e}\nreference_current = {reference:.10e}\n"
            f"diode_error = {diode_error:.10e}\n")
    (folder / "cx.txt").write_text(f"cx_ff = {cx_ff:.6e}\nunit_ff = 6.0e+02\n")
    write_cx_probe(folder / "cx_probe.txt", cx_ff * 1e-15)


def write_cx_probe(path, cx, unit=0.6e-12, ratio_col=0.1 + 0.02j, ratio_f=0.05 - 0.01j, frequency=10e6):
    """The phasors of 1 A into x, which sees Cx, two Cin units to col and the Cf unit to f, and of
    1 A into a lone unit capacitor with 1 GOhm across it."""
    omega = 2j * np.pi * frequency
    v_x = 1 / (omega * (cx + 2 * unit * (1 - ratio_col) + unit * (1 - ratio_f)))
    v_unit = 1 / (1e-9 + omega * unit)
    values = {"x": v_x, "col": ratio_col, "f": ratio_f, "unit": v_unit}
    lines = []
    for name, value in values.items():
        lines += [f"{name}_re = {complex(value).real:.12e}", f"{name}_im = {complex(value).imag:.12e}"]
    path.write_text("\n".join(lines) + "\n")


def test_noise_bench_known_terms(tmp_path):
    write_bench(tmp_path, az_density=100e-9, amp_density=300e-9)
    figures = measure_noise.noise(tmp_path, 1.2)
    weighted = math.sqrt(flat_weighted(1.0, F_LOW, F_HIGH, T)) * 1e6
    unweighted = math.sqrt(F_HIGH - F_LOW) * 1e6
    # the amplify term is referred to the column through the gain of 2
    assert figures["az_uv"] == pytest.approx(100e-9 * weighted, rel=1e-5)
    assert figures["amp_uv"] == pytest.approx(150e-9 * weighted, rel=1e-5)
    assert figures["az_unweighted_uv"] == pytest.approx(100e-9 * unweighted, rel=1e-5)
    assert figures["amp_unweighted_uv"] == pytest.approx(150e-9 * unweighted, rel=1e-5)
    assert figures["column_uv"] == pytest.approx(math.hypot(100e-9, 150e-9) * weighted, rel=1e-5)
    assert figures["column_unweighted_uv"] == pytest.approx(math.hypot(100e-9, 150e-9) * unweighted, rel=1e-5)


def test_noise_bench_phases_not_swapped(tmp_path):
    write_bench(tmp_path, az_density=300e-9, amp_density=100e-9)
    figures = measure_noise.noise(tmp_path, 1.2)
    assert figures["az_uv"] == pytest.approx(6 * figures["amp_uv"], rel=1e-6)


def test_noise_bench_missing_and_garbled(tmp_path):
    for name in ("noise_az.dat", "noise_amp.dat", "op_amp.txt", "load_az.txt", "cx.txt", "cx_probe.txt"):
        write_bench(tmp_path)
        (tmp_path / name).unlink()
        with pytest.raises(FileNotFoundError):
            measure_noise.noise(tmp_path, 1.2)
    write_bench(tmp_path)
    with (tmp_path / "noise_amp.dat").open("a") as spectrum:
        spectrum.write(" 2.0e+10  garbled\n")
    with pytest.raises(ValueError):
        measure_noise.noise(tmp_path, 1.2)
    write_bench(tmp_path)
    (tmp_path / "noise_az.dat").write_text(" frequency  inoise_spectrum\n 1e3 1e-8\n 1e4 1e-8\n")
    with pytest.raises(ValueError):
        measure_noise.noise(tmp_path, 1.2)


def test_noise_bench_guards(tmp_path):
    cases = [
        {"sink": 5e-9},                        # gmin holds the sink gate
        {"sink": 5.6e-6, "reference": 4.9e-6},  # held gate drifted by 14%
        {"reference": 1e-6, "sink": 1e-6},     # reference far from 5 uA
        {"diode_error": 20e-3},                # photodiode not at its level
        {"cx_ff": -5.0},
        {"cx_ff": 400.0},
        {"levels": dict(LEVELS, out=0.32)},    # OTA off its operating point
    ]
    for case in cases:
        write_bench(tmp_path, **case)
        with pytest.raises(measure_common.Guard):
            measure_noise.noise(tmp_path, 1.2)


def test_command_line_noise(tmp_path):
    write_bench(tmp_path)
    command = [sys.executable, str(ROOT / "benches/measure.py"), "noise", "--folder", str(tmp_path), "--vdd", "1.2"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    weighted = math.sqrt(flat_weighted(1.0, F_LOW, F_HIGH, T)) * 1e6
    assert float(figures["column_uv"]) == pytest.approx(math.hypot(100e-9, 100e-9) * weighted, rel=1e-5)
    (tmp_path / "noise_az.dat").unlink()
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0


# CX FROM THE AC PROBE

def test_cx_from_probe_known(tmp_path):
    for cx in (41e-15, 82e-15):
        write_cx_probe(tmp_path / "probe.txt", cx)
        found, unit = measure_noise.cx_from_probe(measure_common.read_levels(tmp_path / "probe.txt"))
        assert found == pytest.approx(cx, rel=1e-6)
        assert unit == pytest.approx(0.6e-12, rel=1e-6)


def test_cx_from_probe_col_and_f_not_swapped(tmp_path):
    # Cin is two units and Cf one, so exchanging the two ratios moves Cx
    write_cx_probe(tmp_path / "probe.txt", 41e-15, ratio_col=0.3, ratio_f=0.0)
    levels = measure_common.read_levels(tmp_path / "probe.txt")
    swapped = dict(levels, col_re=levels["f_re"], f_re=levels["col_re"])
    assert measure_noise.cx_from_probe(levels)[0] == pytest.approx(41e-15, rel=1e-6)
    assert measure_noise.cx_from_probe(swapped)[0] == pytest.approx(41e-15 - 0.3 * 0.6e-12, rel=1e-6)


def test_cx_from_probe_missing_value():
    with pytest.raises(ValueError):
        measure_noise.cx_from_probe({"x_re": 0.0, "x_im": -1.0})


def test_noise_bench_refuses_a_deck_cx_that_differs(tmp_path):
    write_bench(tmp_path, cx_ff=39.0)
    (tmp_path / "cx.txt").write_text("cx_ff = 7.8e+01\nunit_ff = 6.0e+02\n")
    with pytest.raises(ValueError):
        measure_noise.noise(tmp_path, 1.2)
