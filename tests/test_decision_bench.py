# =============================================================================
# test_decision_bench.py  known answers of the decision bench's recovery margin
# =============================================================================
# The decision deck's control section runs unchanged on a stub circuit whose
# nodes are sources with known edges, so the recovery margin, the delays and
# the decision time have known values.

import pathlib

import pytest

from test_offset_bench import FigureError, control_section, figure, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "decision.spice"

# Edges of the stub (ns): trial 8 of each case, as the deck's sequence has them
CLOCK        = (1448.3, 3073.3)
BIT          = (1451.0, 3076.0)
TRIGGER      = (1451.0, 3076.0)
REPLICA      = (1451.7, 3076.7)
STEP         = (1451.5, 3076.5)
STROBE       = (1472.0, 3097.0)
COMP         = (1473.0, 3098.5)
LAST_WRONG   = (1465.0, 3093.0)
TOLERANCE_NS = 0.2


def rising(name, at, low=0.0, high=1.8):
    """A PWL source on name rising through half supply at ns."""
    return f"v{name} {name} 0 pwl(0 {low} {at - 0.1}n {low} {at + 0.1}n {high} 3300n {high})"


def falling(name, at, low=0.0, high=1.8):
    """A PWL source on name falling through half supply at ns."""
    return f"v{name} {name} 0 pwl(0 {high} {at - 0.1}n {high} {at + 0.1}n {low} 3300n {low})"


def pulses(name, times, width=20.0):
    """A PWL source on name with a pulse to 1.8 V starting at each of times (ns)."""
    points = ["0 0"]
    for at in times:
        points += [f"{at - 0.1}n 0", f"{at + 0.1}n 1.8",
                   f"{at + width}n 1.8", f"{at + width + 0.2}n 0"]
    points.append("3300n 0")
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def latch_input(first_flip, second_flip, after_strobe=None):
    """Latch input differential: wrong sign until each flip, then right.

    The first case is wrong while positive, the mirror while negative.
    after_strobe, if given, keeps the first case wrong until that time.
    """
    first = after_strobe if after_strobe is not None else first_flip
    return (f"0 0.2 {STEP[0]}n 0.2 {first - 0.1}n 0.01 {first + 0.1}n -0.01 "
            f"{STEP[1] - 20}n -0.01 {STEP[1]}n -0.2 {second_flip - 0.1}n -0.01 "
            f"{second_flip + 0.1}n 0.01 3300n 0.01")


def stub(control, strobes=STROBE, after_strobe=None):
    """A deck of sources standing in for the converter, with control."""
    difference = latch_input(*LAST_WRONG, after_strobe=after_strobe)
    lines = [
        "stub of the decision bench",
        "vvdd vdd 0 1.8",
        f"vclk clk 0 pwl(0 0 {CLOCK[0] - 0.1}n 0 {CLOCK[0] + 0.1}n 1.8 {CLOCK[0] + 30}n 1.8 "
        f"{CLOCK[0] + 30.2}n 0 3300n 0)",
        rising("bit8", BIT[0]),
        rising("trigger", TRIGGER[0]),
        f"vpgate_p8 pgate_p8 0 pwl(0 1.8 {STEP[0] - 0.1}n 1.8 {STEP[0] + 0.1}n 0 "
        f"{STEP[1] - 20}n 0 {STEP[1] - 19.8}n 1.8 {STEP[1] - 0.1}n 1.8 "
        f"{STEP[1] + 0.1}n 0 3300n 0)",
        pulses("strobe", strobes),
        f"vcomp comp 0 pwl(0 0 {COMP[0] - 0.1}n 0 {COMP[0] + 0.1}n 1.8 "
        f"{COMP[1] - 0.1}n 1.8 {COMP[1] + 0.1}n 0 3300n 0)",
        "vvcm vcm 0 0.93",
        "vtopp topp 0 0.9",
        "vtopn topn 0 0.901",
        ".subckt stub_sequencer",
        rising("replica", REPLICA[0]),
        ".ends",
        ".subckt stub_comparator",
        f"vlp lp 0 pwl({difference})",
        "vln ln 0 0",
        f"vo3p o3p 0 pwl({difference})",
        "vo3n o3n 0 0",
    ]
    lines += [f"v{node} {node} 0 0.7" for node in ("o1p", "o1n", "o2p", "o2n")]
    lines += [".ends", "xsequencer stub_sequencer", "xcomparator stub_comparator",
              control, ".end", ""]
    return "\n".join(lines)


def test_margin_and_delays_read_their_known_values(tmp_path):
    log = run_deck(stub(control_section(DECK.read_text())), tmp_path)
    first = STROBE[0] - LAST_WRONG[0]
    second = STROBE[1] - LAST_WRONG[1]
    assert figure(log, "recovery_margin_first_ns") == pytest.approx(first, abs=TOLERANCE_NS)
    assert figure(log, "recovery_margin_second_ns") == pytest.approx(second, abs=TOLERANCE_NS)
    assert figure(log, "recovery_margin_ns") == pytest.approx(min(first, second),
                                                              abs=TOLERANCE_NS)
    assert figure(log, "controller_delay_ns") == pytest.approx(BIT[0] - CLOCK[0], abs=0.05)
    assert figure(log, "gating_delay_ns") == pytest.approx(STEP[0] - BIT[0], abs=0.05)
    assert figure(log, "replica_delay_ns") == pytest.approx(REPLICA[0] - TRIGGER[0], abs=0.05)
    assert figure(log, "t_ns") == pytest.approx(COMP[1] - STEP[1], abs=0.05)


def test_margin_is_negative_when_the_strobe_comes_first(tmp_path):
    late = STROBE[0] + 5.0
    log = run_deck(stub(control_section(DECK.read_text()), after_strobe=late), tmp_path)
    assert figure(log, "recovery_margin_first_ns") == pytest.approx(STROBE[0] - late,
                                                                    abs=TOLERANCE_NS)


def test_missing_strobe_leaves_no_margin(tmp_path):
    log = run_deck(stub(control_section(DECK.read_text()), strobes=(STROBE[0],)), tmp_path)
    with pytest.raises(FigureError):
        figure(log, "recovery_margin_ns")


def test_margin_counts_from_the_step_when_never_wrong(tmp_path):
    deck = stub(control_section(DECK.read_text())).replace(f"0 0.2 {STEP[0]}n 0.2", f"0 -0.2 {STEP[0]}n -0.2")
    deck = deck.replace(f"{LAST_WRONG[0] - 0.1}n 0.01 {LAST_WRONG[0] + 0.1}n -0.01",
                        f"{LAST_WRONG[0] - 0.1}n -0.01 {LAST_WRONG[0] + 0.1}n -0.01")
    log = run_deck(deck, tmp_path)
    assert figure(log, "recovery_margin_first_ns") == pytest.approx(STROBE[0] - STEP[0],
                                                                    abs=TOLERANCE_NS)
