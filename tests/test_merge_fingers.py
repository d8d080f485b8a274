# =============================================================================
# test_merge_fingers.py  known answers for the finger merge
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def merged(tmp_path, case):
    """The MOS lines of a merged case, by name, as nets and values."""
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([os.path.join(CASES, case), str(output)]) == 0
    devices, others = {}, []
    for line in output.read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            values = {key: float(value) for key, _, value in (word.partition("=") for word in words[6:])}
            devices[words[0]] = (words[1:5], words[5], values)
        elif words and words[0][0] not in "*.":
            others.append(line)
    return devices, others


# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------
def test_two_fingers_become_one_device_with_summed_areas(tmp_path):
    devices, others = merged(tmp_path, "merge_two_fingers.spice")
    assert list(devices) == ["X0"]
    nets, model, values = devices["X0"]
    assert nets == ["d", "g", "s", "b"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert values["w"] == pytest.approx(6.0)
    assert values["l"] == pytest.approx(0.3)
    assert values["m"] == 2
    assert values["mult"] == 2
    # The copies together hold the fingers' whole junction areas.
    assert values["m"] * values["w"] == pytest.approx(12.0)
    assert values["m"] * values["ad"] == pytest.approx(1.74)
    assert values["m"] * values["as"] == pytest.approx(2.61)
    assert values["m"] * values["pd"] == pytest.approx(12.58)
    assert values["m"] * values["ps"] == pytest.approx(18.87)
    assert others == ["C0 d s 1.5e-15"]


def test_fingers_on_other_nets_lengths_models_or_widths_stay_apart(tmp_path):
    devices, _ = merged(tmp_path, "merge_apart.spice")
    assert list(devices) == ["X0", "X1", "X2", "X3", "X4"]
    assert all("m" not in values for _, _, values in devices.values())


def test_exchanged_drain_and_source_still_merge(tmp_path):
    devices, _ = merged(tmp_path, "merge_exchanged.spice")
    assert list(devices) == ["X0"]
    nets, _, values = devices["X0"]
    assert nets == ["d", "g", "s", "b"]
    assert values["m"] == 2
    assert values["m"] * values["ad"] == pytest.approx(1.16)
    assert values["m"] * values["as"] == pytest.approx(1.45)
    assert values["m"] * values["pd"] == pytest.approx(9.16)
    assert values["m"] * values["ps"] == pytest.approx(10.87)


def test_shorted_dummy_is_dropped(tmp_path):
    devices, _ = merged(tmp_path, "merge_exchanged.spice")
    assert "X2" not in devices


def test_merged_file_says_what_wrote_it(tmp_path):
    merged(tmp_path, "merge_two_fingers.spice")
    lines = (tmp_path / "merged.spice").read_text().splitlines()
    assert lines[0] == "* pair, extracted by Magic"
    assert "merge_fingers.py" in lines[1]


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------
def test_device_line_with_missing_nets_fails(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([os.path.join(CASES, "merge_garbled.spice"), str(output)]) != 0
    assert "X1" in capsys.readouterr().err
    assert not output.exists()


def test_device_value_that_is_no_number_fails(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([os.path.join(CASES, "merge_bad_value.spice"), str(output)]) != 0
    assert "w is not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([os.path.join(CASES, "merge_no_such_file.spice"), str(output)]) != 0
    assert "merge_no_such_file.spice" in capsys.readouterr().err
    assert not output.exists()


def test_file_with_no_device_fails(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([os.path.join(CASES, "merge_no_device.spice"), str(output)]) != 0
    assert "no MOS device" in capsys.readouterr().err
