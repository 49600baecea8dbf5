import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure_common  # noqa: E402
import measure_stress  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stress"
KINDS = measure_stress.KINDS
GRID = measure_stress.GRID

PIXEL = "xcolumn.xopen.xpixel_side.xpix."
LSHV_RST = "xcolumn.xopen.xpixel_side.xlshv_rst."
LSHV_SEL = "xcolumn.xopen.xpixel_side.xlshv_sel."
CORE = "xcolumn.xopen.xcore."


def netlist(*names):
    result = None
    for name in names:
        result = measure_stress.read_netlist((CASES / name).read_text(), name, result)
    return result


def column_devices():
    devices, _ = measure_stress.flatten(netlist("column.spice"))
    return devices


def by_name(devices):
    return {device.name: device for device in devices}


def feed_log(name):
    warnings = measure_stress.KitWarnings()
    for line in (CASES / name).read_text().splitlines():
        warnings.feed(line)
    return warnings


def kit(name):
    warnings = feed_log(name)
    warnings.check()
    return warnings


# SPICE TEXT

def test_logical_lines_join_and_drop_comments():
    text = ("* title\n"
            "Xselect col sel_hv source vss sg13_hv_nmos ; select\n"
            "   + W=1.11u\n"
            "* between the lines\n"
            "+ l=0.5u $ rated length\n"
            "\n"
            "  * indented comment\n"
            ".ENDS\n")
    assert measure_stress.logical_lines(text) == ["xselect col sel_hv source vss sg13_hv_nmos w=1.11u l=0.5u", ".ends"]


def test_logical_lines_continuation_with_nothing_above_fails():
    with pytest.raises(ValueError):
        measure_stress.logical_lines("* title\n+ w=1u\n")


def test_read_netlist_top_level_and_control_block():
    column = netlist("column.spice")
    assert [instance.name for instance in column.instances] == ["xcolumn", "xline", "xspare", "xbuf_rst"]
    line = column.instances[1]
    assert (line.nodes, line.cell, line.params) == (["col", "0"], "column_line", {"idle": "479"})
    assert [element[0] for element in column.elements] == ["cdiode", "cjunction", "cline"]
    assert set(column.subcircuits) == {"pixel3t", "lshv", "pixel_side", "core", "column_open", "lemcds_column",
                                       "column_line"}


def test_read_netlist_subcircuit_ports_and_defaults():
    column = netlist("column.spice")
    lshv = column.subcircuits["lshv"]
    assert lshv.ports == ["in", "out", "vdd", "vpix", "vss"]
    assert lshv.params == {"wp": "2.22u"}
    assert column.subcircuits["column_line"].params == {"c_wire": "1p", "idle": "239"}
    select = column.subcircuits["pixel3t"].instances[2]
    assert (select.name, select.nodes, select.cell) == ("xselect", ["col", "sel_hv", "source", "vss"], "sg13_hv_nmos")
    assert select.params == {"w": "1.11u", "l": "0.5u", "ng": "1"}
    assert column.subcircuits["core"].elements == [["cw0", "x", "col", "3.27369e-15"]]


def test_subcircuit_read_again_the_same_way_is_kept():
    both = netlist("column.spice", "pixel_same.spice")
    follower = both.subcircuits["pixel3t"].instances[1]
    assert follower.params["w"] == "1.11u"


def test_subcircuit_defined_twice_differently_fails():
    with pytest.raises(ValueError, match="pixel3t"):
        netlist("column.spice", "pixel_changed.spice")
    with pytest.raises(ValueError, match="pixel3t"):
        netlist("pixel_changed.spice", "column.spice")


@pytest.mark.parametrize("case", ["no_ends.spice", "nested.spice", "stray_ends.spice"])
def test_broken_subcircuit_fails(case):
    with pytest.raises(ValueError):
        netlist(case)


# DEVICE LIST

def test_flatten_names_as_the_kit_warnings_do():
    devices, skipped = measure_stress.flatten(netlist("column.spice"))
    assert [device.name for device in devices] == [
        PIXEL + "xreset", PIXEL + "xfollower", PIXEL + "xselect",
        LSHV_RST + "xin_n", LSHV_RST + "xout_p", LSHV_RST + "xout_n",
        LSHV_SEL + "xin_n", LSHV_SEL + "xout_p", LSHV_SEL + "xout_n",
        CORE + "x0", CORE + "x1", "xline.xidle_select", "xspare.xidle_select"]
    assert skipped == ["xbuf_rst"]
    assert set(kit("kit.log").per_device()) < {device.name for device in devices}


