import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import results_table  # noqa: E402

CASES = ROOT / "tests/cases/results"
SETTLE = "Settling error 1 us after amplify begins, 250 mV column step, waking from power-down"
LINEARITY = "Deviation from a best-fit line, referred to the column, 0 to 250 mV input"


def test_signoff_table_rows():
    rows = results_table.read_signoff_table(CASES / "table.md")
    assert rows[SETTLE]["Worst"] == "0.22246"
    assert rows[SETTLE]["Where"] == "ff_hot"
    assert rows["CDS gain"]["Limit"] == "at least 1.96, at most 2.04"


def test_status_words():
    rows = results_table.read_signoff_table(CASES / "table.md")
    assert results_table.status_of(rows[SETTLE]["Status"]) == "met"
    assert results_table.status_of(rows[LINEARITY]["Status"]) == "unmet (stretch)"
    model = "Real-number model against the transistors on the settled output"
    assert results_table.status_of(rows[model]["Status"]) == "not measured"
    with pytest.raises(results_table.TableError):
        results_table.status_of("passed")


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_signoff_table(CASES / "table_garbled.md")
    with pytest.raises(results_table.TableError):
        results_table.read_signoff_table(tmp_path / "table.md")


def test_printed_figures():
    figures = results_table.printed_figures(CASES / "command.log")
    assert figures == {"error_mv": 0.0174, "gain": 1.9951}
    with pytest.raises(results_table.TableError):
        results_table.printed_figures(CASES / "command_garbled.log")


def test_corner_figures_need_every_corner(tmp_path):
    for corner in results_table.CORNERS[:-1]:
        folder = tmp_path / "lemcds/spec/model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "command.log", folder / "command.log")
    with pytest.raises(results_table.TableError):
        results_table.corner_figures(tmp_path, "model", "command.log", ["error_mv"])
    folder = tmp_path / "lemcds/spec/model" / results_table.CORNERS[-1]
    folder.mkdir(parents=True)
    shutil.copy(CASES / "command.log", folder / "command.log")
    rows = results_table.corner_figures(tmp_path, "model", "command.log", ["error_mv", "gain"])
    assert rows[0] == ["tt", "0.0174", "1.995"]
    with pytest.raises(results_table.TableError):
        results_table.corner_figures(tmp_path, "model", "command.log", ["tau_ns"])


def test_every_row_of_the_configurations_has_a_source():
    for config in results_table.CONFIGS:
        for row in results_table.read_config(ROOT / config):
            assert row["bench"] in results_table.SOURCES, row["name"]


def test_corner_figures_of_another_run(tmp_path):
    for corner in results_table.CORNERS:
        folder = tmp_path / "lemcds.sim.supply/spec/supply" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "command.log", folder / "post.log")
    rows = results_table.corner_figures(tmp_path, "supply", "post.log", ["gain"], run="lemcds.sim.supply")
    assert [row[1] for row in rows] == ["1.995"] * 4
    with pytest.raises(results_table.TableError):
        results_table.corner_figures(tmp_path, "supply", "post.log", ["gain"])


def test_every_condition_names_a_row():
    names = {row["name"] for config in results_table.CONFIGS for row in results_table.read_config(ROOT / config)}
    assert set(results_table.CONDITIONS) <= names
    assert {"closed_loop_bandwidth", "active_power"} <= set(results_table.CONDITIONS)
