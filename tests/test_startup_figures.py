# =============================================================================
# test_startup_figures.py  known answers for the start-up measurements
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import startup_figures as figures  # noqa: E402
from records import put_result, write_wrdata  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# -----------------------------------------------------------------------------
# Code errors
# -----------------------------------------------------------------------------
def test_code_error_from_the_ideal_transfer():
    assert figures.code_error(0.19, 609) == pytest.approx(0.22)
    assert figures.code_error(0.19, 610) == pytest.approx(1.22)
    assert figures.code_error(0.19, 0) == pytest.approx(-608.78)
    assert figures.code_error(-0.19, 414) == pytest.approx(-0.22)


# -----------------------------------------------------------------------------
# Bench-like records
# -----------------------------------------------------------------------------
def record(codes, vin=0.19, vdd=1.8):
    """Results 1 us apart from 1.1 us, with vcm rising 100 mV a microsecond."""
    time = np.arange(0.0, 1.2e-6 + len(codes) * 1e-6, 1e-9)
    columns = {name: np.zeros_like(time) for name in figures.COLUMNS}
    columns["vdd"][:] = vdd
    columns["vin"][:] = vin
    columns["vcm"][:] = 0.5 + 0.1 * time / 1e-6
    columns["nbias"][:] = 0.66
    for index, code in enumerate(codes):
        put_result(time, columns, code, 1.1e-6 + index * 1e-6, vdd, figures.BITS)
    return time, columns


def write_record(folder, codes):
    time, columns = record(codes)
    write_wrdata(folder / "startup.txt", time, columns, figures.COLUMNS)


def run_main(folder):
    return subprocess.run(
        [sys.executable, os.path.join(SCRIPTS, "startup_figures.py")],
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True)


def figures_printed(output):
    return dict(line.split(" = ") for line in output.splitlines())


# -----------------------------------------------------------------------------
# Common-mode level
# -----------------------------------------------------------------------------
def test_vcm_is_read_at_each_sampling_instant():
    time, columns = record([609, 609, 609])
    levels = figures.sampling_levels(time, columns, 3)
    instants = [1.1e-6 + k * 1e-6 - figures.SAMPLE_TO_VALID_S for k in range(3)]
    assert levels == [pytest.approx(0.5 + 0.1 * t / 1e-6, abs=1e-4) for t in instants]
    assert levels[0] == pytest.approx(0.5441, abs=1e-4)


def test_sampling_instant_before_the_run_fails():
    time, columns = record([609, 609])
    inside = time >= 0.6e-6
    trimmed = {name: values[inside] for name, values in columns.items()}
    with pytest.raises(figures.MeasurementError):
        figures.sampling_levels(time[inside], trimmed, 2)


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------
def test_worst_error_is_found_in_both_orders(tmp_path):
    write_record(tmp_path, [0, 608, 609])
    printed = figures_printed(run_main(tmp_path).stdout)
    assert printed["code0"] == "0"
    assert float(printed["worst_error_lsb"]) == pytest.approx(608.78)
    write_record(tmp_path, [609, 610, 0])
    printed = figures_printed(run_main(tmp_path).stdout)
    assert printed["code2"] == "0"
    assert float(printed["worst_error_lsb"]) == pytest.approx(608.78)


def test_settled_results_give_their_own_error(tmp_path):
    write_record(tmp_path, [609, 610, 609])
    printed = figures_printed(run_main(tmp_path).stdout)
    assert float(printed["worst_error_lsb"]) == pytest.approx(1.22)
    assert float(printed["vcm0_mv"]) == pytest.approx(544.1, abs=0.1)


def test_missing_results_fail(tmp_path):
    write_record(tmp_path, [609, 609])
    finished = run_main(tmp_path)
    assert finished.returncode != 0
    assert "2 results, expected 3" in finished.stderr


def test_missing_and_garbled_records_fail(tmp_path):
    assert run_main(tmp_path).returncode != 0
    with pytest.raises(figures.MeasurementError):
        figures.read_wrdata(os.path.join(CASES, "startup_garbled.txt"), figures.COLUMNS)
