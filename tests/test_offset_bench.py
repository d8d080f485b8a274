# =============================================================================
# test_offset_bench.py  known answers of the offset bench at tt
# =============================================================================
# The bench runs once through signoff at tt with nominal devices; copies of
# its deck then run under ngspice with a known change: an offset source in
# series with the comparator's n input, stepped after the sampling instant,
# which must move the residual figure by its value, and a wider stage 1
# input device, which must move the raw figure by its hand value.

import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT        = pathlib.Path(__file__).resolve().parent.parent
CASES       = ROOT / "tests" / "cases"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "adc.sim.offset"

# Resolution of the offset figure (the specification's 0.1 mV)
RESOLUTION_MV = 0.1

# Known shifts, unequal and of both signs
SHIFTS_MV = (0.7, -0.3)

# Relative width change of stage 1's p-input device, and the tolerance
WIDTH_CHANGE  = 0.03
RAW_TOLERANCE = 0.2


class FigureError(Exception):
    """A figure missing, repeated or not a number in a run's log."""


def figure(log, name):
    """The one value printed as 'name = number' in an ngspice log."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{name}: printed {len(found)} times")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise FigureError(f"{name}: '{found[0].strip()}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name}: {value}")
    return value


def device_value(log, quantity):
    """A device quantity printed by ngspice's print of @m...[quantity]."""
    found = re.findall(rf"^@\S+\[{quantity}\] = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{quantity}: printed {len(found)} times")
    return float(found[0])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def run_ngspice(folders):
    """Runs run.sp in each folder, two at a time, and returns the logs."""
    logs = []
    for start in range(0, len(folders), 2):
        runs = [subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True)
                for folder in folders[start:start + 2]]
        for folder, run in zip(folders[start:start + 2], runs):
            log = run.communicate()[0]
            (pathlib.Path(folder) / "run.log").write_text(log)
            logs.append(log)
    return logs


