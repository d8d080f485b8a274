# =============================================================================
# linearity_bench.py  model DNL, INL and long spectrum of one sample
# =============================================================================

import os
import sys

import numpy as np

import model_bench
from model_bench import BenchError, extract, sndr

sys.path.insert(0, os.path.join(model_bench.ROOT, "scripts"))
import linearity                                            # noqa: E402

# Ramp of 32 conversions a code from 2 LSB under to 2 LSB over full scale,
# and a coherent sine of 4093 cycles in 8192 conversions at -0.5 dBFS.
RAMP_HITS     = 32
RAMP_LIMIT    = 1.0 + 2.0 / 512
RAMP_STEPS    = RAMP_HITS * 1024 + 4 * RAMP_HITS
LONG_POINTS   = 8192
LONG_CYCLES   = 4093


# -----------------------------------------------------------------------------
# Figures of the records
# -----------------------------------------------------------------------------
def ramp_levels():
    """Differential inputs of the ramp, in volts."""
    return np.linspace(-RAMP_LIMIT, RAMP_LIMIT, RAMP_STEPS)


def ramp_figures(codes):
    """DNL and INL of the inner codes, and the number of missing codes."""
    try:
        dnl, inl = linearity.histogram_linearity(np.asarray(codes).astype(int))
    except linearity.MeasurementError as error:
        raise BenchError(f"model ramp: {error}") from None
    return dnl, inl, int(np.sum(dnl <= -0.999))


def spectrum_figures(codes):
    """SNDR and SFDR in dB of the long sine."""
    try:
        return sndr.sndr_db(codes, LONG_CYCLES), sndr.sfdr_db(codes, LONG_CYCLES)
    except sndr.MeasurementError as error:
        raise BenchError(f"model spectrum: {error}") from None


def figure_lines(dnl, inl, missing, sndr_db, sfdr_db):
    return [f"dnl_lsb = {linearity.worst(dnl):.4f}", f"inl_lsb = {linearity.worst(inl):.4f}",
            f"missing_codes = {missing}", f"sndr_long_db = {sndr_db:.3f}",
            f"sfdr_long_db = {sfdr_db:.3f}"]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    settings = model_bench.settings_from(os.environ)
    folder = settings["folder"]
    parameter_path, extras = model_bench.parameterize(settings)
    program = model_bench.compile_model(folder)

    # ramp for the histogram
    ramp_path = os.path.join(folder, "ramp_inputs.txt")
    with open(ramp_path, "w") as handle:
        handle.write("".join(f"{vin:.9f}\n" for vin in ramp_levels()))
    codes = model_bench.model_record(program, folder, parameter_path, "ramp",
                                     [f"+dc_inputs={ramp_path}"], RAMP_STEPS)
    dnl, inl, missing = ramp_figures(codes)
    np.savetxt(os.path.join(folder, "linearity.txt"),
               np.column_stack((np.arange(1, 1023), dnl, inl)),
               fmt=["%d", "%.5f", "%.5f"], header="code dnl_lsb inl_lsb")

    # long spectrum
    sine = model_bench.model_record(program, folder, parameter_path, "spectrum",
                                    [f"+points={LONG_POINTS}", f"+cycles={LONG_CYCLES}",
                                     f"+amplitude={model_bench.AMPLITUDE:.6f}"], LONG_POINTS)
    sndr_db, sfdr_db = spectrum_figures(sine)

    lines = figure_lines(dnl, inl, missing, sndr_db, sfdr_db)
    lines += [f"{name} = {value:.6g}" for name, value in extras.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractionError) as error:
        print(f"linearity bench: {error}", file=sys.stderr)
        sys.exit(1)
