# =============================================================================
# figures.py  violations and worst slacks of the routed controller
# =============================================================================
# Usage: python3 flow/figures.py ROUTE_DRC FIGURES METRICS
#   ROUTE_DRC  the detailed router's last DRC report (5_route_drc.rpt)
#   FIGURES    slacks of each corner and antenna nets (flow/final_report.tcl)
#   METRICS    the final report's metrics (6_report.json), for cells and area
# Prints violations, setup_slack_ns and hold_slack_ns, or exits 1 with no
# figure when a report is missing, garbled or lacks a corner.

import json
import re
import sys

CORNERS = ("slow", "fast")

SLACK   = re.compile(r"^(setup|hold)\s+(\S+)\s+(-?\d+(?:\.\d+)?)$")
ANTENNA = re.compile(r"^antenna nets (\d+)$")


class ReportError(Exception):
    pass


# -----------------------------------------------------------------------------
# Routing DRC
# -----------------------------------------------------------------------------
# Each violation opens with "violation type:"; its details are indented.
def route_violations(path):
    count = 0
    with open(path) as report:
        for number, line in enumerate(report, 1):
            if line.startswith("violation type:"):
                count += 1
            elif line.strip() and not line[0].isspace():
                raise ReportError(f"{path} line {number} is not a violation")
    return count


# -----------------------------------------------------------------------------
# Slacks and antennas
# -----------------------------------------------------------------------------
def slacks_and_antennas(path):
    slacks, antennas = {}, None
    with open(path) as report:
        for number, line in enumerate(report, 1):
            line = line.strip()
            slack = SLACK.match(line)
            antenna = ANTENNA.match(line)
            if slack:
                key = (slack.group(1), slack.group(2))
                if key in slacks:
                    raise ReportError(f"{path} gives {key[0]} at {key[1]} twice")
                slacks[key] = float(slack.group(3))
            elif antenna:
                if antennas is not None:
                    raise ReportError(f"{path} gives the antenna count twice")
                antennas = int(antenna.group(1))
            elif line:
                raise ReportError(f"{path} line {number} is not understood")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise ReportError(f"{path} has no {check} slack at the {corner} corner")
    if antennas is None:
        raise ReportError(f"{path} has no antenna count")
    unknown = sorted({corner for _, corner in slacks} - set(CORNERS))
    if unknown:
        raise ReportError(f"{path} names corners {', '.join(unknown)}")
    return slacks, antennas


def worst(slacks, check):
    """The worst slack of one check over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: slacks[(check, name)])
    return slacks[(check, corner)], corner


# -----------------------------------------------------------------------------
# Cells and area
# -----------------------------------------------------------------------------
def cells_and_area(path):
    with open(path) as report:
        metrics = json.load(report)
    try:
        cells = int(metrics["finish__design__instance__count__stdcell"])
        taps = int(metrics["finish__design__instance__count__class:tap_cell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
        core = float(metrics["finish__design__core__area"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path} lacks the cell count or area ({error})")
    return cells, taps, area, core


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 3:
        print("usage: figures.py ROUTE_DRC FIGURES METRICS", file=sys.stderr)
        return 1
    drc_path, figures_path, metrics_path = arguments
    try:
        drc = route_violations(drc_path)
        slacks, antennas = slacks_and_antennas(figures_path)
        cells, taps, area, core = cells_and_area(metrics_path)
    except (OSError, ValueError, ReportError) as error:
        print(f"flow: {error}")
        return 1

    setup, setup_corner = worst(slacks, "setup")
    hold, hold_corner = worst(slacks, "hold")
    print(f"routed: {drc} DRC and {antennas} antenna violations, "
          f"{cells - taps} cells and {taps} taps of {area:.1f} um2 in a core of {core:.1f} um2")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
