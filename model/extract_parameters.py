# =============================================================================
# extract_parameters.py  block runs that parameterize the real-number model
# =============================================================================

import math
import os
import re
import subprocess

BITS   = 10
KELVIN = 273.15

# The model's sine and DC records are driven as the convert bench drives the
# converter, through 50 Ohm a side.
SOURCE_RESISTANCE = 50.0


class ExtractionError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
INCLUDE = re.compile(r"""^\s*\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)


def deck_body(path, root):
    """A deck without its title line, the project's own includes read in."""
    with open(path) as handle:
        lines = handle.read().split("\n")[1:]
    return "\n".join(_expanded(lines, root, [os.path.abspath(path)]))


def _expanded(lines, root, parents):
    for line in lines:
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", root, line)
        match = INCLUDE.match(line)
        if not match:
            yield line
            continue
        name = match[1]
        path = name if os.path.isabs(name) else os.path.join(root, name)
        if not path.startswith(root + os.sep) or not os.path.isfile(path):
            yield line
            continue
        if os.path.abspath(path) in parents:
            raise ExtractionError(f"{name} includes itself")
        with open(path) as handle:
            inner = handle.read().split("\n")
        yield from _expanded(inner, root, parents + [os.path.abspath(path)])


def flat_cells(netlist_text):
    """Cells of the netlist whose bodies instantiate no other subcircuit of it.

    An extracted cell is flat, so a node that a deck names inside one of its
    subcircuits (xdut.x1.tail) is a flat node of it (xdut.x1_tail).
    """
    bodies = {}
    name = None
    for line in netlist_text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1].lower()
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and words[0][0] in "xX":
            bodies[name].append(words)
    flat = set()
    for cell, instances in bodies.items():
        used = {word.lower() for words in instances for word in words[1:] if "=" not in word}
        if not used & set(bodies):
            flat.add(cell)
    return flat


def flatten_nodes(body, cells):
    """Write inner nodes of flat cells' instances as the extraction names them."""
    for cell in cells:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}[ \t]*$", body):
            body = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), body)
    return body


def compose_deck(title, body_path, header, netlist, root):
    with open(netlist) as handle:
        cells = flat_cells(handle.read())
    body = flatten_nodes(deck_body(body_path, root), cells)
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|Too (few|many) parameters",
                   re.M)
FAILED_MEASURE = re.compile(r"^\s*\S+.*failed!", re.M)


