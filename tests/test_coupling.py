import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases" / "coupling"
SCRIPT = ROOT / "benches" / "coupling.py"


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# KNOWN SUMS

def test_known_sum_over_both_orders_and_units():
    # x to out: 0.5f + 2.5e-16 (nodes swapped) + 100aF (upper case); x to ota_out 0.2 fF
    parts, total = coupling.coupling(CASES / "known.spice")
    assert parts["out"] == pytest.approx(0.85, abs=1e-9)
    assert parts["ota_out"] == pytest.approx(0.2, abs=1e-9)
    assert total == pytest.approx(1.05, abs=1e-9)


def test_script_prints_both_parts_and_total():
    code, figures = run(CASES / "known.spice")
    assert code == 0
    assert figures == pytest.approx({"x_out_ff": 0.85, "x_ota_out_ff": 0.2, "total_ff": 1.05})


@pytest.mark.parametrize("word, farad", [("0.5f", 0.5e-15), ("1e-15", 1e-15), ("2.5E-16", 2.5e-16),
                                         ("100aF", 1e-16), ("1.2p", 1.2e-12), ("3meg", 3e6),
                                         ("4m", 4e-3), (".5fF", 0.5e-15)])
def test_spice_values(word, farad):
    assert coupling.spice_value(word) == pytest.approx(farad, rel=1e-12)


@pytest.mark.parametrize("word", ["about0.3f", "0.3x", "1e", "f", ""])
def test_garbled_values(word):
    with pytest.raises(ValueError):
        coupling.spice_value(word)


# FAILURES

@pytest.mark.parametrize("case", ["no_x.spice", "garbled.spice", "schematic.spice", "missing.spice"])
def test_unreadable_netlist_fails(case):
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(CASES / case)
    code, figures = run(CASES / case)
    assert code != 0
    assert figures == {}


def test_other_cell_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(CASES / "known.spice", cell="ota")


def test_capacitor_with_extra_words_fails(tmp_path):
    path = tmp_path / "extra.spice"
    path.write_text(".subckt core x out ota_out\nC1 x out 1f m=2\n.ends\n")
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(path)


def test_unterminated_subcircuit_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt core x out ota_out\nC1 x out 1f\n")
    with pytest.raises(coupling.NetlistError):
        coupling.coupling(path)
