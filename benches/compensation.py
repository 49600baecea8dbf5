#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_schematic  # noqa: E402
import measure_common  # noqa: E402
import measure_loop  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OTA = ROOT / "cells/ota.spice"
CONFIG = ROOT / "signoff/lemcds.toml"
WORK = Path("build/compensation")
BENCH = "loop_schematic"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
AMPLIFY_CASES = ("amp030", "amp055", "amp080")
REFERENCE_CASE = "amp055"  # out at 0.55 V, where G12 of the variants is matched at tt
MATCH_TOLERANCE = 0.02     # share, G12 of each variant against the built design at tt

# VARIANTS
# XM12's replacement line in each copy of the OTA. None keeps the line as built. The sizes give
# the built design's G12 at tt, out at 0.55 V (amplify), within MATCH_TOLERANCE.
VARIANTS = {
    "tracking": ("M12 gate on vg12 (as built)", None),
    "gate_vdd": ("M12 gate on vdd", "XM12 n1 vdd nz vss sg13_lv_nmos w=0.62u l=2u ng=1"),
    "rppd": ("Fixed rppd", "XR12 n1 nz vss rppd w=0.5u l=28.2u b=0"),
}

# G12 FROM THE OPERATING POINT
# The rppd probe is a copy of the variant's resistor, outside the loop, that carries 1 uA, because
# the resistor in the loop carries no DC current and its model reports no conductance.
PROBE_CURRENT = 1e-6
GM6 = "@n.xo_core.xota.xm6.nsg13_lv_nmos[gm]"
G12_MOS = "@n.xo_core.xota.xm12.nsg13_lv_nmos[gds]"
G12_PROBE = f"{PROBE_CURRENT:g} / v(r12_probe)"


def xm12_index(lines):
    found = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == "XM12"]
    if len(found) != 1:
        raise ValueError(f"XM12 found {len(found)} times in the OTA netlist, not exactly once")
    return found[0]


def write_variant(text, replacement):
    """The OTA netlist with XM12's line replaced, or as it is for None."""
    lines = text.splitlines()
    index = xm12_index(lines)
    if replacement is not None:
        if len(replacement.splitlines()) != 1:
            raise ValueError(f"replacement {replacement!r} is not one line")
        lines[index] = replacement
    return "\n".join(lines) + "\n"


def probe_lines(replacement):
    """For a resistor variant, a copy of it on its own node and the current that reads it."""
    if replacement is None or not replacement.upper().startswith("XR12"):
        return []
    words = replacement.split()
    return [f"XR12_probe r12_probe 0 0 {' '.join(words[4:])}", f"Ir12_probe 0 r12_probe dc {PROBE_CURRENT:g}"]


def write_deck(loop_deck, replacement):
    """The loop deck with gm6 and G12 printed after each operating point."""
    lines = loop_deck.splitlines()
    printed = [i for i, line in enumerate(lines) if line.strip().startswith("print ") and "> op_" in line]
    if len(printed) != 1:
        raise ValueError("loop deck: no single operating-point print to follow")
    resistor = probe_lines(replacement)
    g12 = G12_PROBE if resistor else G12_MOS
    lines[printed[0] + 1:printed[0] + 1] = [
        f"  let gm6 = {GM6}",
        f"  let g12 = {g12}",
        "  print gm6 g12 > r12_{$case}.txt",
    ]
    control = lines.index(".control")
    lines[control:control] = resistor
    return "\n".join(lines) + "\n"


def write_config(config, name, ota, deck):
    """A copy of the column's configuration with its own name, the variant OTA as the ota cell's
    schematic and the loop_schematic bench on the variant's deck."""
    text = config

    def replace_once(old, new):
        nonlocal text
        if text.count(old) != 1:
            raise ValueError(f"configuration: {old!r} found {text.count(old)} times, not once")
        text = text.replace(old, new)

    include = re.search(r'^include = .*$', text, re.M)
    if include is None:
        raise ValueError("configuration: no include line")
    replace_once(include.group(0), f'{include.group(0)}\nname = "{name}"')
    replace_once('[[cell]]\nname = "ota"\n', f'[[cell]]\nname = "ota"\nschematic = "{ota}"\n')
    replace_once('command = "python3 benches/loop_schematic.py"',
                 f'command = "python3 benches/compensation.py bench {deck}"')
    return text


