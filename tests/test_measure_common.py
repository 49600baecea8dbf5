import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure_common  # noqa: E402
from synthetic import GOOD_LEVELS, write_levels  # noqa: E402


def test_crossing_finds_edge_and_direction():
    time = np.linspace(0, 1, 101)
    ramp_up = time.copy()
    assert measure_common.crossing(time, ramp_up, 0.25, rising=True) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        measure_common.crossing(time, ramp_up, 0.25, rising=False)
    pulse = np.where((time > 0.2) & (time < 0.6), 1.0, 0.0)
    assert measure_common.crossing(time, pulse, 0.5, rising=False) == pytest.approx(0.595, abs=0.006)
    assert measure_common.crossing(time, pulse, 0.5, rising=True) == pytest.approx(0.205, abs=0.006)


def test_value_at_refuses_outside():
    time = np.array([0.0, 1.0])
    assert measure_common.value_at(time, np.array([0.0, 2.0]), 0.25) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        measure_common.value_at(time, np.array([0.0, 2.0]), 1.5)


def test_span_counts_peak_to_peak():
    time = np.linspace(0, 1, 1001)
    wave = 0.001 * np.sin(2 * math.pi * 3 * time)
    assert measure_common.span(time, wave, 0.0, 1.0) == pytest.approx(0.002, rel=1e-3)
    assert measure_common.span(time, wave, 0.0, 0.05) < 0.001


def test_settled_after_exponential():
    tau = 1e-7
    time = np.linspace(0, 2e-6, 200001)
    wave = np.exp(-time / tau)
    result = measure_common.settled_after(time, wave, 0.0, 0.01, 0.0)
    assert result == pytest.approx(tau * math.log(100), rel=1e-3)
    # twice the time constant doubles the answer
    assert measure_common.settled_after(time, np.exp(-time / (2 * tau)), 0.0, 0.01, 0.0) == pytest.approx(
        2 * tau * math.log(100), rel=1e-3)


def test_settled_after_never():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure_common.Guard):
        measure_common.settled_after(time, np.ones(11), 0.0, 0.1, 0.0)


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure_common.read_table(tmp_path / "none.dat", ["time"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(out)\n0 1\n1e-9 nan-ish\n")
    with pytest.raises(ValueError):
        measure_common.read_table(garbled, ["time", "v(out)"])
    short = tmp_path / "short.dat"
    short.write_text("time out\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        measure_common.read_table(short, ["time", "col"])


def test_read_table_node_names(tmp_path):
    path = tmp_path / "nodes.dat"
    path.write_text("time v(out) ibias\n0 0.8 1e-6\n1e-9 0.7 2e-6\n")
    table = measure_common.read_table(path, ["time", "out", "ibias"])
    assert table["out"][1] == pytest.approx(0.7)
    assert table["ibias"][1] == pytest.approx(2e-6)


def test_read_table_plot_prefix(tmp_path):
    path = tmp_path / "plot.dat"
    path.write_text("frequency ac8.a_re i_re\n1e4 0.2 0.9\n2e4 0.1 0.8\n")
    table = measure_common.read_table(path, ["frequency", "a_re", "i_re"])
    assert table["a_re"][0] == pytest.approx(0.2)


def test_read_levels_names(tmp_path):
    path = tmp_path / "op.txt"
    write_levels(path, GOOD_LEVELS)
    levels = measure_common.read_levels(path)
    assert levels == pytest.approx(GOOD_LEVELS)


def test_read_levels_extracted_names(tmp_path):
    # an extracted core flattens xota.tail into xota_tail
    path = tmp_path / "op.txt"
    write_levels(path, GOOD_LEVELS, prefix="xo_core.xota_")
    assert measure_common.read_levels(path) == pytest.approx(GOOD_LEVELS)


def test_read_levels_missing_garbled_and_doubled(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure_common.read_levels(tmp_path / "none.txt")
    for text in ("v(o_out) = 3.0e-01\nv(o_x) 3.0e-01\n", "v(o_out) = high\n", "",
                 "v(o_out) = 0.3\nv(xopen.out) = 0.3\n", "v(o_out) = nan\n"):
        path = tmp_path / "bad.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            measure_common.read_levels(path)
