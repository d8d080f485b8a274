# =============================================================================
# test_sndr.py  known answers for the SNDR measurement
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sndr  # noqa: E402

CASES  = os.path.join(os.path.dirname(__file__), "cases")
POINTS = 8192
CYCLES = 4093


def noisy_sine(amplitude, sigma, cycles=CYCLES, points=POINTS, seed=5):
    generator = np.random.default_rng(seed)
    phase = 2.0 * math.pi * cycles * np.arange(points) / points + 0.4
    return 512.0 + amplitude * np.sin(phase) + generator.normal(0.0, sigma, points)


def expected_db(amplitude, sigma):
    return 10.0 * math.log10(amplitude ** 2 / 2.0 / sigma ** 2)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_known_noise_gives_its_sndr():
    record = noisy_sine(480.0, 0.5)
    assert sndr.sndr_db(record, CYCLES) == pytest.approx(expected_db(480.0, 0.5), abs=0.2)


def test_twice_the_noise_is_told_apart():
    measured = sndr.sndr_db(noisy_sine(480.0, 1.0), CYCLES)
    assert measured == pytest.approx(expected_db(480.0, 1.0), abs=0.2)
    assert abs(measured - expected_db(480.0, 0.5)) > 5.0


def test_ideal_ten_bit_quantizer_at_half_a_decibel_below_full_scale():
    amplitude = 512.0 * 10 ** (-0.5 / 20)
    phase = 2.0 * math.pi * 509 * np.arange(1024) / 1024 + 0.3
    codes = np.clip(np.floor(512.0 + amplitude * np.sin(phase)), 0, 1023)
    assert sndr.sndr_db(codes, 509) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_distortion_counts_against_the_signal():
    phase = 2.0 * math.pi * 509 * np.arange(1024) / 1024
    record = 400.0 * np.sin(phase) + 4.0 * np.sin(3 * phase)
    assert sndr.sndr_db(record, 509) == pytest.approx(40.0, abs=0.01)


# -----------------------------------------------------------------------------
# Records that must fail
# -----------------------------------------------------------------------------
def test_wrong_signal_bin_fails():
    record = noisy_sine(480.0, 0.5)
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(record, CYCLES - 2)
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(record, CYCLES + 2)


def test_non_coherent_record_fails():
    phase = 2.0 * math.pi * 509.3 * np.arange(1024) / 1024
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(512.0 + 480.0 * np.sin(phase), 509)


def test_cycles_sharing_a_factor_with_the_length_fail():
    phase = 2.0 * math.pi * 256 * np.arange(1024) / 1024 + 0.3
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(512.0 + 480.0 * np.sin(phase), 256)


def test_short_or_not_finite_record_fails():
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(np.zeros(16), 5)
    record = noisy_sine(480.0, 0.5)
    record[10] = np.nan
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(record, CYCLES)


def test_missing_record_fails():
    with pytest.raises(sndr.MeasurementError):
        sndr.read_codes(os.path.join(CASES, "no_such_record.txt"))


def test_garbled_record_fails():
    with pytest.raises(sndr.MeasurementError):
        sndr.read_codes(os.path.join(CASES, "sndr_garbled.txt"))


def test_code_outside_the_range_fails():
    with pytest.raises(sndr.MeasurementError):
        sndr.read_codes(os.path.join(CASES, "sndr_out_of_range.txt"))


def test_record_of_the_wrong_length_fails():
    codes = sndr.read_codes(os.path.join(CASES, "sndr_short.txt"))
    assert codes.size == 8
    with pytest.raises(sndr.MeasurementError):
        sndr.read_codes(os.path.join(CASES, "sndr_short.txt"), points=1024)
