import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import model_sweep as sweep  # noqa: E402

CASES = ROOT / "tests/cases/model"
MODEL_SOURCES = [str(ROOT / "model/column_model.sv"), str(ROOT / "model/replay_tb.sv")]


# SYNTHETIC AMPLIFY RESPONSE

def slewed_step(time, t_amp, start, goal, slew_v_per_us, tau_ns):
    """A step from start to goal at t_amp: a ramp at the slew rate until the error is slew * tau,
    then an exponential with tau."""
    slew, tau = slew_v_per_us * 1e6, tau_ns * 1e-9
    error0 = goal - start
    knee = max(abs(error0) - slew * tau, 0.0) / slew
    elapsed = np.clip(time - t_amp, 0.0, None)
    ramp = start + np.sign(error0) * slew * np.minimum(elapsed, knee)
    tail = goal - np.sign(error0) * min(abs(error0), slew * tau) * np.exp(-(elapsed - knee) / tau)
    return np.where(elapsed <= knee, ramp, tail)


@pytest.mark.parametrize("slew, tau, start, col_step", [
    (2.0, 40.0, 0.8, 0.2),     # falling, slow slew and long tau
    (8.0, 15.0, 0.8, 0.2),     # falling, fast slew and short tau
    (3.0, 25.0, 0.3, -0.25),   # rising
])
def test_settling_fit_known_answer(slew, tau, start, col_step):
    time = np.arange(0, 1.5e-6, 0.1e-9)
    t_amp, v_sig, gain, offset, vref = 0.2e-6, 1.2, 2.0, 1e-3, 0.8
    col = np.where(time < t_amp, v_sig, v_sig + col_step)
    goal = vref - gain * col_step + offset
    out = slewed_step(time, t_amp, start, goal, slew, tau)
    fitted_slew, fitted_tau, residual = model_fit.fit_settling(time, out, col, t_amp, v_sig, gain, offset, vref)
    assert fitted_slew == pytest.approx(slew, rel=0.03)
    assert fitted_tau == pytest.approx(tau, rel=0.03)
    assert residual < 1e-3


def test_settling_fit_sees_the_droop():
    time = np.arange(0, 1.5e-6, 0.1e-9)
    t_amp, droop = 0.2e-6, -2e3   # V/s
    col = np.full_like(time, 1.2)
    out = slewed_step(time, t_amp, 0.3, 0.8, 3.0, 30.0) + droop * np.clip(time - t_amp, 0, None)
    slew, tau, residual = model_fit.fit_settling(time, out, col, t_amp, 1.2, 2.0, 0.0, 0.8, droop)
    assert slew == pytest.approx(3.0, rel=0.03)
    assert tau == pytest.approx(30.0, rel=0.03)


def test_settling_fit_refuses_a_flat_output():
    time = np.arange(0, 1.5e-6, 0.1e-9)
    col = np.full_like(time, 1.2)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_settling(time, np.full_like(time, 0.3), col, 0.2e-6, 1.2, 2.0, 0.0, 0.8)


def test_settling_fit_refuses_a_short_waveform():
    time = np.arange(0, 0.8e-6, 1e-9)
    with pytest.raises(ValueError):
        model_fit.fit_settling(time, time, time, 0.2e-6, 1.2, 2.0, 0.0, 0.8)


def test_offset_fit_known_answer():
    steps = np.array([0.05, 0.25])
    gain, vref, offset, droop, hold = 1.99, 0.8, 1.5e-3, -60.0, 5e-6
    outs = vref - gain * steps + offset + droop * hold
    assert model_fit.fit_offset(steps, outs, gain, vref, hold, droop) == pytest.approx(offset, abs=1e-9)
    # the droop's sign matters: 0.6 mV apart
    assert model_fit.fit_offset(steps, outs, gain, vref, hold, -droop) == pytest.approx(offset + 2 * droop * hold,
                                                                                       abs=1e-9)


def test_ota_offset_read_before_the_sampling_edge():
    time = np.linspace(0, 2e-6, 2001)
    vcm = np.full_like(time, 0.30)
    x = np.where(time < 1e-6, 0.302, 0.25)
    assert model_fit.ota_offset(time, x, vcm, 1e-6) == pytest.approx(2e-3, abs=1e-9)
    with pytest.raises(ValueError):
        model_fit.ota_offset(time, x, vcm, 2e-9)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    values = model_fit.read_params(CASES / "step.params")
    assert values["tau_ns"] == 40 and values["slew_v_per_us"] == 2
    model_fit.write_params(tmp_path / "copy.params", values, ["corner test"])
    assert model_fit.read_params(tmp_path / "copy.params") == values
    assert (tmp_path / "copy.params").read_text().startswith("# corner test\n")


@pytest.mark.parametrize("case", ["missing", "garbled", "garbled_value", "unknown", "repeated"])
def test_parameter_file_refused_in_python(case):
    with pytest.raises(ValueError):
        model_fit.read_params(CASES / f"{case}.params")


