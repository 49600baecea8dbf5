import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from coupling import NetlistError, subcircuit  # noqa: E402

# GDS LAYERS
# Numbers as in the kit's KLayout DRC deck
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# WIDE-LINE SPACING RULES
# (rule, layer, width above which a line is wide, parallel run above which the rule applies, space), in um,
# from the SG13G2 layout rules, sections 5.16, 5.17 and 5.25. The kit leaves inductor (IND) areas
# out of TM2.bR, and this count does not.
WIDE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{suffix}", layer, width, run, space)
    for n, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))
    for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read as GDS ({error})") from None
    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: name the top cell with --top (top cells: {names})")
        top_name = tops[0].name
    cell = layout.cell(top_name)
    if cell is None:
        raise RuleError(f"{path}: no cell named {top_name}")
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {top_name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def check_netlist(path, cell):
    """Every port of the top cell's subcircuit in a SPICE netlist must be labelled in the top cell."""
    try:
        ports, _ = subcircuit(path, cell.name)
    except NetlistError as error:
        raise RuleError(str(error)) from None

    layout = cell.layout()
    texts = {shape.text_string.lower() for index in layout.layer_indexes()
             for shape in cell.shapes(index).each(db.Shapes.STexts)}
    missing = [port for port in ports if port.lower() not in texts]
    if missing:
        raise RuleError(f"{path}: ports of {cell.name} with no label in the layout: {' '.join(missing)}")


# WIDE-LINE SPACING

def wide_spacing(layout, cell):
    dbu = layout.dbu
    found = []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Shielding is off because the wide lines are also in the first input and would shield
        # every pair from itself.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        markers = pairs.polygons(1)
        markers.merge()
        for marker in markers.each():
            box = marker.bbox()
            found.append((rule, box.center().x * dbu, box.center().y * dbu))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit of the top cell the layout must label")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
        if args.netlist:
            check_netlist(args.netlist, cell)
        violations = wide_spacing(layout, cell)
        for rule, x, y in violations:
            print(f"note: {rule} at ({x:.3f}, {y:.3f}) um", file=sys.stderr)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    print(f"wide_spacing_violations = {len(violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
