import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"

# The test's own interpreter may lack klayout, so layouts are drawn and measured under the
# interpreter that has it.
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

DRAW = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(spec["top"])
for layer, datatype, x1, y1, x2, y2 in spec["boxes"]:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
for text, x, y in spec["labels"]:
    cell.shapes(layout.layer(8, 25)).insert(db.DText(text, x, y))
layout.write(spec["path"])
"""


def draw(path, boxes, top="core", labels=()):
    spec = {"path": str(path), "top": top, "labels": [list(label) for label in labels],
            "boxes": [[*layer, *corners] for layer, corners in boxes]}
    subprocess.run([PYTHON, "-c", DRAW], input=json.dumps(spec), text=True, check=True)
    return path


def measure(path, *options):
    result = subprocess.run([PYTHON, str(RULES), str(path), *options],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def figures_of(tmp_path, boxes):
    code, figures, errors = measure(draw(tmp_path / "case.gds", boxes))
    assert code == 0, errors
    return figures


def pair(layer, width, space, run):
    """Two parallel lines of equal width, the second above the first."""
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, 2 * width + space))]


# WIDE-LINE SPACING

@pytest.mark.parametrize("layer, width, space, run, expected", [
    (METAL2, 0.5, 0.23, 5, 1),
    (METAL2, 0.5, 0.25, 5, 0),
    (METAL2, 0.39, 0.22, 5, 0),  # not wide
    (METAL2, 0.5, 0.23, 0.9, 0),  # run too short
    (METAL5, 0.5, 0.23, 5, 1),
    (METAL2, 11, 0.5, 12, 1),
    (METAL2, 11, 0.7, 12, 0),
    (METAL2, 11, 0.5, 9, 0),
    (METAL1, 0.4, 0.21, 5, 1),
    (METAL1, 0.4, 0.23, 5, 0),
    (METAL1, 0.3, 0.19, 5, 0),  # not wide
    (METAL1, 11, 0.5, 12, 1),
    (METAL1, 11, 0.7, 12, 0),
    (TOPMETAL2, 6, 4.9, 60, 1),
    (TOPMETAL2, 6, 5.1, 60, 0),
    (TOPMETAL2, 6, 4.9, 45, 0),
    (TOPMETAL2, 5, 4.9, 60, 0),  # not wide
])
def test_wide_pair(tmp_path, layer, width, space, run, expected):
    boxes = pair(layer, width, space, run)
    assert figures_of(tmp_path, boxes)["wide_spacing_violations"] == expected


def test_one_wide_line_beside_a_narrow_one(tmp_path):
    boxes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.73, 5, 0.93))]
    assert figures_of(tmp_path, boxes)["wide_spacing_violations"] == 1


def test_violations_are_counted(tmp_path):
    boxes = pair(METAL2, 0.5, 0.23, 5) + [(METAL2, (0, -0.73, 5, -0.23))] + pair(METAL1, 0.4, 0.2, 3)
    assert figures_of(tmp_path, boxes)["wide_spacing_violations"] == 3


def test_single_wide_shapes_are_clean(tmp_path):
    boxes = [(METAL2, (0, 0, 20, 20)), (METAL2, (20, 0, 20.5, 40)), (TOPMETAL2, (0, 0, 100, 6))]
    assert figures_of(tmp_path, boxes)["wide_spacing_violations"] == 0


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    code, figures, errors = measure(tmp_path / "absent.gds")
    assert code != 0 and not figures
    assert "no such file" in errors


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, figures, errors = measure(path)
    assert code != 0 and not figures


def test_text_file_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    code, figures, _ = measure(path)
    assert code != 0 and not figures


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [(METAL1, (0, 0, 1, 1))], top="other")
    code, figures, errors = measure(path, "--top", "core")
    assert code != 0 and not figures
    assert "no cell named core" in errors
    code, figures, _ = measure(path, "--top", "other")
    assert code == 0 and figures["wide_spacing_violations"] == 0


def test_empty_top_cell_fails(tmp_path):
    code, figures, errors = measure(draw(tmp_path / "empty.gds", []))
    assert code != 0 and not figures
    assert "empty" in errors


# NETLIST CROSS-CHECK

LABELLED = [(METAL1, (0, 0, 1, 1)), (METAL1, (2, 0, 3, 1))]


def test_netlist_ports_labelled(tmp_path):
    path = draw(tmp_path / "case.gds", LABELLED, labels=[("a", 0.5, 0.5), ("b", 2.5, 0.5)])
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n.subckt core a\n+ b\nR1 a b 1k\n.ends\n")
    code, figures, errors = measure(path, "--netlist", str(netlist))
    assert code == 0, errors
    assert figures["wide_spacing_violations"] == 0


def test_netlist_port_without_label_fails(tmp_path):
    path = draw(tmp_path / "case.gds", LABELLED, labels=[("a", 0.5, 0.5)])
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core a b\n.ends\n")
    code, figures, errors = measure(path, "--netlist", str(netlist))
    assert code != 0 and not figures
    assert "no label in the layout: b" in errors


def test_netlist_of_another_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", LABELLED, labels=[("a", 0.5, 0.5)])
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a\n.ends\n")
    code, figures, errors = measure(path, "--netlist", str(netlist))
    assert code != 0 and "no subcircuit core" in errors
    code, figures, errors = measure(path, "--netlist", str(tmp_path / "absent.spice"))
    assert code != 0 and "no such file" in errors
