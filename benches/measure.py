#!/usr/bin/env python3
"""Figures of the lemcds column benches, read from the waveforms that the decks write."""
import argparse
import os
import sys
from pathlib import Path

import measure_column
import measure_gain
import measure_loop
import measure_noise
import measure_settle
import measure_supply
from measure_common import read_table, report

READOUT_COLUMNS = ["time", "pd", "az_early", "amp", "col", "out"]
BENCHES = ("settle", "gain", "wake", "column", "power", "loop", "offset", "linearity", "ota", "noise",
           "supply")


def figures_of(args, folder):
    """The figures of the bench that the command line names."""
    half_vdd = args.vdd / 2
    columns = READOUT_COLUMNS
    if args.bench == "loop":
        return measure_loop.loop(folder, args.vdd, args.devices)
    if args.bench == "ota":
        return measure_loop.ota_gain(folder)
    if args.bench == "noise":
        return measure_noise.noise(folder, args.vdd)
    if args.bench == "offset":
        return measure_gain.offset(read_table(folder / "offset.dat", columns), half_vdd)
    if args.bench == "linearity":
        files = [folder / f"linearity_{flash}.dat" for flash in measure_gain.LINEARITY_FLASHES]
        return measure_gain.linearity([read_table(path, columns) for path in files], half_vdd)
    if args.bench == "settle":
        table = read_table(folder / "settle.dat", columns)
        late = read_table(folder / "settle_late.dat", columns)
        return {**measure_settle.settle(table, half_vdd), **measure_settle.column_at_sample(table, late, half_vdd)}
    if args.bench == "gain":
        files = [folder / "gain_small.dat", folder / "gain_large.dat"]
        return measure_gain.gain([read_table(path, columns) for path in files], half_vdd)
    if args.bench == "supply":
        return measure_supply.supply_from_folder(folder, half_vdd)
    if args.bench == "power":
        table = read_table(folder / "power.dat", ["time", "pd", "valid", "az_early", "col", "out", "idd", "ipix"])
        return measure_column.power(table, args.vdd, args.vpix)
    if args.bench == "column":
        names = ["time", "rst_n", "diode", "az_early", "valid", "col", "out", "vref", "x", "rst_hv", "sel_hv"]
        return measure_column.column(read_table(folder / "column.dat", names), half_vdd, args.vpix / 2)
    asleep = read_table(folder / "wake_asleep.dat", columns + ["ibias"])
    awake = read_table(folder / "wake_awake.dat", columns)
    return measure_settle.wake(asleep, awake, half_vdd, args.bias_design)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vpix", type=float, default=os.environ.get("SIGNOFF_VPIX"))
    parser.add_argument("--bias-design", type=float, default=1e-6)
    parser.add_argument("--devices", action="store_true", help="also guard the devices that a schematic deck printed")
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("no core supply: give --vdd or set SIGNOFF_VDD")
    if args.bench in ("power", "column") and args.vpix is None:
        parser.error("no pixel supply: give --vpix or set SIGNOFF_VPIX")
    return report(lambda: figures_of(args, Path(args.folder)))


if __name__ == "__main__":
    sys.exit(main())
