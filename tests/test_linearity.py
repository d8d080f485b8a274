# =============================================================================
# test_linearity.py  known answers for the histogram DNL and INL
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import linearity  # noqa: E402

HITS = 16


def ramp(widths):
    """Codes of an even ramp whose code k spans widths[k] steps of HITS."""
    return np.repeat(np.arange(len(widths)), (np.asarray(widths) * HITS).astype(int))


def test_even_ramp_has_no_error():
    dnl, inl = linearity.histogram_linearity(ramp(np.ones(1024)))
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-12)
    assert dnl.size == 1022


def test_wide_code_and_missing_neighbour():
    widths = np.ones(1024)
    widths[300] = 2.0
    widths[301] = 0.0
    dnl, inl = linearity.histogram_linearity(ramp(widths))
    assert dnl[299] == pytest.approx(1.0)
    assert dnl[300] == pytest.approx(-1.0)
    assert linearity.worst(inl) == pytest.approx(1.0)
    assert inl[299] == pytest.approx(1.0)
    assert inl[300] == pytest.approx(0.0, abs=1e-12)


def test_half_wide_codes_give_half_an_lsb():
    widths = np.ones(1024)
    widths[100] = 1.5
    widths[900] = 0.5
    dnl, _ = linearity.histogram_linearity(ramp(widths))
    assert dnl[99] == pytest.approx(0.5)
    assert dnl[899] == pytest.approx(-0.5)


def test_worst_keeps_the_sign_in_both_orders():
    assert linearity.worst([0.3, -0.5, 0.1]) == -0.5
    assert linearity.worst([-0.3, 0.5, -0.1]) == 0.5


def test_short_ramp_fails():
    with pytest.raises(linearity.MeasurementError):
        linearity.histogram_linearity(np.arange(1024))


def test_ramp_short_of_an_end_fails():
    with pytest.raises(linearity.MeasurementError):
        linearity.histogram_linearity(ramp(np.ones(1024))[HITS:])


def test_codes_that_are_not_integers_fail():
    with pytest.raises(linearity.MeasurementError):
        linearity.histogram_linearity(ramp(np.ones(1024)) + 0.5)
    with pytest.raises(linearity.MeasurementError):
        linearity.histogram_linearity(np.append(ramp(np.ones(1024)), 1024))
