#!/usr/bin/env python3
"""Loop bench on the schematic netlists of every cell, with the core's estimated wire loads and
the OTA's device checks, run as a signoff command bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure_common  # noqa: E402
import measure_loop  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# The OTA's netlist comes from signoff ($SIGNOFF_NETLIST, the bench's cell), the other cells'
# schematics from cells/.
CELLS = ("pixel3t", "colload", "lshv", "lshv_rst", "tgate", "tgate_x", "trackbias", "cdscap", "bias", "core")

# Nets of the core in the open column of the loop deck
CORE = "xo_core"
WIRE_LOADS = (f"Xwires o_x {CORE}.f o_out o_ota {CORE}.vg12 {CORE}.xota.n1 {CORE}.xota.n2 "
              f"{CORE}.xota.tail {CORE}.xota.f1 {CORE}.xota.f2 {CORE}.xota.nb 0 core_wire_loads")

DEVICE_CHECKS = """  foreach device xm1a xm1b xm2a xm2b xm5 xm7 xm13 xm14 xm18
    let vds = abs(@n.{core}.xota.{{$device}}.nsg13_lv_pmos[vds])
    let vdss = abs(@n.{core}.xota.{{$device}}.nsg13_lv_pmos[vdss])
    echo "$device $&vds $&vdss" >> devices_{{$case}}.txt
  end
  foreach device xm3a xm3b xm4a xm4b xm6 xm15 xm16 xm17
    let vds = @n.{core}.xota.{{$device}}.nsg13_lv_nmos[vds]
    let vdss = @n.{core}.xota.{{$device}}.nsg13_lv_nmos[vdss]
    echo "$device $&vds $&vdss" >> devices_{{$case}}.txt
  end
""".format(core=CORE)


def build_deck(header, netlist, loop_deck):
    """The loop deck with the corner's header, every cell's schematic and the wire loads."""
    lines = loop_deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    title, body = lines[0], lines[1:]
    marker = [i for i, line in enumerate(body) if line.strip().startswith("print ") and "> op_" in line]
    if len(marker) != 1:
        raise ValueError(f"{loop_deck}: no single operating-point print to follow with the device checks")
    body[marker[0] + 1:marker[0] + 1] = DEVICE_CHECKS.rstrip("\n").splitlines()
    control = body.index(".control")
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    includes += [f".include {ROOT / 'benches/include/core_wire_loads.spice'}", WIRE_LOADS]
    return "\n".join([title] + includes + body[:control] + body[control:]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "loop_schematic.sp"
    deck.write_text(build_deck(header, netlist, ROOT / "benches/loop.sp"))
    for stale in folder.glob("devices_*.txt"):
        stale.unlink()
    try:
        ngspice_run.run_deck(deck, folder / "loop_schematic.log")
    except RuntimeError as error:
        print(error)
        return 1
    return measure_common.report(lambda: measure_loop.loop(folder, vdd, devices=True))


if __name__ == "__main__":
    sys.exit(main())
