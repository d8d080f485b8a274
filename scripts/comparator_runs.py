#!/usr/bin/env python3
# =============================================================================
# comparator_runs.py  offset full search and tracking ramp, outside sign-off
# =============================================================================
"""Longer comparator runs that no sign-off row gates.

    python3 scripts/comparator_runs.py full_search [--corner tt] [--samples 1-20] [--workers 2]
    python3 scripts/comparator_runs.py tracking_ramp [--corner tt]

Both start from a deck that signoff writes for one of the comparator benches
(its header holds the corner's models and the project's cells) and change
only its input and its control section. Results go to build/<name>/.
"""

import argparse
import concurrent.futures
import itertools
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# Half the clock source's 1 ns edge: the decks start each conversion where
# a rising edge of the clock source begins.
CLOCK_HALF_EDGE = 0.5e-9

# Full search: starting bracket of the input shift, the x resolution (V) and
# the most runs a sample
SEARCH_SPAN       = 8e-3
SEARCH_RESOLUTION = 0.05e-3
SEARCH_STEPS      = 30

# Tracking ramp: slope of each side, full scale at 500 kHz (V/s)
RAMP_SLOPE = 1.57e6


class RunError(Exception):
    """A run that did not give its figure."""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def donor(config, bench, corner):
    """Runs one nominal bench through signoff and returns its run folder."""
    subprocess.run(["signoff", "sim", config, bench, "--corner", corner,
                    "--samples", "0"], cwd=ROOT, check=True, capture_output=True)
    folder = BUILD / "signoff" / f"{pathlib.Path(config).stem}.sim.{bench}"
    return folder / "spec" / bench / corner, folder / "spice" / ".spiceinit"


def prepare(run_folder, spiceinit, folder, deck):
    """A run folder holding deck, the donor's cells and its ngspice start file."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_folder / "cells.spice", folder / "cells.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)


def replace_once(pattern, text, replacement):
    """text with the one match of pattern replaced, else a RunError."""
    found = re.findall(pattern, text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise RunError(f"'{pattern}' found {len(found)} times in the donor deck")
    return re.sub(pattern, lambda match: replacement, text, flags=re.MULTILINE | re.DOTALL)


def control(deck, body):
    """deck with its control section replaced by body."""
    return replace_once(r"^\.control\n.*?^\.endc\n", deck, ".control\n" + body + ".endc\n")


def ngspice(folder):
    """Runs run.sp in folder and returns its log."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    return result.stdout


def value(log, name):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{name} printed {len(found)} times")
    try:
        number = float(found[0])
    except ValueError:
        raise RunError(f"{name}: '{found[0]}' is not a number") from None
    if not math.isfinite(number):
        raise RunError(f"{name}: {number}")
    return number


# -----------------------------------------------------------------------------
# Deck parameters and conversion times
# -----------------------------------------------------------------------------
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A plain SPICE number with its scale suffix, else a RunError."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise RunError(f"'{text}' is not a plain number")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return number
    if suffix.startswith("meg"):
        return number * SCALES["meg"]
    if suffix[0] not in SCALES:
        raise RunError(f"'{text}' has an unknown scale")
    return number * SCALES[suffix[0]]


def parameter_pattern(name):
    """name's assignment on a .param line: the text before the value, and the value."""
    return rf"(^\.param\b[^\n]*?(?<![\w.]){re.escape(name)}\s*=\s*)([^\s{{}}]+|\{{[^}}]*\}})"


