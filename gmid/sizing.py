#!/usr/bin/env python3
"""Size the column's biased devices from the gm/ID tables and hold them against the netlists."""
import argparse
import re
import sys
from pathlib import Path

import size

# DESIGN TARGETS
# cell, instance, table, L in um, gm/ID, current in uA (or triode conductance in uS)
TARGETS = [
    ("ota", "XM1A", "lv_pmos", 0.26, 16.0, 6.0),
    ("ota", "XM13", "lv_pmos", 0.5, 14.0, 1.0),
    ("ota", "XM15", "lv_nmos", 4.0, 6.0, 11.0),
    ("ota", "XM17", "lv_nmos", 4.0, 6.0, 4.0),
    ("ota", "XM18", "lv_pmos", 2.0, 11.6, 4.0),
    ("ota", "XM3A", "lv_nmos", 2.0, 15.0, 0.5),
    ("ota", "XM5", "lv_pmos", 2.0, 11.6, 24.0),
    ("ota", "XM6", "lv_nmos", 2.0, 14.6, 8.0),
    ("ota", "XM7", "lv_pmos", 2.0, 11.6, 8.0),
    ("ota", "XM12", "triode", 2.0, 10.2, 69.0),
    ("trackbias", "XM9", "lv_pmos", 2.0, 11.6, 1.0),
    ("trackbias", "XM10", "lv_nmos", 2.0, 14.6, 1.0),
    ("trackbias", "XM11", "lv_nmos", 2.0, 10.2, 1.0),
    ("bias", "Xdiode1", "lv_pmos", 2.0, 11.4, 1.0),
    ("bias", "Xref", "lv_nmos", 1.0, 20.0, 1.0),
    ("bias", "Xiref", "lv_pmos", 2.0, 11.4, 5.0),
    ("colload", "Xdiode1", "hv_nmos", 2.0, 10.0, 1.0),
    ("colload", "Xsink1", "hv_nmos", 2.0, 10.0, 1.0),
    ("pixel3t", "Xfollower", "hv_nmos", 0.5, 10.0, 5.0),
]
TOLERANCE = 0.25  # share by which a drawn width may differ from the table's


def netlist_sizes(path):
    """{instance: (W um, L um)} of the kit MOS devices in one cell file."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or not any("sg13_" in w for w in words):
            continue
        params = dict(re.findall(r"(\w+)=([0-9.]+)u", line))
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: {words[0]} has no w or l in um")
        sizes[words[0]] = (float(params["w"]), float(params["l"]))
    return sizes


def check(cells_dir="cells", tables_dir="build/gmid", corner="tt"):
    rows, misses = [], []
    for cell, instance, table, length, gm_id, value in TARGETS:
        sizes = netlist_sizes(Path(cells_dir) / f"{cell}.spice")
        if instance not in sizes:
            raise ValueError(f"{cell}: no instance {instance}")
        drawn_w, drawn_l = sizes[instance]
        if abs(drawn_l - length) > 1e-6:
            misses.append(f"{cell} {instance}: L {drawn_l} um, sized for {length} um")
        if table == "triode":
            width = size.triode_width(corner, length, gm_id, value * 1e-6, tables_dir)
            detail = f"G {value:g} uS at replica gm/ID {gm_id:g}"
        else:
            result = size.size(table, corner, length, gm_id, value * 1e-6, tables_dir)
            width = result["w_um"]
            detail = f"I {value:g} uA, gm/ID {gm_id:g}, VGS {result['vgs']:.3f} V, gm/gds {result['gain']:.0f}"
        ratio = drawn_w / width
        if abs(ratio - 1) > TOLERANCE:
            misses.append(f"{cell} {instance}: drawn W {drawn_w} um, table W {width:.2f} um")
        rows.append(f"{cell:10s} {instance:10s} {table:8s} L {length:4g}u  W table {width:7.2f}u  "
                    f"drawn {drawn_w:7.2f}u  ({detail})")
    return rows, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args()
    rows, misses = check(args.cells, args.tables)
    print("\n".join(rows))
    for miss in misses:
        print(f"MISS {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