def test_flatten_maps_nodes_through_ports():
    devices = by_name(column_devices())
    # drain, gate, source and bulk, with inner nets named by the path of their subcircuit
    assert devices[PIXEL + "xreset"].nodes == ("vpix", "xcolumn.xopen.xpixel_side.rst_hv", "diode", "0")
    assert devices[PIXEL + "xselect"].nodes == ("col", "xcolumn.xopen.xpixel_side.sel_hv",
                                                PIXEL + "source", "0")
    assert devices[LSHV_SEL + "xout_p"].nodes == ("xcolumn.xopen.xpixel_side.sel_hv", LSHV_SEL + "in_b",
                                                  "vpix", "vpix")
    assert devices[CORE + "x1"].nodes == ("0", "xcolumn.x", CORE + "xota_tail", "0")
    assert devices["xline.xidle_select"].nodes == ("col", "0", "0", "0")


def test_flatten_resolves_sizes_and_multipliers():
    devices = by_name(column_devices())
    sizes = {name: (device.model, device.w, device.l, device.m) for name, device in devices.items()}
    assert sizes[PIXEL + "xreset"] == pytest.approx(("sg13_hv_nmos", 0.555e-6, 0.5e-6, 1.0))
    assert sizes[LSHV_RST + "xout_n"] == pytest.approx(("sg13_hv_nmos", 1.11e-6, 0.45e-6, 1.0))
    # wp from the subcircuit's default, then from the instance
    assert sizes[LSHV_RST + "xout_p"] == pytest.approx(("sg13_hv_pmos", 2.22e-6, 0.5e-6, 1.0))
    assert sizes[LSHV_SEL + "xout_p"] == pytest.approx(("sg13_hv_pmos", 4.44e-6, 0.5e-6, 1.0))
    # m={idle} from the instance, then from the default
    assert sizes["xline.xidle_select"][3] == 479.0
    assert sizes["xspare.xidle_select"][3] == 239.0
    assert sizes[CORE + "x1"] == pytest.approx(("sg13_lv_nmos", 1.05e-6, 2e-6, 2.0))


def test_flatten_marks_the_extraction():
    devices = column_devices()
    assert [device.name for device in devices if device.extracted] == [CORE + "x0", CORE + "x1"]
    assert [device.hv for device in devices[:4]] == [True, True, True, False]


def test_schematic_core_is_not_extracted():
    devices, _ = measure_stress.flatten(netlist("schematic_core.spice"))
    assert [(device.name, device.extracted) for device in devices] == [
        ("xcolumn.xota.xinput", False), ("xcolumn.xpark", False), ("xline.xidle", False)]


@pytest.mark.parametrize("case", ["unknown_cell.spice", "no_line.spice", "unresolved.spice", "core_only.spice",
                                  "three_terminals.spice", "port_count.spice", "no_length.spice"])
def test_flatten_fails(case):
    with pytest.raises(ValueError):
        measure_stress.flatten(netlist(case))


def test_probed_nodes_leave_out_ground_and_the_extraction():
    nodes = measure_stress.probed_nodes(column_devices())
    assert nodes == sorted(set(nodes))
    assert "0" not in nodes
    assert CORE + "xota_tail" not in nodes and "xcolumn.x" not in nodes and "vdd" not in nodes
    assert {"col", "diode", "vpix", "rst", "sel", PIXEL + "source", "xcolumn.xopen.xpixel_side.rst_hv",
            LSHV_SEL + "in_b"} <= set(nodes)
    assert len(nodes) == 10


