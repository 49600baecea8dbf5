import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_schematic  # noqa: E402


def test_deck_has_device_checks_after_each_operating_point(tmp_path):
    deck = loop_schematic.build_deck(tmp_path / "header.spice", tmp_path / "ota.spice", ROOT / "benches/loop.sp")
    lines = deck.splitlines()
    printed = [i for i, line in enumerate(lines) if "> op_" in line]
    assert len(printed) == 1
    assert "foreach device" in lines[printed[0] + 1]
    assert "$ROOT" not in deck
    assert f".include {tmp_path / 'ota.spice'}" in lines
    assert loop_schematic.WIRE_LOADS in lines
    # the wire loads come before the control block, and the header first
    assert lines.index(loop_schematic.WIRE_LOADS) < lines.index(".control")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"


def test_deck_without_operating_point_print_fails(tmp_path):
    loop = tmp_path / "loop.sp"
    loop.write_text("title\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError):
        loop_schematic.build_deck(tmp_path / "header.spice", tmp_path / "ota.spice", loop)


def test_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.lib\n")
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* empty\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, str(ROOT / "benches/loop_schematic.py")], env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
