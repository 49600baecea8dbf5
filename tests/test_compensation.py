import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/compensation"
sys.path.insert(0, str(ROOT / "benches"))
import compensation  # noqa: E402

OTA = (ROOT / "cells/ota.spice").read_text()


# VARIANT WRITER

@pytest.mark.parametrize("variant", list(compensation.VARIANTS))
def test_variant_changes_only_xm12(variant):
    replacement = compensation.VARIANTS[variant][1]
    before = OTA.splitlines()
    after = compensation.write_variant(OTA, replacement).splitlines()
    assert len(after) == len(before)
    changed = [i for i, (old, new) in enumerate(zip(before, after)) if old != new]
    if replacement is None:
        assert changed == []
    else:
        assert len(changed) == 1
        assert before[changed[0]].startswith("XM12 n1 vg12 nz ")
        assert after[changed[0]] == replacement


def test_variants_keep_m12_nodes():
    for _, replacement in compensation.VARIANTS.values():
        if replacement is not None:
            words = replacement.split()
            assert "n1" in words[1:4] and "nz" in words[1:4]
            assert "vg12" not in words


def test_variant_without_xm12_fails():
    text = "\n".join(line for line in OTA.splitlines() if not line.startswith("XM12 "))
    with pytest.raises(ValueError, match="0 times"):
        compensation.write_variant(text, compensation.VARIANTS["rppd"][1])


def test_variant_with_two_xm12_lines_fails():
    line = next(line for line in OTA.splitlines() if line.startswith("XM12 "))
    text = OTA.replace(line, line + "\n" + line.replace("XM12", "xm12"))
    with pytest.raises(ValueError, match="2 times"):
        compensation.write_variant(text, compensation.VARIANTS["gate_vdd"][1])


def test_xm12_in_a_comment_is_not_the_device():
    text = OTA.replace("* COMPENSATION", "* COMPENSATION\n* XM12 moved")
    after = compensation.write_variant(text, compensation.VARIANTS["rppd"][1])
    assert "* XM12 moved" in after.splitlines()
    assert compensation.VARIANTS["rppd"][1] in after.splitlines()


# DECK AND CONFIGURATION

LOOP = (ROOT / "benches/loop.sp").read_text()


def test_deck_prints_gm6_and_g12_after_the_operating_point():
    lines = compensation.write_deck(LOOP, None).splitlines()
    printed = [i for i, line in enumerate(lines) if "> op_" in line]
    assert len(printed) == 1
    assert "xm6" in lines[printed[0] + 1] and "[gm]" in lines[printed[0] + 1]
    assert "xm12" in lines[printed[0] + 2] and "[gds]" in lines[printed[0] + 2]
    assert "> r12_{$case}.txt" in lines[printed[0] + 3]
    assert not any("r12_probe" in line for line in lines)


def test_resistor_deck_reads_a_probe_of_the_same_size():
    replacement = compensation.VARIANTS["rppd"][1]
    lines = compensation.write_deck(LOOP, replacement).splitlines()
    probe = [line for line in lines if line.startswith("XR12_probe")]
    assert probe == ["XR12_probe r12_probe 0 0 rppd w=0.5u l=28.2u b=0"]
    assert lines.index(probe[0]) < lines.index(".control")
    assert any("1e-06 / v(r12_probe)" in line for line in lines)
    assert not any("xm12" in line for line in lines)


def test_deck_without_operating_point_print_fails():
    with pytest.raises(ValueError):
        compensation.write_deck("title\n.control\nop\n.endc\n.end\n", None)


def test_config_names_the_variant():
    config = (ROOT / "signoff/lemcds.toml").read_text()
    text = compensation.write_config(config, "compensation_rppd", "build/compensation/rppd/ota.spice",
                                     "build/compensation/rppd/loop.sp")
    parsed = tomllib.loads(text)
    assert parsed["name"] == "compensation_rppd"
    cells = [cell for cell in parsed["cell"] if cell.get("schematic")]
    assert [(cell["name"], cell["schematic"]) for cell in cells] == [("ota", "build/compensation/rppd/ota.spice")]
    bench = next(bench for bench in parsed["bench"] if bench["name"] == "loop_schematic")
    assert bench["command"] == "python3 benches/compensation.py bench build/compensation/rppd/loop.sp"
    assert text.count("\n") == config.count("\n") + 2


def test_config_without_loop_schematic_command_fails():
    config = (ROOT / "signoff/lemcds.toml").read_text().replace("benches/loop_schematic.py", "benches/other.py")
    with pytest.raises(ValueError, match="found 0 times"):
        compensation.write_config(config, "x", "ota.spice", "loop.sp")


