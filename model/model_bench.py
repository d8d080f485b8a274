# =============================================================================
# model_bench.py  model SNDR and agreement with the transistors at a corner
# =============================================================================

import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import convert_figures                                      # noqa: E402
import extract_parameters as extract                        # noqa: E402
import sndr                                                 # noqa: E402

# Coherent sine near Nyquist at -0.5 dBFS: 509 cycles of 1024 conversions.
POINTS    = 1024
CYCLES    = 509
AMPLITUDE = 10 ** (-0.5 / 20)
SEED      = 1

MODEL_SOURCES = ["model/sar_adc_model_bench.sv", "model/sar_adc_model.sv", "rtl/sar_ctrl.sv"]


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------
def block_run(name, deck, settings):
    title = f"model bench: {name} at {settings['corner']}"
    text = extract.compose_deck(title, os.path.join(ROOT, deck), settings["header"],
                                settings["netlist"], ROOT)
    return extract.run_deck(name, text, settings["folder"])


def transistor_codes(settings):
    """(input, code) of the six DC conversions of the whole converter."""
    block_run("convert", "bench/convert.spice", settings)
    path = os.path.join(settings["folder"], "convert.txt")
    try:
        time, columns = convert_figures.read_wrdata(path)
        results = convert_figures.read_codes(time, columns)
    except convert_figures.MeasurementError as error:
        raise BenchError(f"convert: {error}") from None
    if len(results) != 6:
        raise BenchError(f"convert: {len(results)} codes, expected 6")
    return results


# -----------------------------------------------------------------------------
# Model records
# -----------------------------------------------------------------------------
def compile_model(folder):
    program = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    run_quietly(["iverilog", "-g2012", "-o", program, *sources], folder, "iverilog")
    return program


def run_quietly(command, folder, name):
    log = os.path.join(folder, f"{name}.log")
    with open(log, "a") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0 or "FATAL" in text or "error" in text.lower():
        raise BenchError(f"{name} failed (exit code {done.returncode}, see {log})")


def model_record(program, folder, parameters, name, arguments, expected):
    codes = os.path.join(folder, f"{name}_codes.txt")
    if os.path.exists(codes):
        os.remove(codes)
    run_quietly(["vvp", "-n", program, f"+parameters={parameters}", f"+seed={SEED}",
                 f"+codes={codes}", *arguments], folder, f"model_{name}")
    try:
        return sndr.read_codes(codes, points=expected)
    except sndr.MeasurementError as error:
        raise BenchError(f"model {name} record: {error}") from None


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def settings_from(environment):
    try:
        settings = {
            "corner":  environment["SIGNOFF_CORNER"],
            "folder":  os.path.abspath(environment["SIGNOFF_DIR"]),
            "header":  os.path.abspath(environment["SIGNOFF_HEADER"]),
            "netlist": os.path.abspath(environment["SIGNOFF_NETLIST"]),
        }
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    for key in ("header", "netlist"):
        if not os.path.isfile(settings[key]):
            raise BenchError(f"{settings[key]}: no such file")
    return settings


def parameterize(settings):
    """Block runs at the corner; returns the parameter file and the extras."""
    folder = settings["folder"]
    extract.write_spiceinit(folder, ROOT)
    weights = extract.figures(block_run("cdac_weights", "model/cdac_weights.spice", settings))
    gates = extract.figures(block_run("gate_resistance", "model/gate_resistance.spice", settings))
    noise = extract.figures(block_run("noise", "bench/noise.spice", settings))
    offset = extract.figures(block_run("offset", "bench/offset.spice", settings))

    parameters = extract.corner_parameters(os.environ)
    extras = {}
    for found, extra in (extract.dac_parameters(weights), extract.gate_parameters(gates),
                         extract.comparator_parameters(noise, offset)):
        parameters |= found
        extras |= extra
    parameter_path = os.path.join(folder, "model_parameters.txt")
    extract.write_parameters(parameter_path, parameters,
                             f"model parameters at {settings['corner']}, from the block runs beside this file")
    return parameter_path, extras


def main():
    settings = settings_from(os.environ)
    folder = settings["folder"]
    parameter_path, extras = parameterize(settings)

    # whole converter on transistors
    results = transistor_codes(settings)
    inputs = [vin for vin, _ in results]
    transistor = [code for _, code in results]

    # model records
    program = compile_model(folder)
    sine = model_record(program, folder, parameter_path, "sine",
                        [f"+points={POINTS}", f"+cycles={CYCLES}", f"+amplitude={AMPLITUDE:.6f}"], POINTS)
    dc_path = os.path.join(folder, "dc_inputs.txt")
    with open(dc_path, "w") as handle:
        handle.write("".join(f"{vin:.9f}\n" for vin in inputs))
    model = model_record(program, folder, parameter_path, "dc", [f"+dc_inputs={dc_path}"], len(inputs))

    try:
        sndr_db = sndr.sndr_db(sine, CYCLES)
        sfdr_db = sndr.sfdr_db(sine, CYCLES)
    except sndr.MeasurementError as error:
        raise BenchError(f"model sine record: {error}") from None
    differences = [abs(int(a) - int(b)) for a, b in zip(model, transistor)]

    # figures, printed only once every run has passed
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = [f"sndr_db = {sndr_db:.3f}", f"sfdr_db = {sfdr_db:.3f}", f"agree_lsb = {max(differences)}"]
    for index, (vin, code, own) in enumerate(zip(inputs, transistor, model)):
        lines += [f"input{index}_mv = {1e3 * vin:.3f}", f"transistor_code{index} = {code}",
                  f"model_code{index} = {int(own)}"]
    lines += [f"{name} = {value:.6g}" for name, value in extras.items()]
    lines.append(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractionError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