def test_parameter_file_missing_in_python(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_fit.read_params(tmp_path / "none.params")


# MODEL IN ICARUS

VCM = 0.35


def row_lines(pd_fall, pd_rise, col=1.2, end=None):
    """Stimulus of one row in ns: park falls 300 ns after pd, az_early at 800, az at 850, amp at 900."""
    edges = {"pd": pd_fall, "park": pd_fall + 300, "az_early": pd_fall + 800, "az": pd_fall + 850,
             "amp": pd_fall + 900}
    lines = []
    for instant in sorted(set(list(edges.values()) + [pd_fall - 100, pd_rise, end or pd_rise + 400])):
        awake = pd_fall <= instant < pd_rise
        pd = int(not awake)
        park = int(not awake or instant < edges["park"])
        az_early = int(not awake or instant < edges["az_early"])
        az = int(not awake or instant < edges["az"])
        amp = int(awake and instant >= edges["amp"])
        lines.append(f"{instant:.3f} {pd} {park} {az_early} {az} {amp} {col} 0.8 {VCM}")
    return lines


def run_model(folder, params, lines, *plusargs):
    folder.mkdir(exist_ok=True)
    shutil.copy(params, folder / "column_model.params")
    (folder / "stimulus.txt").write_text("# time_ns pd park az_early az amp col_v vref_v vcm_v\n"
                                         + "\n".join(lines) + "\n")
    image = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + MODEL_SOURCES, check=True)
    return subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=folder, capture_output=True, text=True)


