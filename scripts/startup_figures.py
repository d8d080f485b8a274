# =============================================================================
# startup_figures.py  results and bias settling after power-up
# =============================================================================

import os
import sys

import numpy as np

from convert_figures import (BITS, FULL_SCALE_V, IDEAL_SLOPE, MeasurementError,
                             read_codes, read_wrdata, valid_rises)

# Results of one run; the deck's parameter results gives the same count.
RESULTS = 3

# Columns written by the startup bench, in wrdata order.
COLUMNS = ["vdd", "vcm", "nbias", "vin", "valid"] + [
    f"dout{bit}" for bit in range(BITS - 1, -1, -1)]


# -----------------------------------------------------------------------------
# Code errors
# -----------------------------------------------------------------------------
def code_error(vin, code):
    """Distance of a code's centre from the ideal transfer, in LSB.

    Offset binary over the full scale of 2 V: code k spans inputs from
    k / 512 - 1 V to (k + 1) / 512 - 1 V.
    """
    return code + 0.5 - (vin + FULL_SCALE_V / 2) * IDEAL_SLOPE


# -----------------------------------------------------------------------------
# Common-mode level at each sampling instant
# -----------------------------------------------------------------------------
# A result comes out 10.5 cycles of 62.5 ns after its sampling instant, and
# valid follows the clock edge by the controller's 2.58 ns.
SAMPLE_TO_VALID_S = 10.5 * 62.5e-9 + 2.58e-9


def sampling_levels(time, columns, count):
    """vcm at the sampling instant of each result."""
    rises = valid_rises(time, columns)[:count]
    instants = rises - SAMPLE_TO_VALID_S
    if instants.size and instants[0] < time[0]:
        raise MeasurementError("a sampling instant lies before the run")
    return [float(np.interp(instant, time, columns["vcm"])) for instant in instants]


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, columns = read_wrdata(os.path.join(folder, "startup.txt"), COLUMNS)
    results = read_codes(time, columns)
    if len(results) != RESULTS:
        raise MeasurementError(f"{len(results)} results, expected {RESULTS}")
    levels = sampling_levels(time, columns, RESULTS)
    errors = [code_error(vin, code) for vin, code in results]
    for index, ((vin, code), error, level) in enumerate(zip(results, errors, levels)):
        print(f"code{index} = {code}")
        print(f"error{index}_lsb = {error:.3f}")
        print(f"vcm{index}_mv = {1e3 * level:.1f}")
    print(f"input_mv = {1e3 * results[0][0]:.3f}")
    print(f"worst_error_lsb = {max(abs(error) for error in errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"startup_figures: {error}", file=sys.stderr)
        sys.exit(1)
