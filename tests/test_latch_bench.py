# =============================================================================
# test_latch_bench.py  known answer of the latch bench's decision count
# =============================================================================
# The bench runs once through signoff at tt with nominal devices; a copy of
# its deck with the comparator's outputs swapped at the sequencer inverts
# every held decision, so the count of wrong small trials must become two
# less the nominal count.

import pathlib
import re
import shutil
import subprocess

import pytest

from test_offset_bench import FigureError, figure, run_ngspice

ROOT        = pathlib.Path(__file__).resolve().parent.parent
CASES       = ROOT / "tests" / "cases"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "adc.sim.latch"

# Small trials a run judges
SMALL_TRIALS = 2


def swapped_deck(deck):
    """The deck with outp and outn swapped at the sequencer's inputs."""
    pattern = re.compile(r"^(xsequencer\s.*\s)outp(\s+)outn(\s+comp\s+clk\s+sequencer\s*)$",
                         re.MULTILINE)
    if len(pattern.findall(deck)) != 1:
        raise FigureError("the sequencer instance was not found once in the deck")
    return pattern.sub(r"\1outn\2outp\3", deck)


def count(log):
    """wrong_decisions of a log, which must be a whole count of small trials."""
    value = figure(log, "wrong_decisions")
    if value != int(value) or not 0 <= value <= SMALL_TRIALS:
        raise FigureError(f"wrong_decisions = {value} is not a count of {SMALL_TRIALS} trials")
    return int(value)


def test_count_reads_a_whole_number():
    assert count("trial 3 x_mv 0.9 held 0\nwrong_decisions = 1\n") == 1


@pytest.mark.parametrize("case", ["latch_missing.log", "latch_fraction.log"])
def test_missing_or_garbled_count_fails(case):
    with pytest.raises(FigureError):
        count((CASES / case).read_text())


def test_swapped_outputs_invert_the_count(tmp_path):
    subprocess.run(["signoff", "sim", "signoff/adc.toml", "latch",
                    "--corner", "tt", "--samples", "0"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    folder = SIGNOFF_RUN / "spec" / "latch" / "tt"
    nominal = count((folder / "run.log").read_text())
    copy = tmp_path / "swapped"
    copy.mkdir()
    shutil.copy(folder / "cells.spice", copy / "cells.spice")
    shutil.copy(SIGNOFF_RUN / "spice" / ".spiceinit", copy / ".spiceinit")
    (copy / "run.sp").write_text(swapped_deck((folder / "run.sp").read_text()))
    swapped = count(run_ngspice([copy])[0])
    assert swapped == SMALL_TRIALS - nominal
