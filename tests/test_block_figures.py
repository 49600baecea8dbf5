import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import figures  # noqa: E402
from measure_common import Guard  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blocks"
SCRIPT = ROOT / "benches" / "blocks" / "figures.py"
VDD, VPIX = 1.2, 3.3


def write_table(path, table):
    names = list(table)
    lines = [" ".join(names)]
    for row in zip(*(table[name] for name in names)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def garble(path):
    """Cut the third line of a file short, as an interrupted write would."""
    lines = Path(path).read_text().splitlines()
    lines[2] = lines[2][:len(lines[2]) // 2] + "x"
    Path(path).write_text("\n".join(lines) + "\n")


def write_levels(path, levels):
    Path(path).write_text("".join(f"{name} = {value:.9e}\n" for name, value in levels.items()))


def edges(time, points):
    """Piecewise-linear wave through (time, value) points, flat outside them."""
    instants, values = zip(*points)
    return np.interp(time, instants, values)


def pulse(time, start, stop, high, low=0.0, edge=1e-9):
    return edges(time, [(0, low), (start, low), (start + edge, high), (stop, high), (stop + edge, low)])


# PIXEL

def pixel_waves(col_park=0.0, col_awake=1.40, flash=0.125, follower=0.8, reset_level=None, col_sleep=0.0,
                rst_peak=VPIX, sel_peak=VPIX + 0.02, rise_tau=10e-9, settle_tau=20e-9):
    """Wake at 1.001 us, flash from 3.0 to 3.2 us, third reset ends at 4.2505 us, sleep from 9.2 us."""
    time = np.arange(0, 12e-6 + 1e-13, 0.25e-9)
    t_wake, t_reset = 1.001e-6, 4.2505e-6
    v_sig = col_awake - follower * flash
    v_rst = col_awake if reset_level is None else reset_level

    col = np.full_like(time, col_park)
    awake = time > t_wake
    col[awake] = col_park + (col_awake - col_park) * (1 - np.exp(-(time[awake] - t_wake) / rise_tau))
    col -= follower * flash * np.clip((time - 3.0e-6) / 0.2e-6, 0, 1)
    after = time > t_reset
    col[after] = v_rst + (v_sig - v_rst) * np.exp(-(time[after] - t_reset) / settle_tau)
    col[time > 9.2e-6] = col_sleep

    diode = 2.40 - flash * np.clip((time - 3.0e-6) / 0.2e-6, 0, 1)
    diode[time > 4.05e-6] = 2.40
    rst_hv = (pulse(time, 0.2e-6, 0.4e-6, rst_peak) + pulse(time, 2.0e-6, 2.2e-6, rst_peak)
              + pulse(time, 4.05e-6, 4.25e-6, rst_peak))
    active = (time > 1e-6) & (time < 9.1e-6)
    return {
        "time": time,
        "col": col,
        "diode": diode,
        "pd": edges(time, [(0, VDD), (1e-6, VDD), (1.002e-6, 0), (9.1e-6, 0), (9.102e-6, VDD)]),
        "rst_hv": rst_hv,
        "sel_hv": pulse(time, 1e-6, 9.1e-6, sel_peak),
        "vvdd#branch": np.where(active, -5e-6, -2e-9),
        "vvpix#branch": np.where(active, -1e-6, -3e-11),
    }


def run_pixel(tmp_path, **options):
    write_table(tmp_path / "pixel.dat", pixel_waves(**options))
    return figures.pixel(tmp_path, VDD, VPIX)


def test_pixel_known_figures(tmp_path):
    result = run_pixel(tmp_path)
    assert result["v_sig"] == pytest.approx(1.30, abs=1e-6)
    assert result["v_rst"] == pytest.approx(1.40, abs=1e-6)
    assert result["col_step"] == pytest.approx(0.10, abs=1e-6)
    assert result["flash_mv"] == pytest.approx(125.0, abs=1e-3)
    assert result["col_settle_us"] == pytest.approx(0.020 * math.log(0.10 / 50e-6), rel=2e-3)
    assert result["col_rise_ns"] == pytest.approx(10 * math.log(10), rel=2e-3)
    assert result["pd_vdd_na"] == pytest.approx(2.0, rel=1e-6)
    assert result["pd_vpix_na"] == pytest.approx(0.03, rel=1e-6)


def test_pixel_worse_gate_either_shifter(tmp_path):
    assert run_pixel(tmp_path, rst_peak=3.35, sel_peak=3.31)["hv_gate_max"] == pytest.approx(3.35)
    assert run_pixel(tmp_path, rst_peak=3.31, sel_peak=3.35)["hv_gate_max"] == pytest.approx(3.35)


def test_pixel_slower_settling_doubles(tmp_path):
    result = run_pixel(tmp_path, settle_tau=40e-9)
    assert result["col_settle_us"] == pytest.approx(0.040 * math.log(0.10 / 50e-6), rel=2e-3)


@pytest.mark.parametrize("options", [
    {"col_park": 0.02},
    {"col_awake": 0.25},
    {"flash": 0.03},
    {"reset_level": 1.25},
    {"col_sleep": -0.02},
])
def test_pixel_guards(tmp_path, options):
    with pytest.raises(Guard):
        run_pixel(tmp_path, **options)


def test_pixel_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.pixel(tmp_path, VDD, VPIX)
    write_table(tmp_path / "pixel.dat", pixel_waves())
    garble(tmp_path / "pixel.dat")
    with pytest.raises(ValueError):
        figures.pixel(tmp_path, VDD, VPIX)


# LEVEL SHIFTER

def lshv_waves(high=VPIX, low=0.0, rise=(1.0010e-6, 1.0020e-6), fall=(3.0010e-6, 3.0030e-6),
               rst_high=VPIX, rst_low=VDD, rst_rise=(1.0010e-6, 1.0030e-6), rst_fall=(3.0010e-6, 3.0050e-6)):
    """Input edges cross half vdd at 1.0005 and 3.0005 us, the reset driver's input 0.5 ns later."""
    time = np.arange(0, 4e-6 + 1e-14, 0.1e-9)
    return {
        "time": time,
        "in": edges(time, [(0, 0), (1e-6, 0), (1.001e-6, VDD), (3e-6, VDD), (3.001e-6, 0)]),
        "out": edges(time, [(0, low), (rise[0], low), (rise[1], high), (fall[0], high), (fall[1], low)]),
        "in_rst": edges(time, [(0, 0), (1.0005e-6, 0), (1.0015e-6, VDD), (3.0005e-6, VDD), (3.0015e-6, 0)]),
        "out_rst": edges(time, [(0, rst_low), (rst_rise[0], rst_low), (rst_rise[1], rst_high), (rst_fall[0], rst_high),
                                (rst_fall[1], rst_low)]),
        "vvdd#branch": np.where(time < 3e-6, -10e-12, -80e-12),
        "vvpix#branch": np.where(time < 3e-6, -0.5e-12, 0.8e-12),
        "vvdd_rst#branch": np.where(time < 3e-6, -20e-12, 60e-12),
        "vvpix_rst#branch": np.where(time < 3e-6, -0.3e-12, -2e-12),
    }


def run_lshv(tmp_path, **options):
    write_table(tmp_path / "lshv.dat", lshv_waves(**options))
    return figures.lshv(tmp_path, VDD, VPIX)


def test_lshv_known_figures(tmp_path):
    result = run_lshv(tmp_path)
    assert result["rise_ns"] == pytest.approx(1.0, abs=1e-3)
    assert result["fall_ns"] == pytest.approx(1.5, abs=1e-3)
    assert result["out_high"] == pytest.approx(VPIX)
    assert result["out_low"] == pytest.approx(0.0, abs=1e-9)
    assert result["idle_high_na"] == pytest.approx(0.0105, rel=1e-6)
    assert result["idle_low_na"] == pytest.approx(0.0808, rel=1e-6)
    # the reset driver is read from its own input to the middle of its swing from vdd to vpix
    assert result["rst_rise_ns"] == pytest.approx(1.0, abs=1e-3)
    assert result["rst_fall_ns"] == pytest.approx(2.0, abs=1e-3)
    assert result["rst_out_high"] == pytest.approx(VPIX)
    assert result["rst_out_low"] == pytest.approx(VDD)
    assert result["rst_idle_high_na"] == pytest.approx(0.0203, rel=1e-6)
    assert result["rst_idle_low_na"] == pytest.approx(0.062, rel=1e-6)


def test_lshv_reset_edges_not_swapped(tmp_path):
    result = run_lshv(tmp_path, rst_rise=(1.0010e-6, 1.0070e-6), rst_fall=(3.0010e-6, 3.0030e-6))
    assert result["rst_rise_ns"] == pytest.approx(3.0, abs=1e-3)
    assert result["rst_fall_ns"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("options", [
    {"high": VPIX - 0.1},
    {"low": 0.1},
    {"rise": (0.9990e-6, 1.0000e-6)},
    {"fall": (2.9990e-6, 3.0000e-6)},
    {"rst_high": VPIX - 0.1},
    {"rst_low": 0.0},
    {"rst_low": VDD + 0.1},
    {"rst_rise": (0.9990e-6, 1.0000e-6)},
    {"rst_fall": (2.9990e-6, 3.0000e-6)},
])
def test_lshv_guards(tmp_path, options):
    with pytest.raises(Guard):
        run_lshv(tmp_path, **options)


def test_lshv_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.lshv(tmp_path, VDD, VPIX)
    waves = lshv_waves()
    del waves["out_rst"]
    write_table(tmp_path / "lshv.dat", waves)
    with pytest.raises(ValueError):
        figures.lshv(tmp_path, VDD, VPIX)
    write_table(tmp_path / "lshv.dat", lshv_waves())
    garble(tmp_path / "lshv.dat")
    with pytest.raises(ValueError):
        figures.lshv(tmp_path, VDD, VPIX)


# LEVEL SHIFTER AT POWER-UP

def powerup_waves(rst_absent=0.01, sel_absent=0.02, current=-2e-10, rst_high=VPIX, rst_low=VDD, sel_low=0.0):
    """Outputs bump at 2 us with vdd absent, then pulse from 4 to 5 us once vdd is up at 3.1 us.
    The reset driver's low level follows vdd."""
    time = np.arange(0, 6e-6 + 1e-13, 1e-9)
    bump = edges(time, [(0, 0), (1.9e-6, 0), (2.0e-6, 1), (2.1e-6, 0)])
    absent = (time > 1.4e-6) & (time < 3e-6)
    return {
        "time": time,
        "rst_hv": rst_absent * bump + pulse(time, 4e-6, 5e-6, rst_high, rst_low) * (time > 3.1e-6),
        "sel_hv": sel_absent * bump + pulse(time, 4e-6, 5e-6, VPIX) + np.where(time > 5.5e-6, sel_low, 0.0),
        "vvpix#branch": np.where(absent, current, -1e-6),
    }


def run_powerup(tmp_path, fast=None, slow=None):
    write_table(tmp_path / "lshv_powerup_20n.dat", powerup_waves(**(fast or {})))
    write_table(tmp_path / "lshv_powerup_100n.dat", powerup_waves(**(slow or {"current": -5e-10})))
    return figures.lshv_powerup(tmp_path, VDD, VPIX)


def test_powerup_known_figures(tmp_path):
    result = run_powerup(tmp_path)
    assert result["ipix_ua"] == pytest.approx(2e-4, rel=1e-6)
    assert result["ipix_slow_ua"] == pytest.approx(5e-4, rel=1e-6)
    assert list(result) == ["ipix_ua", "out_absent_v", "ipix_slow_ua", "out_absent_slow_v"]


def test_powerup_worse_output_either_shifter(tmp_path):
    result = run_powerup(tmp_path, {"rst_absent": 0.02, "sel_absent": 0.01},
                         {"rst_absent": 0.01, "sel_absent": 0.03, "current": -5e-10})
    assert result["out_absent_v"] == pytest.approx(0.02, rel=1e-6)
    assert result["out_absent_slow_v"] == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("fast, slow", [
    ({"rst_absent": 0.06}, None),
    (None, {"sel_absent": 0.06}),
    ({"rst_high": VPIX - 0.1}, None),
    (None, {"sel_low": 0.1}),
    ({"rst_low": 0.0}, None),
    (None, {"rst_low": VDD - 0.1}),
])
def test_powerup_guards(tmp_path, fast, slow):
    with pytest.raises(Guard):
        run_powerup(tmp_path, fast, slow)


def test_powerup_missing_and_garbled(tmp_path):
    write_table(tmp_path / "lshv_powerup_20n.dat", powerup_waves())
    with pytest.raises(FileNotFoundError):
        figures.lshv_powerup(tmp_path, VDD, VPIX)
    write_table(tmp_path / "lshv_powerup_100n.dat", powerup_waves())
    garble(tmp_path / "lshv_powerup_100n.dat")
    with pytest.raises(ValueError):
        figures.lshv_powerup(tmp_path, VDD, VPIX)


# BIAS

def bias_waves(final=1e-6, tau=50e-9, kick_at=None, stop=11.01e-6):
    """pd releases at 1 us, the unit current rises as 1 - exp(-t / tau)."""
    time = np.arange(0, stop + 1e-13, 1e-9)
    unit = np.where(time > 1e-6, final * (1 - np.exp(-(time - 1e-6) / tau)), 0.0)
    if kick_at is not None:
        unit[(time > kick_at) & (time < kick_at + 50e-9)] *= 1.05
    return {
        "time": time,
        "vbp": np.full_like(time, 0.72),
        "i(vunit)": unit,
        "i(viref)": np.where(time > 1e-6, 4.8e-6, 0.0),
        "i(vddbias)": np.where(time > 1e-6, -6e-6, -2e-9),
    }


def run_bias(tmp_path, **options):
    write_table(tmp_path / "bias.dat", bias_waves(**options))
    return figures.bias(tmp_path, VDD, VPIX)


def test_bias_known_figures(tmp_path):
    result = run_bias(tmp_path)
    assert result["bias_us"] == pytest.approx(0.05 * math.log(100), rel=2e-3)
    assert result["core_ua"] == pytest.approx(1.2, rel=1e-6)
    assert result["i_unit_ua"] == pytest.approx(1.0, rel=1e-6)
    assert result["iref_ua"] == pytest.approx(4.8, rel=1e-6)
    assert result["vbp"] == pytest.approx(0.72)
    assert result["pd_na"] == pytest.approx(2.0, rel=1e-6)
    assert run_bias(tmp_path, tau=100e-9)["bias_us"] == pytest.approx(0.1 * math.log(100), rel=2e-3)


@pytest.mark.parametrize("options", [
    {"final": 3e-6},
    {"final": 0.3e-6},
    {"final": -1e-6},
    {"kick_at": 10.2e-6},
])
def test_bias_guards(tmp_path, options):
    with pytest.raises(Guard):
        run_bias(tmp_path, **options)


def test_bias_short_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.bias(tmp_path, VDD, VPIX)
    with pytest.raises(ValueError):
        run_bias(tmp_path, stop=10.5e-6)
    write_table(tmp_path / "bias.dat", bias_waves())
    garble(tmp_path / "bias.dat")
    with pytest.raises(ValueError):
        figures.bias(tmp_path, VDD, VPIX)


# TRANSMISSION GATE

def write_tgate(folder, points=121, off=(2e-12, -5e-12)):
    """Resistance of 400 Ohm at 0.30 V with a 1.9 kOhm peak at 0.60 V."""
    level = np.linspace(0.25, 0.85, points)
    resistance = 400 + 1500 * np.exp(-((level - 0.6) / 0.05) ** 2)
    write_table(folder / "tgate_on.dat", {"v-sweep": level, "v(a)": level, "i(Vab)": -1e-3 / resistance})
    write_levels(folder / "tgate_off.txt", {"i(vd1)": off[0], "i(vd2)": off[1], "i(vddoff)": -1.6e-10})


def test_tgate_known_figures(tmp_path):
    write_tgate(tmp_path)
    result = figures.tgate(tmp_path, VDD, VPIX)
    assert result["r_max_kohm"] == pytest.approx(1.9, rel=1e-6)
    assert result["r_vcm_kohm"] == pytest.approx(0.4, rel=1e-6)
    assert result["i_off_na"] == pytest.approx(0.005, rel=1e-6)
    assert result["i_supply_off_na"] == pytest.approx(0.08, rel=1e-6)


def test_tgate_larger_leakage_either_direction(tmp_path):
    write_tgate(tmp_path, off=(5e-12, -2e-12))
    assert figures.tgate(tmp_path, VDD, VPIX)["i_off_na"] == pytest.approx(0.005, rel=1e-6)


def test_tgate_sweep_checked(tmp_path):
    write_tgate(tmp_path, points=120)
    with pytest.raises(ValueError):
        figures.tgate(tmp_path, VDD, VPIX)


def test_tgate_missing_and_garbled(tmp_path):
    write_tgate(tmp_path)
    (tmp_path / "tgate_off.txt").unlink()
    with pytest.raises(FileNotFoundError):
        figures.tgate(tmp_path, VDD, VPIX)
    shutil.copy(CASES / "garbled.txt", tmp_path / "tgate_off.txt")
    with pytest.raises(ValueError):
        figures.tgate(tmp_path, VDD, VPIX)


# TRACKING BIAS

OP = {"v(out)": 0.300, "v(cmsource)": 0.300, "v(vg12)": 0.75, "gm6": 1.2e-4, "g12": 6e-5, "m9_vdsat": 0.17}
DEVICES = ["xm1a 0.40 0.10", "xm6 0.30 0.08"]


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_margin(gain, first, second):
    frequency = np.geomspace(1e3, 1e9, 2_000_001)
    loop = two_pole(frequency, gain, first, second)
    index = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + math.degrees(np.angle(loop[index]))


def write_trackbias(folder, op=None, devices=None, poles=None):
    frequency = np.geomspace(1, 1e9, 361)
    for case, load in (("amp", "0.85p"), ("az", "1.8p")):
        write_levels(folder / f"trackbias_op_{load}.txt", (op or {}).get(case, OP))
        (folder / f"trackbias_devices_{load}.txt").write_text("\n".join((devices or {}).get(case, DEVICES)) + "\n")
        loop = two_pole(frequency, 1000, 1e3, (poles or {"amp": 3e6, "az": 1e6})[case])
        write_table(folder / f"trackbias_{load}.dat", {"frequency": frequency, "out_re": -loop.real,
                                                        "out_im": -loop.imag, "inn_re": np.ones_like(frequency),
                                                        "inn_im": np.zeros_like(frequency)})


def test_trackbias_known_figures(tmp_path):
    write_trackbias(tmp_path)
    result = figures.trackbias(tmp_path, VDD, VPIX)
    assert result["vg12"] == pytest.approx(0.75)
    assert result["margin_v"] == pytest.approx(0.28)
    assert result["gm6_us"] == pytest.approx(120)
    assert result["g12_us"] == pytest.approx(60)
    # the zero over the second pole is C_load / (Cc (gm6 / g12 - 1))
    assert result["zp_ratio_amp"] == pytest.approx(0.85 / 1.5)
    assert result["zp_ratio_az"] == pytest.approx(1.8 / 1.5)
    assert result["pm_amp_deg"] == pytest.approx(exact_margin(1000, 1e3, 3e6), abs=0.1)
    assert result["pm_az_deg"] == pytest.approx(exact_margin(1000, 1e3, 1e6), abs=0.1)
    assert 50 < result["pm_az_deg"] < 55 and result["pm_amp_deg"] > 70


@pytest.mark.parametrize("case", ["amp", "az"])
def test_trackbias_guards(tmp_path, case):
    write_trackbias(tmp_path, op={case: dict(OP, **{"v(out)": 0.306})})
    with pytest.raises(Guard):
        figures.trackbias(tmp_path, VDD, VPIX)
    write_trackbias(tmp_path, devices={case: DEVICES + ["xm15 0.05 0.09"]})
    with pytest.raises(Guard):
        figures.trackbias(tmp_path, VDD, VPIX)
    write_trackbias(tmp_path)
    flat = np.geomspace(1, 1e9, 361)
    load = "0.85p" if case == "amp" else "1.8p"
    write_table(tmp_path / f"trackbias_{load}.dat", {"frequency": flat, "out_re": -100 * np.ones_like(flat),
                                                     "out_im": np.zeros_like(flat), "inn_re": np.ones_like(flat),
                                                     "inn_im": np.zeros_like(flat)})
    with pytest.raises(Guard):
        figures.trackbias(tmp_path, VDD, VPIX)


def test_trackbias_missing_and_garbled(tmp_path):
    write_trackbias(tmp_path)
    (tmp_path / "trackbias_1.8p.dat").unlink()
    with pytest.raises(FileNotFoundError):
        figures.trackbias(tmp_path, VDD, VPIX)
    write_trackbias(tmp_path)
    shutil.copy(CASES / "garbled.txt", tmp_path / "trackbias_op_0.85p.txt")
    with pytest.raises(ValueError):
        figures.trackbias(tmp_path, VDD, VPIX)
    write_trackbias(tmp_path)
    garble(tmp_path / "trackbias_1.8p.dat")
    with pytest.raises(ValueError):
        figures.trackbias(tmp_path, VDD, VPIX)


# COLUMN LOAD

def colload_waves(park_fall=1.4e-6, col_level=1.40, sink=-5.2e-6):
    """park crosses half vdd at park_fall + 0.5 ns, the reference settles from 1 us with 0.1 us."""
    time = np.arange(0, 9e-6 + 1e-13, 0.5e-9)
    t_park = park_fall + 0.5e-9
    reference = np.where(time > 1e-6, 5e-6 * (1 - 0.5 * np.exp(-(time - 1e-6) / 0.1e-6)), 0.0)
    return {
        "time": time,
        "col": col_level - 3.25e-6 * time * 1e6,
        "park": edges(time, [(0, VDD), (park_fall, VDD), (park_fall + 1e-9, 0)]),
        "iref": np.full_like(time, 0.74),
        "xload.hold": 0.741 + 2.5e-6 * (time - t_park - 0.1e-6) * 1e6,
        "viref#branch": reference,
        "vsink#branch": np.full_like(time, sink),
    }


def run_colload(tmp_path, **options):
    write_table(tmp_path / "colload.dat", {("v(xload.hold)" if name == "xload.hold" else name): wave
                                           for name, wave in colload_waves(**options).items()})
    return figures.colload(tmp_path, VDD, VPIX)


def test_colload_known_figures(tmp_path):
    result = run_colload(tmp_path)
    settled = 1 - 0.5 * math.exp(-79)
    at_park = 1 - 0.5 * math.exp(-3.955)
    assert result["iref_settle_pct"] == pytest.approx(abs(at_park - settled) / settled * 100, rel=1e-4)
    assert result["gate_error_mv"] == pytest.approx(1.0, rel=1e-6)
    assert result["hold_slope_uv_per_us"] == pytest.approx(2.5, rel=1e-4)
    assert result["col_slope_uv_per_us"] == pytest.approx(-3.25, rel=1e-4)
    assert result["sink_ua"] == pytest.approx(5.2, rel=1e-6)
    assert result["iref_ua"] == pytest.approx(5.0, rel=1e-6)


def test_colload_reference_read_before_the_park_kick(tmp_path):
    clean = run_colload(tmp_path)["iref_settle_pct"]
    waves = colload_waves()
    kick = np.abs(waves["time"] - 1.4005e-6) <= 1e-9
    waves["viref#branch"] = np.where(kick, waves["viref#branch"] * 0.96, waves["viref#branch"])
    write_table(tmp_path / "colload.dat", {("v(xload.hold)" if name == "xload.hold" else name): wave
                                           for name, wave in waves.items()})
    assert figures.colload(tmp_path, VDD, VPIX)["iref_settle_pct"] == pytest.approx(clean, rel=1e-9)


@pytest.mark.parametrize("options", [
    {"col_level": 0.25},
    {"sink": -5.6e-6},
    {"sink": -4.4e-6},
    {"park_fall": 1.2e-6},
])
def test_colload_guards(tmp_path, options):
    with pytest.raises(Guard):
        run_colload(tmp_path, **options)


def test_colload_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.colload(tmp_path, VDD, VPIX)
    run_colload(tmp_path)
    garble(tmp_path / "colload.dat")
    with pytest.raises(ValueError):
        figures.colload(tmp_path, VDD, VPIX)


# COMMAND LINE

def run_script(folder, bench):
    return subprocess.run([sys.executable, str(SCRIPT), bench], capture_output=True, text=True, cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD),
                               "SIGNOFF_VPIX": str(VPIX)})


def test_script_prints_figures(tmp_path):
    write_tgate(tmp_path)
    result = run_script(tmp_path, "tgate")
    assert result.returncode == 0
    assert "r_vcm_kohm = 0.4\n" in result.stdout


def test_script_guard_prints_no_figure(tmp_path):
    write_table(tmp_path / "bias.dat", bias_waves(final=3e-6))
    result = run_script(tmp_path, "bias")
    assert result.returncode == 0
    assert result.stdout.startswith("guard:") and " = " not in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path, "colload")
    assert result.returncode != 0
    assert " = " not in result.stdout