# FIGURES

def test_r12_gm6_known_ratio(tmp_path):
    (tmp_path / "r12_az.txt").write_text((CASES / "r12_known.txt").read_text())
    assert compensation.r12_gm6(tmp_path, "az") == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("case", ["r12_no_g12.txt", "r12_garbled.txt", "r12_negative.txt"])
def test_r12_gm6_bad_input_fails(tmp_path, case):
    (tmp_path / "r12_az.txt").write_text((CASES / case).read_text())
    with pytest.raises(ValueError):
        compensation.r12_gm6(tmp_path, "az")


def test_r12_gm6_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        compensation.r12_gm6(tmp_path, "az")


def test_corner_without_figures_fails(tmp_path):
    (tmp_path / "command.log").write_text((CASES / "command_guard.log").read_text())
    with pytest.raises(ValueError, match="no pm_deg"):
        compensation.corner_result(tmp_path)


@pytest.mark.parametrize("order", [(60.0, 70.0, 80.0), (80.0, 70.0, 60.0), (70.0, 60.0, 80.0)])
def test_worst_amplify_in_any_order(order):
    margins = dict(zip(compensation.AMPLIFY_CASES, order), az=50.0)
    assert compensation.worst_amplify(margins) == 60.0


def test_worst_amplify_missing_case_fails():
    with pytest.raises(ValueError):
        compensation.worst_amplify({"amp030": 60.0, "amp080": 70.0, "az": 50.0})


# SPREAD

def corners(r12, az, amp):
    return {corner: {"r12_gm6": r, "pm_az": a, "pm_amp": m}
            for corner, r, a, m in zip(compensation.CORNERS, r12, az, amp)}


def test_spread_known_numbers():
    total = compensation.spread(corners([1.6, 2.4, 1.8, 2.0], [70.0, 60.0, 64.0, 66.0], [90.0, 95.0, 110.0, 100.0]))
    assert total["r12_gm6"] == pytest.approx(0.8)
    assert total["pm_az"] == pytest.approx(10.0)
    assert total["pm_amp"] == pytest.approx(20.0)


def test_spread_same_in_reverse_order():
    forward = compensation.spread(corners([1.6, 2.4, 1.8, 2.0], [70.0, 60.0, 64.0, 66.0], [90.0, 95.0, 110.0, 100.0]))
    backward = compensation.spread(corners([2.0, 1.8, 2.4, 1.6], [66.0, 64.0, 60.0, 70.0], [100.0, 110.0, 95.0, 90.0]))
    assert forward == pytest.approx(backward)


def test_spread_missing_corner_fails():
    results = corners([1.6, 2.4, 1.8, 2.0], [70.0, 60.0, 64.0, 66.0], [90.0, 95.0, 110.0, 100.0])
    del results["ss_hot"]
    with pytest.raises(ValueError, match="ss_hot"):
        compensation.spread(results)


def test_spread_non_finite_fails():
    with pytest.raises(ValueError):
        compensation.spread(corners([1.6, float("nan"), 1.8, 2.0], [70.0] * 4, [90.0] * 4))


def test_table_rows_and_spread():
    by_corner = corners([1.6, 2.4, 1.8, 2.0], [70.0, 60.0, 64.0, 66.0], [90.0, 95.0, 110.0, 100.0])
    text = compensation.rst({variant: by_corner for variant in compensation.VARIANTS}, compensation.sizes_of())
    lines = text.splitlines()
    assert "make compensation (benches/compensation.py)" in lines[0]
    spread_row = lines.index("     - spread")
    assert lines[spread_row + 1:spread_row + 4] == ["     - 0.80", "     - 10.0", "     - 20.0"]
    assert text.count("     - spread") == len(compensation.VARIANTS)


def test_match_outside_tolerance_fails():
    def at_tt(g12):
        return {"tt": {"g12": g12}}
    compensation.check_match({"tracking": at_tt(69e-6), "gate_vdd": at_tt(70e-6), "rppd": at_tt(68e-6)})
    with pytest.raises(ValueError, match="rppd"):
        compensation.check_match({"tracking": at_tt(69e-6), "gate_vdd": at_tt(69e-6), "rppd": at_tt(66e-6)})


# COMMAND BENCH

def test_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.lib\n")
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* empty\n")
    deck = tmp_path / "loop.sp"
    deck.write_text(compensation.write_deck(LOOP, None))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, str(ROOT / "benches/compensation.py"), "bench", str(deck)],
                            env=env, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "ngspice failed" in result.stdout
    assert "pm_deg" not in result.stdout
