#!/usr/bin/env python3
"""Device stress over one row of the column, from node voltages and from the kit's own
safe-operating-area check, run as a signoff command bench."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure_common  # noqa: E402
import measure_stress  # noqa: E402
from measure_common import Guard  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/stress.sp"
FLASH_CURRENT = "@iphoto[current]"
SIGNALS = ["pd", "az_early", "col", "diode", FLASH_CURRENT]
ERROR_LINE = re.compile(r"\s*error", re.I)
KEPT_WARNINGS = 20          # kit warnings copied into the log, the rest only tallied


# DECK

def included_files(deck_text):
    files = []
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            files.append(Path(words[1].replace("$ROOT", str(ROOT))))
    return files


def read_bench_netlist(netlist_path, deck_text):
    """The cells from signoff, then every file that the deck includes but the standard cells."""
    netlist = measure_stress.read_netlist(Path(netlist_path).read_text(), str(netlist_path))
    for path in included_files(deck_text):
        if "sg13g2_stdcell" in path.name:
            continue
        measure_stress.read_netlist(path.read_text(), str(path), netlist)
    return netlist


def build_deck(deck_text, header, netlist, probes):
    """The deck with the corner's header, the kit's check switched on after the model library,
    the cells from signoff and the list of saved vectors."""
    lines = deck_text.replace("$ROOT", str(ROOT)).splitlines()
    title, body = lines[0], lines[1:]
    if body.count(".control") != 1:
        raise ValueError(f"{DECK}: expected one .control block")
    control = body.index(".control")
    saved = " ".join(f"v({probe})" if not probe.startswith("@") else probe for probe in probes)
    body.insert(control + 1, f"set probes = ( {saved} )")
    return "\n".join([title, f".include {header}", ".param SWSOA = 1", f".include {netlist}"] + body) + "\n"


# RUN

def run(deck, log, warnings):
    """ngspice on the deck, streaming its output through the warning tally. The log keeps every
    other line and the first few warnings."""
    kept = 0
    errors = []
    # ngspice writes notes to stderr in the middle of the model's warning lines, so the two streams
    # are kept apart.
    with open(log, "w") as out, open(Path(log).with_suffix(".stderr"), "w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                                   stderr=err, text=True, errors="replace")
        try:
            for line in process.stdout:
                if warnings.feed(line.rstrip("\n")):
                    if kept < KEPT_WARNINGS:
                        out.write(line)
                        kept += 1
                    continue
                out.write(line)
                if ERROR_LINE.match(line):
                    errors.append(line.strip())
        finally:
            process.stdout.close()
            status = process.wait()
        err.seek(0)
        for line in err:
            if ERROR_LINE.match(line):
                errors.append(line.strip())
        out.write(f"{warnings.lines} kit warnings in all, {kept} of them above\n")
    if status != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {status}): {errors[:3]}")


# FIGURES

def measure(folder, devices, netlist, warnings, vdd, vpix, drive):
    warnings.check()
    probes = measure_stress.probed_nodes(devices)
    tables = {flash: measure_common.read_table(folder / f"stress_{flash}.dat", ["time"] + probes + SIGNALS)
              for flash in measure_stress.FLASHES}

    empty = tables["empty"]
    charge = measure_stress.flash_charge(empty["time"], empty[FLASH_CURRENT])
    if charge < measure_stress.EMPTY_CHARGE:
        raise Guard(f"emptying flash of {charge * 1e15:.1f} fC, under {measure_stress.EMPTY_CHARGE * 1e15:.0f} fC")
    clamp = measure_stress.diode_clamp(empty["time"], empty["diode"], empty[FLASH_CURRENT],
                                       measure_stress.capacitance_on(netlist, "diode"))

    threshold = measure_stress.rating_threshold(vpix)
    stresses = {}
    for flash, table in tables.items():
        stresses[flash] = {device.name: measure_stress.device_stress(table["time"],
                                                                      measure_stress.pair_voltages(device, table),
                                                                      threshold)
                           for device in devices if not device.extracted}
    figures, flags = measure_stress.judge(devices, stresses, warnings, vpix, drive)
    figures["diode_clamp_v"] = clamp
    figures["flash_empty_fc"] = charge * 1e15
    figures["step_full_mv"] = measure_stress.column_step(tables["full"], vdd / 2) * 1e3

    header = [f"device stress, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, vdd {vdd} V, vpix {vpix} V",
              f"duty counted above {threshold:.2f} V on sg13_hv, over the {measure_stress.ROW * 1e6:.0f} us row"]
    lines = measure_stress.table_lines(devices, stresses, warnings, flags, header, drive)
    print(measure_stress.write_table(folder / "stress_devices.txt", lines), end="")
    return figures


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vpix = float(os.environ["SIGNOFF_VPIX"])

    try:
        deck_text = DECK.read_text()
        netlist = read_bench_netlist(netlist_path, deck_text)
        devices, drive = measure_stress.flatten(netlist)
        probes = measure_stress.probed_nodes(devices) + SIGNALS
        deck = folder / "stress.sp"
        deck.write_text(build_deck(deck_text, header, netlist_path, probes))
        warnings = measure_stress.KitWarnings()
        run(deck, folder / "stress.log", warnings)
        status = measure_common.report(lambda: measure(folder, devices, netlist, warnings, vdd, vpix, drive))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"stress bench failed: {error}")
        return 1
    print(f"run time {time.monotonic() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
