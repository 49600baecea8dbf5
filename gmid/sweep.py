#!/usr/bin/env python3
"""Generate the gm/ID tables of sg13_lv and sg13_hv devices from ngspice sweeps."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# device: family, polarity, gate sweep span, saturation V_DS
DEVICES = {
    "lv_nmos": ("LV", +1, 1.2, 0.6),
    "lv_pmos": ("LV", -1, 1.2, 0.6),
    "hv_nmos": ("HV", +1, 3.3, 1.2),
    "hv_pmos": ("HV", -1, 3.3, 1.2),
}
LENGTHS = {"LV": ["0.13u", "0.26u", "0.5u", "1u", "2u", "4u"],
           "HV": ["0.5u", "1u", "2u", "4u"]}
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0)}
WIDTH = 10e-6
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "cgsol", "cgdol", "gtri"]

# one sweep a length; ngspice cannot build a file name from a loop variable
SWEEP = """alterparam lch = {length}
reset
save all @n.xsat.n@DEV@[gm] @n.xsat.n@DEV@[gds] @n.xsat.n@DEV@[cgg] @n.xsat.n@DEV@[cgsol] @n.xsat.n@DEV@[cgdol]
dc Vg 0 @VMAX@ @VSTEP@
let id = abs(i(Vdsat))
let gm = @n.xsat.n@DEV@[gm]
let gds = @n.xsat.n@DEV@[gds]
let cgg = @n.xsat.n@DEV@[cgg]
let cgsol = @n.xsat.n@DEV@[cgsol]
let cgdol = @n.xsat.n@DEV@[cgdol]
let gtri = abs(i(Vdtri))/1e-3
wrdata {out}_L{length}.dat id gm gds cgg cgsol cgdol gtri
"""


def write_deck(device, corner, folder):
    family, polarity, vmax, vds = DEVICES[device]
    process, temp = CORNERS[corner]
    stem = folder / f"{device}_{corner}"
    text = (HERE / "sweep.sp.in").read_text()
    for key, value in {
        "SWEEPS": "".join(SWEEP.format(length=length, out=stem) for length in LENGTHS[family]),
        "MODELS": str(MODELS), "FAMILY_LC": family.lower(), "PROCESS": process, "TEMP": str(temp),
        "DEV": f"sg13_{family.lower()}_{'nmos' if polarity > 0 else 'pmos'}",
        "VDS": f"{polarity * vds}", "VTRI": f"{polarity * 1e-3}", "VMAX": f"{polarity * vmax}", "VSTEP": f"{polarity * 5e-3}",
    }.items():
        text = text.replace(f"@{key}@", value)
    deck = stem.with_suffix(".sp")
    deck.write_text(text)
    return deck, stem


def read_sweep(path):
    """Read one wrdata file into a dict of columns; fail on anything short or unparsed."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["v-sweep"] or len(header) != len(COLUMNS):
        raise ValueError(f"{path}: unexpected header {header}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[0] < 20 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: too few or ragged rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return dict(zip(COLUMNS, data.T))


def derive(sweep, width=WIDTH):
    """Per-width figures at each gate bias: gm/ID, ID/W, fT, gm/gds, G_triode/W."""
    vgs = np.abs(sweep["vgs"])
    current = sweep["id"]
    valid = current > 1e-12
    gm_id = np.where(valid, sweep["gm"] / np.maximum(current, 1e-30), np.nan)
    return {
        "vgs": vgs,
        "gm_id": gm_id,
        "id_w": current / width,
        # PSP's cgg leaves out the gate overlaps, which dominate at short L
        "ft": sweep["gm"] / (2 * math.pi * np.maximum(sweep["cgg"] + sweep["cgsol"] + sweep["cgdol"], 1e-30)),
        "gain": sweep["gm"] / np.maximum(sweep["gds"], 1e-30),
        "gtri_w": sweep["gtri"] / width,
    }


def write_table(path, length, table):
    keys = ["vgs", "gm_id", "id_w", "ft", "gain", "gtri_w"]
    with open(path, "a") as handle:
        for i in range(len(table["vgs"])):
            if not math.isfinite(table["gm_id"][i]):
                continue
            handle.write(length + "," + ",".join(f"{table[k][i]:.6g}" for k in keys) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for corner in CORNERS:
            deck, stem = write_deck(device, corner, folder)
            result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
            family = DEVICES[device][0]
            table_path = folder / f"{device}_{corner}.csv"
            table_path.write_text("l,vgs,gm_id,id_w,ft,gain,gtri_w\n")
            for length in LENGTHS[family]:
                raw = Path(f"{stem}_L{length}.dat")
                failed = result.returncode != 0 or "Error" in result.stdout + result.stderr
                if failed or not raw.exists():
                    sys.exit(f"sweep {deck} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
                write_table(table_path, length, derive(read_sweep(raw)))
            print(f"wrote {table_path}")


if __name__ == "__main__":
    main()
