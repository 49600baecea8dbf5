import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure_common  # noqa: E402
import measure_loop  # noqa: E402
from synthetic import VDD, GOOD_LEVELS, write_levels  # noqa: E402


# LOOP GAIN

def tian_table(frequency, forward=1000.0, pole=100e3, source=10e3, feedback=20e3, ground=10e3, cap=1e-12):
    """Both injections into an amplifier of gain -forward with one pole, output resistance
    `source`, and a resistive divider with a capacitor back to its input."""
    s = 2j * np.pi * frequency
    gain = forward / (1 + s / (2 * np.pi * pole))
    shunt = 1 / (1 / ground + s * cap)
    load = feedback + shunt
    beta = shunt / load
    # voltage injection of 1 V from the driver side A to the load side B
    v_b = 1 / (1 + gain * beta + source / load)
    v_a = v_b - 1
    # current injection of 1 A into B, probe current from B to A
    node = 1 / (1 / load + (1 + gain * beta) / source)
    probe = (node + gain * beta * node) / source
    exact = gain * beta * load / (load + source)
    table = {"frequency": frequency, "a_re": v_a.real, "a_im": v_a.imag, "b_re": v_b.real,
             "b_im": v_b.imag, "i_re": probe.real, "i_im": probe.imag}
    return table, exact


def test_tian_matches_return_ratio():
    frequency = np.logspace(3, 9, 121)
    table, exact = tian_table(frequency)
    assert np.allclose(measure_loop.tian_loop_gain(table), exact, rtol=1e-9)
    # heavier loading at the break still gives the exact return ratio
    table, exact = tian_table(frequency, source=200e3)
    assert np.allclose(measure_loop.tian_loop_gain(table), exact, rtol=1e-9)


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_known_two_pole():
    frequency = np.logspace(3, 9, 2401)
    # crossover exactly at the second pole, with the dominant pole far below
    first, second = 1e3, 1e6
    unity = second
    dc_gain = abs((1 + 1j * unity / first) * (1 + 1j * unity / second))
    gain = two_pole(frequency, dc_gain, first, second)
    margin, crossover = measure_loop.phase_margin(frequency, gain)
    expected = 180 - np.degrees(np.arctan(unity / first) + np.arctan(1.0))
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(unity, rel=0.005)
    # the second pole at twice the crossover gives more margin, at half gives less
    unity = 1e6
    for ratio, more in ((2.0, True), (0.5, False)):
        second = unity * ratio
        dc_gain = abs((1 + 1j * unity / first) * (1 + 1j * unity / second))
        result, _ = measure_loop.phase_margin(frequency, two_pole(frequency, dc_gain, first, second))
        assert (result > margin) == more


def test_phase_margin_open_loop_prints_nothing():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(measure_common.Guard):
        measure_loop.phase_margin(frequency, two_pole(frequency, 2.0, 1e6, 1e8))


def test_bandwidth_one_pole():
    frequency = np.logspace(3, 9, 601)
    response = 2.0 / (1 + 1j * frequency / 6e6)
    assert measure_loop.bandwidth(frequency, response) == pytest.approx(6e6, rel=0.01)
    assert measure_loop.bandwidth(frequency, 2.0 / (1 + 1j * frequency / 3e6)) == pytest.approx(3e6, rel=0.01)


def test_loop_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure_loop.loop(tmp_path, VDD)


# OPERATING POINTS

def test_ota_guard_passes_a_good_point():
    measure_loop.ota_guard(GOOD_LEVELS, 1.2, 0.30)


def test_ota_guard_catches_each_fault():
    faults = [
        ("out", 0.31, 0.30),          # out 10 mV off its target
        ("x", 0.29, 0.30),            # x 10 mV off
        ("f1", 0.70, 0.30),           # M2 at V_DS 0.12 V
        ("n2", 0.45, 0.30),           # M13 at V_DS 0.12 V
        ("f2", 0.35, 0.30),           # M15 at V_DS 0.35 V
        ("tail", 1.05, 0.30),         # M5 at V_DS 0.15 V
        ("vg12", 1.05, 0.30),         # M9 at V_DS 0.15 V
    ]
    for name, value, target in faults:
        levels = dict(GOOD_LEVELS, **{name: value})
        with pytest.raises(measure_common.Guard):
            measure_loop.ota_guard(levels, 1.2, target)
    # out at 0.80 V is right for its own target and wrong for another
    high = dict(GOOD_LEVELS, out=0.80)
    measure_loop.ota_guard(high, 1.2, 0.80)
    with pytest.raises(measure_common.Guard):
        measure_loop.ota_guard(high, 1.2, 0.55)
    # M7 needs vdd - out: at out 1.05 V of 1.2 V it is out of saturation
    with pytest.raises(measure_common.Guard):
        measure_loop.ota_guard(dict(GOOD_LEVELS, out=1.05), 1.2, 1.05)


