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

GAIN_CELL_PITCH = 4.5
GAIN_CELL_ROW = ["dummy"] + ["ce"] * 10 + ["cb"] * 4 + ["ce"] * 10 + ["dummy"]


def gain_cell_stack(cell, bottom, top, x, y, columns=2, rows=2):
    place(cell, via(cell.layout(), bottom, top, columns, rows), x, y)


def draw_gain_cell(layout):
    top = layout.create_cell("gain_cell")
    transistor = npn(layout)
    ballast = device(layout, "rppd", w=1.0, l=0.78, b=0)
    damping = device(layout, "rppd", w=8.0, l=0.5, b=0)
    snubber = device(layout, "rppd", w=6.0, l=0.5, b=0)
    decoupling = device(layout, "cmim", w=110.0, l=12.11)
    snubber_cap = device(layout, "cmim", w=4.1, l=4.1)
    pitch = GAIN_CELL_PITCH
    last = (len(GAIN_CELL_ROW) - 1) * pitch
    centre = last / 2
    group = [index * pitch for index, kind in enumerate(GAIN_CELL_ROW) if kind == "cb"]
    left_edge, right_edge = group[0] - 3.1, group[-1] + 1.4

    # bus heights
    cascode_bus = (4.3, 5.1)
    collector_bus = (6.0, 6.8)
    base_bus = (-3.9, -3.1)
    cascode_link = (-5.0, -4.4)
    cas_bus = (-6.4, -5.6)
    ground_bus = (-10.6, -9.0)
    ballast_y = -7.1

    # device row
    # Every npn13G2 has the same orientation, and a dummy closes each end of the row, so
    # every CE device sees a device on both sides.
    emitter = 0
    for index, kind in enumerate(GAIN_CELL_ROW):
        x = index * pitch
        place(top, transistor, x, 0)

        # base bar out to the left and down
        base_x = x - 1.7
        bottom = {"ce": base_bus[0], "cb": cas_bus[0], "dummy": ground_bus[1] - 0.1}[kind]
        rect(top, "Metal1", x - 0.975, -1.26, base_x - 0.2, -1.02)
        rect(top, "Metal1", base_x - 0.2, -1.26, base_x + 0.2, bottom + 0.1)
        if kind == "ce":
            gain_cell_stack(top, "Metal1", "Metal3", base_x, sum(base_bus) / 2)
        elif kind == "cb":
            gain_cell_stack(top, "Metal1", "Metal3", base_x, sum(cas_bus) / 2)

        # collector up
        gain_cell_stack(top, "Metal1", "Metal2", x, 1.13, 2, 1)
        if kind == "cb":
            rect(top, "Metal2", x - 0.35, 1.03, x + 0.35, sum(collector_bus) / 2)
            gain_cell_stack(top, "Metal2", "Metal3", x, sum(collector_bus) / 2)
        else:
            rect(top, "Metal2", x - 0.35, 1.03, x + 0.35, sum(cascode_bus) / 2)
            gain_cell_stack(top, "Metal2", "Metal3", x, sum(cascode_bus) / 2)

        # emitter down
        if kind == "ce":
            emitter += 1
            label(top, "Metal2", f"e{emitter}", x, -2.5)
            place(top, ballast, x - 0.5, ballast_y)
            rect(top, "Metal2", x - 0.4, -0.5, x + 0.4, ballast_y + 1.06)
            gain_cell_stack(top, "Metal1", "Metal2", x, ballast_y + 1.06, 2, 1)
            rect(top, "Metal1", x - 0.48, ballast_y - 0.43, x + 0.48, ground_bus[1])
        elif kind == "cb":
            rect(top, "Metal2", x - 0.4, -0.5, x + 0.4, sum(cascode_link) / 2)
            gain_cell_stack(top, "Metal2", "Metal4", x, sum(cascode_link) / 2)
        else:
            rect(top, "Metal2", x - 0.4, -0.5, x + 0.4, sum(ground_bus) / 2)
            gain_cell_stack(top, "Metal1", "Metal2", x, sum(ground_bus) / 2)

    # buses
    # The cascode bus stops short of the CB group and joins under it on Metal4, so no
    # collector wire of a CB device crosses its own emitter node.
    rect(top, "Metal3", -0.35, cascode_bus[0], left_edge + 0.35, cascode_bus[1])
    rect(top, "Metal3", right_edge - 0.35, cascode_bus[0], last + 0.35, cascode_bus[1])
    rect(top, "Metal4", left_edge - 0.35, cascode_link[0], right_edge + 0.35, cascode_link[1])
    for x in (left_edge, right_edge):
        gain_cell_stack(top, "Metal3", "Metal4", x, sum(cascode_bus) / 2)
        rect(top, "Metal4", x - 0.35, cascode_link[0], x + 0.35, sum(cascode_bus) / 2)
    rect(top, "Metal3", group[0] - 0.35, collector_bus[0], group[-1] + 0.35, collector_bus[1])
    rect(top, "Metal3", pitch - 2.05, base_bus[0], last - pitch - 1.35, base_bus[1])
    rect(top, "Metal3", group[0] - 2.05, cas_bus[0], group[-1] - 1.35, cas_bus[1])
    rect(top, "Metal1", -2.2, ground_bus[0], last + 2.2, ground_bus[1])

    # substrate ties under the ground bus
    for index in range(12):
        place(top, tap(layout, "ptap1", w=6.0, l=0.6), -1.5 + index * 9.9, ground_bus[0] + 0.5)

    # cascode base damping and decoupling
    # Feed the MIM's top plate right under the CB devices, because inductance above about
    # 0.1 nH between it and their bases turns mu below 1.
    damping_y = -7.98
    place(top, damping, centre - 4.0, damping_y)
    for x in (centre - 3.0, centre, centre + 3.0):
        gain_cell_stack(top, "Metal1", "Metal3", x, damping_y + 0.78)
        rect(top, "Metal3", x - 0.35, damping_y + 0.78, x + 0.35, cas_bus[1])
    decoupling_top = -12.0
    place(top, decoupling, centre - 55.0, decoupling_top - 12.11)
    gain_cell_stack(top, "Metal1", "TopMetal1", centre - 2.0, damping_y - 0.28, 3, 1)
    rect(top, "TopMetal1", centre - 2.82, damping_y - 1.1, centre - 1.18, decoupling_top - 1.0)
    rect(top, "Metal5", centre - 55.6, decoupling_top, centre + 55.6, ground_bus[1])
    for x in range(-48, 49, 8):
        gain_cell_stack(top, "Metal1", "Metal5", centre + x, sum(ground_bus) / 2)

    # output snubber
    snubber_y = 7.8
    place(top, snubber, centre - 3.0, snubber_y)
    for x in (centre - 2.0, centre + 2.0):
        gain_cell_stack(top, "Metal1", "Metal3", x, snubber_y - 0.28)
        rect(top, "Metal3", x - 0.35, collector_bus[0], x + 0.35, snubber_y - 0.28)
    gain_cell_stack(top, "Metal1", "TopMetal1", centre, snubber_y + 0.78, 3, 1)
    place(top, snubber_cap, centre - 2.05, snubber_y + 2.7)
    rect(top, "TopMetal1", centre - 0.82, snubber_y + 0.0, centre + 0.82, snubber_y + 4.0)

    # snubber ground down to the decoupling's bottom plate
    strap = centre + 4.5
    rect(top, "Metal5", centre - 2.65, snubber_y + 2.1, strap + 0.5, snubber_y + 7.4)
    rect(top, "Metal5", strap - 0.5, decoupling_top, strap + 0.5, snubber_y + 7.4)

    # ports
    label(top, "Metal3", "b", pitch, sum(base_bus) / 2)
    label(top, "Metal3", "c", group[0], sum(collector_bus) / 2)
    label(top, "Metal3", "cas", group[0] - 1.0, sum(cas_bus) / 2)
    label(top, "Metal1", "vss", 0.0, sum(ground_bus) / 2)
    return top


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
