#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "blocks"))
import figures as block_figures  # noqa: E402
import measure_common  # noqa: E402
import measure_gain  # noqa: E402
import measure_noise  # noqa: E402
import measure_settle  # noqa: E402
import model_fit  # noqa: E402
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = (ROOT / "model/column_model.sv", ROOT / "model/replay_tb.sv")

# DECKS
# Each run takes a committed deck, with the corner's header and the cells from signoff in place of
# the includes that signoff would add itself.
SAVED = "v(pd) v(az_early) v(amp) v(col) v(out)"
REPLAY_SAVED = "v(pd) v(park) v(az_early) v(az) v(amp) v(col) v(out) v(xcolumn.x) v(vcm)"
REPLAY_COLUMNS = ["time", "pd", "park", "az_early", "az", "amp", "col", "out", "xcolumn.x", "vcm"]

# Three fifths of the gain deck's large flash gives a column step of about 150 mV, a readout that
# no parameter is fitted on.
READOUT_FLASH = "1.92n"
READOUT_RUN = f"""* MID-SCALE READOUT FOR THE MODEL
alterparam i_flash = {READOUT_FLASH}
reset
tran 2n 8.5u
wrdata model_readout.dat {REPLAY_SAVED}
"""

RUNS = (
    ("bias", ROOT / "benches/blocks/bias.sp"),
    ("gain", ROOT / "benches/gain.sp"),
    ("settle", ROOT / "benches/settle.sp"),
    ("noise", ROOT / "benches/noise.sp"),
)


def replace_counted(text, old, new, count, deck):
    if text.count(old) != count:
        raise ValueError(f"{deck}: expected {count} of {old!r}, found {text.count(old)}")
    return text.replace(old, new)


def core_is_extracted(netlist_text):
    """The core's subcircuit holds the OTA's inner nets flat (xota_n1), as an extraction does."""
    match = re.search(r"^\.subckt\s+core\s.*?^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise ValueError("the signoff netlist holds no core subcircuit")
    return "xota_" in match.group(0).lower()


def build_deck(name, deck, header, netlist, extracted):
    lines = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    title, body = lines[0], "\n".join(lines[1:]) + "\n"
    if name == "gain":
        body = replace_counted(body, SAVED, REPLAY_SAVED, 3, deck)
        body = replace_counted(body, ".endc\n", READOUT_RUN + ".endc\n", 1, deck)
    elif name == "settle":
        body = replace_counted(body, SAVED, REPLAY_SAVED, 2, deck)
    elif name == "noise" and extracted:
        # signoff maps probes of the core's inner nets onto the extraction's flat names for its
        # own decks, so this copy does it for itself
        if "xo_core.xota." not in body:
            raise ValueError(f"{deck}: no probe of the core's inner nets")
        body = body.replace("xo_core.xota.", "xo_core.xota_")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def run_ngspice(folder, name, text):
    deck = folder / f"model_{name}.sp"
    deck.write_text(text)
    ngspice_run.run_deck(deck, folder / f"model_{name}.log")


# PARAMETERS

def parameters(folder, vdd, vpix):
    """The model's parameters from the block and specification benches' waveforms."""
    half = vdd / 2
    columns = ["time", "pd", "az_early", "amp", "col", "out"]

    wake_ns = block_figures.bias(folder, vdd, vpix)["bias_us"] * 1e3

    settle_table = measure_common.read_table(folder / "settle.dat", REPLAY_COLUMNS)
    droop = measure_settle.settle(settle_table, half)["out_slope_uv_per_us"]  # uV/us = V/s

    gain_tables = [measure_common.read_table(folder / name, columns) for name in ("gain_small.dat", "gain_large.dat")]
    gain = measure_gain.gain(gain_tables, half)["cds_gain"]
    steps, outs = measure_gain.steps_and_outputs(gain_tables, half)
    offset = model_fit.fit_offset(steps, outs, gain, measure_common.VREF, measure_settle.AMP_TO_FINAL, droop)

    levels = measure_settle.readout(settle_table, half)
    time_axis = settle_table["time"]
    t_sample = measure_common.crossing(time_axis, settle_table["az_early"], half, rising=False, after=levels["t_release"])
    slew, tau, residual = model_fit.fit_settling(time_axis, settle_table["out"], settle_table["col"],
                                                 levels["t_amp"], levels["v_sig"], gain, offset, measure_common.VREF,
                                                 droop)
    ota_offset = model_fit.ota_offset(time_axis, settle_table["xcolumn.x"], settle_table["vcm"], t_sample)

    noise_uv = measure_noise.noise(folder, vdd)["column_uv"]

    values = {"gain": gain, "offset_mv": offset * 1e3, "ota_offset_mv": ota_offset * 1e3,
              "slew_v_per_us": slew, "tau_ns": tau, "wake_ns": wake_ns, "droop_uv_per_us": droop,
              "noise_uv": noise_uv}
    return values, residual


# MODEL AGAINST THE TRANSISTORS

def replay(folder, table, half):
    """Run the model, noise off, on the readout's own phase edges and column, and return its
    trace."""
    lines = model_fit.stimulus_lines(table, half, measure_common.VREF, measure_common.VCM)
    (folder / "model_stimulus.txt").write_text("\n".join(lines) + "\n")
    image = (folder / "model_replay.vvp").resolve()
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in MODEL_SOURCES],
                           capture_output=True, text=True)
    run = None
    if build.returncode == 0:
        run = subprocess.run(["vvp", "-n", str(image), "+noise=0", "+stimulus=model_stimulus.txt",
                              "+trace=model_trace.txt"], cwd=folder, capture_output=True, text=True)
    output = build.stdout + build.stderr + (run.stdout + run.stderr if run else "")
    (folder / "model_replay.log").write_text(output)
    if build.returncode != 0 or run.returncode != 0 or re.search(r"fatal|error", output, re.I):
        raise RuntimeError(f"the model replay failed: {output.strip().splitlines()[-3:]}")
    return model_fit.read_trace(folder / "model_trace.txt")


