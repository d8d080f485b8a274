# =============================================================================
# test_linearity_bench.py  known records through the model linearity bench
# =============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT  = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import linearity_bench as bench  # noqa: E402
import model_bench               # noqa: E402
import sndr                      # noqa: E402


def ideal_codes(levels):
    """Codes of an ideal 10-bit converter over +/- 1 V, 512 codes a volt."""
    return np.clip(np.floor(512 + 512 * np.asarray(levels)), 0, 1023).astype(int)


def written(path, codes):
    """The record as the model writes it, one code a line, read back."""
    path.write_text("".join(f"{code}\n" for code in codes))
    return sndr.read_codes(str(path), points=len(codes))


def figures(lines):
    return {name: float(text) for name, text in (line.split(" = ") for line in lines)}


# -----------------------------------------------------------------------------
# Ramp record
# -----------------------------------------------------------------------------
# Code 300's lower edge moved up by half an LSB, so code 299 is 1.5 LSB wide
# and code 300 half an LSB; code 700 is missing, half its width given to
# each neighbour.
def defective_ramp():
    levels = bench.ramp_levels()
    codes = ideal_codes(levels)
    position = 512 + 512 * levels
    codes[(position >= 300) & (position < 300.5)] = 299
    codes[(position >= 700) & (position < 700.5)] = 699
    codes[(position >= 700.5) & (position < 701)] = 701
    return codes


def test_ideal_ramp_reads_back_with_no_error(tmp_path):
    codes = written(tmp_path / "ramp_codes.txt", ideal_codes(bench.ramp_levels()))
    dnl, inl, missing = bench.ramp_figures(codes)
    assert np.max(np.abs(dnl)) < 0.04
    assert np.max(np.abs(inl)) < 0.04
    assert missing == 0


def test_known_defects_read_back_at_their_codes(tmp_path):
    codes = written(tmp_path / "ramp_codes.txt", defective_ramp())
    dnl, inl, missing = bench.ramp_figures(codes)
    # dnl[k - 1] belongs to code k
    assert dnl[298] == pytest.approx(0.5, abs=0.05)
    assert dnl[299] == pytest.approx(-0.5, abs=0.05)
    assert dnl[698] == pytest.approx(0.5, abs=0.05)
    assert dnl[699] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[700] == pytest.approx(0.5, abs=0.05)
    assert missing == 1
    assert inl[298] == pytest.approx(0.5, abs=0.05)
    assert inl[299] == pytest.approx(0.0, abs=0.05)
    assert inl[698] == pytest.approx(0.5, abs=0.05)
    assert inl[699] == pytest.approx(-0.5, abs=0.05)
    printed = figures(bench.figure_lines(dnl, inl, missing, 61.0, 70.0))
    assert printed["dnl_lsb"] == pytest.approx(-1.0, abs=1e-4)
    assert abs(printed["inl_lsb"]) == pytest.approx(0.5, abs=0.05)
    assert printed["missing_codes"] == 1
    assert printed["sndr_long_db"] == 61.0 and printed["sfdr_long_db"] == 70.0


# -----------------------------------------------------------------------------
# Long sine record
# -----------------------------------------------------------------------------
# An ideal 10-bit sine at -0.5 dBFS gives 6.02 N + 1.76 - 0.5 = 61.46 dB; a
# third harmonic at -50 dBc sets the SFDR to 50 dB and the SNDR to about
# 10 log10(1 / (1e-5 + 10^-6.146)) = 49.7 dB.
def sine_codes(harmonic_dbc=None):
    n = np.arange(bench.LONG_POINTS)
    phase = 2 * np.pi * bench.LONG_CYCLES * n / bench.LONG_POINTS
    amplitude = model_bench.AMPLITUDE
    wave = amplitude * np.sin(phase)
    if harmonic_dbc is not None:
        wave += amplitude * 10 ** (harmonic_dbc / 20) * np.sin(3 * phase)
    return ideal_codes(wave)


def test_ideal_sine_reads_back_at_its_quantization_limit(tmp_path):
    codes = written(tmp_path / "spectrum_codes.txt", sine_codes())
    sndr_db, sfdr_db = bench.spectrum_figures(codes)
    assert sndr_db == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)
    assert sfdr_db > 70


def test_third_harmonic_sets_sfdr_and_sndr(tmp_path):
    codes = written(tmp_path / "spectrum_codes.txt", sine_codes(-50.0))
    sndr_db, sfdr_db = bench.spectrum_figures(codes)
    assert sfdr_db == pytest.approx(50.0, abs=0.3)
    assert sndr_db == pytest.approx(-10 * math.log10(1e-5 + 10 ** -6.146), abs=0.3)


# -----------------------------------------------------------------------------
# Records written by the model in Icarus
# -----------------------------------------------------------------------------
# The model with no parameters is the ideal converter, so its ramp record
# must read back code for code as the ideal codes of the bench's levels.
@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linearity_model")
    sources = [os.path.join(ROOT, source) for source in model_bench.MODEL_SOURCES]
    path = str(folder / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", path, *sources], check=True)
    return folder, path


def test_model_ramp_record_reads_back_code_for_code(program):
    folder, path = program
    parameters = folder / "parameters.txt"
    parameters.write_text("# ideal converter\n")
    ramp = folder / "ramp_inputs.txt"
    ramp.write_text("".join(f"{vin:.9f}\n" for vin in bench.ramp_levels()))
    codes = model_bench.model_record(path, str(folder), str(parameters), "ramp",
                                     [f"+dc_inputs={ramp}"], bench.RAMP_STEPS)
    expected = ideal_codes(np.round(bench.ramp_levels(), 9))
    assert np.array_equal(codes.astype(int), expected)

    # a record one code short of what the bench expects fails
    short = folder / "short_inputs.txt"
    short.write_text("-0.5\n0.0\n0.5\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.model_record(path, str(folder), str(parameters), "short",
                                 [f"+dc_inputs={short}"], 4)


# -----------------------------------------------------------------------------
# Garbled and short records
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["linearity_garbled.txt", "linearity_out_of_range.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(sndr.MeasurementError):
        sndr.read_codes(os.path.join(CASES, case))


def test_short_or_one_sided_ramp_fails(tmp_path):
    codes = ideal_codes(bench.ramp_levels())
    with pytest.raises(model_bench.BenchError):
        bench.ramp_figures(codes[: bench.RAMP_STEPS // 8])
    with pytest.raises(model_bench.BenchError):
        bench.ramp_figures(codes[codes < 1023])
    with pytest.raises(model_bench.BenchError):
        bench.spectrum_figures(codes[: bench.LONG_POINTS])
