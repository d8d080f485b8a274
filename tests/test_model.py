# =============================================================================
# test_model.py  ideal codes and parameter file checks of the model in Icarus
# =============================================================================

import math
import os
import subprocess

import pytest

ROOT    = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES   = os.path.join(ROOT, "tests", "cases")
SOURCES = ["model/sar_adc_model_bench.sv", "model/sar_adc_model.sv", "rtl/sar_ctrl.sv"]
INPUTS  = [-1.2, -1.0, -0.998046875, -0.57, -0.001953125, 0.0, 0.001953125, 0.19,
           0.5, 0.998046875, 1.0, 1.2]


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    path = str(folder / "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", path, *[os.path.join(ROOT, s) for s in SOURCES]],
                   check=True)
    return path


def convert(program, folder, inputs, *arguments):
    inputs_path = folder / "inputs.txt"
    codes_path = folder / "codes.txt"
    inputs_path.write_text("".join(f"{vin:.9f}\n" for vin in inputs))
    done = subprocess.run(["vvp", "-n", program, f"+dc_inputs={inputs_path}", f"+codes={codes_path}",
                           *arguments], capture_output=True, text=True)
    return done, [int(line) for line in codes_path.read_text().split()] if codes_path.exists() else []


def test_ideal_model_gives_the_ideal_sar_codes(program, tmp_path):
    done, codes = convert(program, tmp_path, INPUTS)
    assert done.returncode == 0
    assert codes == [min(1023, max(0, math.floor(512 + 512 * vin))) for vin in INPUTS]


def test_offset_moves_the_codes_by_its_sign(program, tmp_path):
    # comp is high below the offset, so a positive offset raises the codes
    parameters = tmp_path / "offset.txt"
    parameters.write_text("comparator_offset  4.0e-3   # about 2 LSB at the top plates\n")
    done, codes = convert(program, tmp_path, [-0.57, 0.19], f"+parameters={parameters}")
    assert done.returncode == 0
    assert codes[0] - 220 in (2, 3) and codes[1] - 609 in (2, 3)


def test_plates_start_from_the_last_code(tmp_path, program):
    # The bottom plates leave the references of the previous result when the
    # gates turn on at cycle 0 falling (1.6 ns later) and are sampled at
    # cycle 3 falling, so with slow gates each code keeps part of the last.
    tracking_s, tau_s = 185.9e-9, 100e-9
    left = math.exp(-tracking_s / tau_s)

    def sampled_code(vin, previous):
        start = -1.0 + 2.0 * previous / 1024.0
        return math.floor(512 + 512 * (vin + (start - vin) * left))

    inputs = [0.9, 0.0, -0.9, 0.0]
    expected, previous = [], sampled_code(inputs[0], 512)
    for vin in inputs:
        previous = sampled_code(vin, previous)
        expected.append(previous)
    done, codes = convert(program, tmp_path, inputs,
                          f"+parameters={os.path.join(CASES, 'model_slow_gates.txt')}")
    assert done.returncode == 0
    assert len(codes) == len(expected)
    assert all(abs(code - want) <= 1 for code, want in zip(codes, expected)), (codes, expected)
    assert codes[1] > 560 and codes[3] < 460


@pytest.mark.parametrize("case", ["model_unknown.txt", "model_garbled.txt", "no_such_file.txt"])
def test_bad_parameter_file_stops_the_model(program, tmp_path, case):
    done, _ = convert(program, tmp_path, [0.0], f"+parameters={os.path.join(CASES, case)}")
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