# COMMAND BENCH

def bench(deck_path):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "loop_schematic.sp"
    deck.write_text(loop_schematic.build_deck(header, netlist, ROOT / deck_path))
    for stale in list(folder.glob("devices_*.txt")) + list(folder.glob("r12_*.txt")):
        stale.unlink()
    try:
        ngspice_run.run_deck(deck, folder / "loop_schematic.log")
    except RuntimeError as error:
        print(error)
        return 1

    def figures():
        values = measure_loop.loop(folder, vdd, devices=True)
        for case in measure_loop.LOOP_CASES:
            values[f"r12_gm6_{case}"] = r12_gm6(folder, case)
        return values

    return measure_common.report(figures)


# RESULTS

def r12_gm6(folder, case):
    levels = measure_common.read_levels(Path(folder) / f"r12_{case}.txt")
    missing = [name for name in ("gm6", "g12") if name not in levels]
    if missing:
        raise ValueError(f"{folder}/r12_{case}.txt lacks {missing}")
    if levels["gm6"] <= 0 or levels["g12"] <= 0:
        raise ValueError(f"{folder}/r12_{case}.txt: gm6 {levels['gm6']:g} S, G12 {levels['g12']:g} S")
    return levels["gm6"] / levels["g12"]


def corner_result(folder):
    """R12 gm6 and G12 in each case, and the phase margin of autozero and the worst amplify case,
    from a finished run folder of the bench."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.exists():
        raise FileNotFoundError(f"{log}: no such file")
    if not re.search(r"^pm_deg = ", log.read_text(), re.M):
        raise ValueError(f"{log}: no pm_deg printed ({log.read_text().strip()[:200]})")
    margins = {}
    for case in measure_loop.LOOP_CASES:
        table = measure_common.read_table(folder / f"loop_{case}.dat", measure_loop.LOOP_COLUMNS)
        margins[case], _ = measure_loop.phase_margin(table["frequency"], measure_loop.tian_loop_gain(table))
    levels = {case: measure_common.read_levels(folder / f"r12_{case}.txt") for case in measure_loop.LOOP_CASES}
    return {
        "r12_gm6": r12_gm6(folder, REFERENCE_CASE),
        "r12_gm6_cases": {case: r12_gm6(folder, case) for case in measure_loop.LOOP_CASES},
        "g12": levels[REFERENCE_CASE]["g12"],
        "gm6": levels[REFERENCE_CASE]["gm6"],
        "pm_az": margins["az"],
        "pm_amp": worst_amplify(margins),
        "pm_cases": margins,
    }


COLUMNS = ("r12_gm6", "pm_az", "pm_amp")


def worst_amplify(margins):
    missing = [case for case in AMPLIFY_CASES if case not in margins]
    if missing:
        raise ValueError(f"no phase margin for {missing}")
    return min(margins[case] for case in AMPLIFY_CASES)


def spread(results, corners=CORNERS):
    """Greatest minus least of each column over the corners. Every corner must be present."""
    missing = [corner for corner in corners if corner not in results]
    if missing:
        raise ValueError(f"no result at {missing}")
    values = {}
    for column in COLUMNS:
        column_values = [float(results[corner][column]) for corner in corners]
        if not all(math.isfinite(value) for value in column_values):
            raise ValueError(f"{column}: non-finite value in {column_values}")
        values[column] = max(column_values) - min(column_values)
    return values


def check_match(results):
    """G12 of every variant at tt against the built design's."""
    reference = results["tracking"]["tt"]["g12"]
    for variant, by_corner in results.items():
        share = by_corner["tt"]["g12"] / reference - 1
        if abs(share) > MATCH_TOLERANCE:
            raise ValueError(f"{variant}: G12 at tt is {by_corner['tt']['g12'] * 1e6:.2f} uS, "
                             f"{share:+.1%} off the built design's {reference * 1e6:.2f} uS")


