import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from coupling import spice_value
from measure_common import Guard, crossing, value_at

GRID = 0.5e-9              # s, uniform time step of every stress figure
HOLD = 10e-9               # s, shortest stress that counts as held
ROW = 10e-6                # s, row period, sleep included
HV_RATING = 3.3            # V, sg13_hv V_GS in the process specification
RATING_BAND = 0.01         # V, held peaks this close to the rating are listed apart
HV_SHORT_LIMIT = 3.0       # V, sg13_hv below the rated length
RATED_LENGTH = 0.5e-6      # m
LV_RATING = 1.6            # V, sg13_lv on every pair
CLAMP_SLOPE = 0.1          # share of the free slope at which the photodiode counts as clamped
CLAMP_WINDOW = 100e-9      # s, slope window ending CLAMP_MARGIN before the flash falls
CLAMP_MARGIN = 10e-9       # s
EMPTY_CHARGE = 80e-15      # C, smallest emptying flash
SLEEP_MARGIN = 50e-9       # s, column read this far ahead of pd rising again

KINDS = ("gs", "gd", "ds")
KIT_KINDS = ("vgs", "vgd", "vgb", "vds", "vdb", "vsb")
JUNCTION_KINDS = ("vdb", "vsb")
FLASHES = ("full", "empty")

MOS = re.compile(r"^sg13_(hv|lv)_[np]mos$")
KIT_PASSIVES = {"cap_cmim", "cap_rfcmim", "cparasitic", "rppd", "rhigh", "rsil", "dantenna", "dpantenna"}
STANDARD_CELL = re.compile(r"^sg13g2_")


# SPICE TEXT

@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    text: str = ""


@dataclass
class Netlist:
    subcircuits: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)    # top level
    elements: list = field(default_factory=list)     # top level, other than X


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lowercased."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.sub(r"\s\$\s.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def split_params(tokens, where):
    params = {}
    for token in tokens:
        key, sign, value = token.partition("=")
        if not sign or not key or not value:
            raise ValueError(f"{where}: unparsed parameter {token!r}")
        params[key] = value
    return params


def parse_instance(line, where):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_param < 3:
        raise ValueError(f"{where}: instance with no nodes: {line!r}")
    return Instance(tokens[0], tokens[1:first_param - 1], tokens[first_param - 1],
                    split_params(tokens[first_param:], where))


def read_netlist(text, source, netlist=None):
    """Add the subcircuits and top-level lines of one SPICE file to netlist. A subcircuit
    defined twice must be defined the same way both times."""
    netlist = netlist or Netlist()
    current = None
    in_control = False
    for line in logical_lines(text):
        word = line.split()[0]
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".subckt":
            if current:
                raise ValueError(f"{source}: .subckt {line.split()[1:2]} inside {current.name}")
            tokens = [token for token in re.sub(r"\s*=\s*", "=", line).split()[1:] if token != "params:"]
            if not tokens:
                raise ValueError(f"{source}: .subckt with no name")
            ports = [token for token in tokens[1:] if "=" not in token]
            current = Subcircuit(tokens[0], ports, split_params([t for t in tokens[1:] if "=" in t], source))
            current.text = line
        elif word == ".ends":
            if not current:
                raise ValueError(f"{source}: .ends outside a subcircuit")
            known = netlist.subcircuits.get(current.name)
            if known and known.text != current.text:
                raise ValueError(f"{source}: subcircuit {current.name} defined twice, differently")
            netlist.subcircuits[current.name] = current
            current = None
        elif word.startswith("."):
            continue
        else:
            target = current or netlist
            if word.startswith("x"):
                instance = parse_instance(line, source)
                target.instances.append(instance)
            else:
                target.elements.append(line.split())
            if current:
                current.text += "\n" + line
    if current:
        raise ValueError(f"{source}: subcircuit {current.name} has no .ends")
    return netlist


# DEVICE LIST

@dataclass
class Device:
    name: str             # hierarchical instance, as the kit's warnings name it
    model: str
    w: float
    l: float
    m: float
    nodes: tuple          # d g s b
    extracted: bool       # part of the core's extraction, judged from the kit's warnings alone

    @property
    def hv(self):
        return self.model.startswith("sg13_hv")


