#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCH_SOURCES = ["tb/sequencer_tb.sv", "rtl/sequencer.sv", "model/column_model.sv"]
RESET_SOURCES = ["tb/sequencer_reset_tb.sv", "rtl/sequencer.sv"]

# vvp exits 0 after some runtime errors, so its output is searched for them as well
RUN_ERROR = re.compile(r"^\s*(VVP ERROR|FATAL|ERROR|internal error)", re.MULTILINE)


class BenchError(Exception):
    pass


def read_count(text, name):
    """The count that a testbench printed as 'name = N', which must appear exactly once."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} = N' lines")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unparsed line: {lines[0].strip()}")
    return int(match.group(1))


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    error = RUN_ERROR.search(text)
    if error:
        raise BenchError(f"{command[0]}: {text[error.start():].splitlines()[0].strip()}")
    return text


def simulate(name, sources, folder, figure):
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image] + [str(ROOT / source) for source in sources],
        folder, f"{name}_build.log")
    text = run(["vvp", "-n", image], folder, f"{name}.log")
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{name}: {line}")
    return read_count(text, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer testbench and reset test in Icarus")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--params", default=str(ROOT / "model/params/tt.params"),
                        help="model parameter file, copied to the folder as column_model.params")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.vvp")) + [folder / "column_model.params"]:
        stale.unlink(missing_ok=True)

    status = 0

    # BENCH AROUND THE MODEL
    # The model and the testbench both read column_model.params in the folder.
    try:
        params = Path(args.params)
        if not params.is_file():
            raise BenchError(f"no model parameter file {params}")
        shutil.copyfile(params, folder / "column_model.params")
        failures = simulate("sequencer_tb", BENCH_SOURCES, folder, "failures")
        print(f"failures = {failures}")
    except BenchError as error:
        print(f"sequencer_tb: {error}; no figure printed")
        status = 1

    # RESET TEST
    try:
        unknowns = simulate("sequencer_reset_tb", RESET_SOURCES, folder, "unknowns")
        print(f"unknowns = {unknowns}")
    except BenchError as error:
        print(f"sequencer_reset_tb: {error}; no figure printed")
        status = 1

    return status


if __name__ == "__main__":
    sys.exit(main())