def control_section(deck):
    """The one control section of deck's text, as the bench runs it."""
    found = re.findall(r"^\.control\n.*?^\.endc\n", deck, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise FigureError("the deck has no single control section")
    return found[0]


def run_deck(deck, folder):
    """Writes deck to run.sp in folder, runs it and returns the log."""
    (pathlib.Path(folder) / "run.sp").write_text(deck)
    return run_ngspice([folder])[0]


# The schematic of the comparator is run, so that stage 1's input device
# stands in the preamp1 subcircuit where the width test finds it. The tests
# judge the bench's measurement, which is the same on the extracted core.
@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """The bench at tt with nominal devices, and a copy of its run folder."""
    subprocess.run(["signoff", "sim", "signoff/adc.toml", "offset",
                    "--corner", "tt", "--samples", "0", "--schematic"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    folder = SIGNOFF_RUN / "spec" / "offset" / "tt"
    log = (folder / "run.log").read_text()
    copy = tmp_path_factory.mktemp("offset_nominal")
    for name in ("run.sp", "cells.spice"):
        shutil.copy(folder / name, copy / name)
    shutil.copy(SIGNOFF_RUN / "spice" / ".spiceinit", copy / ".spiceinit")
    return log, copy


def variant(nominal_folder, folder, deck=None, cells=None):
    """A copy of the nominal run folder with its deck or cells replaced."""
    folder.mkdir()
    for name in ("run.sp", "cells.spice", ".spiceinit"):
        shutil.copy(nominal_folder / name, folder / name)
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


def shifted_deck(deck, shift_mv):
    """The deck with a source stepping to shift_mv between topn and the comparator.

    The step comes after the sampling instant, so the reset leaves the top
    plates where the nominal run has them and only the comparator sees it.
    """
    pattern = re.compile(r"^(xcomparator\s+vdd\s+0\s+topp\s+)topn(\s)", re.MULTILINE)
    if len(pattern.findall(deck)) != 1:
        raise FigureError("the comparator instance was not found once in the deck")
    deck = pattern.sub(r"\1topn_shifted\2", deck)
    source = f"vknown_shift topn_shifted topn pwl(0 0 430n 0 430.2n {shift_mv}m)\n"
    return deck.replace("\n.control", "\n" + source + ".control", 1)


def widened_cells(cells, change):
    """The cells with stage 1's p-input device widened by a factor 1 + change."""
    block = re.search(r"^\.subckt preamp1 .*?^\.ends", cells,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if block is None:
        raise FigureError("no preamp1 subcircuit in the cells")
    text = block.group(0)
    lines = [line for line in text.splitlines()
             if line.lower().startswith("xm") and line.split()[2] == "inp"]
    if len(lines) != 1:
        raise FigureError(f"{len(lines)} devices with their gate on inp in preamp1")
    width = re.search(r"\bw=([0-9.eE+-]+)", lines[0], re.IGNORECASE)
    if width is None:
        raise FigureError("the p-input device has no width")
    wider = float(width.group(1)) * (1 + change)
    changed = lines[0][:width.start()] + f"w={wider:.6g}" + lines[0][width.end():]
    return cells.replace(text, text.replace(lines[0], changed)), lines[0].split()[0]


# -----------------------------------------------------------------------------
# Figure parsing
# -----------------------------------------------------------------------------
def test_figure_reads_a_printed_value():
    assert figure("x\nvos_mv = -0.021\n", "vos_mv") == pytest.approx(-0.021)


@pytest.mark.parametrize("case", ["offset_missing.log", "offset_garbled.log",
                                  "offset_repeated.log"])
def test_missing_garbled_or_repeated_figure_fails(case):
    with pytest.raises(FigureError):
        figure((CASES / case).read_text(), "vos_mv")


# -----------------------------------------------------------------------------
# Residual offset: a known shift at the comparator's input
# -----------------------------------------------------------------------------
def test_known_shift_moves_the_figure_by_its_value(nominal, tmp_path):
    log, folder = nominal
    base = figure(log, "vos_mv")
    deck = (folder / "run.sp").read_text()
    runs = [variant(folder, tmp_path / f"shift_{index}", deck=shifted_deck(deck, shift))
            for index, shift in enumerate(SHIFTS_MV)]
    for shift, shifted_log in zip(SHIFTS_MV, run_ngspice(runs)):
        moved = figure(shifted_log, "vos_mv") - base
        assert moved == pytest.approx(shift, abs=RESOLUTION_MV), (
            f"a shift of {shift} mV moved the figure by {moved:.3f} mV")


# -----------------------------------------------------------------------------
# Raw offset: a wider stage 1 input device
# -----------------------------------------------------------------------------
# At a fixed drain current, I = W f(VGS) gives dVGS = -(dW / W) / (gm / Id).
# The wider device on the p input (topp) needs that much less gate voltage,
# so the input differential that nulls stage 1 moves by -(dW / W) Id / gm.
# The run stops after the tenth trial, which the raw figure needs, and an
# operating point of the reset state gives the device's gm and Id.
def test_wider_input_device_moves_the_raw_figure_by_its_hand_value(nominal, tmp_path):
    log, folder = nominal
    base = figure(log, "vos_raw_mv")
    cells, device = widened_cells((folder / "cells.spice").read_text(), WIDTH_CHANGE)
    deck = (folder / "run.sp").read_text()
    stop = re.compile(r"^tran 10n 1387n 0 1n$", re.MULTILINE)
    if len(stop.findall(deck)) != 1:
        raise FigureError("the deck's tran line was not found once")
    probe = f"@m.xcomparator.x1.{device.lower()}.msky130_fd_pr__nfet_01v8"
    deck = stop.sub("tran 10n 1040n 0 1n", deck)
    deck = deck.replace("\n.endc", f"\nop\nprint {probe}[gm]\nprint {probe}[id]\n.endc", 1)
    widened_log = run_ngspice([variant(folder, tmp_path / "wider", deck=deck, cells=cells)])[0]
    moved = figure(widened_log, "vos_raw_mv") - base
    gm = device_value(widened_log, "gm")
    drain = device_value(widened_log, "id")
    hand = -WIDTH_CHANGE * abs(drain) / gm * 1e3
    assert moved == pytest.approx(hand, rel=RAW_TOLERANCE), (
        f"raw figure moved {moved:.3f} mV against a hand value of {hand:.3f} mV")
