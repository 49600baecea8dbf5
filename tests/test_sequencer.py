import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
PARAMS = ROOT / "model/params/tt.params"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_start_handshake(tmp_path):
    image = tmp_path / "start.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb/sequencer_start_tb.sv"),
                    str(ROOT / "rtl/sequencer.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert "FAIL" not in result.stdout, result.stdout
    assert "PASS sequencer start handshake" in result.stdout


# COUNT PARSER

def test_read_count_known_answers():
    assert logic.read_count((CASES / "logic/bench_failures.txt").read_text(), "failures") == 3
    assert logic.read_count((CASES / "logic/reset_unknowns.txt").read_text(), "unknowns") == 2


def test_read_count_wrong_name_is_missing():
    with pytest.raises(logic.BenchError, match="no 'unknowns = N' line"):
        logic.read_count((CASES / "logic/bench_failures.txt").read_text(), "unknowns")


def test_read_count_stopped_run():
    with pytest.raises(logic.BenchError, match="no 'failures = N' line"):
        logic.read_count((CASES / "logic/bench_stopped.txt").read_text(), "failures")


def test_read_count_garbled():
    with pytest.raises(logic.BenchError, match="unparsed line"):
        logic.read_count((CASES / "logic/bench_garbled.txt").read_text(), "failures")


def test_read_count_repeated():
    with pytest.raises(logic.BenchError, match="2 'failures = N' lines"):
        logic.read_count((CASES / "logic/bench_repeated.txt").read_text(), "failures")


def test_fatal_run_is_an_error(tmp_path):
    (tmp_path / "stop.sv").write_text('module stop; initial $fatal(1, "stopped"); endmodule\n')
    with pytest.raises(logic.BenchError):
        logic.simulate("stop", [str(tmp_path / "stop.sv")], tmp_path, "failures")


def test_missing_parameter_file_prints_no_failures(tmp_path, capsys):
    status = logic.main(["--folder", str(tmp_path), "--params", str(tmp_path / "none.params")])
    printed = capsys.readouterr().out
    assert status == 1
    assert "failures =" not in printed
    assert "no model parameter file" in printed


# TESTBENCHES

def test_sequencer_bench(tmp_path):
    shutil.copyfile(PARAMS, tmp_path / "column_model.params")
    failures = logic.simulate("sequencer_tb", logic.BENCH_SOURCES, tmp_path, "failures")
    assert failures == 0, (tmp_path / "sequencer_tb.log").read_text()


def test_reset_test(tmp_path):
    unknowns = logic.simulate("sequencer_reset_tb", logic.RESET_SOURCES, tmp_path, "unknowns")
    assert unknowns == 0, (tmp_path / "sequencer_reset_tb.log").read_text()


def test_reset_test_catches_unreset_register(tmp_path):
    copy = tmp_path / "rtl/sequencer.sv"
    copy.parent.mkdir()
    shutil.copyfile(ROOT / "rtl/sequencer.sv", copy)
    patch = CASES / "sequencer_valid_unreset.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    sources = ["tb/sequencer_reset_tb.sv", str(copy)]
    unknowns = logic.simulate("sequencer_reset_tb", sources, tmp_path, "unknowns")
    log = (tmp_path / "sequencer_reset_tb.log").read_text()
    assert unknowns == 1, log
    assert "UNKNOWN valid" in log
