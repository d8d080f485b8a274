# =============================================================================
# test_comparator_runs.py  known answers for the offset full search
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import comparator_runs as runs  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# The top plates follow the input shift with the array's attenuation, and
# stand at the flip's level with no shift, as in the offset bench.
ATTENUATION = 0.93
RESOLUTION  = runs.SEARCH_RESOLUTION


def stand_in(flip, centre=0.0):
    """One conversion of a comparator whose held decision flips at x = flip.

    comp is high (keep) where x lies below the flip, that is for an input
    above the DAC.
    """
    def step(shift):
        x = centre - ATTENUATION * shift
        return x, x < flip
    return step


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------
# Unequal flips of both signs, and a centre away from zero, so that a
# swapped bracket, a lost factor or a wrong sign moves the answer.
@pytest.mark.parametrize("flip, centre", [(0.137e-3, 0.0), (-0.291e-3, 0.0),
                                          (-0.291e-3, 0.4e-3), (2.5e-3, -1.1e-3)])
def test_flip_found_within_the_resolution(flip, centre):
    found, bracket, steps = runs.bisect_flip(stand_in(flip, centre))
    assert bracket <= RESOLUTION
    assert found == pytest.approx(flip, abs=RESOLUTION / 2)
    highs = [x for _, x, high in steps if high]
    lows = [x for _, x, high in steps if not high]
    assert max(highs) < flip <= min(lows)
    assert found == pytest.approx((max(highs) + min(lows)) / 2, abs=1e-12)


def test_flip_approached_from_both_sides():
    # After the two ends, the search must take steps on each side of the flip.
    _, _, steps = runs.bisect_flip(stand_in(-0.291e-3))
    inner = [high for _, _, high in steps[2:]]
    assert True in inner and False in inner
    assert [shift for shift, _, _ in steps[:2]] == [-runs.SEARCH_SPAN, runs.SEARCH_SPAN]


def test_step_count_follows_the_span_and_the_resolution():
    # 16 mV of input at 0.93 gives 14.9 mV of x, halved to 0.05 mV or less:
    # nine halvings after the two ends.
    _, _, steps = runs.bisect_flip(stand_in(0.137e-3))
    assert len(steps) == 11


@pytest.mark.parametrize("flip", [9e-3, -9e-3])
def test_flip_outside_the_span_fails(flip):
    with pytest.raises(runs.RunError):
        runs.bisect_flip(stand_in(flip))


def test_decision_of_the_wrong_sense_fails():
    def swapped(shift):
        x = -ATTENUATION * shift
        return x, x > 0.137e-3
    with pytest.raises(runs.RunError):
        runs.bisect_flip(swapped)


def test_bracket_that_does_not_close_fails():
    # x that jumps by 2 mV where the decision changes never closes the bracket.
    def unsettled(shift):
        return (-1e-3 if shift > 0 else 1e-3), shift > 0
    with pytest.raises(runs.RunError):
        runs.bisect_flip(unsettled)


# -----------------------------------------------------------------------------
# Figures of one step
# -----------------------------------------------------------------------------
def read(case):
    with open(os.path.join(CASES, case)) as handle:
        return handle.read()


def test_step_figures_are_read_from_the_log():
    x, high = runs.tenth_trial(read("full_search_step.log"))
    assert x == pytest.approx(-0.000218347)
    assert high is True


@pytest.mark.parametrize("case", ["full_search_missing.log", "full_search_garbled.log",
                                  "full_search_repeated.log"])
def test_missing_garbled_or_repeated_figure_fails(case):
    with pytest.raises(runs.RunError):
        runs.tenth_trial(read(case))
