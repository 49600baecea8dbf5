import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
from synthetic import column_readout, write_table  # noqa: E402


def test_command_line_settle(tmp_path):
    write_table(tmp_path / "settle.dat", column_readout())
    write_table(tmp_path / "settle_late.dat", column_readout(delay=3e-6))
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "settle",
                             "--folder", str(tmp_path), "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_mv"]) == pytest.approx(0.3, abs=0.01)


def test_command_line_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "settle",
                             "--folder", str(tmp_path), "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0


def test_column_command_needs_pixel_supply(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "column", "--folder", str(tmp_path),
                             "--vdd", "1.2"], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
