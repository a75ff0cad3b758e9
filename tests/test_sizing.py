"""Sizing script"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sizing  # noqa: E402


def test_section_for_50_ohm_and_25_ghz():
    inductance, capacitance = sizing.section_lc(50.0, 25e9)
    assert inductance == pytest.approx(0.64e-9, rel=0.01)
    assert capacitance == pytest.approx(255e-15, rel=0.01)


def test_section_round_trip():
    inductance, capacitance = sizing.section_lc(50.0, 25e9)
    assert sizing.cutoff(inductance, capacitance) == pytest.approx(25e9, rel=1e-9)
    assert sizing.impedance(inductance, capacitance) == pytest.approx(50.0, rel=1e-9)


def test_cell_gm_for_three_cells():
    assert sizing.cell_gm(3, 2.5, 50.0) == pytest.approx(33e-3, rel=0.02)
    assert sizing.gain(3, sizing.cell_gm(3, 2.5, 50.0), 50.0) == pytest.approx(2.5)


def test_gain_catches_a_factor_of_two():
    # A0 = N gm Z0 / 2: 4 cells of 38 mS give 3.8, a slip to N gm Z0 gives 7.6
    assert sizing.gain(4, 38e-3, 50.0) == pytest.approx(3.8, rel=0.01)


def test_m_derived_half_section():
    series, shunt_c, shunt_l = sizing.m_derived_half(0.64e-9, 255e-15, 0.6)
    assert series == pytest.approx(0.192e-9, rel=0.01)
    assert shunt_c == pytest.approx(76.5e-15, rel=0.01)
    assert shunt_l == pytest.approx(0.341e-9, rel=0.01)


def test_coil_resistance_for_q_10():
    assert sizing.coil_resistance(0.64e-9, 10.0, 10e9) == pytest.approx(4.02, rel=0.01)


def test_wheeler_worked_value():
    # 2 turns, 100 um outer, 60 um inner: davg 80 um, fill 0.25
    expected = 2.25 * 4e-7 * math.pi * 4 * 80e-6 / (1 + 3.55 * 0.25)
    assert sizing.wheeler(2, 100e-6, 60e-6) == pytest.approx(expected, rel=1e-9)
    assert sizing.wheeler(2, 100e-6, 60e-6) == pytest.approx(0.479e-9, rel=0.01)


def test_wheeler_catches_swapped_coefficients():
    right = sizing.wheeler(2, 100e-6, 60e-6)
    swapped = sizing.wheeler(2, 100e-6, 60e-6, k1=sizing.K2_OCTAGONAL, k2=sizing.K1_OCTAGONAL)
    assert abs(swapped / right - 1) > 0.5
    assert (sizing.K1_OCTAGONAL, sizing.K2_OCTAGONAL) == (2.25, 3.55)


def test_coil_outer_meets_its_inductance():
    outer, inner = sizing.coil_outer(0.64e-9, 2, 5e-6, 2e-6)
    assert sizing.wheeler(2, outer, inner) == pytest.approx(0.64e-9, rel=1e-6)
    assert outer - inner == pytest.approx(2 * 2 * 5e-6 + 2 * 2e-6)


def test_coil_capacitance_of_one_turn_by_hand():
    # one turn, 100 um outer, 10 um track: 80 um inner, track centre line 90 um across the flats
    side = 2 * math.tan(math.pi / 8)
    area = 10 * 4 * side * 90
    outline = 4 * side * (100 + 80)
    expected = 3.233e-18 * area + 31.175e-18 * outline
    assert expected == pytest.approx(28.24e-15, rel=0.001)
    assert sizing.coil_capacitance(1, 100e-6, 10e-6, 2e-6) == pytest.approx(expected, rel=1e-9)


def test_coil_capacitance_of_the_section_coil():
    outer, _ = sizing.coil_outer(0.6366e-9, 2, 5e-6, 2e-6)
    assert sizing.coil_capacitance(2, outer, 5e-6, 2e-6) == pytest.approx(26.55e-15, rel=0.002)


@pytest.mark.parametrize("call", [
    lambda: sizing.section_lc(50.0, None),
    lambda: sizing.section_lc(None, 25e9),
    lambda: sizing.cell_gm(3, None, 50.0),
    lambda: sizing.wheeler(2, None, 60e-6),
    lambda: sizing.section_lc(50.0, "fast"),
    lambda: sizing.section_lc(50.0, -25e9),
    lambda: sizing.coil_capacitance(2, None, 5e-6, 2e-6),
])
def test_missing_or_garbled_input_is_rejected(call):
    with pytest.raises(ValueError, match="missing input|not a number|must be positive"):
        call()


def test_command_prints_the_table():
    run = subprocess.run([sys.executable, str(ROOT / "model" / "sizing.py")], capture_output=True, text=True, check=True)
    assert "section L         0.6366 nH" in run.stdout
    assert "section C         254.65 fF" in run.stdout


def test_command_rejects_a_bad_input():
    run = subprocess.run([sys.executable, str(ROOT / "model" / "sizing.py"), "--fc", "0"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "fc must be positive" in run.stderr