def test_ota_guard_missing_net_fails():
    levels = dict(GOOD_LEVELS)
    del levels["n1"]
    with pytest.raises(ValueError):
        measure_loop.ota_guard(levels, 1.2, 0.30)


def test_device_guard(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("xm1a 0.26 0.17\nxm6 0.30 0.17\n")
    assert measure_loop.device_guard(path) == 2
    path.write_text("xm1a 0.26 0.17\nxm6 0.15 0.17\n")
    with pytest.raises(measure_common.Guard):
        measure_loop.device_guard(path)
    # a negative PMOS V_DS is judged by its magnitude
    path.write_text("xm7 -0.30 -0.20\n")
    assert measure_loop.device_guard(path) == 1
    for text in ("", "xm1a 0.26\n", "xm1a 0.26 low\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            measure_loop.device_guard(path)
    with pytest.raises(FileNotFoundError):
        measure_loop.device_guard(tmp_path / "none.txt")


def write_loop_case(folder, case, out_level, frequency, dc_gain=1000.0, second=20e6):
    table, _ = tian_table(frequency, forward=dc_gain, pole=second / 200)
    names = measure_loop.LOOP_COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{table[name][i]:.9e}" for name in names)
                                 for i in range(len(frequency))]
    (folder / f"loop_{case}.dat").write_text("\n".join(lines) + "\n")
    write_levels(folder / f"op_{case}.txt", dict(GOOD_LEVELS, out=out_level))


def write_closed_loop(folder, frequency, corner=5e6, case=None):
    """A one-pole closed-loop response of gain 2 with its -3 dB point at `corner`, in one amplify
    case's file, or in every amplify case's where no case is named."""
    response = 2.0 / (1 + 1j * frequency / corner)
    lines = ["frequency col_re col_im out_re out_im"] + [
        f"{f:.9e} 1 0 {r.real:.9e} {r.imag:.9e}" for f, r in zip(frequency, response)]
    for name in measure_loop.AMPLIFY_CASES if case is None else (case,):
        (folder / f"closed_loop_{name}.dat").write_text("\n".join(lines) + "\n")


CASE_LEVELS = (("amp030", 0.30), ("amp055", 0.55), ("amp080", 0.80), ("az", 0.30), ("az_heavy", 0.30))


def test_loop_guards_each_case(tmp_path):
    frequency = np.logspace(3, 9, 241)
    for case, level in CASE_LEVELS:
        write_loop_case(tmp_path, case, level, frequency)
    write_closed_loop(tmp_path, frequency)
    figures = measure_loop.loop(tmp_path, 1.2)
    assert figures["bw_mhz"] == pytest.approx(5.0, rel=0.01)
    assert figures["pm_deg"] == min(figures[f"pm_{case}_deg"] for case in measure_loop.LOOP_CASES)
    # the 0.55 V case sitting at 0.30 V means a collapsed loop
    write_levels(tmp_path / "op_amp055.txt", GOOD_LEVELS)
    with pytest.raises(measure_common.Guard):
        measure_loop.loop(tmp_path, 1.2)


def test_bandwidth_is_the_lowest_amplify_case_both_orders(tmp_path):
    frequency = np.logspace(3, 9, 601)
    for case, level in CASE_LEVELS:
        write_loop_case(tmp_path, case, level, frequency)
    # the lowest at out 0.30 V, then at 0.80 V, with 0.55 V highest in both
    for low, high in (("amp030", "amp080"), ("amp080", "amp030")):
        write_closed_loop(tmp_path, frequency, corner=3.5e6, case=low)
        write_closed_loop(tmp_path, frequency, corner=5e6, case="amp055")
        write_closed_loop(tmp_path, frequency, corner=4.2e6, case=high)
        figures = measure_loop.loop(tmp_path, 1.2)
        assert figures["bw_mhz"] == pytest.approx(3.5, rel=0.01)
        assert figures[f"bw_{low}_mhz"] == pytest.approx(3.5, rel=0.01)
        assert figures[f"bw_{high}_mhz"] == pytest.approx(4.2, rel=0.01)
        assert figures["bw_amp055_mhz"] == pytest.approx(5.0, rel=0.01)
    # the middle level counts where it is the lowest
    write_closed_loop(tmp_path, frequency, corner=6e6)
    write_closed_loop(tmp_path, frequency, corner=3.2e6, case="amp055")
    assert measure_loop.loop(tmp_path, 1.2)["bw_mhz"] == pytest.approx(3.2, rel=0.01)


def test_bandwidth_missing_or_garbled_case_fails(tmp_path):
    frequency = np.logspace(3, 9, 241)
    for case, level in CASE_LEVELS:
        write_loop_case(tmp_path, case, level, frequency)
    write_closed_loop(tmp_path, frequency)
    (tmp_path / "closed_loop_amp080.dat").unlink()
    with pytest.raises(FileNotFoundError):
        measure_loop.loop(tmp_path, 1.2)
    write_closed_loop(tmp_path, frequency, case="amp080")
    path = tmp_path / "closed_loop_amp030.dat"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure_loop.loop(tmp_path, 1.2)
    # a response that never falls 3 dB gives no bandwidth
    flat = ["frequency col_re col_im out_re out_im"] + [f"{f:.9e} 1 0 2 0" for f in frequency]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(measure_common.Guard):
        measure_loop.loop(tmp_path, 1.2)


def test_heavy_line_stays_out_of_pm_deg(tmp_path):
    frequency = np.logspace(3, 9, 241)
    for case, level in CASE_LEVELS:
        write_loop_case(tmp_path, case, level, frequency)
    # the heavy case has the least margin of all
    write_loop_case(tmp_path, "az_heavy", 0.30, frequency, second=80e6)
    write_closed_loop(tmp_path, frequency)
    figures = measure_loop.loop(tmp_path, 1.2)
    assert figures["pm_az_heavy_deg"] < figures["pm_az_deg"] - 10
    assert figures["pm_deg"] == min(figures[f"pm_{case}_deg"] for case in measure_loop.LOOP_CASES)
    assert figures["ugf_az_heavy_mhz"] > 0
    # its operating point is guarded as the others are
    write_levels(tmp_path / "op_az_heavy.txt", dict(GOOD_LEVELS, x=0.32))
    with pytest.raises(measure_common.Guard):
        measure_loop.loop(tmp_path, 1.2)
    (tmp_path / "op_az_heavy.txt").unlink()
    with pytest.raises(FileNotFoundError):
        measure_loop.loop(tmp_path, 1.2)


def test_loop_device_guard_on_request(tmp_path):
    frequency = np.logspace(3, 9, 241)
    for case, level in CASE_LEVELS:
        write_loop_case(tmp_path, case, level, frequency)
        (tmp_path / f"devices_{case}.txt").write_text("xm1a 0.26 0.17\n")
    write_closed_loop(tmp_path, frequency)
    measure_loop.loop(tmp_path, 1.2, devices=True)
    for case in ("az", "az_heavy"):
        (tmp_path / f"devices_{case}.txt").write_text("xm1a 0.10 0.17\n")
        measure_loop.loop(tmp_path, 1.2)
        with pytest.raises(measure_common.Guard):
            measure_loop.loop(tmp_path, 1.2, devices=True)
        (tmp_path / f"devices_{case}.txt").write_text("xm1a 0.26 0.17\n")


# SATURATION MARGINS

def test_node_margins_known():
    margins = measure_loop.node_margins([GOOD_LEVELS], 1.2)
    expected = {"M1": 0.07, "M2": 0.07, "M13": 0.06, "M14": 0.06, "M15": 0.19, "M16": 0.19, "M3": 0.15,
                "M4": 0.15, "M5": 0.18, "M6": 0.12, "M7": 0.70, "M9": 0.24}
    assert margins == pytest.approx(expected, abs=1e-9)
    # the smaller of two operating points, in both orders
    low = dict(GOOD_LEVELS, n1=0.35)
    high = dict(GOOD_LEVELS, out=0.80)
    for cases in ((low, high), (high, low)):
        margins = measure_loop.node_margins(cases, 1.2)
        assert margins["M14"] == pytest.approx(0.04)
        assert margins["M6"] == pytest.approx(0.12)
        assert margins["M7"] == pytest.approx(0.20)


def test_device_margins_known_and_grouped(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    first.write_text("xm1a 0.27 0.14\nxm1b 0.25 0.14\nxm14 0.22 0.14\nxm7 -0.40 -0.17\n")
    second.write_text("xm1a 0.27 0.14\nxm1b 0.27 0.14\nxm14 0.20 0.15\nxm7 -0.90 -0.17\n")
    for paths in ((first, second), (second, first)):
        margins = measure_loop.device_margins(paths)
        assert margins == pytest.approx({"M1": 0.11, "M14": 0.05, "M7": 0.23})


def test_margin_figures_pick_the_least_both_orders():
    for m13, m14, least in ((0.050, 0.040, "M14"), (0.040, 0.050, "M13")):
        figures, device = measure_loop.margin_figures({"M14": m14, "M2": 0.09, "M13": m13})
        assert device == least
        assert figures["margin_min_mv"] == pytest.approx(40.0)
        assert figures["margin_m13_mv"] == pytest.approx(m13 * 1e3)
        assert figures["margin_m14_mv"] == pytest.approx(m14 * 1e3)
        assert list(figures)[:3] == ["margin_m2_mv", "margin_m13_mv", "margin_m14_mv"]
    with pytest.raises(ValueError):
        measure_loop.margin_figures({})


@pytest.mark.parametrize("text", [
    "",
    "xm14 0.22\n",
    "xm14 0.22 low\n",
    "xm14 0.22 0.14 0.1\n",
    "xm14 nan 0.14\n",
    "xc12 0.22 0.14\n",
    "xm14 0.22 0.14\nxm14 0.23 0.14\n",
])
def test_garbled_device_file_fails(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure_loop.device_margins([path])


def test_device_files_must_agree(tmp_path):
    (tmp_path / "a.txt").write_text("xm14 0.22 0.14\nxm6 0.30 0.14\n")
    (tmp_path / "b.txt").write_text("xm14 0.22 0.14\n")
    with pytest.raises(ValueError):
        measure_loop.device_margins([tmp_path / "a.txt", tmp_path / "b.txt"])
    with pytest.raises(FileNotFoundError):
        measure_loop.device_margins([tmp_path / "a.txt", tmp_path / "none.txt"])
    with pytest.raises(ValueError):
        measure_loop.device_margins([])


def test_loop_margins_from_amplify_cases(tmp_path, capsys):
    frequency = np.logspace(3, 9, 241)
    for case, level in CASE_LEVELS:
        write_loop_case(tmp_path, case, level, frequency)
    write_closed_loop(tmp_path, frequency)
    # M14 at 40 mV at out 0.55 V, and at 20 mV in autozero, which is not in the output range
    write_levels(tmp_path / "op_amp055.txt", dict(GOOD_LEVELS, out=0.55, n1=0.35))
    write_levels(tmp_path / "op_az.txt", dict(GOOD_LEVELS, n1=0.37))
    figures = measure_loop.loop(tmp_path, 1.2)
    assert figures["margin_m14_mv"] == pytest.approx(40.0)
    assert figures["margin_m13_mv"] == pytest.approx(60.0)
    assert figures["margin_m6_mv"] == pytest.approx(120.0)
    assert figures["margin_m7_mv"] == pytest.approx(200.0)
    assert figures["margin_min_mv"] == pytest.approx(40.0)
    assert "least saturation margin: M14" in capsys.readouterr().out
    # with device files the margins come from them
    for case, _ in CASE_LEVELS:
        (tmp_path / f"devices_{case}.txt").write_text("xm13 0.24 0.14\nxm14 0.23 0.14\n")
    (tmp_path / "devices_amp080.txt").write_text("xm13 0.20 0.14\nxm14 0.23 0.14\n")
    figures = measure_loop.loop(tmp_path, 1.2, devices=True)
    assert figures["margin_m13_mv"] == pytest.approx(60.0)
    assert figures["margin_m14_mv"] == pytest.approx(90.0)
    assert "margin_m6_mv" not in figures
    assert "least saturation margin: M13" in capsys.readouterr().out
    (tmp_path / "devices_amp030.txt").write_text("xm13 0.24 0.14\n")
    with pytest.raises(ValueError):
        measure_loop.loop(tmp_path, 1.2, devices=True)


# HEAVY LINE IN THE DECK

def test_heavy_case_uses_the_heavy_line_values():
    """The deck gives Xo_line the parameters that column_line_heavy gives its line."""
    line = (ROOT / "benches/include/column_line.spice").read_text().lower().splitlines()
    start = line.index(".subckt column_line_heavy col vss")
    instance = next(text for text in line[start:] if text.startswith("xline "))
    heavy = dict(word.split("=") for word in instance.split() if "=" in word)
    deck = (ROOT / "benches/loop.sp").read_text().lower()
    altered = dict(re.findall(r"^\s*alterparam column_line (\w+) = (\S+)$", deck, re.M))
    assert heavy == altered == {"c_wire": "2p", "idle": "479"}
    assert "foreach case amp030 amp055 amp080 az az_heavy" in deck


def test_deck_writes_a_closed_loop_for_each_amplify_case():
    """The closed-loop run sits under the amplify branch of the phase levels, one file a case."""
    deck = (ROOT / "benches/loop.sp").read_text().lower()
    assert "strcmp autozero $case az" in deck
    block = deck[deck.index("* closed loop from the column"):]
    assert block.splitlines()[2].strip() == "if $autozero <> 0"
    assert "wrdata closed_loop_{$case}.dat col_re col_im out_re out_im" in block
    assert "closed_loop.dat" not in deck


# OTA GAIN

def write_ota_level(folder, level, gain, out_level=None):
    target = int(level) / 100
    frequency = np.logspace(0, 2, 21)
    lines = ["frequency out_re out_im inn_re inn_im"] + [f"{f:.6e} {-gain:.9e} 0 1 0" for f in frequency]
    (folder / f"ota_{level}.dat").write_text("\n".join(lines) + "\n")
    (folder / f"ota_op_{level}.txt").write_text(f"v(out) = {target if out_level is None else out_level}\n")
    (folder / f"ota_devices_{level}.txt").write_text("xm1a 0.26 0.17\nxm6 0.30 0.17\n")


def test_ota_gain_known_and_worst_both_orders(tmp_path):
    for low, high in ((3162.3, 10000.0), (10000.0, 3162.3)):
        write_ota_level(tmp_path, "030", low)
        write_ota_level(tmp_path, "080", high)
        figures = measure_loop.ota_gain(tmp_path)
        assert figures["gain_db"] == pytest.approx(70.0, abs=0.01)
        assert figures["gain_low_db"] == pytest.approx(20 * math.log10(low), abs=0.01)


def test_ota_margins_least_of_both_levels(tmp_path, capsys):
    write_ota_level(tmp_path, "030", 5000.0)
    write_ota_level(tmp_path, "080", 5000.0)
    figures = measure_loop.ota_gain(tmp_path)
    assert figures["margin_m1_mv"] == pytest.approx(90.0)
    assert figures["margin_m6_mv"] == pytest.approx(130.0)
    assert figures["margin_min_mv"] == pytest.approx(90.0)
    for low, high, least in (("0.20", "0.30", "M6"), ("0.30", "0.20", "M6")):
        (tmp_path / "ota_devices_030.txt").write_text(f"xm1a 0.26 0.17\nxm6 {low} 0.17\n")
        (tmp_path / "ota_devices_080.txt").write_text(f"xm1a 0.26 0.17\nxm6 {high} 0.17\n")
        figures = measure_loop.ota_gain(tmp_path)
        assert figures["margin_m6_mv"] == pytest.approx(30.0)
        assert figures["margin_min_mv"] == pytest.approx(30.0)
        assert f"least saturation margin: {least}, 30.0 mV" in capsys.readouterr().out
    (tmp_path / "ota_devices_080.txt").write_text("xm1a 0.26 0.17\nxm6 0.30 0.17\nxm6 0.30 0.17\n")
    with pytest.raises(ValueError):
        measure_loop.ota_gain(tmp_path)
    (tmp_path / "ota_devices_080.txt").unlink()
    with pytest.raises(FileNotFoundError):
        measure_loop.ota_gain(tmp_path)


def test_ota_gain_guards(tmp_path):
    write_ota_level(tmp_path, "030", 5000.0)
    write_ota_level(tmp_path, "080", 5000.0, out_level=0.03)
    with pytest.raises(measure_common.Guard):
        measure_loop.ota_gain(tmp_path)
    write_ota_level(tmp_path, "080", 5000.0)
    (tmp_path / "ota_devices_080.txt").write_text("xm7 0.10 0.20\n")
    with pytest.raises(measure_common.Guard):
        measure_loop.ota_gain(tmp_path)
    write_ota_level(tmp_path, "080", 5000.0)
    (tmp_path / "ota_080.dat").unlink()
    with pytest.raises(FileNotFoundError):
        measure_loop.ota_gain(tmp_path)
