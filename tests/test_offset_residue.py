# =============================================================================
# test_offset_residue.py  known answers of the offset bench's stage 1 residue
# =============================================================================
# The offset deck's control section runs unchanged on a stub circuit whose
# nodes are sources: the strobes see a known search with a known flip, and
# stage 1's output takes known values as rst2 opens and before rst1 opens.

import pathlib

import pytest

from test_offset_bench import FigureError, control_section, figure, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "offset.spice"

# Search (mV): x at the six strobes, the flip and the figure
STEPS = (0, -0.8, -0.4, -0.2, -0.1, -0.05)
FLIP  = -0.08
VOS   = -0.075

# Searches whose flip lies outside the span of +/- 1.55 mV: every strobe
# is held on one side, below the span and above it
OUTSIDE = {-2.0: (0, -0.8, -1.2, -1.4, -1.5, -1.55),
           2.0:  (0, 0.8, 1.2, 1.4, 1.5, 1.55)}

# Stage 1 (mV at its output) and its gain
GAIN          = 12.0
X_NINTH_MV    = 1.8
S1_RELEASE_MV = -0.9
S1_SETTLED_MV = 0.3

# Edges (ns): the tenth trial and the search, the ninth trial, rst2 opening
EDGES   = [1010.0 + 62.5 * k for k in range(6)]
NINTH   = 947.5
STROBE  = 22.0
RELEASE = 200.5
LATER   = 416.25


def stub(control, release=True, steps=STEPS, flip=FLIP):
    """A deck of sources standing in for the converter, with control.

    Without release rst2 never opens. steps and flip set the search.
    """
    strobe = ["0 0"]
    for at in [NINTH] + EDGES:
        strobe += [f"{at + STROBE - 0.1}n 0", f"{at + STROBE + 0.1}n 1.8",
                   f"{at + STROBE + 9}n 1.8", f"{at + STROBE + 9.2}n 0"]
    strobe.append("1600n 0")
    x = ["0 0", f"{NINTH + 1}n 0", f"{NINTH + 1.2}n {X_NINTH_MV}m"]
    held = ["0 0"]
    before, level = X_NINTH_MV, 0
    for step, at in zip(steps, EDGES):
        x += [f"{at + 1}n {before}m", f"{at + 1.2}n {step}m"]
        new = 1.8 if step < flip else 0
        held += [f"{at + STROBE + 2}n {level}", f"{at + STROBE + 2.2}n {new}"]
        before, level = step, new
    x.append(f"1600n {before}m")
    held.append(f"1600n {level}")
    rst2 = (f"pwl(0 1.8 {RELEASE - 0.1}n 1.8 {RELEASE + 0.1}n 0 1600n 0)" if release
            else "1.8")
    lines = [
        "stub of the offset bench",
        "vvdd vdd 0 1.8",
        f"vrst2 rst2 0 {rst2}",
        f"vstrobe strobe 0 pwl({' '.join(strobe)})",
        f"vcomp comp 0 pwl({' '.join(held)})",
        f"vtopp topp 0 pwl({' '.join(x)})",
        "vtopn topn 0 0",
        "vinject inject 0 0",
        ".subckt stub_comparator",
        f"vo1p o1p 0 pwl(0 {S1_RELEASE_MV}m {RELEASE + 0.5}n {S1_RELEASE_MV}m "
        f"{LATER - 10}n {S1_SETTLED_MV}m {LATER + 10}n {S1_SETTLED_MV}m "
        f"{NINTH + 1}n {S1_SETTLED_MV}m {NINTH + 1.2}n {GAIN * X_NINTH_MV}m "
        f"{EDGES[0] + 1}n {GAIN * X_NINTH_MV}m {EDGES[0] + 1.2}n 0 1600n 0)",
        "vo1n o1n 0 0",
        f"vo2p o2p 0 pwl(0 0 {NINTH + 1}n 0 {NINTH + 1.2}n 0.1 {EDGES[0] + 1}n 0.1 "
        f"{EDGES[0] + 1.2}n 0 1600n 0)",
        "vo2n o2n 0 0",
        f"vo3p o3p 0 pwl(0 0 {NINTH + 1}n 0 {NINTH + 1.2}n 0.4 {EDGES[0] + 1}n 0.4 "
        f"{EDGES[0] + 1.2}n 0 1600n 0)",
        "vo3n o3n 0 0",
        ".ends",
        "xcomparator stub_comparator",
        control,
        ".end",
        "",
    ]
    return "\n".join(lines)


def test_residue_and_figure_read_their_known_values(tmp_path):
    log = run_deck(stub(control_section(DECK.read_text())), tmp_path)
    assert figure(log, "vos_mv") == pytest.approx(VOS, abs=0.002)
    assert figure(log, "a1") == pytest.approx(GAIN, rel=0.01)
    assert figure(log, "stage1_residue_mv") == pytest.approx(
        (S1_RELEASE_MV - S1_SETTLED_MV) / GAIN, abs=0.002)


def test_missing_release_leaves_no_residue(tmp_path):
    log = run_deck(stub(control_section(DECK.read_text()), release=False), tmp_path)
    with pytest.raises(FigureError):
        figure(log, "stage1_residue_mv")


@pytest.mark.parametrize("flip", sorted(OUTSIDE))
def test_flip_outside_the_span_leaves_no_figure(tmp_path, flip):
    log = run_deck(stub(control_section(DECK.read_text()), steps=OUTSIDE[flip], flip=flip), tmp_path)
    assert figure(log, "stage1_residue_mv") == pytest.approx(
        (S1_RELEASE_MV - S1_SETTLED_MV) / GAIN, abs=0.002)
    with pytest.raises(FigureError):
        figure(log, "vos_mv")
