# =============================================================================
# test_comparator_runs.py  known answers for the full search and ramp
# =============================================================================

import os
import re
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
                                  "full_search_repeated.log", "full_search_no_strobe.log"])
def test_missing_garbled_or_repeated_figure_fails(case):
    with pytest.raises(runs.RunError):
        runs.tenth_trial(read(case))


# -----------------------------------------------------------------------------
# Deck parameters
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("text, number", [("72.5n", 72.5e-9), ("0.9765625m", 0.9765625e-3),
                                          ("2.58N", 2.58e-9), ("1meg", 1e6), ("1M", 1e-3),
                                          ("10pF", 10e-12), ("-3e-2", -0.03), ("1", 1.0)])
def test_spice_numbers_are_scaled(text, number):
    assert runs.spice_number(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["{cycle / 4}", "1.2.3n", "3x", "n", ""])
def test_number_that_is_not_plain_fails(text):
    with pytest.raises(runs.RunError):
        runs.spice_number(text)


def test_parameters_are_read_from_the_deck():
    deck = read("comparator_runs_offset_deck.spice")
    assert runs.parameter(deck, "first_start") == pytest.approx(72.5e-9)
    assert runs.parameter(deck, "second_start") == pytest.approx(1.0)
    assert runs.parameter(deck, "cycle") == pytest.approx(62.5e-9)
    assert runs.parameter(deck, "trial_level") == pytest.approx(0.298828125)
    assert runs.parameter(deck, "MC_MM_SWITCH") == 0


@pytest.mark.parametrize("case", ["comparator_runs_no_start.spice",
                                  "comparator_runs_start_twice.spice",
                                  "comparator_runs_start_expression.spice"])
def test_start_missing_repeated_or_not_plain_fails(case):
    with pytest.raises(runs.RunError):
        runs.full_search_times(read(case))


def test_name_inside_another_is_not_read():
    # quarter is set as an expression; "edge" must not match inside it.
    deck = read("comparator_runs_offset_deck.spice")
    assert runs.parameter(deck, "edge") == pytest.approx(0.2e-9)
    with pytest.raises(runs.RunError):
        runs.parameter(deck, "start")


def test_trial_level_is_replaced_on_its_own_line():
    deck = read("comparator_runs_offset_deck.spice")
    shifted = runs.set_parameter(deck, "trial_level", 0.298828125 + 0.37e-3)
    assert runs.parameter(shifted, "trial_level") == pytest.approx(0.299198125, abs=1e-12)
    assert runs.parameter(shifted, "vcm_in") == pytest.approx(0.9)
    assert "vinp_src inp_source 0 {vcm_in + trial_level / 2}" in shifted
    assert len(shifted.splitlines()) == len(deck.splitlines())


# -----------------------------------------------------------------------------
# Conversion times
# -----------------------------------------------------------------------------
# The offset deck itself reads rst2's release at 197.5 ns (cycle 0 rising)
# and stage 1 before rst1 opens at 416.25 ns (cycle 3 falling); its trials
# run from 447.5 to 1010 ns.
@pytest.mark.parametrize("number, falling, time", [(14, False, 72.5e-9), (0, False, 197.5e-9),
                                                   (3, True, 416.25e-9), (4, False, 447.5e-9),
                                                   (12, False, 947.5e-9), (13, False, 1010e-9),
                                                   (13, True, 1041.25e-9)])
def test_cycle_edges_of_the_offset_deck(number, falling, time):
    assert runs.cycle_edge(72.5e-9, 62.5e-9, number, falling) == pytest.approx(time, abs=1e-15)


def test_full_search_reads_the_tenth_trial():
    times = runs.full_search_times(read("comparator_runs_offset_deck.spice"))
    assert times["tenth"] == pytest.approx(1010e-9, abs=1e-15)
    assert times["held"] == pytest.approx(1072e-9, abs=1e-15)
    assert times["stop"] == pytest.approx(1072.5e-9, abs=1e-15)


def test_tracking_ramp_crosses_at_the_sampling_instant():
    # second_start, 5.5 cycles, half the clock edge and the controller's delay
    times = runs.tracking_times(read("comparator_runs_latch_deck.spice"))
    assert times["start"] == pytest.approx(1010e-9, abs=1e-15)
    assert times["crossing"] == pytest.approx(1356.83e-9, abs=1e-15)
    assert times["after"] < times["crossing"] < times["stop"]
    assert times["stop"] - times["after"] == pytest.approx(31.25e-9, abs=1e-15)


def pwl_points(deck, name):
    """(time, ramp offset from vcm_in) of one input side's pwl after the history."""
    line = re.search(rf"^{name} 0 pwl\((.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
    line = line.replace("\n+", " ")
    tokens = re.findall(r"\{[^}]*\}|\S+", line)
    points = []
    for time, level in zip(tokens[0::2], tokens[1::2]):
        offset = re.fullmatch(r"\{vcm_in \+ \((\S+)\)\}", level)
        if offset:
            points.append((float(time), float(offset.group(1))))
    return points


def test_ramp_replaces_both_inputs_and_passes_zero_at_the_crossing():
    deck = read("comparator_runs_latch_deck.spice")
    times = runs.tracking_times(deck)
    ramped = runs.ramp_input(deck, times)
    assert "trial_level/2" not in ramped
    assert ramped.count("history_level / 2") == 4
    assert "rinp inp_source vinp 50" in ramped
    p = pwl_points(ramped, "vinp_src inp_source")
    n = pwl_points(ramped, "vinn_src inn_source")
    assert len(p) == len(n) == 2
    # the p side rises through vcm_in, the n side falls, at 1.57 V/us each
    (t0, v0), (t1, v1) = p
    assert t0 == pytest.approx(1035.625e-9, abs=1e-15)
    assert v0 == pytest.approx(-runs.RAMP_SLOPE * (times["crossing"] - t0), rel=1e-5)
    assert (v1 - v0) / (t1 - t0) == pytest.approx(1.57e6, rel=1e-4)
    assert t0 + (0 - v0) / ((v1 - v0) / (t1 - t0)) == pytest.approx(times["crossing"], abs=2e-12)
    assert [v for _, v in n] == pytest.approx([-v for _, v in p])


def test_ramp_without_history_level_fails():
    deck = read("comparator_runs_latch_deck.spice").replace("history_level = 0.95", "")
    with pytest.raises(runs.RunError):
        runs.ramp_input(deck, runs.tracking_times(read("comparator_runs_latch_deck.spice")))


def test_ramp_without_an_input_source_fails():
    deck = read("comparator_runs_offset_deck.spice").replace("vinn_src", "vinm_src")
    deck += ".param history_level = 0.95\n"
    with pytest.raises(runs.RunError):
        runs.ramp_input(deck, runs.tracking_times(read("comparator_runs_latch_deck.spice")))


# -----------------------------------------------------------------------------
# Figures of the tracking ramp
# -----------------------------------------------------------------------------
def test_ramp_figures_are_read_from_the_log():
    figures = runs.tracking_figures(read("tracking_ramp.log"))
    assert figures == {"rst1_opens_ns": pytest.approx(1357.41),
                       "input_at_opening_mv": pytest.approx(1.5031),
                       "stage1_input_mv": pytest.approx(5.2312)}


@pytest.mark.parametrize("case", ["tracking_ramp_not_open.log", "tracking_ramp_garbled.log"])
def test_ramp_figure_missing_or_garbled_fails(case):
    with pytest.raises(runs.RunError):
        runs.tracking_figures(read(case))
