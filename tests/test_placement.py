"""Macro placement figures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plot_placement  # noqa: E402


def test_polygon_area_of_a_plate_with_a_hole():
    plate = [(0.0, 0.0), (3.0, 0.0), (3.0, 2.0), (0.0, 2.0)]
    hole = [(1.0, 0.5), (1.0, 1.5), (2.0, 1.5), (2.0, 0.5)]
    assert plot_placement.polygon_area([plate]) == pytest.approx(6.0)
    assert plot_placement.polygon_area([plate[::-1]]) == pytest.approx(6.0)
    assert plot_placement.polygon_area([plate, hole]) == pytest.approx(5.0)


def test_polygon_area_refuses_an_empty_polygon():
    with pytest.raises(ValueError):
        plot_placement.polygon_area([])


def test_wire_figures_of_topmetal2_five_um_wide():
    # 5 um of area and two edges of fringe, to substrate and over TopMetal1
    assert plot_placement.WIRE_F_PER_UM == pytest.approx(78.5e-18, rel=0.001)
    assert plot_placement.WIRE_OVER_CELL_F_PER_UM == pytest.approx(154.3e-18, rel=0.001)


def test_wire_load_from_a_coil_to_a_port_inside_a_cell():
    print("a coil and a tap cell 20 um apart, the tap 2 um inside its cell")
    coil = plot_placement.Block("LB1", 10.0, 10.0, diameter=10.0)
    tap = plot_placement.Block("g1", 10.0, 10.0, cell="end_padding", x=30.0, y=0.0)
    cells = {"end_padding": {"box": [0.0, 0.0, 10.0, 10.0], "pins": {"tap": [2.0, 2.0, 8.0, 8.0]}}}
    loads = plot_placement.wire_loads([coil, tap], cells, {"g1": [("LB1", "g1:tap")]})
    length, over, capacitance = loads["g1"]
    assert (length, over) == pytest.approx((22.0, 2.0))
    assert capacitance == pytest.approx(20 * 78.515e-18 + 2 * 154.295e-18, rel=1e-6)


def test_wire_length_is_manhattan_between_the_nearest_points():
    assert plot_placement.wire_length((0, 0, 10, 10), (20, 30, 25, 35)) == pytest.approx(30.0)
    assert plot_placement.wire_length((0, 0, 10, 10), (5, 30, 25, 35)) == pytest.approx(20.0)
    assert plot_placement.wire_length((0, 0, 10, 10), (5, 5, 25, 35)) == pytest.approx(0.0)


def test_wire_loads_refuse_an_unknown_port():
    tap = plot_placement.Block("g1", 10.0, 10.0, cell="end_padding")
    cells = {"end_padding": {"box": [0.0, 0.0, 10.0, 10.0], "pins": {"tap": [2.0, 2.0, 8.0, 8.0]}}}
    with pytest.raises(ValueError, match="no port b"):
        plot_placement.wire_loads([tap], cells, {"g1": [("g1:b", "g1:tap")]})
    with pytest.raises(ValueError, match="no block G1"):
        plot_placement.wire_loads([tap], cells, {"g1": [("G1:b", "g1:tap")]})
