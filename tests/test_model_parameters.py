# =============================================================================
# test_model_parameters.py  known answers for the model's parameter extraction
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import extract_parameters as extract  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT  = 14.05e-15
TOP   = 15.25e-12


def binary_array(top=TOP):
    found = {}
    for side in ("p", "n"):
        found[f"c_top_{side}"] = top
        found[f"c_dummy_{side}"] = UNIT
        for bit in range(10):
            found[f"c_{side}_{bit}"] = UNIT * 2 ** bit
    return found


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Log figures
# -----------------------------------------------------------------------------
def test_log_figures_are_read_and_others_ignored():
    found = extract.figures(read_case("model_weights.log"))
    assert found["c_p_9"] == pytest.approx(7.19106e-12)
    assert found["c_dummy_n"] == pytest.approx(1.405e-14)
    assert "charge_p_before" not in found


def test_garbled_log_figure_fails():
    with pytest.raises(extract.ExtractionError):
        extract.figures(read_case("model_weights_garbled.log"))


# -----------------------------------------------------------------------------
# DAC weights
# -----------------------------------------------------------------------------
def test_binary_array_gives_its_weights_and_attenuation():
    parameters, extras = extract.dac_parameters(binary_array())
    assert parameters["weight_p_9"] == pytest.approx(512 * UNIT / TOP)
    assert parameters["weight_n_0"] == pytest.approx(UNIT / TOP)
    assert parameters["weight_dummy_p"] == pytest.approx(UNIT / TOP)
    assert parameters["topplate_capacitance_n"] == TOP
    assert extras["attenuation_p"] == pytest.approx(1024 * UNIT / TOP)
    assert extras["topplate_load_p_ff"] == pytest.approx((TOP - 1024 * UNIT) * 1e15)
    assert extras["weight_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_weight_error_is_the_worst_bit_of_either_side():
    # the error is taken against the side's own array, which it also moves
    found = binary_array()
    found["c_p_5"] += 2 * UNIT
    found["c_n_3"] -= UNIT
    _, extras = extract.dac_parameters(found)
    assert extras["weight_error_lsb"] == pytest.approx(34 * 1024 / 1026 - 32)
    found = binary_array()
    found["c_p_5"] -= UNIT
    found["c_n_3"] += 2 * UNIT
    _, extras = extract.dac_parameters(found)
    assert extras["weight_error_lsb"] == pytest.approx(10 * 1024 / 1026 - 8)


def test_plate_on_its_neighbour_driver_is_modelled():
    found = binary_array()
    found["c_p_5"] = 96 * UNIT
    found["c_p_6"] = 0.0
    parameters, extras = extract.dac_parameters(found)
    assert parameters["weight_p_6"] == 0.0
    assert parameters["weight_p_5"] == pytest.approx(96 * UNIT / TOP)
    assert extras["weight_error_lsb"] == pytest.approx(64.0)


def test_missing_bit_fails():
    found = binary_array()
    del found["c_n_4"]
    with pytest.raises(extract.ExtractionError):
        extract.dac_parameters(found)


def test_wrong_sign_or_too_small_top_plate_fails():
    found = binary_array()
    found["c_p_7"] = -found["c_p_7"]
    with pytest.raises(extract.ExtractionError):
        extract.dac_parameters(found)
    with pytest.raises(extract.ExtractionError):
        extract.dac_parameters(binary_array(top=1000 * UNIT))


# -----------------------------------------------------------------------------
# Input gates
# -----------------------------------------------------------------------------
def gate_table(resistances):
    found = {"gate_points": len(resistances)}
    for k, resistance in enumerate(resistances):
        found[f"gate_input_{k}"] = 0.4 + 0.5 * k
        found[f"gate_resistance_{k}"] = resistance
        found[f"gate_capacitance_{k}"] = 16e-12 + 1e-12 * k
    return found


def test_gate_table_and_its_swing():
    parameters, extras = extract.gate_parameters(gate_table([25.0, 30.0, 20.0]))
    assert parameters["gate_resistance_1"] == 30.0
    assert parameters["source_resistance"] == extract.SOURCE_RESISTANCE
    assert extras["r_gate_low_ohm"] == 25.0
    assert extras["r_gate_middle_ohm"] == 30.0
    assert extras["r_gate_high_ohm"] == 20.0
    assert extras["rc_gate_swing_ns"] == pytest.approx(10.0 * 18e-12 * 1e9)
    assert extras["rc_gate_worst_ns"] == pytest.approx(30.0 * 17e-12 * 1e9)


def test_gate_inputs_that_do_not_rise_fail():
    found = gate_table([25.0, 30.0, 20.0])
    found["gate_input_2"] = found["gate_input_1"]
    with pytest.raises(extract.ExtractionError):
        extract.gate_parameters(found)


def test_gate_point_missing_fails():
    found = gate_table([25.0, 30.0, 20.0])
    del found["gate_capacitance_2"]
    with pytest.raises(extract.ExtractionError):
        extract.gate_parameters(found)


# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------
def test_comparator_takes_the_noise_without_the_hold():
    parameters, extras = extract.comparator_parameters(
        {"vn_uv": 78.0, "vn_without_hold_uv": 74.7}, {"vos_mv": -0.12})
    assert parameters["comparator_noise"] == pytest.approx(74.7e-6)
    assert parameters["comparator_offset"] == pytest.approx(-0.12e-3)
    assert extras["vn_uv"] == 78.0


def test_comparator_without_figures_fails():
    with pytest.raises(extract.ExtractionError):
        extract.comparator_parameters({"vn_without_hold_uv": 74.7}, {"vos_mv": 0.1})
    with pytest.raises(extract.ExtractionError):
        extract.comparator_parameters({"vn_uv": 78.0, "vn_without_hold_uv": 74.7}, {})
    with pytest.raises(extract.ExtractionError):
        extract.comparator_parameters({"vn_uv": 70.0, "vn_without_hold_uv": 74.7}, {"vos_mv": 0.1})


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def test_flat_cell_nodes_take_the_extracted_names():
    netlist = read_case("model_netlist.spice")
    assert extract.flat_cells(netlist) == {"comparator", "preamp"}
    body = "xdut vdd 0 a b comparator\nlet t = v(xdut.x1.tail) - v(xdut.o1p)\n"
    flat = extract.flatten_nodes(body, {"comparator"})
    assert "v(xdut.x1_tail)" in flat
    assert "v(xdut.o1p)" in flat
    assert extract.flatten_nodes(body, set()) == body


def test_deck_body_reads_project_includes(tmp_path):
    (tmp_path / "inner.spice").write_text("* inner\nrload a 0 $ROOT/1k\n")
    (tmp_path / "deck.spice").write_text("title\n.include inner.spice\nvsource a 0 1\n.end\n")
    body = extract.deck_body(str(tmp_path / "deck.spice"), str(tmp_path))
    assert "title" not in body
    assert f"rload a 0 {tmp_path}/1k" in body
    assert body.index("rload") < body.index("vsource")


def test_corner_settings_missing_fail():
    with pytest.raises(extract.ExtractionError):
        extract.corner_parameters({"SIGNOFF_TEMP": "27", "SIGNOFF_VREFP": "1.4"})
    settings = extract.corner_parameters({"SIGNOFF_TEMP": "-20", "SIGNOFF_VREFP": "1.4",
                                          "SIGNOFF_VREFN": "0.4"})
    assert settings["temperature"] == pytest.approx(253.15)