def parameter(deck, name):
    """The one plain number that the deck's .param lines give name."""
    found = re.findall(parameter_pattern(name), deck, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RunError(f"parameter {name} set {len(found)} times in the donor deck")
    try:
        return spice_number(found[0][1])
    except RunError as error:
        raise RunError(f"parameter {name}: {error}") from None


def set_parameter(deck, name, number):
    """deck with the one value of parameter name replaced by number."""
    parameter(deck, name)
    return re.sub(parameter_pattern(name), lambda match: match.group(1) + f"{number:.12g}",
                  deck, flags=re.MULTILINE | re.IGNORECASE)


def cycle_edge(start, cycle, number, falling=False):
    """Edge that begins cycle number (or its falling edge) of the conversion
    whose cycle 14 begins at start."""
    return start + ((number - 14) % 16 + 0.5 * falling) * cycle


def full_search_times(deck):
    """Times of the offset deck's tenth trial: its edge, its held read, the stop."""
    start, cycle = parameter(deck, "first_start"), parameter(deck, "cycle")
    tenth = cycle_edge(start, cycle, 13)
    return {"tenth": tenth, "held": tenth + cycle - 0.5e-9, "stop": tenth + cycle}


def tracking_times(deck):
    """Times of the latch deck's measured conversion: its start, the sampling
    instant (cycle 3 falling, after the controller's delay) and the stop."""
    start, cycle = parameter(deck, "second_start"), parameter(deck, "cycle")
    delay = parameter(deck, "controller_delay")
    crossing = cycle_edge(start, cycle, 3, falling=True) + CLOCK_HALF_EDGE + delay
    return {"start": start, "crossing": crossing, "after": crossing - cycle / 4,
            "stop": crossing + cycle / 4, "cycle": cycle}


# -----------------------------------------------------------------------------
# Full search of the tenth trial's flip
# -----------------------------------------------------------------------------
# Each step is one conversion of the offset bench up to the tenth trial's held
# decision, for one input level, after the deck's full-scale history. The
# input level is bisected until the top-plate differential x of the two runs
# that bracket the flip lies within the resolution; the flip is the middle
# of those two x. The run stops before the in-run search's first strobe, so
# only the tenth trial's first strobe is read.
FULL_SEARCH_CONTROL = """set num_threads=1
save v(vdd) v(strobe) v(comp) v(topp) v(topn)
tran 10n {stop:.9g} 0 1n
let half  = v(vdd)[1] / 2
let xdiff = v(topp) - v(topn)
let tenth = {tenth:.9g}
let held_read = {held:.9g}
let strobe_tenth = -1
let x_tenth = -9
let held_tenth = -1
meas tran strobe_tenth when v(strobe)=$&half rise=1 td=$&tenth
if strobe_tenth > 0
  let read_tenth = strobe_tenth - 0.5e-9
  meas tran x_tenth find xdiff at=$&read_tenth
end
meas tran held_tenth find v(comp) at=$&held_read
if strobe_tenth < 0 or strobe_tenth > held_read
  echo "full search: no strobe in the tenth trial, no figure"
else
  if x_tenth < -1 or held_tenth < -0.5
    echo "full search: x or the held decision not read, no figure"
  else
    let decided = 0
    if held_tenth > half
      let decided = 1
    end
    echo "x_tenth = $&x_tenth"
    echo "decided_tenth = $&decided"
  end
end
"""


def tenth_trial(log):
    """x at the tenth trial's strobe and whether its held decision is high."""
    return value(log, "x_tenth"), value(log, "decided_tenth") > 0.5


def full_search_step(run_folder, spiceinit, deck, folder, shift):
    deck = set_parameter(deck, "trial_level", parameter(deck, "trial_level") + shift)
    prepare(run_folder, spiceinit, folder, deck)
    return tenth_trial(ngspice(folder))


def bisect_flip(step, span=SEARCH_SPAN, resolution=SEARCH_RESOLUTION):
    """Flip in x found by bisecting the input shift, with every step taken.

    step(shift) runs one conversion and returns x and whether the held
    decision is high. comp high (keep) means the input above the DAC, x
    below the flip, so the lowest shift must hold low and the highest high.
    Returns the middle and the width of the final bracket in x, and the
    list of (shift, x, high) of every step.
    """
    steps = []

    def taken(shift):
        x, high = step(shift)
        steps.append((shift, x, high))
        return x, high

    low_shift, high_shift = -span, span
    x_low, held_low = taken(low_shift)
    x_high, held_high = taken(high_shift)
    if held_low or not held_high:
        raise RunError(f"the flip lies outside +/- {span * 1e3} mV")
    while abs(x_low - x_high) > resolution:
        if len(steps) >= SEARCH_STEPS:
            raise RunError(f"bracket of {abs(x_low - x_high) * 1e3:.3f} mV after {len(steps)} runs")
        middle = (low_shift + high_shift) / 2
        x, high = taken(middle)
        if high:
            high_shift, x_high = middle, x
        else:
            low_shift, x_low = middle, x
    return (x_low + x_high) / 2, abs(x_low - x_high), steps


def full_search_sample(run_folder, spiceinit, nominal_deck, sample):
    """Flip of one mismatch sample, with every step's input, x and decision."""
    if not re.search(r"^\.param MC_MM_SWITCH=0$", nominal_deck, re.MULTILINE):
        raise RunError("the donor deck sets no mismatch switch")
    deck = re.sub(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", nominal_deck,
                  flags=re.MULTILINE)
    deck = replace_once(r"^\.option seed=\d+\s*$", deck, f".option seed={sample}")
    deck = control(deck, FULL_SEARCH_CONTROL.format(**full_search_times(deck)))
    folder = BUILD / "offset_full_search" / f"sample_{sample}"
    count = itertools.count()

    def step(shift):
        return full_search_step(run_folder, spiceinit, deck, folder / f"step_{next(count)}", shift)

    try:
        return bisect_flip(step)
    except RunError as error:
        raise RunError(f"sample {sample}: {error}") from None


def full_search(config, corner, samples, workers):
    run_folder, spiceinit = donor(config, "offset", corner)
    nominal_deck = (run_folder / "run.sp").read_text()
    full_search_times(nominal_deck)
    parameter(nominal_deck, "trial_level")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(full_search_sample, run_folder, spiceinit, nominal_deck, n): n
                   for n in samples}
        for future in concurrent.futures.as_completed(futures):
            sample = futures[future]
            try:
                flip, bracket, steps = future.result()
                results[sample] = f"{flip * 1e3:.3f} | {bracket * 1e3:.3f} | {len(steps)}"
            except RunError as error:
                results[sample] = f"failed: {error} | | "
            print(f"sample {sample}: {results[sample]}", flush=True)
    table = ["| Sample | Flip (mV) | Bracket (mV) | Runs |", "|---|---|---|---|"]
    table += [f"| {n} | {results[n]} |" for n in sorted(results)]
    out = BUILD / "offset_full_search" / f"{corner}.md"
    out.write_text("\n".join(table) + "\n")
    print("\n".join(table))
    return all(not text.startswith("failed") for text in results.values())


