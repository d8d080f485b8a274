# =============================================================================
# test_offset_history_bench.py  known answers of the offset_history bench
# =============================================================================
# The deck's control section runs unchanged on a stub circuit whose nodes
# are sources: each history's strobes see known top-plate differentials
# and held decisions with a known flip, and stage 1's output takes known
# values as rst2 opens, in the main runs and in the rerun that holds the
# resets 500 ns longer.

import pathlib

import pytest

from test_offset_bench import FigureError, control_section, figure, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "offset_history.spice"

# Search of each history (mV): x at the six strobes and the flip
STEPS = {1: (0, -0.8, -0.4, -0.2, -0.1, -0.05),
         -1: (0, -0.8, -0.4, -0.2, -0.3, -0.35)}
FLIPS = {1: -0.08, -1: -0.32}
VOS   = {1: -0.075, -1: -0.325}

# Stage 1 (mV at its output) and its gain
GAIN          = 12.0
X_NINTH_MV    = 1.8
S1_RELEASE_MV = 1.2
S1_LATER_MV   = 0.6
S1_HELD_MV    = 0.3

# Edges (ns): the tenth trial and the search, the ninth trial, rst2 opening
EDGES  = [1947.5 + 62.5 * k for k in range(6)]
NINTH  = 1885.0
STROBE = 22.0
RELEASE = 1138.0


def choose(first, second):
    """A PWL value chosen by history at the deck's parse."""
    return f"{{history > 0 ? {first} : {second}}}"


def levels(values):
    """PWL points of a level that steps 1 ns after each edge, for both histories."""
    points = ["0 0", f"{NINTH + 1}n 0", f"{NINTH + 1.2}n {X_NINTH_MV}m"]
    before = (X_NINTH_MV, X_NINTH_MV)
    for at, (plus, minus) in zip(EDGES, values):
        points += [f"{at + 1}n {choose(f'{before[0]}m', f'{before[1]}m')}",
                   f"{at + 1.2}n {choose(f'{plus}m', f'{minus}m')}"]
        before = (plus, minus)
    points.append(f"2500n {choose(f'{before[0]}m', f'{before[1]}m')}")
    return points


def held():
    """PWL points of the held decision after each search strobe."""
    points = ["0 0"]
    before = (0, 0)
    for k, at in enumerate(EDGES):
        plus = 1.8 if STEPS[1][k] < FLIPS[1] else 0
        minus = 1.8 if STEPS[-1][k] < FLIPS[-1] else 0
        points += [f"{at + STROBE + 2}n {choose(*before)}",
                   f"{at + STROBE + 2.2}n {choose(plus, minus)}"]
        before = (plus, minus)
    points.append(f"2500n {choose(*before)}")
    return points


def stub(control, found_second=True, release=True):
    """A deck of sources standing in for the converter, with control.

    Without found_second the last strobe after -0.95 V never comes, and
    without release rst2 never opens.
    """
    strobe = ["0 0"]
    for at in [NINTH] + EDGES:
        high = "1.8" if found_second or at != EDGES[-1] else choose(1.8, 0)
        strobe += [f"{at + STROBE - 0.1}n 0", f"{at + STROBE + 0.1}n {high}",
                   f"{at + STROBE + 9}n {high}", f"{at + STROBE + 9.2}n 0"]
    strobe.append("2500n 0")
    x = levels(list(zip(STEPS[1], STEPS[-1])))
    s1_release = f"{{measured_hold > 0 ? {S1_HELD_MV}m : {S1_RELEASE_MV}m}}"
    lines = [
        "stub of the offset_history bench",
        ".param history = 1  measured_hold = 0",
        ".param release_at = {(" + str(RELEASE) + " + 62.5 * measured_hold) * 1n}",
        "vvdd vdd 0 1.8",
        ("vrst2 rst2 0 pwl(0 1.8 {release_at - 0.1n} 1.8 {release_at + 0.1n} 0 2500n 0)"
         if release else "vrst2 rst2 0 1.8"),
        f"vstrobe strobe 0 pwl({' '.join(strobe)})",
        f"vcomp comp 0 pwl({' '.join(held())})",
        f"vtopp topp 0 pwl({' '.join(x)})",
        "vtopn topn 0 0",
        "vinject inject 0 0",
        ".subckt stub_comparator",
        f"vo1p o1p 0 pwl(0 {s1_release} {{release_at + 0.5n}} {s1_release} "
        f"1353n {S1_LATER_MV}m 1354.5n {S1_LATER_MV}m "
        f"{NINTH + 1}n {S1_LATER_MV}m {NINTH + 1.2}n {GAIN * X_NINTH_MV}m "
        f"{EDGES[0] + 1}n {GAIN * X_NINTH_MV}m {EDGES[0] + 1.2}n 0 2500n 0)",
        "vo1n o1n 0 0",
    ]
    lines += [f"v{node} {node} 0 0.7" for node in ("o2p", "o2n", "o3p", "o3n")]
    lines += [".ends", "xcomparator stub_comparator", control, ".end", ""]
    return "\n".join(lines)


def test_difference_and_residue_read_their_known_values(tmp_path):
    log = run_deck(stub(control_section(DECK.read_text())), tmp_path)
    assert figure(log, "vos_plus_mv") == pytest.approx(VOS[1], abs=0.002)
    assert figure(log, "vos_minus_mv") == pytest.approx(VOS[-1], abs=0.002)
    assert figure(log, "difference_mv") == pytest.approx(abs(VOS[1] - VOS[-1]), abs=0.002)
    assert figure(log, "a1") == pytest.approx(GAIN, rel=0.01)
    assert figure(log, "stage1_residue_mv") == pytest.approx(
        (S1_RELEASE_MV - S1_HELD_MV) / GAIN, abs=0.002)
    assert figure(log, "stage1_residue_inrun_mv") == pytest.approx(
        (S1_RELEASE_MV - S1_LATER_MV) / GAIN, abs=0.002)


def test_missing_strobe_leaves_no_difference(tmp_path):
    log = run_deck(stub(control_section(DECK.read_text()), found_second=False), tmp_path)
    with pytest.raises(FigureError):
        figure(log, "difference_mv")


def test_missing_release_leaves_no_residue(tmp_path):
    log = run_deck(stub(control_section(DECK.read_text()), release=False), tmp_path)
    with pytest.raises(FigureError):
        figure(log, "stage1_residue_mv")
