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
