import re
from pathlib import Path

import numpy as np

from measure_common import VCM, Guard, read_levels, read_table

LEVEL_WINDOW = 5e-3      # V, out and x against their targets

# Smallest V_DS of each OTA device, read from nets that are labelled in the drawn core, so that the
# guard works on its extraction too. Each bound is one fixed V_DSsat for every corner: the largest
# that the kit's model gives for that device at the loop bench's operating points on the
# schematic, which is at ff_hot for every device, rounded up by 3 to 11 mV. The margin printed
# against it understates V_DS - V_DSsat at the other corners, most at ss_cold, where V_DSsat is
# about 50 mV lower (M14: 0.124 V against its bound of 0.18 V). M9, which has no probe, is the
# same PMOS unit as M5 and M7.
SATURATION = (
    ("M1", lambda v, vdd: v["tail"] - v["f2"], 0.18),
    ("M2", lambda v, vdd: v["tail"] - v["f1"], 0.18),
    ("M13", lambda v, vdd: v["f2"] - v["n2"], 0.18),
    ("M14", lambda v, vdd: v["f1"] - v["n1"], 0.18),
    ("M15", lambda v, vdd: v["f2"], 0.38),
    ("M16", lambda v, vdd: v["f1"], 0.38),
    ("M3", lambda v, vdd: v["n2"], 0.18),
    ("M4", lambda v, vdd: v["n1"], 0.18),
    ("M5", lambda v, vdd: vdd - v["tail"], 0.20),
    ("M6", lambda v, vdd: v["out"], 0.18),
    ("M7", lambda v, vdd: vdd - v["out"], 0.20),
    ("M9", lambda v, vdd: vdd - v["vg12"], 0.20),
)


def ota_guard(levels, vdd, out_target, x_target=VCM):
    """The OTA's operating point from its labelled nets: out and x on their targets, and every
    device of the signal path saturated."""
    missing = [name for name in ("out", "x", "tail", "f1", "f2", "n1", "n2", "vg12") if name not in levels]
    if missing:
        raise ValueError(f"operating point lacks {missing}")
    if abs(levels["out"] - out_target) > LEVEL_WINDOW:
        raise Guard(f"out at {levels['out']:.4f} V, not {out_target:.2f} V")
    if abs(levels["x"] - x_target) > LEVEL_WINDOW:
        raise Guard(f"x at {levels['x']:.4f} V, not {x_target:.2f} V")
    for device, drain_source, least in SATURATION:
        if drain_source(levels, vdd) < least:
            raise Guard(f"{device} out of saturation, V_DS {drain_source(levels, vdd):.3f} V under {least} V")


def node_margins(cases, vdd):
    """Smallest V_DS less its SATURATION bound of each device over the operating points, in V."""
    margins = {}
    for levels in cases:
        for device, drain_source, least in SATURATION:
            margin = drain_source(levels, vdd) - least
            margins[device] = min(margins.get(device, margin), margin)
    return margins


# DEVICE LINES
DEVICE_NAME = re.compile(r"^x?m([0-9]+)[a-z]?$")