def resolve(value, scope, where):
    text = value.strip("{}'\"")
    if text in scope:
        return scope[text]
    try:
        return spice_value(text)
    except ValueError:
        raise ValueError(f"{where}: cannot evaluate {value!r}") from None


def is_flat(subcircuit, subcircuits):
    """An extraction holds kit devices only, with no instance of a subcircuit of ours."""
    return bool(subcircuit.instances) and not any(instance.cell in subcircuits for instance in subcircuit.instances)


def flatten(netlist, core="core", required=("xcolumn", "xline")):
    """Every sg13_hv and sg13_lv MOS below the top-level instances, with its terminals as ngspice
    names them. Returns the devices and the paths of the standard cells that were skipped."""
    devices, skipped = [], []
    subcircuits = netlist.subcircuits

    def visit(instance, path, nodes_above, scope, extracted):
        name = f"{path}.{instance.name}" if path else instance.name
        where = f"instance {name}"
        nodes = [net if net == "0" else nodes_above.get(net, f"{path}.{net}" if path else net)
                 for net in instance.nodes]
        if MOS.match(instance.cell):
            if len(nodes) != 4:
                raise ValueError(f"{where}: {len(nodes)} terminals on a MOS")
            if "w" not in instance.params or "l" not in instance.params:
                raise ValueError(f"{where}: no w or l")
            values = {key: resolve(instance.params.get(key, "1"), scope, where) for key in ("w", "l", "m")}
            devices.append(Device(name, instance.cell, values["w"], values["l"], values["m"], tuple(nodes),
                                  extracted))
        elif instance.cell in subcircuits:
            subcircuit = subcircuits[instance.cell]
            if len(nodes) != len(subcircuit.ports):
                raise ValueError(f"{where}: {len(nodes)} nodes on {instance.cell} with {len(subcircuit.ports)} ports")
            inner = {key: resolve(value, scope, where) for key, value in subcircuit.params.items()}
            inner.update({key: resolve(value, scope, where) for key, value in instance.params.items()})
            flat = extracted or (instance.cell == core and is_flat(subcircuit, subcircuits))
            for child in subcircuit.instances:
                visit(child, name, dict(zip(subcircuit.ports, nodes)), inner, flat)
        elif STANDARD_CELL.match(instance.cell):
            skipped.append(name)
        elif instance.cell not in KIT_PASSIVES:
            raise ValueError(f"{where}: unknown subcircuit or model {instance.cell}")

    names = [instance.name for instance in netlist.instances]
    missing = [name for name in required if name not in names]
    if missing:
        raise ValueError(f"no top-level instance {missing}")
    for instance in netlist.instances:
        visit(instance, "", {}, {}, False)
    if not any(not device.extracted for device in devices):
        raise ValueError("no sg13_hv or sg13_lv device outside the core's extraction")
    return devices, skipped


def probed_nodes(devices):
    """Terminal nodes of every device judged from its waveforms, ground left out."""
    return sorted({node for device in devices if not device.extracted for node in device.nodes if node != "0"})


def capacitance_on(netlist, node):
    """Sum of the top-level capacitors on node, such as the photodiode model's junction."""
    total = sum(spice_value(element[3]) for element in netlist.elements
                if element[0].startswith("c") and node in element[1:3])
    if total <= 0:
        raise ValueError(f"no capacitor on {node}")
    return total


# WAVEFORM FIGURES

def on_grid(time, wave, step=GRID, stop=ROW):
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {stop:.4g} s")
    grid = np.arange(int(round(stop / step)) + 1) * step
    return np.interp(grid, time, wave)


def held_peak(values, step=GRID, hold=HOLD):
    """Largest |V| held for at least hold: the maximum over time of the minimum over each window."""
    width = int(round(hold / step)) + 1
    magnitude = np.abs(np.asarray(values, dtype=float))
    if magnitude.size < width:
        raise ValueError(f"{magnitude.size} samples, fewer than one {hold:.3g} s window")
    return float(sliding_window_view(magnitude, width).min(axis=1).max())


