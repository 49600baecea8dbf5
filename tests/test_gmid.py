import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "gmid"))
import size  # noqa: E402
import sweep  # noqa: E402

THERMAL = 0.02585  # kT/q at 27 C


def write_sweep(path, slope_factor=1.3, rows=50):
    """A weak-inversion device: ID = I0 exp(VGS / (n kT/q)), so gm/ID = 1 / (n kT/q) exactly."""
    vgs = np.linspace(0.0, 0.3, rows)
    current = 1e-9 * np.exp(vgs / (slope_factor * THERMAL))
    gm = current / (slope_factor * THERMAL)
    gds = gm / 40
    cgg = np.full(rows, 1e-14)
    cgsol = np.full(rows, 0.6e-14)
    cgdol = np.full(rows, 0.4e-14)
    gtri = 2 * current / 0.1
    lines = ["v-sweep id gm gds cgg cgsol cgdol gtri"]
    lines += [" ".join(f"{value:.7e}" for value in row)
              for row in zip(vgs, current, gm, gds, cgg, cgsol, cgdol, gtri)]
    path.write_text("\n".join(lines) + "\n")


def test_derive_weak_inversion(tmp_path):
    raw = tmp_path / "dev.dat"
    write_sweep(raw)
    table = sweep.derive(sweep.read_sweep(raw))
    assert np.allclose(table["gm_id"], 1 / (1.3 * THERMAL), rtol=1e-5)
    assert np.allclose(table["gain"], 40, rtol=1e-5)
    # fT counts the overlaps: 10 fF of cgg plus 6 and 4 fF of overlap is 20 fF in all
    assert table["ft"][0] == pytest.approx(table["gm_id"][0] * 1e-9 / (2 * math.pi * 2e-14), rel=1e-5)
    # per-width figures divide by the 10 um sweep width, in A/m and S/m
    assert table["id_w"][0] == pytest.approx(1e-9 / 10e-6, rel=1e-5)


def test_read_sweep_rejects_garbled(tmp_path):
    raw = tmp_path / "bad.dat"
    raw.write_text("v-sweep id gm gds cgg cgsol cgdol gtri\n0 1 2 3 4 5 6\n")
    with pytest.raises(ValueError):
        sweep.read_sweep(raw)
    missing = tmp_path / "missing.dat"
    with pytest.raises(FileNotFoundError):
        sweep.read_sweep(missing)
    nan = tmp_path / "nan.dat"
    write_sweep(nan)
    nan.write_text(nan.read_text().replace("e-09", "nan", 1))
    with pytest.raises(ValueError):
        sweep.read_sweep(nan)


def write_table(folder, device="lv_nmos", corner="tt"):
    """Two lengths; gm/ID falls from 25 to 5 while ID/W rises, and G_triode/W = 2 ID/W."""
    lines = ["l,vgs,gm_id,id_w,ft,gain,gtri_w"]
    for length, scale in (("1u", 1.0), ("2u", 0.5)):
        for index in range(21):
            gm_id = 25 - index
            id_w = scale * (26 - gm_id) * 0.1
            lines.append(f"{length},{0.2 + 0.02 * index},{gm_id},{id_w},1e9,30,{2 * id_w}")
    path = Path(folder) / f"{device}_{corner}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_size_known_width(tmp_path):
    write_table(tmp_path)
    # gm/ID 15 at L = 1 um: ID/W = 1.1 A/m, so 11 uA needs 10 um
    result = size.size("lv_nmos", "tt", 1.0, 15, 11e-6, tmp_path)
    assert result["w_um"] == pytest.approx(10.0, rel=1e-6)
    assert result["gm_us"] == pytest.approx(165.0)
    # twice the length halves ID/W, so the width doubles
    assert size.size("lv_nmos", "tt", 2.0, 15, 11e-6, tmp_path)["w_um"] == pytest.approx(20.0, rel=1e-6)


def test_triode_width(tmp_path):
    write_table(tmp_path)
    # G_triode/W = 2.2 S/m at gm/ID 15, so 22 uS takes 10 um
    assert size.triode_width("tt", 1.0, 15, 22e-6, tmp_path) == pytest.approx(10.0, rel=1e-6)


def test_size_refuses_out_of_range_and_garbled(tmp_path):
    write_table(tmp_path)
    with pytest.raises(ValueError):
        size.size("lv_nmos", "tt", 1.0, 40, 1e-6, tmp_path)
    with pytest.raises(ValueError):
        size.size("lv_nmos", "tt", 3.0, 15, 1e-6, tmp_path)
    (tmp_path / "lv_pmos_tt.csv").write_text("l,vgs,gm_id\n1u,0.3,15\n")
    with pytest.raises(ValueError):
        size.size("lv_pmos", "tt", 1.0, 15, 1e-6, tmp_path)
    with pytest.raises(FileNotFoundError):
        size.size("hv_pmos", "tt", 1.0, 15, 1e-6, tmp_path)


import sizing  # noqa: E402


def test_netlist_sizes_known(tmp_path):
    cell = tmp_path / "demo.spice"
    cell.write_text(".subckt demo a b\n* comment\nXM1 a b 0 0 sg13_lv_nmos w=10u l=1u ng=2\n"
                    "Xw a 0 cparasitic c=3f\n.ends\n")
    assert sizing.netlist_sizes(cell) == {"XM1": (10.0, 1.0)}
    broken = tmp_path / "broken.spice"
    broken.write_text("XM1 a b 0 0 sg13_lv_nmos l=1u\n")
    with pytest.raises(ValueError):
        sizing.netlist_sizes(broken)


def test_sizing_flags_a_wrong_width(tmp_path, monkeypatch):
    write_table(tmp_path)
    cells = tmp_path / "cells"
    cells.mkdir()
    # gm/ID 15 at L = 1 um and 11 uA needs 10 um
    monkeypatch.setattr(sizing, "TARGETS", [("demo", "XM1", "lv_nmos", 1.0, 15.0, 11.0)])
    (cells / "demo.spice").write_text("XM1 a b 0 0 sg13_lv_nmos w=10u l=1u\n")
    assert sizing.check(cells, tmp_path)[1] == []
    (cells / "demo.spice").write_text("XM1 a b 0 0 sg13_lv_nmos w=20u l=1u\n")
    assert len(sizing.check(cells, tmp_path)[1]) == 1
    (cells / "demo.spice").write_text("XM1 a b 0 0 sg13_lv_nmos w=5u l=1u\n")
    assert len(sizing.check(cells, tmp_path)[1]) == 1
