# =============================================================================
# model_figures.py  generates the model's spectrum and linearity plots
# =============================================================================
# Run by make linearity, with the plot environment's Python:
#   build/plot-venv/bin/python doc/model_figures.py build/linearity
# Reads each draw's records under build/linearity/runs, writes the figures of
# every draw to build/linearity/figures.txt, and plots the first draw into
# doc/model_spectrum.png and doc/model_linearity.png.

import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot   # noqa: E402
import numpy as np                 # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sndr                        # noqa: E402

SPECTRUM_PNG  = "doc/model_spectrum.png"
LINEARITY_PNG = "doc/model_linearity.png"
LONG_CYCLES   = 4093
SAMPLE_RATE   = 1e6
FULL_SCALE    = 512.0


def draws(folder):
    found = sorted(glob.glob(os.path.join(folder, "runs", "spec", "linearity", "*", "linearity.txt")))
    if not found:
        sys.exit(f"model_figures: no linearity record under {folder}/runs")
    return [os.path.dirname(path) for path in found]


def figures_of(run):
    values = {}
    with open(os.path.join(run, "command.log"), errors="replace") as handle:
        for line in handle:
            name, equals, value = line.partition(" = ")
            if equals:
                values[name.strip()] = value.strip()
    return values


# -----------------------------------------------------------------------------
# Figures of every draw
# -----------------------------------------------------------------------------
def write_figures(folder, runs):
    names = ["dnl_lsb", "inl_lsb", "missing_codes", "sndr_long_db", "sfdr_long_db",
             "weight_error_lsb", "vos_mv"]
    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.write("draw " + " ".join(names) + "\n")
        for run in runs:
            values = figures_of(run)
            missing = [name for name in names if name not in values]
            if missing:
                sys.exit(f"model_figures: {run}/command.log lacks {', '.join(missing)}")
            handle.write(os.path.basename(run) + " " + " ".join(values[name] for name in names) + "\n")


# -----------------------------------------------------------------------------
# Plots of the first draw
# -----------------------------------------------------------------------------
def plot_spectrum(run):
    codes = sndr.read_codes(os.path.join(run, "spectrum_codes.txt"))
    power = sndr.power_spectrum(codes)
    # a full-scale sine of amplitude FULL_SCALE codes reads 0 dBFS in its bin
    full_scale_power = FULL_SCALE ** 2 * codes.size ** 2 / 2
    frequency = np.arange(power.size) * SAMPLE_RATE / codes.size
    level = 10 * np.log10(np.maximum(power / full_scale_power, 1e-20))
    figure, axis = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(frequency[1:] / 1e3, level[1:], linewidth=0.5, color="#1f4e79")
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_ylim(-140, 5)
    axis.set_xlim(0, SAMPLE_RATE / 2e3)
    axis.set_title(f"Model spectrum at tt, draw 1 of make linearity, {codes.size} points, "
                   f"SNDR {sndr.sndr_db(codes, LONG_CYCLES):.1f} dB", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(SPECTRUM_PNG)


def plot_linearity(run):
    table = np.loadtxt(os.path.join(run, "linearity.txt"))
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    upper.plot(table[:, 0], table[:, 1], linewidth=0.5, color="#1f4e79")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(table[:, 0], table[:, 2], linewidth=0.8, color="#7f2704")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    for axis in (upper, lower):
        axis.grid(linewidth=0.3)
        axis.set_xlim(0, 1023)
    upper.set_title("Model DNL and INL at tt with the kit's MIM mismatch, draw 1 of make linearity",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(LINEARITY_PNG)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: model_figures.py FOLDER")
    folder = sys.argv[1]
    runs = draws(folder)
    write_figures(folder, runs)
    plot_spectrum(runs[0])
    plot_linearity(runs[0])


if __name__ == "__main__":
    main()
