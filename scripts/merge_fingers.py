# =============================================================================
# merge_fingers.py  parallel MOS fingers of an extracted netlist merged
# =============================================================================
# ngspice-45 picks a kit model's size bin from the whole width, whatever nf
# says, so one device of the summed width and nf would take another bin than
# its fingers (1.4 % more drain current on a 6 um finger of nfet_01v8). The
# merged device therefore keeps the finger's width and takes m copies, which
# simulate exactly as the fingers. The kit scales mismatch by l * w * mult,
# and m copies share one draw, so mult is set to the copy count as well: the
# one draw then has the spread of the whole area, as the fingers have.

import argparse
import re
import sys

DEFAULT_INPUT  = "build/extracted/magic/comparator.spice"
DEFAULT_OUTPUT = "build/extracted/comparator_merged.spice"

MOS_MODEL  = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+", re.I)
NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?([a-zA-Z]*)")
SUFFIXES   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
              "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
AREAS      = ("ad", "pd", "as", "ps")
WRITTEN    = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------
def number(text):
    """A SPICE number with its scale suffix, or None where it is not one."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        return None
    value = float(found.group(1) + (found.group(2) or ""))
    suffix = found.group(3).lower()
    if not suffix:
        return value
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    return None


def text_of(value):
    return f"{value:.9g}"


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def logical_lines(text, path):
    """Lines with their continuations joined, each with its first line number."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number_}: continuation with no line before it")
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number_, raw.rstrip()])
    return lines


def read_mos(words, where):
    """One MOS line: name, nets in drain gate source bulk order, model, values."""
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS needs four nets and a model")
    name, nets, model = words[0], words[1:5], words[5]
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: cannot read '{word}'")
        if number(value) is None:
            raise NetlistError(f"{where}: {key} is not a number ('{value}')")
        values[key.lower()] = number(value)
    for key in ("w", "l"):
        if values.get(key, 0) <= 0:
            raise NetlistError(f"{where}: {name} has no {key} above zero")
    if values.get("mult", 1) != 1:
        raise NetlistError(f"{where}: {name} already has a mult, which this merge would lose")
    return {"name": name, "nets": nets, "model": model, "values": values, "line": " ".join(words)}


def check_element(words, where):
    """Lines that are copied must still be readable elements."""
    letter = words[0][0].upper()
    if letter in "CR":
        if len(words) < 4 or number(words[3]) is None:
            raise NetlistError(f"{where}: cannot read the value of {words[0]}")
    elif letter == "X":
        pairs = [word.partition("=") for word in words[1:] if "=" in word]
        if len(words) < 3 or any(not key or not value for key, _, value in pairs):
            raise NetlistError(f"{where}: cannot read {words[0]}")
    else:
        raise NetlistError(f"{where}: cannot read the element '{words[0]}'")


def read_netlist(path):
    """The netlist as a list of entries: ('text', line) or ('mos', device)."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    entries, inside = [], False
    for number_, line in logical_lines(text, path):
        where, words = f"{path}:{number_}", line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            if words and words[0].lower() == ".subckt":
                inside = True
            if words and words[0].lower() == ".ends":
                inside = False
            entries.append(("text", line))
        elif not inside:
            raise NetlistError(f"{where}: element outside .subckt")
        elif words[0][0] in "Xx" and any(MOS_MODEL.fullmatch(word) for word in words[1:]):
            if len(words) < 6 or not MOS_MODEL.fullmatch(words[5]):
                raise NetlistError(f"{where}: cannot read {words[0]}: a MOS needs four nets before its model")
            entries.append(("mos", read_mos(words, where)))
        elif words[0][0] in "Mm":
            raise NetlistError(f"{where}: {words[0]} is a bare MOS, not a kit subcircuit")
        else:
            check_element(words, where)
            entries.append(("text", line))
    if not any(kind == "mos" for kind, _ in entries):
        raise NetlistError(f"{path}: no MOS device found")
    if inside:
        raise NetlistError(f"{path}: .subckt with no .ends")
    return entries


# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------
def is_dummy(device):
    """All four terminals on one net: no current, no charge, and LVS drops it."""
    return len(set(device["nets"])) == 1


def group_key(device):
    """Fingers merge where model, sizes, gate, bulk and the channel's ends agree."""
    drain, gate, source, bulk = device["nets"]
    values = device["values"]
    return (device["model"].lower(), text_of(values["l"]), text_of(values["w"]),
            text_of(values.get("nf", 1)), gate, bulk, tuple(sorted((drain, source))))


def merge(fingers):
    """One device line standing for fingers that share all their nets."""
    first = fingers[0]
    if len(fingers) == 1 and first["values"].get("m", 1) == 1:
        return None
    drain, gate, source, bulk = first["nets"]
    copies = sum(finger["values"].get("m", 1) for finger in fingers)
    totals = dict.fromkeys(AREAS, 0.0)
    for finger in fingers:
        values, times = finger["values"], finger["values"].get("m", 1)
        exchanged = finger["nets"][0] != drain
        for side, other in (("d", "s"), ("s", "d")):
            taken = other if exchanged else side
            totals["a" + side] += times * values.get("a" + taken, 0.0)
            totals["p" + side] += times * values.get("p" + taken, 0.0)
    values = dict(first["values"])
    values.pop("m", None)
    values.pop("mult", None)
    values.update({key: total / copies for key, total in totals.items()})
    order = [key for key in WRITTEN if key in values]
    order += [key for key in values if key not in WRITTEN]
    words = [first["name"], drain, gate, source, bulk, first["model"]]
    words += [f"{key}={text_of(values[key])}" for key in order]
    words += [f"m={copies}", f"mult={copies}"]
    return " ".join(words)


def merged_netlist(entries):
    """The lines of the merged netlist and the counts before and after."""
    groups, order = {}, []
    for kind, item in entries:
        if kind == "mos" and not is_dummy(item):
            key = group_key(item)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(item)
    lines, written, dropped = [], set(), 0
    for kind, item in entries:
        if kind == "text":
            lines.append(item)
        elif is_dummy(item):
            dropped += 1
        else:
            key = group_key(item)
            if key not in written:
                written.add(key)
                lines.append(merge(groups[key]) or item["line"])
    before = sum(kind == "mos" for kind, _ in entries)
    return lines, {"before": before, "after": len(groups), "dummies": dropped}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted netlist.")
    parser.add_argument("input", nargs="?", default=DEFAULT_INPUT)
    parser.add_argument("output", nargs="?", default=DEFAULT_OUTPUT)
    args = parser.parse_args(argv)
    try:
        entries = read_netlist(args.input)
        lines, counts = merged_netlist(entries)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    # Generated file: say so below the extractor's title.
    title = 1 if lines and lines[0].startswith("*") else 0
    lines.insert(title, f"* parallel MOS fingers merged by scripts/merge_fingers.py from {args.input}")
    with open(args.output, "w") as target:
        target.write("\n".join(lines) + "\n")
    print(f"{args.output}: {counts['before']} MOS devices became {counts['after']}, "
          f"{counts['dummies']} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
