#!/usr/bin/env python3
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_reports as reports  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = "ihp-sg13g2/sequencer/base"
TIME_OUT_S = 900
CORES = 2


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("FLOW_HOME does not hold OpenROAD-flow-scripts; no figure printed")
        return 1

    # FLOW RUN
    # Synthesis to the final report, with CORNERS = slow fast. Timing is repaired at both
    # corners after the tree, and corners.tcl then reports each corner alone in the final
    # session, on the flow's RCX extraction with the SDC's 5% derates on cells and nets.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"]
    log = WORK / "flow.log"
    with open(log, "w") as output:
        run = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = run.wait(timeout=TIME_OUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(run.pid, signal.SIGKILL)
            run.wait()
            print(f"the flow took longer than {TIME_OUT_S} s ({log}); no figure printed")
            return 1
    if status != 0:
        print(f"the flow stopped with exit {status} ({log}); no figure printed")
        return 1

    # FIGURES
    try:
        found = reports.figures(WORK / "logs" / RESULTS / "5_2_route.log",
                                WORK / "reports" / RESULTS / "6_corners.rpt")
    except reports.ReportError as error:
        print(f"{error}; no figure printed")
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