def agreement(folder, vdd):
    half = vdd / 2
    table = measure_common.read_table(folder / "model_readout.dat", REPLAY_COLUMNS)
    levels = measure_settle.readout(table, half)
    measure_settle.check_readout(levels)
    trace = replay(folder, table, half)
    model_out = measure_common.value_at(trace["time"], trace["out"], levels["t_check"])
    return {"error_mv": abs(model_out - levels["out_check"]) * 1e3,
            "readout_step_mv": levels["step"] * 1e3,
            "out_transistor_v": levels["out_check"],
            "out_model_v": model_out}


def shown(path):
    """A path inside the project relative to its root."""
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vpix = float(os.environ["SIGNOFF_VPIX"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    try:
        extracted = core_is_extracted(netlist.read_text())
        source = ("the drawn core's extraction (capacitance only)" if extracted else "the core's schematic")
        print(f"transistor readouts: {source}, with schematic pixel3t, colload, lshv, lshv_rst and bias around it")
        print(f"cells from {shown(netlist)}")
        for name, deck in RUNS:
            run_ngspice(folder, name, build_deck(name, deck, header, netlist, extracted))

        def compute():
            values, residual = parameters(folder, vdd, vpix)
            comments = [
                f"corner {corner}: {os.environ.get('SIGNOFF_PROCESS', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
                f"vdd {vdd} V, vpix {vpix} V",
                f"netlist: {source}, schematic pixel3t, colload, lshv, lshv_rst and bias ({shown(netlist)})",
                "gain, offset_mv: gain bench readouts of about 50 and 250 mV (benches/gain.sp), droop removed",
                "slew_v_per_us, tau_ns: least-squares fit of the amplify phase of the settle bench (benches/settle.sp)",
                "ota_offset_mv: x - vcm 5 ns before the fall of az_early, settle bench",
                "droop_uv_per_us: settle bench out_slope_uv_per_us",
                "wake_ns: bias block bench bias_us (benches/blocks/bias.sp)",
                "noise_uv: noise bench column_uv, CDS-weighted .noise estimate (benches/noise.sp)",
            ]
            model_fit.write_params(folder / "column_model.params", values, comments)
            figures = agreement(folder, vdd)
            figures.update(values)
            figures["settle_fit_rms_mv"] = residual * 1e3
            return figures

        status = measure_common.report(compute)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}")
        return 1
    print(f"run time {time.monotonic() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
