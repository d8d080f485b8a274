# =============================================================================
# test_flow_figures.py  known answers of the routed controller's figures
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(capsys, drc, slacks, metrics="flow_metrics.json"):
    """Exit status and the printed figures, by name."""
    status = figures.main([os.path.join(CASES, name) for name in (drc, slacks, metrics)])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return status, printed


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_clean_route_counts_antennas_alone(capsys):
    status, printed = run(capsys, "flow_drc_clean.rpt", "flow_figures_setup_slow.rpt")
    assert status == 0
    assert printed == {"violations": 3, "setup_slack_ns": 0.3653, "hold_slack_ns": 0.1123}


def test_routing_and_antenna_violations_add(capsys):
    status, printed = run(capsys, "flow_drc_two.rpt", "flow_figures_setup_slow.rpt")
    assert status == 0
    assert printed["violations"] == 5


def test_worst_corner_taken_in_the_other_order(capsys):
    status, printed = run(capsys, "flow_drc_clean.rpt", "flow_figures_setup_fast.rpt")
    assert status == 0
    assert printed == {"violations": 0, "setup_slack_ns": -0.25, "hold_slack_ns": -0.042}


# -----------------------------------------------------------------------------
# Missing and garbled reports
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("drc, slacks, metrics", [
    ("flow_drc_garbled.rpt", "flow_figures_setup_slow.rpt", "flow_metrics.json"),
    ("flow_drc_clean.rpt", "flow_figures_no_fast_hold.rpt", "flow_metrics.json"),
    ("flow_drc_clean.rpt", "flow_figures_no_antenna.rpt", "flow_metrics.json"),
    ("flow_drc_clean.rpt", "flow_figures_garbled.rpt", "flow_metrics.json"),
    ("flow_drc_clean.rpt", "flow_figures_setup_slow.rpt", "flow_metrics_no_area.json"),
    ("no_such_report.rpt", "flow_figures_setup_slow.rpt", "flow_metrics.json"),
])
def test_bad_report_fails_with_no_figure(capsys, drc, slacks, metrics):
    status, printed = run(capsys, drc, slacks, metrics)
    assert status == 1
    assert printed == {}
