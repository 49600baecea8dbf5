import os
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_reports as reports  # noqa: E402
import sequencer_flow as run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# ROUTER VIOLATIONS

def test_violations_after_the_last_pass():
    # passes leave 42, 17, 5 and 0
    assert reports.route_violations(read("route_clean.log")) == 0


def test_violations_left_by_the_last_pass():
    assert reports.route_violations(read("route_left.log")) == 2


def test_violations_garbled_count_fails():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.route_violations(read("route_garbled.log"))


def test_violations_missing_count_fails():
    with pytest.raises(reports.ReportError, match="no violation count"):
        reports.route_violations(read("route_no_count.log"))


# SLACK AT EACH CORNER

def test_corner_slacks_from_the_flow():
    slacks = reports.corner_slacks(read("corners.rpt"))
    assert slacks == {("slow", "setup"): 39.2704, ("slow", "hold"): 0.363,
                      ("fast", "setup"): 39.5923, ("fast", "hold"): 0.121}


def test_worse_corner_slow_for_setup_fast_for_hold():
    slacks = reports.corner_slacks(read("corners.rpt"))
    assert reports.worst(slacks, "setup") == 39.2704
    assert reports.worst(slacks, "hold") == 0.121


def test_worse_corner_fast_for_setup_slow_for_hold():
    # fast sections first, and a negative hold slack at slow
    slacks = reports.corner_slacks(read("corners_swapped.rpt"))
    assert reports.worst(slacks, "setup") == 3.25
    assert reports.worst(slacks, "hold") == -0.04


@pytest.mark.parametrize("case", ["corners_garbled.rpt", "corners_no_paths.rpt"])
def test_unparsed_slack_line_fails(case):
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.corner_slacks(read(case))


def test_missing_corner_fails():
    with pytest.raises(reports.ReportError, match="no hold slack at the fast corner"):
        reports.corner_slacks(read("corners_no_fast_hold.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.figures(CASES / "route_clean.log", tmp_path / "6_corners.rpt")


# THE COMMAND
# A stand-in for the flow's Makefile places the case reports where the flow writes them, stops or
# hangs.

def stand_in(tmp_path, monkeypatch, recipe):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n" + textwrap.indent(recipe, "\t"))
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setattr(run, "WORK", tmp_path / "work")


def placed(route, corners):
    logs = "$(WORK_HOME)/logs/" + run.RESULTS
    found = "$(WORK_HOME)/reports/" + run.RESULTS
    return (f"mkdir -p {logs} {found}\ncp {CASES / route} {logs}/5_2_route.log\n"
            f"cp {CASES / corners} {found}/6_corners.rpt\n")


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, placed("route_left.log", "corners_swapped.rpt"))
    assert run.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["route_violations = 2", "setup_slack_ns = 3.25", "hold_slack_ns = -0.04"]


def test_command_stopped_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, placed("route_clean.log", "corners.rpt") + "exit 2\n")
    assert run.main() != 0
    assert " = " not in capsys.readouterr().out


def test_command_garbled_report_prints_no_figure(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, placed("route_clean.log", "corners_garbled.rpt"))
    assert run.main() != 0
    assert " = " not in capsys.readouterr().out


def test_command_time_out_prints_no_figure(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, placed("route_clean.log", "corners.rpt") + "sleep 30\n")
    monkeypatch.setattr(run, "TIME_OUT_S", 1)
    assert run.main() != 0
    out = capsys.readouterr().out
    assert "longer than" in out and " = " not in out


def test_command_without_the_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(run, "WORK", tmp_path / "work")
    assert run.main() != 0
    assert " = " not in capsys.readouterr().out
