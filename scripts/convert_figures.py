# =============================================================================
# convert_figures.py  end-point linearity, gain error and power of convert
# =============================================================================

import os
import sys

import numpy as np

BITS         = 10
FULL_SCALE_V = 2.0
IDEAL_SLOPE  = 2 ** BITS / FULL_SCALE_V

# Columns written by the convert bench, in wrdata order.
COLUMNS = ["vdd", "i_vdd", "vrefp", "i_vrefp", "vrefn", "i_vrefn", "i_bias",
           "vin", "valid"] + [f"dout{bit}" for bit in range(BITS - 1, -1, -1)]


class MeasurementError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def read_wrdata(path, names=COLUMNS):
    """Return the time and one array a name from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {table.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------
def valid_edges(columns):
    """Sample indices at which valid rises and falls through half the supply."""
    threshold = 0.5 * np.median(columns["vdd"])
    high = columns["valid"] > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    return rises, falls


def read_codes(time, columns, input_lead_s=100e-9):
    """Codes at the middle of each valid pulse, with the input held before it.

    The bench changes its input just after each result is taken, so the
    input is read input_lead_s ahead of the valid pulse, during the trials.
    """
    threshold = 0.5 * np.median(columns["vdd"])
    rises, falls = valid_edges(columns)
    results = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        middle = 0.5 * (time[rise] + time[later[0]])
        code = 0
        for bit in range(BITS):
            level = np.interp(middle, time, columns[f"dout{bit}"])
            code |= int(level > threshold) << bit
        vin = float(np.interp(time[rise] - input_lead_s, time, columns["vin"]))
        results.append((vin, code))
    return results


# -----------------------------------------------------------------------------
# End-point line
# -----------------------------------------------------------------------------
def endpoint_errors(inputs, codes):
    """Worst distance from the line through the outermost two, and gain error.

    Both figures are in LSB. The gain error is the end-point slope against
    the ideal 512 codes a volt, taken over the full scale of 2 V.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.size < 3 or inputs.size != codes.size:
        raise MeasurementError("need three or more inputs, each with a code")
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    span = inputs[-1] - inputs[0]
    if span <= 0:
        raise MeasurementError("the outermost inputs are equal")
    slope = (codes[-1] - codes[0]) / span
    line = codes[0] + slope * (inputs - inputs[0])
    worst = float(np.max(np.abs(codes - line)))
    gain_error = float((slope / IDEAL_SLOPE - 1.0) * 2 ** BITS)
    return worst, gain_error


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def average_power(time, sources, start, stop):
    """Mean power delivered by (voltage, branch current) pairs, in watts.

    ngspice's branch current flows into the positive terminal, so a source
    that delivers power shows a negative current.
    """
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start} to {stop} s outside the run")
    # The simulator's own time points, so that no edge's charge falls between
    # the points of a coarser grid where the step was short.
    inside = time[(time > start) & (time < stop)]
    grid = np.concatenate(([start], inside, [stop]))
    total = np.zeros_like(grid)
    for voltage, current in sources:
        total -= np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(total, grid) / (stop - start))


def converter_power(time, columns, start, stop):
    """Mean power from the supply and both references, in watts.

    The bench's bias source hangs from the supply node through its meter, so
    the supply current already carries the bias current, which is therefore
    counted once, there. A meter that reads no current from the supply means
    the bias would be left out, and fails.
    """
    inside = (time >= start) & (time <= stop)
    bias = float(np.mean(columns["i_bias"][inside]))
    if not bias > 0:
        raise MeasurementError(f"bias meter reads {bias:.3g} A, not a current from the supply")
    return average_power(time, [
        (columns["vdd"],   columns["i_vdd"]),
        (columns["vrefp"], columns["i_vrefp"]),
        (columns["vrefn"], columns["i_vrefn"]),
    ], start, stop)


def valid_rises(time, columns):
    """Times at which valid rises through half the supply."""
    return time[valid_edges(columns)[0]]


def power_window(time, columns):
    """The last whole conversion before the last result: valid to valid."""
    rises = valid_rises(time, columns)
    if rises.size < 2:
        raise MeasurementError("fewer than two results, no conversion window")
    return rises[-2], rises[-1]


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, columns = read_wrdata(os.path.join(folder, "convert.txt"))
    results = read_codes(time, columns)
    if len(results) != 6:
        raise MeasurementError(f"{len(results)} results, expected 6")
    inputs = [vin for vin, _ in results]
    codes = [code for _, code in results]
    worst, gain_error = endpoint_errors(inputs, codes)
    start, stop = power_window(time, columns)
    power = converter_power(time, columns, start, stop)
    for index, (vin, code) in enumerate(results):
        print(f"input{index}_mv = {1e3 * vin:.3f}")
        print(f"code{index} = {code}")
    print(f"err_lsb = {worst:.4f}")
    print(f"gain_error_lsb = {gain_error:.4f}")
    print(f"power_mw = {1e3 * power:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"convert_figures: {error}", file=sys.stderr)
        sys.exit(1)