def test_capacitance_on_sums_both_node_orders():
    column = netlist("column.spice")
    assert measure_stress.capacitance_on(column, "diode") == pytest.approx(12.5e-15, rel=1e-12, abs=0)
    assert measure_stress.capacitance_on(column, "col") == pytest.approx(1e-12, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        measure_stress.capacitance_on(column, "vpix")


# WAVEFORM FIGURES

def test_on_grid_interpolates_onto_the_row():
    time = np.array([0.0, 1e-6, 4e-6, 10e-6])
    values = measure_stress.on_grid(time, 2.0 * time / 10e-6)
    assert values.size == 20001
    assert values[0] == 0.0 and values[-1] == pytest.approx(2.0)
    assert values[5000] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("time", [np.array([1e-9, 10e-6]), np.array([0.0, 9.9e-6])])
def test_on_grid_short_waveform_fails(time):
    with pytest.raises(ValueError):
        measure_stress.on_grid(time, np.ones_like(time))


def pulse(level, samples, base=1.0, start=400, size=1000):
    values = np.full(size, base)
    values[start:start + samples] = level
    return values


def test_held_peak_counts_10_ns_and_not_9_5_ns():
    assert measure_stress.held_peak(pulse(3.5, 21)) == 3.5
    assert measure_stress.held_peak(pulse(3.5, 20)) == 1.0


def test_held_peak_of_a_negative_pulse():
    assert measure_stress.held_peak(pulse(-3.5, 21, base=-0.2)) == 3.5
    assert measure_stress.held_peak(pulse(-1.7, 30)) == 1.7


def test_held_peak_picks_the_held_level_under_a_spike():
    values = pulse(3.2, 40, start=300)
    values[600:619] = 3.9    # 9 ns
    assert measure_stress.held_peak(values) == 3.2


def test_held_peak_of_a_triangle():
    # a 2 V peak falling 0.04 V/ns either side holds 1.8 V for 10 ns
    time = np.arange(401) * GRID
    values = 2.0 - 0.04e9 * np.abs(time - 100e-9)
    assert measure_stress.held_peak(values) == pytest.approx(1.8, abs=1e-9)


def test_held_peak_shorter_than_a_window_fails():
    with pytest.raises(ValueError):
        measure_stress.held_peak(np.full(20, 3.0))


def test_duty_known_share():
    values = np.full(20000, 1.2)
    values[1000:6000] = 3.5
    assert measure_stress.duty(values, 3.3) == 0.25
    values[8000:13000] = -3.4
    assert measure_stress.duty(values, 3.3) == 0.5
    values[15000:16000] = 3.3    # at the threshold, not above it
    assert measure_stress.duty(values, 3.3) == 0.5
    assert measure_stress.duty(values, 3.31) == 0.5


def test_duty_of_nothing_fails():
    with pytest.raises(ValueError):
        measure_stress.duty([], 3.3)


@pytest.mark.parametrize("vpix, threshold", [(3.3, 3.31), (3.0, 3.3), (3.6, 3.3)])
def test_rating_threshold(vpix, threshold):
    assert measure_stress.rating_threshold(vpix) == pytest.approx(threshold, abs=1e-12)


def fine_table():
    time = np.linspace(0, measure_stress.ROW, 100001)
    return time, {"time": time}


def test_pair_voltages_signs():
    device = measure_stress.Device("xm", "sg13_hv_nmos", 1e-6, 0.5e-6, 1, ("d", "g", "s", "b"), False)
    _, table = fine_table()
    for node, level in (("d", 3.0), ("g", 1.0), ("s", 0.5), ("b", -7.0)):
        table[node] = np.full_like(table["time"], level)
    pairs = measure_stress.pair_voltages(device, table)
    assert {kind: pairs[kind][0] for kind in KINDS} == {"gs": 0.5, "gd": -2.0, "ds": 2.5}
    device.nodes = ("s", "g", "d", "b")
    pairs = measure_stress.pair_voltages(device, table)
    assert {kind: pairs[kind][0] for kind in KINDS} == {"gs": -2.0, "gd": 0.5, "ds": -2.5}


def test_pair_voltages_on_ground():
    device = measure_stress.Device("xm", "sg13_hv_nmos", 1e-6, 0.5e-6, 1, ("d", "0", "0", "0"), False)
    _, table = fine_table()
    table["d"] = np.full_like(table["time"], 3.3)
    pairs = measure_stress.pair_voltages(device, table)
    assert pairs["gs"].shape == table["time"].shape
    assert (pairs["gs"][0], pairs["gd"][0], pairs["ds"][0]) == (0.0, -3.3, 3.3)


def test_device_stress_known_pulses():
    # gate at 3.4 V for 2 us, drain at 1.0 V with a 0.3 ns spike to 4.0 V between two grid points
    # while the gate is low, which only the raw peak sees
    time, table = fine_table()
    table["g"] = np.where((time >= 1e-6 - 0.05e-9) & (time <= 3e-6 + 0.05e-9), 3.4, 0.0)
    table["d"] = np.where((time >= 5.00005e-6) & (time < 5.00045e-6), 4.0, 1.0)
    table["s"] = np.zeros_like(time)
    device = measure_stress.Device("xm", "sg13_hv_nmos", 1e-6, 0.5e-6, 1, ("d", "g", "s", "0"), False)
    stress = measure_stress.device_stress(time, measure_stress.pair_voltages(device, table), 3.3)
    assert stress["held"] == pytest.approx({"gs": 3.4, "gd": 2.4, "ds": 1.0}, abs=1e-9)
    assert stress["raw"] == pytest.approx({"gs": 3.4, "gd": 4.0, "ds": 4.0}, abs=1e-9)
    assert stress["duty"] == pytest.approx(0.2, abs=1e-4)


def test_device_stress_duty_of_the_largest_pair():
    # gate at 3.4 V from 1 to 3 us and drain at 3.5 V from 2 to 4 us put one pair or another above
    # 3.3 V for 3 us
    time, table = fine_table()
    table["g"] = np.where((time >= 1e-6) & (time < 3e-6), 3.4, 0.0)
    table["d"] = np.where((time >= 2e-6) & (time < 4e-6), 3.5, 0.0)
    table["s"] = np.zeros_like(time)
    device = measure_stress.Device("xm", "sg13_hv_nmos", 1e-6, 0.5e-6, 1, ("d", "g", "s", "0"), False)
    stress = measure_stress.device_stress(time, measure_stress.pair_voltages(device, table), 3.3)
    assert stress["duty"] == pytest.approx(0.3, abs=1e-4)
    assert stress["held"] == pytest.approx({"gs": 3.4, "gd": 3.5, "ds": 3.5}, abs=1e-9)


def test_flash_charge_known_area():
    # 203 fC from 200 nA for 1 us, rising over 10 ns and falling over 40 ns, on an uneven time base
    time = np.unique(np.concatenate([np.linspace(0, 4e-6, 41), np.linspace(0.99e-6, 1.02e-6, 301),
                                     np.linspace(1.99e-6, 2.06e-6, 71)]))
    current = 200e-9 * np.interp(time, [0, 1e-6, 1.01e-6, 2e-6, 2.04e-6, 4e-6], [0, 0, 1, 1, 0, 0])
    assert measure_stress.flash_charge(time, current) == pytest.approx(203e-15, rel=1e-9, abs=0)
    assert measure_stress.flash_charge(time, -current) == pytest.approx(-203e-15, rel=1e-9, abs=0)


# PHOTODIODE CLAMP

FLASH_START, FLASH_STOP = 1e-6, 2e-6
DIODE_CAP = 12.5e-15     # the diode's capacitance in the column case


def flash(peak=200e-9, start=FLASH_START, stop=FLASH_STOP):
    time = np.linspace(0, 4e-6, 40001)
    current = peak * np.interp(time, [0, start, start + 1e-9, stop, stop + 1e-9, 4e-6], [0, 0, 1, 1, 0, 0])
    return time, current


def falling_diode(time, free, clamp=-0.3, residue=0.0, start=FLASH_START, stop=FLASH_STOP):
    """3.3 V falling at the free slope to the clamp, then on at residue V/s until the flash ends."""
    t_clamp = start + (3.3 - clamp) / free
    level = np.where(time < t_clamp, 3.3 - free * (time - start), clamp - residue * (time - t_clamp))
    level = np.where(time < start, 3.3, level)
    end = np.interp(stop, time, level)
    return np.where(time > stop, end, level)


def test_diode_clamp_level():
    time, current = flash()
    free = 200e-9 / DIODE_CAP
    diode = falling_diode(time, free)
    assert measure_stress.diode_clamp(time, diode, current, DIODE_CAP) == pytest.approx(-0.3, abs=1e-6)


def test_diode_clamp_read_10_ns_ahead_of_the_flash_end():
    # 0.5 V/us (3 % of the free slope) left after the clamp, read at 1.99 us, 0.765 us past the clamp
    time, current = flash()
    free = 200e-9 / DIODE_CAP
    diode = falling_diode(time, free, residue=0.5e6)
    assert measure_stress.diode_clamp(time, diode, current, DIODE_CAP) == pytest.approx(-0.6825, abs=1e-4)


def test_diode_clamp_slope_limit_in_both_directions():
    # 1.2 V/us passes and 2.4 V/us is still moving, against 10 % of the free 16 V/us
    time, current = flash()
    free = 200e-9 / DIODE_CAP
    level = measure_stress.diode_clamp(time, falling_diode(time, free, residue=1.2e6), current, DIODE_CAP)
    assert level == pytest.approx(-0.3 - 1.2 * 0.765, abs=1e-4)
    with pytest.raises(measure_common.Guard):
        measure_stress.diode_clamp(time, falling_diode(time, free, residue=2.4e6), current, DIODE_CAP)


def test_diode_still_falling_fails():
    time, current = flash(peak=20e-9)
    diode = falling_diode(time, 20e-9 / DIODE_CAP)
    with pytest.raises(measure_common.Guard):
        measure_stress.diode_clamp(time, diode, current, DIODE_CAP)


@pytest.mark.parametrize("peak", [0.0, -200e-9])
def test_diode_clamp_without_photocurrent_fails(peak):
    time, current = flash(peak=peak)
    diode = falling_diode(time, 200e-9 / DIODE_CAP)
    with pytest.raises(ValueError):
        measure_stress.diode_clamp(time, diode, current, DIODE_CAP)


def test_diode_clamp_short_flash_fails():
    time, current = flash(stop=FLASH_START + 50e-9)
    diode = falling_diode(time, 200e-9 / DIODE_CAP, stop=FLASH_START + 50e-9)
    with pytest.raises(ValueError):
        measure_stress.diode_clamp(time, diode, current, DIODE_CAP)


# COLUMN STEP

VDD = 1.2


def column_table():
    """pd falls at 0.5 us and rises at 4 us. az_early falls at 0.2 us, ahead of the row, and again
    at 1.3 us. The column reads 1.6 V, 1.2 V from 1 us, 2.0 V from 1.45 us, and falls to 0.3 V over
    the last 30 ns before pd rises."""
    time = np.linspace(0, 10e-6, 100001)
    pd = np.where((time > 0.5e-6) & (time < 4e-6), 0.0, VDD)
    az_early = np.where((time < 0.2e-6) | ((time > 0.55e-6) & (time < 1.3e-6)), VDD, 0.0)
    col = np.interp(time, [0, 1e-6, 1.001e-6, 1.45e-6, 1.5e-6, 3.97e-6, 4e-6, 10e-6],
                    [1.6, 1.6, 1.2, 1.2, 2.0, 2.0, 0.3, 0.3])
    return {"time": time, "pd": pd, "az_early": az_early, "col": col}


def test_column_step_known_answer():
    assert measure_stress.column_step(column_table(), VDD / 2) == pytest.approx(0.8, abs=1e-9)


def test_column_step_sign():
    table = column_table()
    table["col"] = 3.2 - table["col"]
    assert measure_stress.column_step(table, VDD / 2) == pytest.approx(-0.8, abs=1e-9)


def test_column_step_without_a_row_fails():
    table = column_table()
    table["pd"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError):
        measure_stress.column_step(table, VDD / 2)


# KIT WARNINGS

SELECT = PIXEL + "xselect"
OUT_P = LSHV_SEL + "xout_p"


def test_kit_warnings_largest_per_device_and_kind():
    warnings = kit("kit.log")
    # 1.80358 ahead of 1.61 and -3.2 ahead of -3.52
    assert warnings.largest == pytest.approx({
        ("full", SELECT, "vsb"): 1.80358, ("full", OUT_P, "vgs"): 3.41, ("full", CORE + "x1", "vgs"): 1.62,
        ("empty", SELECT, "vsb"): 1.7, ("empty", OUT_P, "vgs"): 3.52})
    assert warnings.per_device() == {SELECT: {"vsb": 1.80358}, OUT_P: {"vgs": 3.52}, CORE + "x1": {"vgs": 1.62}}
    assert warnings.models == {SELECT: "sg13_hv_nmos", OUT_P: "sg13_hv_pmos", CORE + "x1": "sg13_lv_nmos"}


def test_kit_warnings_in_the_operating_point_search_are_counted_apart():
    warnings = kit("kit.log")
    assert warnings.lines == 10
    assert warnings.search_lines == 3
    assert warnings.search_devices == {SELECT, CORE + "x1", "xline.xidle_select"}
    assert all(kind != "vds" for _, _, kind in warnings.largest)

    warnings = kit("search_only.log")
    assert (warnings.lines, warnings.search_lines) == (3, 3)
    assert warnings.largest == {} and warnings.per_device() == {}


def test_kit_warnings_feed_reports_warnings():
    # lines as a pipe delivers them, newline kept
    warnings = measure_stress.KitWarnings()
    tallied = [warnings.feed(line) for line in (CASES / "kit.log").read_text().splitlines(keepends=True)]
    warnings.check()
    assert sum(tallied) == 10
    assert warnings.started == ["full", "empty"]
    assert warnings.per_device() == kit("kit.log").per_device()


@pytest.mark.parametrize("case", ["unparsed.log", "mismatched_kind.log", "not_a_number.log", "other_warning.log",
                                  "early.log", "twice.log", "transient_twice.log"])
def test_kit_warnings_garbled_log_fails(case):
    with pytest.raises(ValueError):
        feed_log(case)


@pytest.mark.parametrize("case", ["one_flash.log", "no_transient.log", "no_transient_empty.log"])
def test_kit_warnings_missing_flash_or_transient_fails(case):
    with pytest.raises(ValueError):
        kit(case)


def test_kit_warnings_check_of_nothing_fails():
    with pytest.raises(ValueError):
        measure_stress.KitWarnings().check()


# FIGURES

def stress(held=1.0, kind="gs", raw=None, duty=0.0):
    held_levels = dict.fromkeys(KINDS, 0.5)
    held_levels[kind] = held
    raw_levels = dict(held_levels)
    raw_levels[kind] = held if raw is None else raw
    return {"held": held_levels, "raw": raw_levels, "duty": duty}


def stresses(devices, full=None, empty=None):
    result = {}
    for flash, chosen in (("full", full or {}), ("empty", empty or {})):
        result[flash] = {device.name: chosen.get(device.name, stress()) for device in devices if not device.extracted}
    return result


FULL = {PIXEL + "xreset": stress(3.305, "gd", duty=0.02),
        LSHV_RST + "xout_n": stress(3.1, "ds"),
        LSHV_RST + "xin_n": stress(1.7, "gs", raw=5.0, duty=0.5)}
EMPTY = {PIXEL + "xfollower": stress(3.35, "ds", raw=3.8, duty=0.05),
         PIXEL + "xselect": stress(3.1, "gs"),
         LSHV_SEL + "xout_n": stress(2.9, "gd"),
         LSHV_SEL + "xin_n": stress(1.5, "gs")}


def test_judge_known_figures():
    devices = column_devices()
    figures, flags = measure_stress.judge(devices, stresses(devices, FULL, EMPTY), kit("kit.log"), 3.3)
    assert figures == pytest.approx({
        "hv_short_over": 1, "lv_over": 2, "hv_max_v": 3.35, "hv_max_full_v": 3.305, "hv_max_empty_v": 3.35,
        "hv_raw_max_v": 3.8, "hv_over_rating": 1, "hv_at_rating": 1, "hv_duty_max_pct": 5.0,
        "soa_hv_warned": 1, "soa_hv_junction_warned": 1, "soa_lv_warned": 1})
    assert flags == {PIXEL + "xfollower": ["over"], PIXEL + "xreset": ["at_rating"],
                     LSHV_RST + "xout_n": ["short"], LSHV_RST + "xin_n": ["lv_over"]}


def test_judge_worst_in_both_orders():
    devices = column_devices()
    forward, _ = measure_stress.judge(devices, stresses(devices, FULL, EMPTY), kit("kit.log"), 3.3)
    backward, _ = measure_stress.judge(devices[::-1], stresses(devices, FULL, EMPTY), kit("kit.log"), 3.3)
    assert backward == forward
    # the flashes swapped
    swapped, _ = measure_stress.judge(devices, stresses(devices, EMPTY, FULL), kit("kit.log"), 3.3)
    assert (swapped["hv_max_full_v"], swapped["hv_max_empty_v"]) == (3.35, 3.305)
    assert swapped["hv_max_v"] == 3.35 and swapped["hv_raw_max_v"] == 3.8


def test_judge_worst_with_values_exchanged():
    devices = column_devices()
    for first, second in ((3.2, 3.45), (3.45, 3.2)):
        full = {PIXEL + "xreset": stress(first, "gs", duty=first / 100),
                PIXEL + "xselect": stress(second, "ds", duty=second / 100)}
        figures, _ = measure_stress.judge(devices, stresses(devices, full), kit("search_only.log"), 3.0)
        assert figures["hv_max_v"] == figures["hv_max_full_v"] == 3.45
        assert figures["hv_max_empty_v"] == 1.0
        assert figures["hv_duty_max_pct"] == pytest.approx(3.45)
        assert figures["hv_over_rating"] == 1


def test_judge_rating_band_at_each_vpix():
    devices = column_devices()
    full = {PIXEL + "xreset": stress(3.305), PIXEL + "xfollower": stress(3.295), PIXEL + "xselect": stress(3.285),
            "xline.xidle_select": stress(3.315)}
    counts = {}
    for vpix in (3.3, 3.6, 3.0):
        figures, flags = measure_stress.judge(devices, stresses(devices, full), kit("search_only.log"), vpix)
        counts[vpix] = (figures["hv_over_rating"], figures["hv_at_rating"],
                        sorted(name for name, labels in flags.items() if "at_rating" in labels))
    assert counts[3.3] == (1, 2, [PIXEL + "xfollower", PIXEL + "xreset"])
    assert counts[3.6] == counts[3.0] == (2, 1, [PIXEL + "xfollower"])


def test_judge_short_length_at_045_and_05_um():
    devices = column_devices()
    full = {LSHV_RST + "xout_n": stress(3.05), LSHV_RST + "xout_p": stress(3.05)}
    figures, flags = measure_stress.judge(devices, stresses(devices, full), kit("search_only.log"), 3.3)
    assert figures["hv_short_over"] == 1
    assert flags == {LSHV_RST + "xout_n": ["short"]}
    full = {LSHV_RST + "xout_n": stress(2.95)}
    figures, _ = measure_stress.judge(devices, stresses(devices, full), kit("search_only.log"), 3.3)
    assert figures["hv_short_over"] == 0


def test_short_threshold_at_and_off_the_limit():
    assert measure_stress.short_threshold(3.0) == pytest.approx(3.01, abs=1e-12)
    assert measure_stress.short_threshold(3.3) == measure_stress.short_threshold(3.6) == 3.0


def test_judge_short_length_at_vpix_3v0():
    devices = column_devices()
    for held, count in ((3.0002, 0), (3.005, 0), (3.02, 1)):
        full = {LSHV_RST + "xout_n": stress(held)}
        figures, _ = measure_stress.judge(devices, stresses(devices, full), kit("search_only.log"), 3.0)
        assert figures["hv_short_over"] == count, held
    full = {LSHV_RST + "xout_n": stress(3.005)}
    figures, _ = measure_stress.judge(devices, stresses(devices, full), kit("search_only.log"), 3.3)
    assert figures["hv_short_over"] == 1


def test_judge_lv_over_counts_the_warned_core():
    devices = column_devices()
    figures, _ = measure_stress.judge(devices, stresses(devices), kit("kit.log"), 3.3)
    assert (figures["lv_over"], figures["soa_lv_warned"]) == (1, 1)
    figures, _ = measure_stress.judge(devices, stresses(devices), kit("search_only.log"), 3.3)
    assert (figures["lv_over"], figures["soa_lv_warned"]) == (0, 0)
    empty = {LSHV_SEL + "xin_n": stress(1.65, raw=2.0, duty=0.3)}
    figures, _ = measure_stress.judge(devices, stresses(devices, empty=empty), kit("search_only.log"), 3.3)
    assert figures["lv_over"] == 1
    # the sg13_lv device stays out of the sg13_hv figures
    assert (figures["hv_max_v"], figures["hv_max_full_v"], figures["hv_max_empty_v"]) == (1.0, 1.0, 1.0)
    assert (figures["hv_raw_max_v"], figures["hv_duty_max_pct"]) == (1.0, 0.0)


def test_judge_logic_drive_is_not_a_stray():
    devices = column_devices()
    figures, _ = measure_stress.judge(devices, stresses(devices), kit("drive.log"), 3.3, drive=("xbuf_rst",))
    assert figures["soa_lv_warned"] == 0


@pytest.mark.parametrize("case, drive", [("stray.log", ("xbuf_rst",)), ("drive.log", ()),
                                         ("stray_prefix.log", ("xbuf_rst",))])
def test_judge_strays_fail(case, drive):
    devices = column_devices()
    with pytest.raises(ValueError):
        measure_stress.judge(devices, stresses(devices), kit(case), 3.3, drive=drive)


def test_judge_model_disagreement_fails():
    devices = column_devices()
    with pytest.raises(ValueError, match="xselect"):
        measure_stress.judge(devices, stresses(devices), kit("disagreement.log"), 3.3)


def test_judge_missing_waveforms_fail():
    devices = column_devices()
    for flash in ("full", "empty"):
        missing = stresses(devices)
        del missing[flash][PIXEL + "xfollower"]
        with pytest.raises(ValueError, match="xfollower"):
            measure_stress.judge(devices, missing, kit("search_only.log"), 3.3)
    with pytest.raises(ValueError):
        measure_stress.judge(devices, {"full": stresses(devices)["full"]}, kit("search_only.log"), 3.3)


def test_judge_needs_both_device_kinds():
    devices = [device for device in column_devices() if device.hv]
    with pytest.raises(ValueError):
        measure_stress.judge(devices, stresses(devices), kit("search_only.log"), 3.3)


# TABLE

def table(warnings="kit.log", drive=()):
    devices = column_devices()
    chosen = stresses(devices, FULL, EMPTY)
    figures, flags = measure_stress.judge(devices, chosen, kit(warnings), 3.3, drive=drive)
    return measure_stress.table_lines(devices, chosen, kit(warnings), flags, ["stress at tt, vpix 3.3 V"],
                                      drive=drive)


def row(lines, name):
    rows = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(rows) == 1, name
    return rows[0]


def kit_start(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("KIT CHECK"))


def test_table_node_rows():
    lines = table()
    assert lines[0] == "stress at tt, vpix 3.3 V"
    follower = row(lines[:kit_start(lines)], PIXEL + "xfollower")
    assert follower == [PIXEL + "xfollower", "sg13_hv_nmos", "1.110", "0.50", "1",
                        "1.000", "0.500", "0.500", "0.500", "0.500", "3.350", "3.800", "5.00", "over"]
    idle = row(lines, "xline.xidle_select")
    assert idle[4] == "479" and len(idle) == 13


def test_table_kit_rows():
    lines = table()
    node_rows = [line for line in lines[:kit_start(lines)] if line.startswith(("xcolumn", "xline", "xspare"))]
    assert len(node_rows) == 11
    assert not any(line.startswith(CORE) for line in node_rows)
    kit_rows = lines[kit_start(lines):]
    assert row(kit_rows, SELECT) == [SELECT, "sg13_hv_nmos", "-", "-", "-", "-", "-", "1.804",
                                     "junctions", "not", "judged"]
    assert row(kit_rows, OUT_P) == [OUT_P, "sg13_hv_pmos", "3.520", "-", "-", "-", "-", "-"]
    assert row(kit_rows, CORE + "x1") == [CORE + "x1", "sg13_lv_nmos", "1.620", "-", "-", "-", "-", "-",
                                          "core,", "by", "this", "check"]
    assert "10 of 13 devices silent, 1 of them in the core's extraction" in kit_rows
    assert "operating-point search: 3 warnings on 3 devices, not judged" in kit_rows


def test_table_lists_the_logic_drive():
    lines = table("drive.log", drive=("xbuf_rst",))
    assert row(lines, "xbuf_rst.x2") == ["xbuf_rst.x2", "sg13_lv_pmos", "-", "-", "-", "1.750", "-", "-",
                                         "logic", "drive,", "not", "judged"]


def test_write_table(tmp_path):
    lines = table()
    path = tmp_path / "stress.txt"
    text = measure_stress.write_table(path, lines)
    assert path.read_text() == text == "\n".join(lines) + "\n"
    assert "=" not in text


def test_write_table_with_an_equals_sign_fails(tmp_path):
    path = tmp_path / "stress.txt"
    with pytest.raises(ValueError):
        measure_stress.write_table(path, ["stress at tt", "hv_max_v = 3.35"])
    assert not path.exists()
