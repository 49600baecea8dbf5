import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stress  # noqa: E402

DECK = """lemcds stress test deck
.include $ROOT/column/column.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.control
tran 1n 10u
.endc
.end
"""


def test_kit_check_after_the_models_and_before_the_cells():
    lines = stress.build_deck(DECK, "/run/header.spice", "/run/cells.spice", ["a.b", "@iphoto[current]"]).splitlines()
    assert lines[0] == "lemcds stress test deck"
    assert lines[1:4] == [".include /run/header.spice", ".param SWSOA = 1", ".include /run/cells.spice"]
    control = lines.index(".control")
    assert lines[control + 1] == "set probes = ( v(a.b) @iphoto[current] )"
    assert f".include {ROOT}/column/column.spice" in lines
    assert not any("$ROOT" in line for line in lines)


def test_deck_needs_one_control_block():
    with pytest.raises(ValueError):
        stress.build_deck(DECK.replace(".control\n", ""), "h", "n", ["a"])
    with pytest.raises(ValueError):
        stress.build_deck(DECK + ".control\n.endc\n", "h", "n", ["a"])


def test_included_files_in_order():
    files = stress.included_files(DECK)
    assert files == [ROOT / "column/column.spice",
                     Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")]


def test_bench_netlist_reads_the_deck_and_skips_standard_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pixel3t vpix rst_hv sel_hv diode col vss\n"
                     "Xreset vpix rst_hv diode vss sg13_hv_nmos w=0.555u l=0.5u ng=1\n.ends\n")
    netlist = stress.read_bench_netlist(cells, stress.DECK.read_text())
    assert "pixel3t" in netlist.subcircuits
    assert "lemcds_column" in netlist.subcircuits
    assert "column_line" in netlist.subcircuits
    assert not any(name.startswith("sg13g2_") for name in netlist.subcircuits)
    assert any(instance.name == "xcolumn" for instance in netlist.instances)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        stress.read_bench_netlist(tmp_path / "absent.spice", DECK)
