"""Line and coil sizing"""

import argparse
import math
import sys

MU0 = 4e-7 * math.pi

# modified Wheeler coefficients, octagonal spiral
K1_OCTAGONAL = 2.25
K2_OCTAGONAL = 3.55

# TopMetal2 to substrate, F/m2 and F/m of edge
# These are the nominal figures of the kit's Magic extraction rules. The coils and the line's wires
# are drawn on TopMetal2, and their loads are netlisted as cparasitic, which follows the cap corner.
TOPMETAL2_AREA_F = 3.233e-18 / 1e-12
TOPMETAL2_FRINGE_F = 31.175e-18 / 1e-6


def _require(**values):
    for name, value in values.items():
        if value is None:
            raise ValueError(f"missing input: {name}")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"input {name} is not a number: {value!r}")
        if value <= 0:
            raise ValueError(f"input {name} must be positive: {value!r}")


def section_lc(z0=None, fc=None):
    """Series L and shunt C of a constant-k section from Z0 = sqrt(L/C) and fc = 1/(pi sqrt(LC))."""
    _require(z0=z0, fc=fc)
    inductance = z0 / (math.pi * fc)
    capacitance = 1.0 / (math.pi * fc * z0)
    return inductance, capacitance


def cutoff(inductance=None, capacitance=None):
    _require(inductance=inductance, capacitance=capacitance)
    return 1.0 / (math.pi * math.sqrt(inductance * capacitance))


def impedance(inductance=None, capacitance=None):
    _require(inductance=inductance, capacitance=capacitance)
    return math.sqrt(inductance / capacitance)


def gain(cells=None, gm=None, z0=None):
    """Low-frequency voltage gain A0 = N gm Z0 / 2."""
    _require(cells=cells, gm=gm, z0=z0)
    return cells * gm * z0 / 2.0


def cell_gm(cells=None, a0=None, z0=None):
    """Transconductance a cell needs for the gain A0, gm = 2 A0 / (N Z0)."""
    _require(cells=cells, a0=a0, z0=z0)
    return 2.0 * a0 / (cells * z0)


def m_derived_half(inductance=None, capacitance=None, m=None):
    """Series L, shunt C and the shunt arm's L of an m-derived half section."""
    _require(inductance=inductance, capacitance=capacitance, m=m)
    if m >= 1:
        raise ValueError(f"m must lie below 1: {m!r}")
    series = m * inductance / 2.0
    shunt_c = m * capacitance / 2.0
    shunt_l = (1.0 - m * m) * inductance / (2.0 * m)
    return series, shunt_c, shunt_l


def coil_resistance(inductance=None, q=None, frequency=None):
    """Series R of a coil with quality factor q at the given frequency."""
    _require(inductance=inductance, q=q, frequency=frequency)
    return 2.0 * math.pi * frequency * inductance / q


def wheeler(turns=None, outer=None, inner=None, k1=K1_OCTAGONAL, k2=K2_OCTAGONAL):
    """Modified Wheeler inductance of a planar spiral, diameters in metres."""
    _require(turns=turns, outer=outer, inner=inner, k1=k1, k2=k2)
    if inner >= outer:
        raise ValueError(f"inner diameter {inner!r} must lie below outer diameter {outer!r}")
    average = (outer + inner) / 2.0
    fill = (outer - inner) / (outer + inner)
    return k1 * MU0 * turns ** 2 * average / (1.0 + k2 * fill)


def coil_outer(inductance=None, turns=None, width=None, spacing=None, k1=K1_OCTAGONAL, k2=K2_OCTAGONAL):
    """Outer diameter of an octagonal spiral of the given inductance, by bisection."""
    _require(inductance=inductance, turns=turns, width=width, spacing=spacing)
    track = 2.0 * turns * width + 2.0 * (turns - 1.0) * spacing
    low, high = track * 1.001, 1e-2
    if wheeler(turns, high, high - track, k1, k2) < inductance:
        raise ValueError(f"no spiral of {turns} turns reaches {inductance!r} H")
    for _ in range(200):
        middle = (low + high) / 2.0
        if wheeler(turns, middle, middle - track, k1, k2) < inductance:
            low = middle
        else:
            high = middle
    return high, high - track


def octagon_perimeter(diameter=None):
    """Perimeter of a regular octagon of the given width across its flats."""
    _require(diameter=diameter)
    return 8.0 * diameter * math.tan(math.pi / 8.0)