def rst(results, sizes):
    rows = []
    for variant, by_corner in results.items():
        label = VARIANTS[variant][0]
        for corner in CORNERS:
            result = by_corner[corner]
            rows.append([label, corner, f"{result['r12_gm6']:.2f}", f"{result['pm_az']:.1f}", f"{result['pm_amp']:.1f}"])
        total = spread(by_corner)
        rows.append([label, "spread", f"{total['r12_gm6']:.2f}", f"{total['pm_az']:.1f}", f"{total['pm_amp']:.1f}"])
    header = ["Variant", "Corner", "R12 gm6", "Phase margin, autozero (deg)", "Phase margin, worst amplify (deg)"]
    lines = [
        ".. Generated by make compensation (benches/compensation.py) from the loop_schematic runs of each variant.",
        "",
        "Nulling resistor tracking",
        "=========================",
        "",
        "The loop bench (loop_schematic) ran at every corner on the schematic netlists with the core's",
        "estimated wire loads, with three versions of the OTA's nulling resistor. They are M12 as built",
        "with its gate on vg12 from trackbias, the same NMOS with its gate on vdd",
        f"({sizes['gate_vdd']}), and a fixed rppd resistor ({sizes['rppd']}) in place of M12.",
        "Both alternatives have the built design's G12 at tt with out at 0.55 V in amplify, where R12 gm6",
        "is read too, and the spread is the greatest less the least value over the four corners.",
        "",
        ".. list-table:: Nulling resistor over corners",
        "   :header-rows: 1",
        "",
    ]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def sizes_of():
    sizes = {}
    for variant, (_, replacement) in VARIANTS.items():
        if replacement is not None:
            sizes[variant] = " ".join(word for word in replacement.split() if word.startswith(("w=", "l=")))
    return sizes


# FLOW

def run_variant(variant, jobs, corners):
    folder = WORK / variant
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    replacement = VARIANTS[variant][1]
    (ROOT / folder / "ota.spice").write_text(write_variant(OTA.read_text(), replacement))
    (ROOT / folder / "loop.sp").write_text(write_deck((ROOT / "benches/loop.sp").read_text(), replacement))
    config = folder / "lemcds.toml"
    (ROOT / config).write_text(write_config(CONFIG.read_text(), f"compensation_{variant}",
                                            folder / "ota.spice", folder / "loop.sp"))
    out = ROOT / folder / "signoff"
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(out), "--samples", "0",
               "--corner", ",".join(corners), str(config), BENCH]
    print(" ".join(command), flush=True)
    # signoff sim exits 1 when the variant misses the row, which is a result here. Every corner's
    # figures are checked when the run folders are read.
    run = subprocess.run(command, cwd=ROOT)
    if run.returncode not in (0, 1):
        raise RuntimeError(f"{variant}: signoff sim exited {run.returncode}")
    return out


def read_variant(out, corners):
    return {corner: corner_result(out / "spec" / BENCH / corner) for corner in corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The OTA's nulling resistor over corners: the built "
                                     "tracking bias against M12 on vdd and a fixed rppd, on the schematic loop bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="simulate every variant and write the table")
    run.add_argument("--jobs", type=int, default=1)
    run.add_argument("--rst", type=Path, required=True)
    run.add_argument("--variant", choices=list(VARIANTS), action="append",
                     help="simulate only these, at the corners given, and write no table")
    run.add_argument("--corner", default=",".join(CORNERS))
    table = commands.add_parser("table", help="the table from the variants' finished runs")
    table.add_argument("--rst", type=Path, required=True)
    command_bench = commands.add_parser("bench", help="the loop_schematic command bench on a deck copy")
    command_bench.add_argument("deck")
    args = parser.parse_args(argv)

    if args.command == "bench":
        return bench(args.deck)
    if args.command == "run":
        corners = args.corner.split(",")
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            parser.error(f"unknown corners {unknown}")
        for variant in args.variant or VARIANTS:
            out = run_variant(variant, args.jobs, corners)
            for corner, result in read_variant(out, corners).items():
                cases = " ".join(f"{case} {result['pm_cases'][case]:.1f}" for case in measure_loop.LOOP_CASES)
                print(f"{variant} {corner}: G12 {result['g12'] * 1e6:.2f} uS, gm6 {result['gm6'] * 1e6:.2f} uS, "
                      f"R12 gm6 {result['r12_gm6']:.3f}, pm {cases}")
        if args.variant or corners != list(CORNERS):
            return 0

    results = {variant: read_variant(ROOT / WORK / variant / "signoff", CORNERS) for variant in VARIANTS}
    check_match(results)
    args.rst.parent.mkdir(parents=True, exist_ok=True)
    args.rst.write_text(rst(results, sizes_of()))
    print(args.rst.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
