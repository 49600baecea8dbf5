import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import measure  # noqa: E402
import measure_common  # noqa: E402
import measure_supply  # noqa: E402
from synthetic import VDD, readout_waves, write_table  # noqa: E402

VPIX = 3.3
T0 = 2.5e-6
STEP = 0.25
CLEAN_OUT = measure_common.VREF - 2 * STEP


def run(change=0.0, supply=None, phase=0, ripple=0.01, step=STEP, out_final=None):
    """A readout whose out is change off the clean one, with ripple of the given phase at pd
    release on one supply."""
    if out_final is None:
        out_final = CLEAN_OUT + change
    table = readout_waves(step=step, out_final=out_final, t0=T0)
    time = table["time"]
    sine = ripple * np.sin(2 * np.pi * 1e6 * (time - T0) + np.radians(phase))
    table["vdd"] = VDD + (sine if supply == "vdd" else 0 * time)
    table["vpix"] = VPIX + (sine if supply == "vpix" else 0 * time)
    table["vdd_logic"] = np.full_like(time, VDD)
    return table


def runs_of(vdd_changes, vpix_changes):
    runs = {}
    for name, changes in (("vdd", vdd_changes), ("vpix", vpix_changes)):
        for phase, change in zip(measure_supply.PHASES, changes):
            runs[(name, phase)] = run(change, name, phase)
    return runs


def write_folder(folder, vdd_changes, vpix_changes):
    write_table(folder / "supply_clean.dat", run())
    for (name, phase), table in runs_of(vdd_changes, vpix_changes).items():
        write_table(folder / f"supply_{name}_{phase}.dat", table)


VDD_CHANGES = [0.02e-3, -0.04e-3, 0.01e-3, 0.03e-3]
VPIX_CHANGES = [13.5e-3, -9.0e-3, 2.0e-3, -6.0e-3]


# KNOWN ANSWERS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_both_orders(order):
    vdd, vpix = VDD_CHANGES[::order], VPIX_CHANGES[::order]
    figures = measure_supply.supply(run(), runs_of(vdd, vpix), VDD / 2)
    assert figures["vdd_mv"] == pytest.approx(0.04, abs=1e-4)
    assert figures["vpix_mv"] == pytest.approx(13.5, abs=1e-3)
    # 0.5 mV of out from 10 mV of ripple scaled by 13.5 mV
    assert figures["vpix_ripple_mv"] == pytest.approx(10 * 0.5 / 13.5, rel=1e-3)
    for phase, change in zip(measure_supply.PHASES, vpix):
        assert figures[f"vpix_{phase}_mv"] == pytest.approx(change * 1e3, abs=1e-3)


def test_any_phase_of_a_shifted_sine():
    # c + A cos(phase - 30 deg) with A = 12 mV and c = 0.3 mV peaks at 12.3 mV between the
    # sampled phases, where the largest sample is 10.69 mV
    changes = [(0.3 + 12 * np.cos(np.radians(phase - 30))) * 1e-3 for phase in measure_supply.PHASES]
    figures = measure_supply.supply(run(), runs_of(VDD_CHANGES, changes), VDD / 2)
    assert figures["vpix_any_phase_mv"] == pytest.approx(12.3, abs=1e-3)
    assert figures["vpix_mv"] == pytest.approx(0.3 + 12 * np.cos(np.radians(30)), abs=1e-3)


def test_folder_through_the_dispatch(tmp_path, capsys):
    write_folder(tmp_path, VDD_CHANGES, VPIX_CHANGES)
    assert measure.main(["supply", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vpix_mv"]) == pytest.approx(13.5, abs=1e-3)
    assert float(printed["vdd_mv"]) == pytest.approx(0.04, abs=1e-4)


# INPUTS THAT MUST FAIL

def test_missing_phase_file_fails(tmp_path):
    write_folder(tmp_path, VDD_CHANGES, VPIX_CHANGES)
    (tmp_path / "supply_vpix_180.dat").unlink()
    with pytest.raises(FileNotFoundError):
        measure_supply.supply_from_folder(tmp_path, VDD / 2)


def test_garbled_phase_file_fails(tmp_path):
    write_folder(tmp_path, VDD_CHANGES, VPIX_CHANGES)
    path = tmp_path / "supply_vdd_90.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure_supply.supply_from_folder(tmp_path, VDD / 2)


def test_missing_run_fails():
    runs = runs_of(VDD_CHANGES, VPIX_CHANGES)
    del runs[("vdd", 270)]
    with pytest.raises(ValueError):
        measure_supply.supply(run(), runs, VDD / 2)


def test_ripple_on_the_wrong_supply_fails():
    runs = runs_of(VDD_CHANGES, VPIX_CHANGES)
    runs[("vpix", 90)] = run(0.0, "vdd", 90)
    with pytest.raises(ValueError):
        measure_supply.supply(run(), runs, VDD / 2)


def test_ripple_of_the_wrong_phase_fails():
    runs = runs_of(VDD_CHANGES, VPIX_CHANGES)
    runs[("vpix", 90)] = run(0.0, "vpix", 270)
    with pytest.raises(ValueError):
        measure_supply.supply(run(), runs, VDD / 2)


def test_ripple_of_half_the_amplitude_fails():
    runs = runs_of(VDD_CHANGES, VPIX_CHANGES)
    runs[("vdd", 0)] = run(0.0, "vdd", 0, ripple=0.005)
    with pytest.raises(ValueError):
        measure_supply.supply(run(), runs, VDD / 2)


# CIRCUIT THAT DID NOT WORK

def test_run_without_a_step_prints_nothing(tmp_path, capsys):
    write_folder(tmp_path, VDD_CHANGES, VPIX_CHANGES)
    dead = run(step=0.0, out_final=measure_common.VREF, supply="vpix", phase=0)
    write_table(tmp_path / "supply_vpix_0.dat", dead)
    assert measure.main(["supply", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("guard:")
    assert " = " not in printed


def test_out_away_from_its_level_is_guarded():
    runs = runs_of(VDD_CHANGES, VPIX_CHANGES)
    runs[("vdd", 180)] = run(supply="vdd", phase=180, out_final=CLEAN_OUT + 0.05)
    with pytest.raises(measure_common.Guard):
        measure_supply.supply(run(), runs, VDD / 2)


def test_dead_clean_readout_is_guarded():
    with pytest.raises(measure_common.Guard):
        measure_supply.supply(run(out_final=0.014), runs_of(VDD_CHANGES, VPIX_CHANGES), VDD / 2)


def test_no_response_to_vpix_gives_no_ripple_limit():
    with pytest.raises(measure_common.Guard):
        measure_supply.supply(run(), runs_of(VDD_CHANGES, [0.0] * 4), VDD / 2)
