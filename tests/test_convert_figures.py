# =============================================================================
# test_convert_figures.py  known answers for the convert measurements
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import convert_figures as figures  # noqa: E402
from records import put_result, write_wrdata  # noqa: E402

CASES  = os.path.join(os.path.dirname(__file__), "cases")
INPUTS = [-0.95, -0.57, -0.19, 0.19, 0.57, 0.95]


def ideal_codes(inputs, slope=figures.IDEAL_SLOPE):
    return [512.0 + slope * vin for vin in inputs]


# -----------------------------------------------------------------------------
# End-point line
# -----------------------------------------------------------------------------
def test_ideal_line_has_no_error():
    worst, gain = figures.endpoint_errors(INPUTS, ideal_codes(INPUTS))
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.0, abs=1e-9)


def test_inner_deviations_give_the_worst_in_both_orders():
    codes = ideal_codes(INPUTS)
    codes[2] += 2.0
    codes[3] -= 3.0
    worst, _ = figures.endpoint_errors(INPUTS, codes)
    assert worst == pytest.approx(3.0)
    codes = ideal_codes(INPUTS)
    codes[2] -= 3.0
    codes[3] += 2.0
    worst, _ = figures.endpoint_errors(INPUTS[::-1], codes[::-1])
    assert worst == pytest.approx(3.0)


def test_gain_error_catches_double_slope_and_sign():
    _, gain = figures.endpoint_errors(INPUTS, ideal_codes(INPUTS, 2 * 512.0))
    assert gain == pytest.approx(1024.0)
    _, gain = figures.endpoint_errors(INPUTS, ideal_codes(INPUTS, 0.99 * 512.0))
    assert gain == pytest.approx(-10.24)


def test_too_few_or_equal_inputs_fail():
    with pytest.raises(figures.MeasurementError):
        figures.endpoint_errors([0.1, 0.2], [1, 2])
    with pytest.raises(figures.MeasurementError):
        figures.endpoint_errors([0.5, 0.5, 0.5], [1, 2, 3])


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def test_power_sums_sources_with_their_signs():
    time = np.linspace(0.0, 1e-6, 101)
    ones = np.ones_like(time)
    power = figures.average_power(time, [
        (1.8 * ones, -100e-6 * ones),
        (1.4 * ones, -10e-6 * ones),
        (0.4 * ones, 10e-6 * ones),
    ], 0.0, 1e-6)
    assert power == pytest.approx(180e-6 + 14e-6 - 4e-6)


def test_power_averages_over_the_window_only():
    time = np.array([0.0, 0.5e-6, 0.5e-6 + 1e-12, 1e-6])
    current = np.array([-2e-3, -2e-3, 0.0, 0.0])
    power = figures.average_power(time, [(np.ones(4), current)], 0.6e-6, 1e-6)
    assert power == pytest.approx(0.0, abs=1e-9)
    power = figures.average_power(time, [(np.ones(4), current)], 0.0, 0.4e-6)
    assert power == pytest.approx(2e-3)


def bias_record(core, bias, vdd=1.8):
    """A steady record whose supply current holds the core and the bias current."""
    time = np.linspace(0.0, 1e-6, 101)
    ones = np.ones_like(time)
    columns = {name: np.zeros_like(time) for name in figures.COLUMNS}
    columns["vdd"]     = vdd * ones
    columns["i_vdd"]   = -(core + bias) * ones
    columns["vrefp"]   = 1.4 * ones
    columns["i_vrefp"] = -20e-6 * ones
    columns["vrefn"]   = 0.4 * ones
    columns["i_vrefn"] = 20e-6 * ones
    columns["i_bias"]  = bias * ones
    return time, columns


# The bias current reaches the converter from the supply node, so it is in
# the supply current and counts once: 1.8 V (300 + 10) uA + 28 uW - 8 uW.
# Leaving it out, counting it twice or with the wrong sign misses by 18 uW.
def test_power_counts_the_bias_current_once():
    time, columns = bias_record(300e-6, 10e-6)
    power = figures.converter_power(time, columns, 0.0, 1e-6)
    assert power == pytest.approx(558e-6 + 20e-6, rel=1e-9)
    assert abs(power - (540e-6 + 20e-6)) > 10e-6
    assert abs(power - (576e-6 + 20e-6)) > 10e-6


def test_power_follows_the_bias_current():
    low = figures.converter_power(*bias_record(300e-6, 10e-6), 0.0, 1e-6)
    high = figures.converter_power(*bias_record(300e-6, 30e-6), 0.0, 1e-6)
    assert high - low == pytest.approx(1.8 * 20e-6, rel=1e-9)


def test_bias_meter_with_no_current_from_the_supply_fails():
    time, columns = bias_record(300e-6, 10e-6)
    columns["i_bias"][:] = -10e-6
    with pytest.raises(figures.MeasurementError):
        figures.converter_power(time, columns, 0.0, 1e-6)
    columns["i_bias"][:] = 0.0
    with pytest.raises(figures.MeasurementError):
        figures.converter_power(time, columns, 0.0, 1e-6)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(figures.MeasurementError):
        figures.average_power(time, [(time, time)], 0.0, 2e-6)


# -----------------------------------------------------------------------------
# Codes from waveforms
# -----------------------------------------------------------------------------
def waveform(codes, inputs, vdd=1.8):
    """A bench-like record: input steps, then a valid pulse with the code."""
    step = 1e-9
    time = np.arange(0.0, len(codes) * 1e-6 + 0.2e-6, step)
    columns = {name: np.zeros_like(time) for name in figures.COLUMNS}
    columns["vdd"][:] = vdd
    for index, (code, vin) in enumerate(zip(codes, inputs)):
        start = index * 1e-6
        result = start + 0.9e-6
        held = (time >= start) & (time < result + 5e-9)
        columns["vin"][held] = vin
        put_result(time, columns, code, result, vdd, figures.BITS)
    return time, columns


def test_codes_and_inputs_are_read_from_the_pulses():
    codes = [0b1010101010, 0b0101010101, 1023, 0]
    inputs = [0.3, -0.3, 0.95, -0.95]
    time, columns = waveform(codes, inputs)
    assert figures.read_codes(time, columns) == [
        (pytest.approx(vin), code) for vin, code in zip(inputs, codes)]


def test_wrdata_round_trip(tmp_path):
    time, columns = waveform([5, 1000], [-0.9, 0.9])
    path = tmp_path / "convert.txt"
    write_wrdata(path, time, columns, figures.COLUMNS)
    read_time, read_columns = figures.read_wrdata(str(path))
    assert figures.read_codes(read_time, read_columns)[1][1] == 1000


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(figures.MeasurementError):
        figures.read_wrdata(str(tmp_path / "absent.txt"))
    with pytest.raises(figures.MeasurementError):
        figures.read_wrdata(os.path.join(CASES, "convert_garbled.txt"))
    with pytest.raises(figures.MeasurementError):
        figures.read_wrdata(os.path.join(CASES, "convert_short_row.txt"))
