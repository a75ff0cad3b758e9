"""sage-ladder core cells"""

# Shared helpers, all sizes and positions in um:
#   device(layout, name, **params)   a PCell of the kit's SG13_dev library
#   npn(layout)                      the kit's fixed one-emitter npn13G2
#   place(parent, child, x, y, rotation=0, mirror=False)
#   rect(cell, layer, x1, y1, x2, y2)
#   path(cell, layer, width, points) a straight Manhattan wire
#   via(layout, bottom, top, columns=2, rows=2)
#   tap(layout, kind="ptap1", w=1.0, l=1.0)
#   label(cell, layer, text, x, y)   a port label on the metal's text layer
#   shapes(cell, layer)              a cell's merged shapes on a layer, as a pya.Region

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PYCELLS = KIT / "libs.tech/klayout/python"
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

PRIMITIVES = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUTPUT = Path(__file__).resolve().parents[1] / "build" / "gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Sizes the PCells take in metres; every other parameter passes as it is.
LENGTHS = {"w", "l", "ws", "ps", "dx", "dy"}


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(layout, name, **params):
    values = {key: (value * 1e-6 if key in LENGTHS else value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def npn(layout):
    """The kit's fixed npn13G2, copied into the layout once."""
    existing = layout.cell("npn13G2")
    if existing is not None:
        return existing
    primitives = pya.Layout()
    primitives.read(str(PRIMITIVES))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(primitives.cell("npn13G2"))
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(pya.DCellInstArray(child.cell_index(), transform))


def rect(cell, name, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    return cell.shapes(layer(cell.layout(), name)).insert(box)


def path(cell, name, width, points):
    """A wire of straight segments, each horizontal or vertical, with square ends."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment {x1, y1} to {x2, y2} is not straight")
    wire = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    return cell.shapes(layer(cell.layout(), name)).insert(wire)


def via(layout, bottom, top, columns=2, rows=2):
    return device(layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


def tap(layout, kind="ptap1", w=1.0, l=1.0):
    return device(layout, kind, w=w, l=l)


def label(cell, name, text, x, y):
    number, _ = LAYERS[name]
    cell.shapes(cell.layout().layer(number, 25)).insert(pya.DText(text, x, y))


def shapes(cell, name):
    return pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


# gain_cell

def draw_gain_cell(layout):
    raise NotImplementedError("gain_cell is not drawn yet")


# bias_mirror

def draw_bias_mirror(layout):
    raise NotImplementedError("bias_mirror is not drawn yet")


# pd_switch

def draw_pd_switch(layout):
    raise NotImplementedError("pd_switch is not drawn yet")


# cells and output

CELLS = {"gain_cell": draw_gain_cell, "bias_mirror": draw_bias_mirror, "pd_switch": draw_pd_switch}


def main(names):
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"unknown cell {unknown[0]}; cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    OUTPUT.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    for name in names or list(CELLS):
        print(f"drawing {name}")
        layout = pya.Layout()
        layout.dbu = 0.001
        top = CELLS[name](layout)
        if top.name != name:
            raise RuntimeError(f"{name} was drawn as {top.name}")
        target = OUTPUT / f"{name}.gds"
        layout.write(str(target), options)
        box = top.dbbox()
        print(f"wrote {target}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
