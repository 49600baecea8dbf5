import numpy as np

from measure_common import GAIN, VREF, Guard
from measure_settle import check_readout, readout

LINEARITY_FLASHES = ("0", "0.64n", "1.28n", "1.92n", "2.56n", "3.2n")


def steps_and_outputs(tables, half_vdd):
    """Column step and final output of each readout, every readout checked."""
    steps, outs = [], []
    for table in tables:
        levels = readout(table, half_vdd)
        check_readout(levels)
        steps.append(levels["step"])
        outs.append(levels["out_final"])
    return np.array(steps), np.array(outs)


def gain(tables, half_vdd):
    """Slope of out against the column step over two or more readouts, and the output of the same
    line at zero step less vref, in mV."""
    steps, outs = steps_and_outputs(tables, half_vdd)
    if len(steps) < 2 or steps.max() - steps.min() < 0.05:
        raise Guard("the readouts do not span 50 mV of column step")
    slope, intercept = np.polyfit(steps, outs, 1)
    # dark level: the line's output at zero column step against vref
    return {"cds_gain": float(-slope), "dark_mv": float((intercept - VREF) * 1e3)}



def offset(table, half_vdd):
    """Output error of a readout referred to the column, in mV."""
    levels = readout(table, half_vdd)
    check_readout(levels)
    return {"column_mv": ((VREF - levels["out_final"]) / GAIN - levels["step"]) * 1e3}


def linearity(tables, half_vdd):
    """Largest deviation of out from its best-fit line against the column step, referred to
    the column, in mV."""
    steps, outs = steps_and_outputs(tables, half_vdd)
    if len(steps) < 3 or steps.max() - steps.min() < 0.2:
        raise Guard("the readouts do not span 200 mV of column step")
    slope, intercept = np.polyfit(steps, outs, 1)
    deviation = np.abs(outs - (slope * steps + intercept)).max() / abs(slope)
    return {"inl_mv": float(deviation * 1e3), "fit_gain": float(-slope)}