def coil_capacitance(turns=None, outer=None, width=None, spacing=None,
                     area_f=TOPMETAL2_AREA_F, fringe_f=TOPMETAL2_FRINGE_F):
    """Capacitance to substrate of an octagonal spiral, from its track's area and its outline's fringe.

    The neighbouring turns face each other across a gap far narrower than their height over the
    substrate, so only the spiral's outer and inner edges are given fringe.
    """
    _require(turns=turns, outer=outer, width=width, spacing=spacing, area_f=area_f, fringe_f=fringe_f)
    inner = outer - 2.0 * turns * width - 2.0 * (turns - 1.0) * spacing
    if inner <= 0:
        raise ValueError(f"a spiral of {turns} turns does not fit in {outer!r} m")
    pitch = width + spacing
    track = sum(octagon_perimeter(outer - width - 2.0 * turn * pitch) for turn in range(math.ceil(turns)))
    outline = octagon_perimeter(outer) + octagon_perimeter(inner)
    return area_f * width * track + fringe_f * outline


# the macro's lines and coils
DESIGN = {"z0": 50.0, "fc": 25e9, "cells": 4, "a0": 3.8, "m": 0.6, "q": 10.0, "q_frequency": 10e9,
          "turns": 2.0, "width": 5e-6, "spacing": 2e-6}


def plan(z0, fc, cells, a0, m, q, q_frequency, turns, width, spacing):
    inductance, capacitance = section_lc(z0, fc)
    series, shunt_c, shunt_l = m_derived_half(inductance, capacitance, m)
    coils = {
        "section": inductance,
        "half": inductance / 2.0,
        "end": inductance / 2.0 + series,
        "m_shunt": shunt_l,
    }
    rows = []
    for name, value in coils.items():
        outer, inner = coil_outer(value, turns, width, spacing)
        rows.append((name, value, coil_resistance(value, q, q_frequency), outer, inner,
                     coil_capacitance(turns, outer, width, spacing)))
    return {
        "inductance": inductance,
        "capacitance": capacitance,
        "m_series": series,
        "m_shunt_c": shunt_c,
        "m_shunt_l": shunt_l,
        "gm": cell_gm(cells, a0, z0),
        "coils": rows,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the artificial lines and their coils.")
    parser.add_argument("--z0", type=float, default=DESIGN["z0"], help="line impedance, ohm")
    parser.add_argument("--fc", type=float, default=DESIGN["fc"], help="line cutoff, Hz")
    parser.add_argument("--cells", type=int, default=DESIGN["cells"])
    parser.add_argument("--a0", type=float, default=DESIGN["a0"], help="low-frequency gain, V/V")
    parser.add_argument("--m", type=float, default=DESIGN["m"])
    parser.add_argument("--q", type=float, default=DESIGN["q"])
    parser.add_argument("--q-frequency", type=float, default=DESIGN["q_frequency"])
    parser.add_argument("--turns", type=float, default=DESIGN["turns"])
    parser.add_argument("--width", type=float, default=DESIGN["width"])
    parser.add_argument("--spacing", type=float, default=DESIGN["spacing"])
    args = parser.parse_args(argv)
    try:
        result = plan(args.z0, args.fc, args.cells, args.a0, args.m, args.q, args.q_frequency,
                      args.turns, args.width, args.spacing)
    except ValueError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    # print the line table
    print(f"Z0 {args.z0:g} ohm, fc {args.fc / 1e9:g} GHz, N {args.cells}, A0 {args.a0:g}")
    print(f"section L       {result['inductance'] * 1e9:8.4f} nH")
    print(f"section C       {result['capacitance'] * 1e15:8.2f} fF")
    print(f"m-derived L     {result['m_series'] * 1e9:8.4f} nH  (m = {args.m:g})")
    print(f"m-derived C     {result['m_shunt_c'] * 1e15:8.2f} fF")
    print(f"m-derived arm L {result['m_shunt_l'] * 1e9:8.4f} nH")
    print(f"cell gm         {result['gm'] * 1e3:8.2f} mS")

    # print the coil table
    print(f"coils, octagonal, {args.turns:g} turns, {args.width * 1e6:g} um track, {args.spacing * 1e6:g} um gap")
    print("  coil       L (nH)   R (ohm)   dout (um)   din (um)   C (fF)")
    for name, value, resistance, outer, inner, capacitance in result["coils"]:
        print(f"  {name:9s} {value * 1e9:7.4f}  {resistance:8.3f}   {outer * 1e6:9.1f}  {inner * 1e6:9.1f}"
              f"  {capacitance * 1e15:7.2f}")
    print("  C is to substrate on TopMetal2, half at each end")
    return 0


if __name__ == "__main__":
    sys.exit(main())