def duty(values, threshold):
    """Share of the samples at which |V| is above threshold."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no samples")
    return float(np.count_nonzero(np.abs(values) > threshold)) / values.size


def rating_threshold(vpix):
    """Where vpix sits at the rating itself, time above it is counted from 10 mV higher, so that
    microvolts do not decide the duty."""
    return HV_RATING + RATING_BAND if abs(vpix - HV_RATING) <= RATING_BAND else HV_RATING


def short_threshold(vpix):
    """Where vpix sits at the short-length limit itself (vpix 3.0 V), a rail-to-rail device holds
    the limit to within microvolts, so it counts only from 10 mV higher."""
    return HV_SHORT_LIMIT + RATING_BAND if abs(vpix - HV_SHORT_LIMIT) <= RATING_BAND else HV_SHORT_LIMIT


def pair_voltages(device, table):
    def node(name):
        return 0.0 if name == "0" else table[name]
    drain, gate, source, _ = (node(name) for name in device.nodes)
    return {"gs": gate - source + 0 * table["time"], "gd": gate - drain + 0 * table["time"],
            "ds": drain - source + 0 * table["time"]}


def device_stress(time, pairs, threshold):
    """Held and raw peaks of |V| per pair, and the duty above threshold of the largest pair."""
    gridded = {kind: on_grid(time, pairs[kind]) for kind in KINDS}
    largest = np.max([np.abs(gridded[kind]) for kind in KINDS], axis=0)
    return {"held": {kind: held_peak(gridded[kind]) for kind in KINDS},
            "raw": {kind: float(np.max(np.abs(pairs[kind]))) for kind in KINDS},
            "duty": duty(largest, threshold)}


def flash_charge(time, current):
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))


def diode_clamp(time, diode, current, capacitance):
    """Photodiode level near the end of the emptying flash, once its slope has flattened to
    CLAMP_SLOPE of the free slope that the flash alone would give."""
    peak = float(np.max(current))
    if peak <= 0:
        raise ValueError("no photocurrent in the emptying flash")
    flowing = np.nonzero(current >= 0.99 * peak)[0]
    t_read = time[flowing[-1]] - CLAMP_MARGIN
    if t_read - CLAMP_WINDOW < time[flowing[0]]:
        raise ValueError("emptying flash shorter than the clamp window")
    free = peak / capacitance
    slope = (value_at(time, diode, t_read) - value_at(time, diode, t_read - CLAMP_WINDOW)) / CLAMP_WINDOW
    if abs(slope) > CLAMP_SLOPE * free:
        raise Guard(f"photodiode still moving at {slope * 1e-6:.3g} V/us near the end of the emptying flash, "
                    f"over {CLAMP_SLOPE:.0%} of the free {free * 1e-6:.3g} V/us, so it never reached its clamp")
    return value_at(time, diode, t_read)


def column_step(table, half_vdd):
    """Reset level just before the column sleeps again, less the signal level at the sample."""
    time = table["time"]
    t_release = crossing(time, table["pd"], half_vdd, rising=False)
    t_sample = crossing(time, table["az_early"], half_vdd, rising=False, after=t_release)
    t_sleep = crossing(time, table["pd"], half_vdd, rising=True, after=t_sample)
    return value_at(time, table["col"], t_sleep - SLEEP_MARGIN) - value_at(time, table["col"], t_sample)


# KIT WARNINGS

WARNING_START = re.compile(r"^\s*OSDI\(|has exceeded", re.I)
WARNING = re.compile(r"^OSDI\(debug\) n\.(?P<device>\S+)\.n(?P<model>sg13_(?:hv|lv)_[np]mos): \w+: "
                     r"(?P<kind>V(?:gs|gd|gb|ds|db|sb))=(?P<value>\S+) has exceeded (?P=kind)_max=(?P<limit>\S+)$",
                     re.I)
FLASH_MARKER = re.compile(r"^stress flash (\w+)\s*$")
TRANSIENT_START = re.compile(r"^\s*Initial Transient Solution\s*$")


class KitWarnings:
    """Largest value per device and kind of the kit's safe-operating-area warnings, for each flash.
    Warnings printed while the operating point is searched come from the solver's trial voltages
    (thousands of volts under gmin stepping), so they are counted apart and not judged."""

    def __init__(self):
        self.flash = None
        self.transient = False
        self.largest = {}              # (flash, device, kind) -> |V|
        self.models = {}
        self.lines = 0
        self.search_lines = 0
        self.search_devices = set()
        self.started = []

    def feed(self, line):
        """Take one line of ngspice's output. Returns True for a warning, which is tallied."""
        marker = FLASH_MARKER.match(line)
        if marker:
            if marker.group(1) in self.started:
                raise ValueError(f"flash {marker.group(1)} started twice")
            if self.flash is not None and not self.transient:
                raise ValueError(f"flash {self.flash} never reached its transient")
            self.flash, self.transient = marker.group(1), False
            self.started.append(self.flash)
            return False
        if TRANSIENT_START.match(line):
            if self.flash is None or self.transient:
                raise ValueError("a transient started outside a flash, or twice in one")
            self.transient = True
            return False
        if not WARNING_START.search(line):
            return False
        match = WARNING.match(line.strip())
        if not match:
            raise ValueError(f"unparsed kit warning: {line.strip()[:200]!r}")
        value = float(match.group("value"))
        if not np.isfinite(value):
            raise ValueError(f"non-finite value in kit warning: {line.strip()[:200]!r}")
        if self.flash is None:
            raise ValueError("kit warning ahead of the first flash")
        device, kind = match.group("device").lower(), match.group("kind").lower()
        self.lines += 1
        if not self.transient:
            self.search_lines += 1
            self.search_devices.add(device)
            return True
        key = (self.flash, device, kind)
        self.largest[key] = max(self.largest.get(key, 0.0), abs(value))
        self.models[device] = match.group("model").lower()
        return True

    def check(self, flashes=FLASHES):
        if self.started != list(flashes):
            raise ValueError(f"flashes {self.started} ran, expected {list(flashes)}")
        if not self.transient:
            raise ValueError(f"flash {self.flash} never reached its transient")

    def per_device(self):
        """Largest value per device and kind over every flash."""
        worst = {}
        for (_, device, kind), value in self.largest.items():
            worst.setdefault(device, {})
            worst[device][kind] = max(worst[device].get(kind, 0.0), value)
        return worst


