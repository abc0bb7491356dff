import json
import pathlib

import pytest

from benches import kit_calibration
from benches.kit_calibration import CalibrationError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "kit_calibration"
KIT = (CASES / "kit.lib").read_text()
TABLES = (CASES / "tables.json").read_text()
NETLIST = (CASES / "netlist.spice").read_text()
CELL = "sg13g2_inv_2"


def kit():
    return kit_calibration.read_kit_liberty(KIT, [CELL], "kit.lib")[CELL]


def ours(text=TABLES):
    return kit_calibration.read_our_tables(text, CELL, "tables.json")


def errors():
    return kit_calibration.compare_cell(CELL, ours(), kit())


# comparison at the kit's points

def test_each_arc_type_at_the_kit_points():
    found = errors()
    assert [len(found[arc]) for arc in kit_calibration.ARC_TYPES] == [4, 4, 4, 4, 4, 2]
    assert all(value == pytest.approx(-10.0) for value, _ in found["cell_rise"])
    assert all(value == pytest.approx(10.0) for value, _ in found["rise_transition"])
    assert all(value == pytest.approx(0.0, abs=1e-9) for value, _ in found["cell_fall"] + found["fall_transition"])
    assert [value for value, _ in found["leakage"]] == pytest.approx([-5.0, 10.0])


def test_energy_is_compared_per_toggle():
    # ours puts the energy on the rise and the kit splits it, yet the sums agree
    assert all(value == pytest.approx(0.0, abs=1e-9) for value, _ in errors()["energy per toggle"])


def test_a_point_between_our_grid_points_is_interpolated():
    table = {"slews": [0.1, 1.0], "loads": [0.0, 1.0], "rows": [[1.0, 3.0], [5.0, 7.0]]}
    assert kit_calibration.lookup(table, 0.55, 0.5) == pytest.approx(4.0)
    assert kit_calibration.lookup(table, 1.0, 0.25) == pytest.approx(5.5)


def test_a_kit_point_just_past_our_grid_fails():
    table = {"slews": [0.1, 1.0], "loads": [0.001, 0.6], "rows": [[1.0, 3.0], [5.0, 7.0]]}
    assert kit_calibration.lookup(table, 1.0, 0.6 * (1 + 1e-7)) == 7.0
    with pytest.raises(CalibrationError, match="load 0.60001 lies outside our index 0.001 to 0.6"):
        kit_calibration.lookup(table, 1.0, 0.60001)
    with pytest.raises(CalibrationError, match="slew 0.0999 lies outside"):
        kit_calibration.lookup(table, 0.0999, 0.3)


def test_the_worst_is_the_greatest_magnitude_in_either_order():
    larger_negative = [(3.0, "a"), (-5.0, "b")]
    assert kit_calibration.worst(larger_negative) == (-5.0, "b")
    assert kit_calibration.worst(larger_negative[::-1]) == (-5.0, "b")
    larger_positive = [(5.0, "a"), (-3.0, "b")]
    assert kit_calibration.worst(larger_positive) == (5.0, "a")
    assert kit_calibration.worst(larger_positive[::-1]) == (5.0, "a")


def test_the_median_is_of_magnitudes_and_the_bias_keeps_the_sign():
    found = [(-4.0, "a"), (1.0, "b"), (-2.0, "c")]
    assert kit_calibration.median(found) == 2.0
    assert kit_calibration.bias(found) == -2.0
    with pytest.raises(CalibrationError, match="no error"):
        kit_calibration.median([])


def test_a_kit_figure_of_zero_is_no_reference():
    with pytest.raises(CalibrationError, match="no positive reference"):
        kit_calibration.error_pct(1.0, 0.0, "somewhere")


# garbled and missing input

def test_a_garbled_kit_value_fails():
    with pytest.raises(CalibrationError, match="'0.8x' is not a number"):
        kit_calibration.read_kit_liberty(KIT.replace('"0.02, 0.8"', '"0.02, 0.8x"'), [CELL], "kit.lib")


def test_a_short_kit_table_fails():
    with pytest.raises(CalibrationError, match="3 values for 2 slews and 2 loads"):
        kit_calibration.read_kit_liberty(KIT.replace('"0.01, 1.2", "0.2, 1.4"', '"0.01, 1.2", "0.2"'), [CELL], "kit.lib")


def test_a_missing_kit_table_cell_or_unit_fails():
    with pytest.raises(CalibrationError, match="kit.lib sg13g2_inv_2 has no fall_transition table"):
        kit_calibration.read_kit_liberty(KIT.replace("fall_transition (", "fall_slew ("), [CELL], "kit.lib")
    with pytest.raises(CalibrationError, match="kit.lib has no cell sg13g2_inv_4"):
        kit_calibration.read_kit_liberty(KIT, [CELL, "sg13g2_inv_4"], "kit.lib")
    with pytest.raises(CalibrationError, match='time_unit is "1ps", not "1ns"'):
        kit_calibration.read_kit_liberty(KIT.replace('"1ns"', '"1ps"'), [CELL], "kit.lib")
    with pytest.raises(CalibrationError, match="unbalanced braces"):
        kit_calibration.read_kit_liberty(KIT[: KIT.rindex("}", 0, KIT.rindex("}"))], [CELL], "kit.lib")


def test_a_leakage_state_without_the_input_fails():
    with pytest.raises(CalibrationError, match="does not set the input A"):
        kit_calibration.read_kit_liberty(KIT.replace('"!A&Y"', '"Y"'), [CELL], "kit.lib")


