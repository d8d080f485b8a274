# =============================================================================
# sndr.py  SNDR of a coherent record of converter codes
# =============================================================================

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def read_codes(path, points=None, bits=10):
    """Codes from a file of one integer a line, each inside the code range."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                codes.append(int(text))
            except ValueError:
                raise MeasurementError(f"{path} line {number}: not a code: {text!r}") from None
    codes = np.asarray(codes, dtype=float)
    if points is not None and codes.size != points:
        raise MeasurementError(f"{path}: {codes.size} codes, expected {points}")
    if codes.size and (codes.min() < 0 or codes.max() > 2 ** bits - 1):
        raise MeasurementError(f"{path}: a code outside 0 to {2 ** bits - 1}")
    return codes


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------
# A coherent record holds its sine in one bin. Leakage into the bins beside
# it marks a record that is not coherent at the stated bin.
NEIGHBOURS       = 3
LEAKAGE_LIMIT_DB = -40.0


def power_spectrum(record):
    """One-sided power of each bin from 0 to N/2, without window."""
    spectrum = np.fft.rfft(record - np.mean(record))
    power = np.abs(spectrum) ** 2
    power[1:] *= 2.0
    if record.size % 2 == 0:
        power[-1] /= 2.0
    return power


def sndr_db(record, cycles):
    """SNDR in dB of a record holding exactly `cycles` periods of a sine.

    Raises MeasurementError for a record too short or not finite, a bin
    count sharing a factor with the record length, a largest bin other than
    the stated one, or leakage beside the stated bin.
    """
    record = np.asarray(record, dtype=float)
    points = record.size
    if points < 64:
        raise MeasurementError(f"{points} points, too few for a spectrum")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds values that are not numbers")
    if not 0 < cycles < points / 2:
        raise MeasurementError(f"{cycles} cycles outside 1 to {points // 2 - 1}")
    if math.gcd(int(cycles), points) != 1:
        raise MeasurementError(f"{cycles} cycles share a factor with {points} points")
    power = power_spectrum(record)
    power[0] = 0.0
    signal = power[cycles]
    if signal <= 0.0 or int(np.argmax(power)) != cycles:
        raise MeasurementError(f"the largest bin is {int(np.argmax(power))}, not the signal bin {cycles}")
    beside = np.r_[power[max(1, cycles - NEIGHBOURS):cycles], power[cycles + 1:cycles + 1 + NEIGHBOURS]]
    leakage_db = 10.0 * math.log10(max(beside.sum(), 1e-300) / signal)
    if leakage_db > LEAKAGE_LIMIT_DB:
        raise MeasurementError(f"leakage beside the signal bin at {leakage_db:.1f} dBc, the record is not coherent")
    rest = power.sum() - signal
    if rest <= 0.0:
        raise MeasurementError("no noise or distortion in the record, so no finite SNDR")
    return 10.0 * math.log10(signal / rest)


def sfdr_db(record, cycles):
    """Signal against the largest other bin, in dB."""
    power = power_spectrum(np.asarray(record, dtype=float))
    power[0] = 0.0
    signal = power[cycles]
    power[cycles] = 0.0
    return 10.0 * math.log10(signal / power.max())


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 2:
        raise MeasurementError("usage: sndr.py CODES CYCLES")
    path, cycles = arguments[0], int(arguments[1])
    codes = read_codes(path)
    print(f"sndr_db = {sndr_db(codes, cycles):.3f}")
    print(f"sfdr_db = {sfdr_db(codes, cycles):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, ValueError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