# FIGURES

def judge(devices, stresses, warnings, vpix, drive=()):
    """Figures over both flashes from the node-based stresses and the kit's warnings.
    stresses: {flash: {device name: device_stress()}} for every device outside the extraction."""
    probed = [device for device in devices if not device.extracted]
    hv = [device for device in probed if device.hv]
    lv = [device for device in probed if not device.hv]
    if not hv or not lv:
        raise ValueError(f"{len(hv)} sg13_hv and {len(lv)} sg13_lv devices judged from waveforms, need both")
    for flash in FLASHES:
        missing = [device.name for device in probed if device.name not in stresses.get(flash, {})]
        if missing:
            raise ValueError(f"flash {flash}: no waveforms for {missing[:3]}")

    known = {device.name: device for device in devices}
    kit = warnings.per_device()
    strays = [name for name in kit if name not in known and not any(name.startswith(path + ".") for path in drive)]
    if strays:
        raise ValueError(f"kit warnings on devices outside the netlist: {strays[:3]}")
    for name, kinds in kit.items():
        if name in known and warnings.models[name] != known[name].model:
            raise ValueError(f"{name}: the kit warns as {warnings.models[name]}, the netlist has {known[name].model}")

    threshold = rating_threshold(vpix)

    def held(device, flash=None):
        flashes = FLASHES if flash is None else (flash,)
        return max(stresses[f][device.name]["held"][kind] for f in flashes for kind in KINDS)

    def raw(device):
        return max(stresses[f][device.name]["raw"][kind] for f in FLASHES for kind in KINDS)

    def worst_duty(device):
        return max(stresses[f][device.name]["duty"] for f in FLASHES)

    over = [device for device in hv if held(device) > threshold]
    at_rating = [device for device in hv if device not in over and abs(held(device) - HV_RATING) <= RATING_BAND]
    short = [device for device in hv
             if device.l < RATED_LENGTH * (1 - 1e-6) and held(device) > short_threshold(vpix)]
    lv_over = [device for device in lv if held(device) > LV_RATING]
    core = [device for device in devices if device.extracted]
    core_warned = [device for device in core if device.name in kit]
    lv_warned = [name for name in kit if name in known and not known[name].hv]
    hv_warned = [name for name in kit if name in known and known[name].hv
                 and any(kind not in JUNCTION_KINDS for kind in kit[name])]
    hv_junction = [name for name in kit if name in known and known[name].hv
                   and any(kind in JUNCTION_KINDS for kind in kit[name])]

    figures = {
        "hv_short_over": len(short),
        "lv_over": len(lv_over) + len(core_warned),
        "hv_max_v": max(held(device) for device in hv),
        "hv_max_full_v": max(held(device, "full") for device in hv),
        "hv_max_empty_v": max(held(device, "empty") for device in hv),
        "hv_raw_max_v": max(raw(device) for device in hv),
        "hv_over_rating": len(over),
        "hv_at_rating": len(at_rating),
        "hv_duty_max_pct": 100 * max(worst_duty(device) for device in hv),
        "soa_hv_warned": len(hv_warned),
        "soa_hv_junction_warned": len(hv_junction),
        "soa_lv_warned": len(lv_warned),
    }
    flags = {}
    for group, label in ((over, "over"), (at_rating, "at_rating"), (short, "short"), (lv_over, "lv_over")):
        for device in group:
            flags.setdefault(device.name, []).append(label)
    return figures, flags