def test_garbled_or_foreign_tables_fail():
    with pytest.raises(CalibrationError, match="tables.json is not a table file of hfo char"):
        ours(TABLES[:-20])
    with pytest.raises(CalibrationError, match="does not hold sg13g2_inv_2 at typ_1p20V_25C"):
        ours(TABLES.replace("typ_1p20V_25C", "slow_1p08V_25C"))
    table = json.loads(TABLES)
    table["cell_fall_ns"][1].pop()
    with pytest.raises(CalibrationError, match="cell_fall_ns is not a table"):
        ours(json.dumps(table))
    table = json.loads(TABLES)
    table["rise_energy_pj"][0][0] = "0.004"
    with pytest.raises(CalibrationError, match="rise_energy_pj holds '0.004', not a number"):
        ours(json.dumps(table))


def test_a_limit_result_of_another_cell_fails():
    assert kit_calibration.read_limit('{"cell": "sg13g2_inv_2", "slew_max_capacitance_pf": 0.8155}', CELL, "limit.json") == 0.8155
    with pytest.raises(CalibrationError, match="no limit result of sg13g2_inv_2"):
        kit_calibration.read_limit('{"cell": "sg13g2_inv_4", "slew_max_capacitance_pf": 1.6}', CELL, "limit.json")
    with pytest.raises(CalibrationError, match="is not a limit result"):
        kit_calibration.read_limit('{"cell": ', CELL, "limit.json")


def test_a_missing_file_fails_with_its_name(tmp_path, capsys):
    missing = tmp_path / "nokit.lib"
    status = kit_calibration.main(["report", "--kit-liberty", str(missing), "--build", str(tmp_path), "--liberty", str(missing), "--inner", f"0={tmp_path}"])
    assert status == 1
    assert f"cannot read {missing}" in capsys.readouterr().err


# the inner-node sweep

def test_the_inner_node_and_its_wiring():
    node, wiring = kit_calibration.inner_node(NETLIST, "sg13g2_buf_4", "netlist.spice")
    assert node == "net1"
    assert wiring == pytest.approx(1.75)


def test_the_copy_adds_one_capacitor_to_ground_on_the_inner_node():
    text = kit_calibration.with_inner_capacitance(NETLIST, "sg13g2_buf_4", 2.5, "netlist.spice")
    assert text.replace("Cinner net1 VSS 2.5f\n", "") == NETLIST
    assert text.index("Cinner") < text.index(".ends")
    _, wiring = kit_calibration.inner_node(text, "sg13g2_buf_4", "copy")
    assert wiring == pytest.approx(4.25)


def test_a_cell_with_two_inner_nets_fails():
    text = NETLIST.replace("X0 X net1", "X0 X net2")
    with pytest.raises(CalibrationError, match=r"inner nets \['net1', 'net2'\]"):
        kit_calibration.inner_node(text, "sg13g2_buf_4", "netlist.spice")


def test_a_garbled_netlist_line_fails():
    with pytest.raises(CalibrationError, match="'1e-15x' is not a capacitance"):
        kit_calibration.inner_node(NETLIST.replace("1e-15", "1e-15x"), "sg13g2_buf_4", "netlist.spice")
    with pytest.raises(CalibrationError, match="neither a device nor a capacitor"):
        kit_calibration.inner_node(NETLIST.replace("Cw3", "Rw3"), "sg13g2_buf_4", "netlist.spice")
    with pytest.raises(CalibrationError, match="has no subcircuit sg13g2_buf_8"):
        kit_calibration.inner_node(NETLIST, "sg13g2_buf_8", "netlist.spice")


# drawing reports from the kit's LEF

LEF = """SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_inv_2
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
  PIN Y
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
  END Y
  PIN A
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
  END A
END sg13g2_inv_2
"""


def test_a_report_from_the_lef():
    text = kit_calibration.lef_reports(LEF, [CELL], "kit.lef")[CELL]
    assert "width_sites = 4\n" in text and "area_um2 = 7.2576\n" in text
    assert "gate_area_um2 = 0.4836\n" in text and "diffusion_area_um2 = 0.7068\n" in text


def test_a_width_off_the_site_fails():
    with pytest.raises(CalibrationError, match="1.93 um wide, not a whole number of 0.48 um sites"):
        kit_calibration.lef_reports(LEF.replace("1.92", "1.93"), [CELL], "kit.lef")
    with pytest.raises(CalibrationError, match="names no site of its height"):
        kit_calibration.lef_reports(LEF.replace("1.92 BY 3.78", "1.92 BY 7.56"), [CELL], "kit.lef")


def test_the_zero_crossing_of_the_sweep():
    assert kit_calibration.zero_crossing([(0, -4.0), (2, -2.0), (4, 2.0)]) == pytest.approx(3.0)
    assert kit_calibration.zero_crossing([(0, 4.0), (2, 2.0), (4, -2.0)]) == pytest.approx(3.0)
    assert kit_calibration.zero_crossing([(0, -4.0), (1, 0.0), (4, 2.0)]) == pytest.approx(1.0)
    assert kit_calibration.zero_crossing([(0, -4.0), (2, -2.0), (4, -0.1)]) is None
    assert kit_calibration.zero_crossing([(2, 0.0)]) == 2
    assert kit_calibration.zero_crossing([]) is None


def test_the_input_edges_from_our_header():
    header = "/* written by hfo liberty typ_1p20V_25C */\n/* input edges: the output edges of an extracted\n   sg13g2_inv_1, each scaled */\nlibrary (x) {\n"
    assert kit_calibration.input_edge(header, "ours.lib") == "the output edges of an extracted sg13g2_inv_1, each scaled"
    with pytest.raises(CalibrationError, match="ours.lib does not state its input edges"):
        kit_calibration.input_edge(header.replace("input edges:", "inputs:"), "ours.lib")