def read_devices(path):
    """Device lines 'name vds vdss' printed by a schematic deck, as {name: (vds, vdss)}."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            name, vds, vdss = words[0].lower(), float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: unparsed line {line!r}") from None
        if len(words) != 3 or not DEVICE_NAME.match(name) or not np.isfinite([vds, vdss]).all():
            raise ValueError(f"{path}: unparsed line {line!r}")
        if name in devices:
            raise ValueError(f"{path}: {name} printed twice")
        devices[name] = (vds, vdss)
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


def device_guard(path):
    """Every device of a device file saturated. Returns the number of devices."""
    devices = read_devices(path)
    for name, (vds, vdss) in devices.items():
        if not abs(vds) > abs(vdss):
            raise Guard(f"{name} out of saturation, V_DS {vds:.3f} V against V_DSsat {vdss:.3f} V")
    return len(devices)


def device_margins(paths):
    """Smallest |V_DS| - |V_DSsat| of each device over the device files, in V. The units of one
    device (xm1a, xm1b) count as that device (M1). Every file must list the same devices."""
    margins = {}
    names = None
    for path in paths:
        devices = read_devices(path)
        if names is not None and set(devices) != names:
            raise ValueError(f"{path}: devices {sorted(set(devices) ^ names)} not in every file")
        names = set(devices)
        for name, (vds, vdss) in devices.items():
            device = "M" + DEVICE_NAME.match(name).group(1)
            margin = abs(vds) - abs(vdss)
            margins[device] = min(margins.get(device, margin), margin)
    if names is None:
        raise ValueError("no device files")
    return margins


def margin_figures(margins):
    """margin_m1_mv and so on in device order, and margin_min_mv, with the device that sets it."""
    if not margins:
        raise ValueError("no device margins")
    order = sorted(margins, key=lambda device: int(device[1:]))
    figures = {f"margin_{device.lower()}_mv": margins[device] * 1e3 for device in order}
    least = min(order, key=lambda device: margins[device])
    figures["margin_min_mv"] = margins[least] * 1e3
    return figures, least


def log_least_margin(device, figures):
    print(f"least saturation margin: {device}, {figures['margin_min_mv']:.1f} mV")



LOOP_CASES = ("amp030", "amp055", "amp080", "az")
AMPLIFY_CASES = ("amp030", "amp055", "amp080")
HEAVY_CASE = "az_heavy"   # autozero on the heavy line, kept out of pm_deg
LOOP_COLUMNS = ["frequency", "a_re", "a_im", "b_re", "b_im", "i_re", "i_im"]
CLOSED_COLUMNS = ["frequency", "col_re", "col_im", "out_re", "out_im"]   # one file for each amplify case
BANDWIDTH_REFERENCE = 100e3  # Hz, where the closed-loop gain is taken as its flat value


def tian_loop_gain(table):
    """Loop gain from a voltage injection (A driver side, B load side) and a current injection
    into B through the zero-volt probe from B to A: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    driver = table["a_re"] + 1j * table["a_im"]
    load = table["b_re"] + 1j * table["b_im"]
    probe = table["i_re"] + 1j * table["i_im"]
    voltage_ratio = -driver / load
    current_ratio = probe / (1 - probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz of a loop gain."""
    magnitude = np.abs(gain)
    if magnitude[0] < 10:
        raise Guard(f"loop gain only {magnitude[0]:.2f} at {frequency[0]:.3g} Hz, the loop is not closed")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise Guard("loop gain never falls below one")
    index = below[0]
    # interpolate on log magnitude against log frequency
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = m0 / (m0 - m1)
    phase = np.unwrap(np.angle(gain))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + np.degrees(crossing_phase)), float(np.exp(f0 + share * (f1 - f0)))


def bandwidth(frequency, response):
    """-3 dB frequency of a low-pass response against its value at the reference frequency."""
    magnitude = np.abs(response)
    flat = float(np.interp(np.log(BANDWIDTH_REFERENCE), np.log(frequency), magnitude))
    below = np.nonzero((frequency > BANDWIDTH_REFERENCE) & (magnitude < flat / np.sqrt(2)))[0]
    if below.size == 0:
        raise Guard("closed-loop response never falls 3 dB")
    index = below[0]
    share = (magnitude[index - 1] - flat / np.sqrt(2)) / (magnitude[index - 1] - magnitude[index])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


LOOP_TARGETS = {"amp030": 0.30, "amp055": 0.55, "amp080": 0.80, "az": VCM, HEAVY_CASE: VCM}


def loop(folder, vdd, devices=False):
    """Phase margin of every case and the closed-loop bandwidth of each amplify case, each case's
    operating point guarded from its labelled nets, and from its devices too where the deck printed
    them. bw_mhz is the lowest bandwidth over the amplify cases, out at 0.30, 0.55 and 0.80 V. The
    saturation margins over the amplify cases come from the device files where the deck printed
    them, and from the labelled nets against SATURATION where it did not."""
    folder = Path(folder)
    figures = {}
    levels = {}
    for case in LOOP_CASES + (HEAVY_CASE,):
        levels[case] = read_levels(folder / f"op_{case}.txt")
        ota_guard(levels[case], vdd, LOOP_TARGETS[case])
        if devices:
            device_guard(folder / f"devices_{case}.txt")
        table = read_table(folder / f"loop_{case}.dat", LOOP_COLUMNS)
        margin, unity = phase_margin(table["frequency"], tian_loop_gain(table))
        figures[f"pm_{case}_deg"] = margin
        figures[f"ugf_{case}_mhz"] = unity / 1e6
    figures["pm_deg"] = min(figures[f"pm_{case}_deg"] for case in LOOP_CASES)
    for case in AMPLIFY_CASES:
        closed = read_table(folder / f"closed_loop_{case}.dat", CLOSED_COLUMNS)
        response = (closed["out_re"] + 1j * closed["out_im"]) / (closed["col_re"] + 1j * closed["col_im"])
        figures[f"bw_{case}_mhz"] = bandwidth(closed["frequency"], response) / 1e6
    figures["bw_mhz"] = min(figures[f"bw_{case}_mhz"] for case in AMPLIFY_CASES)

    if devices:
        saturation = device_margins(folder / f"devices_{case}.txt" for case in AMPLIFY_CASES)
    else:
        saturation = node_margins((levels[case] for case in AMPLIFY_CASES), vdd)
    margins, least = margin_figures(saturation)
    log_least_margin(least, margins)
    figures.update(margins)
    return figures


OTA_LEVELS = ("030", "080")
OTA_COLUMNS = ["frequency", "out_re", "out_im", "inn_re", "inn_im"]


def ota_gain(folder):
    """Open-loop DC gain of the OTA alone at out = 0.30 and 0.80 V, from the lowest frequency of
    each AC run, with every device saturated and out on its level. The lower gain is judged.
    Each device's saturation margin is the smaller of the two levels'."""
    figures = {}
    for level in OTA_LEVELS:
        target = int(level) / 100
        levels = read_levels(Path(folder) / f"ota_op_{level}.txt")
        if abs(levels["out"] - target) > LEVEL_WINDOW:
            raise Guard(f"out at {levels['out']:.4f} V, not {target:.2f} V")
        device_guard(Path(folder) / f"ota_devices_{level}.txt")
        table = read_table(Path(folder) / f"ota_{level}.dat", OTA_COLUMNS)
        out = complex(table["out_re"][0], table["out_im"][0])
        inn = complex(table["inn_re"][0], table["inn_im"][0])
        if abs(inn) == 0:
            raise ValueError("no signal at the OTA input")
        figures[f"gain_{'low' if level == '030' else 'high'}_db"] = float(20 * np.log10(abs(out / inn)))
    figures["gain_db"] = min(figures.values())
    files = [Path(folder) / f"ota_devices_{level}.txt" for level in OTA_LEVELS]
    margins, least = margin_figures(device_margins(files))
    log_least_margin(least, margins)
    figures.update(margins)
    return figures