# TABLE

def table_lines(devices, stresses, warnings, flags, header, drive=()):
    """The per-device table, in lines with no equals sign."""
    lines = list(header)
    lines.append("")
    lines.append("NODE VOLTAGES, held for 10 ns (raw peak and duty over both flashes)")
    lines.append(f"{'device':46} {'model':13} {'W_um':>6} {'L_um':>5} {'m':>4}  "
                 f"{'full_gs':>7} {'full_gd':>7} {'full_ds':>7}  {'empty_gs':>8} {'empty_gd':>8} {'empty_ds':>8}  "
                 f"{'raw':>6} {'duty_%':>6}  flags")
    for device in devices:
        if device.extracted:
            continue
        full, empty = stresses["full"][device.name], stresses["empty"][device.name]
        raw = max(stress["raw"][kind] for stress in (full, empty) for kind in KINDS)
        duty_pct = 100 * max(full["duty"], empty["duty"])
        lines.append(f"{device.name:46} {device.model:13} {device.w * 1e6:6.3f} {device.l * 1e6:5.2f} {device.m:4.0f}  "
                     + " ".join(f"{full['held'][kind]:7.3f}" for kind in KINDS) + "  "
                     + " ".join(f"{empty['held'][kind]:8.3f}" for kind in KINDS) + "  "
                     + f"{raw:6.3f} {duty_pct:6.2f}  {' '.join(flags.get(device.name, []))}".rstrip())

    lines.append("")
    lines.append("KIT CHECK (SWSOA), largest |V| in the transients, '-' where the kit stayed silent")
    lines.append(f"{'device':46} {'model':13} " + " ".join(f"{kind:>7}" for kind in KIT_KINDS) + "  judged")
    kit = warnings.per_device()
    known = {device.name: device for device in devices}
    for name in sorted(kit, key=lambda name: (name not in known, name)):
        device = known.get(name)
        model = device.model if device else warnings.models[name]
        if device is None:
            judged = "logic drive, not judged"
        elif device.hv:
            judged = "junctions not judged" if any(kind in JUNCTION_KINDS for kind in kit[name]) else ""
        else:
            judged = "core, by this check" if device.extracted else ""
        lines.append(f"{name:46} {model:13} "
                     + " ".join(f"{kit[name][kind]:7.3f}" if kind in kit[name] else f"{'-':>7}" for kind in KIT_KINDS)
                     + f"  {judged}".rstrip())
    silent = [device for device in devices if device.name not in kit]
    lines.append(f"{len(silent)} of {len(devices)} devices silent, "
                 f"{sum(device.extracted for device in silent)} of them in the core's extraction")
    lines.append(f"operating-point search: {warnings.search_lines} warnings on {len(warnings.search_devices)} devices, "
                 "not judged")
    return lines


def write_table(path, lines):
    text = "\n".join(lines) + "\n"
    if "=" in text:
        raise ValueError("an equals sign in the device table would read as a figure")
    Path(path).write_text(text)
    return text
