# =============================================================================
# test_logic_summary.py  known answers of the controller benches' summary
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "logic"))
import summary  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(capsys, conversion, reset):
    """Exit status, printed figures by name, and the other printed lines."""
    status = summary.main([os.path.join(CASES, conversion), os.path.join(CASES, reset)])
    printed, others = {}, []
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
        else:
            others.append(line)
    return status, printed, others


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_clean_benches_give_zeros(capsys):
    status, printed, others = run(capsys, "logic_conversion_clean.log", "logic_reset_clean.log")
    assert status == 0
    assert printed == {"failures": 0, "unknown_outputs": 0}
    assert others == []


def test_failures_are_counted_and_named(capsys):
    status, printed, others = run(capsys, "logic_conversion_two.log", "logic_reset_one.log")
    assert status == 0
    assert printed == {"failures": 2, "unknown_outputs": 1}
    assert len(others) == 3
    assert all(line.startswith(("FAIL", "UNKNOWN")) for line in others)


# -----------------------------------------------------------------------------
# Crashes, errors and missing summaries
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("conversion, reset", [
    ("logic_conversion_fatal.log", "logic_reset_clean.log"),
    ("logic_conversion_error.log", "logic_reset_clean.log"),
    ("logic_conversion_vvp_error.log", "logic_reset_clean.log"),
    ("logic_conversion_twice.log", "logic_reset_clean.log"),
    ("logic_conversion_count_only.log", "logic_reset_clean.log"),
    ("logic_conversion_garbled.log", "logic_reset_clean.log"),
    ("logic_conversion_clean.log", "logic_reset_empty.log"),
    ("logic_conversion_clean.log", "no_such_log.log"),
])
def test_bad_log_fails_with_no_figure(capsys, conversion, reset):
    status, printed, _ = run(capsys, conversion, reset)
    assert status == 1
    assert printed == {}