@pytest.fixture(scope="module")
def step_trace(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    # row 1 ends at amp + 600 ns, row 2 is cut by pd in the middle of its slew
    # Edges fall 0.3 ns after the model's steps, so that neither waits on the other.
    lines = row_lines(100.3, 1600.3) + row_lines(2100.3, 3150.3, end=3600)
    result = run_model(folder, CASES / "step.params", lines)
    assert result.returncode == 0, result.stdout + result.stderr
    return model_fit.read_trace(folder / "trace.txt")


def at(trace, name, instant_ns):
    return float(np.interp(instant_ns * 1e-9, trace["time"], trace[name]))


def test_model_parked_and_before_wake(step_trace):
    # asleep, then park low at 400 ns but the wake delay of 600 ns not over
    for instant in (50, 450, 650):
        assert at(step_trace, "x", instant) == VCM and at(step_trace, "out", instant) == VCM
    # awake at 700 ns, x settles to vcm + 5 mV with tau 40 ns, and out follows it
    assert at(step_trace, "x", 760) == pytest.approx(VCM + 5e-3 * (1 - math.exp(-60 / 40)), abs=0.15e-3)
    assert at(step_trace, "out", 760) == pytest.approx(at(step_trace, "x", 760), abs=1e-9)


def test_model_step_slew_then_tau(step_trace):
    start = VCM + 5e-3 * (1 - math.exp(-200 / 40))    # x when az_early fell
    goal = 0.8                                         # column unchanged, offset 0
    instants = np.array([1050, 1100, 1200, 1300, 1400])
    expected = slewed_step(instants * 1e-9, 1000.3e-9, start, goal, 2.0, 40.0)
    # within one model step of 1 ns
    for instant, value in zip(instants, expected):
        assert at(step_trace, "out", instant) == pytest.approx(value, abs=1e-3), instant
    # slew and tau as given, not swapped or doubled
    assert at(step_trace, "out", 1100.3) - start == pytest.approx(0.2, abs=2e-3)
    knee = (goal - start - 80e-3) / 2e-3
    assert goal - at(step_trace, "out", 1300.3) == pytest.approx(80e-3 * math.exp(-(300 - knee) / 40), abs=0.3e-3)


def test_model_returns_to_vcm_on_pd(step_trace):
    assert at(step_trace, "out", 1650) == VCM and at(step_trace, "x", 1650) == VCM
    # row 2: amp at 3000 ns, pd rises at 3150 ns in the middle of the slew
    assert at(step_trace, "out", 3140) > 0.6
    assert at(step_trace, "out", 3151) == VCM and at(step_trace, "x", 3151) == VCM
    assert at(step_trace, "out", 3500) == VCM


def test_model_noise_seeded(tmp_path):
    lines = row_lines(100, 2100)
    quiet = run_model(tmp_path / "quiet", CASES / "noise.params", lines, "+noise=0")
    loud = run_model(tmp_path / "loud", CASES / "noise.params", lines, "+noise=1")
    again = run_model(tmp_path / "again", CASES / "noise.params", lines, "+noise=1")
    other = run_model(tmp_path / "other", CASES / "noise.params", lines, "+noise=1", "+seed=7")
    outs = {}
    for name, result in (("quiet", quiet), ("loud", loud), ("again", again), ("other", other)):
        assert result.returncode == 0, result.stdout + result.stderr
        outs[name] = at(model_fit.read_trace(tmp_path / name / "trace.txt"), "out", 2000)
    assert outs["quiet"] == pytest.approx(0.8, abs=1e-6)
    shift = outs["loud"] - outs["quiet"]
    assert shift != 0 and abs(shift) < 2 * 5 * 200e-6
    assert outs["again"] == outs["loud"]
    assert outs["other"] != outs["loud"]


@pytest.mark.parametrize("case, message", [
    ("missing", "missing parameter tau_ns"),
    ("garbled", "unparsed line"),
    ("garbled_value", "unparsed line"),
    ("unknown", "unknown parameter tau_ms"),
    ("repeated", "gain given twice"),
])
def test_model_refuses_parameter_file(tmp_path, case, message):
    result = run_model(tmp_path / case, CASES / f"{case}.params", row_lines(100, 2100))
    assert message in result.stdout + result.stderr
    assert result.returncode != 0
    assert "stimulus lines played" not in result.stdout


# REPLAY STIMULUS

def test_stimulus_puts_edges_at_their_crossings():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    table = {"time": time, "pd": np.array([1.2, 1.2, 0.0, 0.0]), "park": np.full(4, 1.2),
             "az_early": np.full(4, 1.2), "az": np.full(4, 1.2), "amp": np.array([0.0, 0.0, 0.3, 1.2]),
             "col": np.array([0.0, 1.0, 2.0, 3.0])}
    lines = model_fit.stimulus_lines(table, 0.6, 0.8, 0.3)
    rows = [line.split() for line in lines[1:]]
    assert [row[0] for row in rows] == ["0.000", "1.000", "1.500", "2.000", "2.333", "3.000"]
    assert [row[1] for row in rows] == ["1", "1", "0", "0", "0", "0"]     # pd falls at 1.5 ns
    assert [row[5] for row in rows] == ["0", "0", "0", "0", "1", "1"]     # amp rises at 2.33 ns
    assert float(rows[2][6]) == pytest.approx(1.5)


# COMMAND BENCH

def test_core_extraction_recognised():
    extracted = ".subckt core col x out\nX0 vss xota_n1 ota_out vss sg13_lv_nmos w=1u l=2u\n.ends\n"
    schematic = ".subckt core col x out\nXota x vcm out ota\n.ends\n"
    assert model.core_is_extracted(extracted)
    assert not model.core_is_extracted(schematic)
    with pytest.raises(ValueError):
        model.core_is_extracted(".subckt bias a b\n.ends\n")


def test_decks_built_from_the_committed_decks(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    gain = model.build_deck("gain", ROOT / "benches/gain.sp", header, netlist, True)
    assert gain.splitlines()[1:3] == [f".include {header}", f".include {netlist}"]
    assert f"alterparam i_flash = {model.READOUT_FLASH}" in gain and "wrdata model_readout.dat" in gain
    assert gain.count(model.REPLAY_SAVED) == 4 and "$ROOT" not in gain
    noise = model.build_deck("noise", ROOT / "benches/noise.sp", header, netlist, True)
    assert "xo_core.xota_tail" in noise and "xo_core.xota." not in noise
    assert "xo_core.xota.tail" in model.build_deck("noise", ROOT / "benches/noise.sp", header, netlist, False)


def test_command_fails_on_a_missing_waveform(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core col x out\nX0 vss xota_n1 ota_out vss sg13_lv_nmos w=1u l=2u\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VPIX", "3.3"),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    # the decks "run" and write nothing
    monkeypatch.setattr(model, "run_ngspice", lambda folder, name, text: None)
    assert model.main() != 0
    output = capsys.readouterr().out
    assert "no such waveform file" in output
    assert " = " not in output


def test_command_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(RuntimeError):
        model.run_ngspice(tmp_path, "broken", "broken deck\nX1 a b nosuchcell\n.end\n")


# SWEEP

def test_sweep_inl_known_answer():
    steps = np.linspace(0, 0.25, 64)
    outs = 0.8 - 2.0 * steps
    outs[20] += 1e-3            # 1 mV at out is 0.5 mV at the column
    worst, deviation = sweep.inl(steps, outs)
    assert worst == pytest.approx(0.5e-3, rel=0.05)
    assert np.argmax(np.abs(deviation)) == 20
    assert sweep.inl(steps, 0.8 - 2.0 * steps)[0] < 1e-12


def test_sweep_verdict_both_sides():
    assert sweep.verdict(0.4, 0.5) == "met"
    assert sweep.verdict(0.6, 0.5) == "failed"


def test_sweep_corner_records(tmp_path):
    result = sweep.sweep_corner(CASES / "noise.params", tmp_path / "noise")
    assert result["inl_mv"] < 1e-3
    assert result["noise_uv"] == pytest.approx(200, rel=0.1)
    assert len(result["steps"]) == sweep.LINEARITY_ROWS


def test_model_params_copy(tmp_path):
    sweep.copy_params(CASES / "step.params", tmp_path / "tt.params")
    text = (tmp_path / "tt.params").read_text()
    assert text.splitlines()[0] == "# generated by make model-params from the model bench at tt"
    assert model_fit.read_params(tmp_path / "tt.params") == model_fit.read_params(CASES / "step.params")
    with pytest.raises(ValueError):
        sweep.copy_params(CASES / "missing.params", tmp_path / "bad.params")
    with pytest.raises(FileNotFoundError):
        sweep.copy_params(tmp_path / "none.params", tmp_path / "bad.params")