# -----------------------------------------------------------------------------
# Tracking ramp through the sampling instant
# -----------------------------------------------------------------------------
# The latch deck's full-scale conversion runs first, as in the bench. Once the
# measured conversion's resets hold the top plates, both sides move to a ramp
# in opposite directions at the slope of a full-scale 500 kHz sine at its
# zero crossing, passing zero differential at the sampling instant. The
# figure is stage 1's input differential (topp - topn) when rst1 crosses half
# supply, which the tracking current through rst1 sets.
TRACKING_CONTROL = """set num_threads=1
save v(vdd) v(rst1) v(topp) v(topn) v(vinp) v(vinn)
tran 10n {stop:.9g} 0 1n
let half  = v(vdd)[1] / 2
let xdiff = v(topp) - v(topn)
let vin   = v(vinp) - v(vinn)
let after = {after:.9g}
let rst1_opens = -1
meas tran rst1_opens when v(rst1)=$&half fall=1 td=$&after
if rst1_opens < 0
  echo "tracking ramp: rst1 did not open, no figure"
else
  meas tran x_open find xdiff at=$&rst1_opens
  meas tran input_open find vin at=$&rst1_opens
  let stage1_input_mv = 1e3 * x_open
  let input_mv = 1e3 * input_open
  let rst1_opens_ns = 1e9 * rst1_opens
  echo "rst1_opens_ns = $&rst1_opens_ns"
  echo "input_at_opening_mv = $&input_mv"
  echo "stage1_input_mv = $&stage1_input_mv"
end
"""

TRACKING_FIGURES = ("rst1_opens_ns", "input_at_opening_mv", "stage1_input_mv")


def ramp_input(deck, times):
    """deck with each input side holding its history level until a quarter
    cycle into the measured conversion, then on the ramp."""
    leave = times["start"] + times["cycle"] / 4
    points = [leave + 10e-9, times["stop"]]
    sides = {}
    for name, sign in (("vinp_src inp_source", 1), ("vinn_src inn_source", -1)):
        history = f"{{vcm_in {'+' if sign > 0 else '-'} history_level / 2}}"
        ramp = [f"{{vcm_in + ({sign * RAMP_SLOPE * (t - times['crossing']):.6g})}}" for t in points]
        sides[name] = (f"{name} 0 pwl(0 {history} {leave:.9g} {history}\n"
                       f"+   {points[0]:.9g} {ramp[0]} {points[1]:.9g} {ramp[1]})")
    parameter(deck, "history_level")
    for name, line in sides.items():
        deck = replace_once(rf"^{name} 0 [^\n]*(?:\n\+[^\n]*)*", deck, line)
    return deck


def tracking_figures(log):
    """rst1's opening, the input there and stage 1's input there."""
    return {name: value(log, name) for name in TRACKING_FIGURES}


def tracking_ramp(config, corner):
    run_folder, spiceinit = donor(config, "latch", corner)
    deck = (run_folder / "run.sp").read_text()
    times = tracking_times(deck)
    deck = ramp_input(deck, times)
    deck = control(deck, TRACKING_CONTROL.format(**times))
    folder = BUILD / "tracking_ramp" / corner
    prepare(run_folder, spiceinit, folder, deck)
    figures = tracking_figures(ngspice(folder))
    lines = [f"{name} = {number}" for name, number in figures.items()]
    (folder / "result.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return True


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def sample_list(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", choices=["full_search", "tracking_ramp"])
    parser.add_argument("--config", default="signoff/adc.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=sample_list, default=sample_list("1-20"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    try:
        if args.run == "full_search":
            passed = full_search(args.config, args.corner, args.samples, args.workers)
        else:
            passed = tracking_ramp(args.config, args.corner)
    except (RunError, subprocess.CalledProcessError) as error:
        print(f"{args.run}: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