def write_spiceinit(folder, root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{root}' )"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(name, text, folder):
    """Run one deck with ngspice in the folder; return its log or raise."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                              stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        output = handle.read()
    problems = ERROR.findall(output) or FAILED_MEASURE.findall(output)
    if done.returncode != 0 or problems:
        first = next((line for line in output.split("\n") if ERROR.search(line) or "failed!" in line),
                     f"exit code {done.returncode}")
        raise ExtractionError(f"{name} run failed: {first.strip()[:160]} (see {log})")
    if "Transient op finished" in output:
        raise ExtractionError(f"{name} run reached its operating point only by ngspice's transient fallback (see {log})")
    return output


FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Lines 'name = number' of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise ExtractionError(f"figure {match[1]} is not a number: {match[2]!r}") from None
    return found


def need(found, name, source):
    if name not in found:
        raise ExtractionError(f"{source}: no figure {name}")
    value = found[name]
    if not math.isfinite(value):
        raise ExtractionError(f"{source}: figure {name} is not finite")
    return value


# -----------------------------------------------------------------------------
# Block figures
# -----------------------------------------------------------------------------
def dac_parameters(found):
    """Weights of each side from the bit, dummy and top-plate capacitances.

    A weight is the top-plate step for a volt on the bit's bottom plate, the
    bit's capacitance over the side's whole top-plate capacitance.
    """
    parameters, extras = {}, {}
    worst = 0.0
    for side in ("p", "n"):
        top = need(found, f"c_top_{side}", "cdac weights")
        bits = [need(found, f"c_{side}_{bit}", "cdac weights") for bit in range(BITS)]
        dummy = need(found, f"c_dummy_{side}", "cdac weights")
        array = sum(bits) + dummy
        unit = array / 2 ** BITS
        # A plate whose driver never moves reads about zero and is kept, since
        # the model must convert as that array does; a negative one is not.
        if min(bits + [dummy]) < -1e-3 * unit or top <= array:
            raise ExtractionError(f"cdac weights: side {side} capacitances out of order "
                                  f"(array {array:.4g} F, top plate {top:.4g} F)")
        for bit, capacitance in enumerate(bits):
            parameters[f"weight_{side}_{bit}"] = capacitance / top
            worst = max(worst, abs(capacitance / unit - 2 ** bit))
        parameters[f"weight_dummy_{side}"] = dummy / top
        parameters[f"topplate_capacitance_{side}"] = top
        extras[f"attenuation_{side}"] = array / top
        extras[f"topplate_load_{side}_ff"] = (top - array) * 1e15
        extras[f"array_{side}_pf"] = array * 1e12
    extras["weight_error_lsb"] = worst
    return parameters, extras


def gate_parameters(found):
    """R(vin) and C(vin) of the input gates, rising in vin."""
    count = int(need(found, "gate_points", "gate resistance"))
    if count < 2:
        raise ExtractionError(f"gate resistance: {count} points")
    parameters = {"gate_points": count}
    inputs, resistances, capacitances = [], [], []
    for k in range(count):
        inputs.append(need(found, f"gate_input_{k}", "gate resistance"))
        resistances.append(need(found, f"gate_resistance_{k}", "gate resistance"))
        capacitances.append(need(found, f"gate_capacitance_{k}", "gate resistance"))
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise ExtractionError("gate resistance: inputs do not rise")
    if min(resistances) <= 0.0 or min(capacitances) <= 0.0:
        raise ExtractionError("gate resistance: a resistance or capacitance that is not positive")
    for k in range(count):
        parameters[f"gate_input_{k}"] = inputs[k]
        parameters[f"gate_resistance_{k}"] = resistances[k]
        parameters[f"gate_capacitance_{k}"] = capacitances[k]
    parameters["source_resistance"] = SOURCE_RESISTANCE
    middle = count // 2
    extras = {
        "r_gate_low_ohm":    resistances[0],
        "r_gate_middle_ohm": resistances[middle],
        "r_gate_high_ohm":   resistances[-1],
        "rc_gate_worst_ns":  max(r * c for r, c in zip(resistances, capacitances)) * 1e9,
        "rc_gate_swing_ns":  (max(resistances) - min(resistances)) * max(capacitances) * 1e9,
    }
    return parameters, extras


def comparator_parameters(noise, offset):
    """Input-referred noise and residual offset at the top plates.

    The noise deck's hold term is the top plates' kT/C, which the model draws
    at each sampling instant from the top-plate capacitance, so the noise of
    each decision is the figure without it.
    """
    noise_uv = need(noise, "vn_without_hold_uv", "noise")
    total_uv = need(noise, "vn_uv", "noise")
    offset_mv = need(offset, "vos_mv", "offset")
    if noise_uv <= 0.0 or noise_uv > total_uv:
        raise ExtractionError(f"noise: {noise_uv} uV without the hold against {total_uv} uV in all")
    parameters = {"comparator_noise": noise_uv * 1e-6, "comparator_offset": offset_mv * 1e-3}
    extras = {"vn_uv": total_uv, "vn_decision_uv": noise_uv, "vos_mv": offset_mv}
    return parameters, extras


def corner_parameters(environment):
    try:
        temperature = float(environment["SIGNOFF_TEMP"]) + KELVIN
        vrefp = float(environment["SIGNOFF_VREFP"])
        vrefn = float(environment["SIGNOFF_VREFN"])
    except (KeyError, ValueError) as error:
        raise ExtractionError(f"corner settings missing or unreadable: {error}") from None
    return {"temperature": temperature, "vrefp": vrefp, "vrefn": vrefn}


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def write_parameters(path, parameters, heading):
    width = max(len(name) for name in parameters)
    with open(path, "w") as handle:
        handle.write(f"# {heading}\n")
        for name, value in parameters.items():
            handle.write(f"{name:<{width}}  {value:.9g}\n")
