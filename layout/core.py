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

BIAS_MIRROR_PITCH = 4.5
BIAS_MIRROR_ROW = ["dummy", "reference", "dummy", "bleed", "stack", "bleed"]


def bias_mirror_stack(cell, bottom, top, x, y, columns=2, rows=2):
    place(cell, via(cell.layout(), bottom, top, columns, rows), x, y)


def bias_mirror_mos(cell, x, y, fingers, length):
    """An nmosHV of 10 um fingers at (x, y), with its even strips joined on a Metal1 bar
    below, its odd strips on a Metal2 bar near the top and its gates on a poly bar above.
    Returns the bars' spans as (x1, x2, y)."""
    place(cell, device(cell.layout(), "nmosHV", w=10.0 * fingers, l=length, ng=fingers), x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
    even, odd = strips[0::2], strips[1::2]

    # join the even strips below
    for strip in even:
        rect(cell, "Metal1", strip - 0.08, y - 0.75, strip + 0.08, y)
    rect(cell, "Metal1", even[0] - 0.08, y - 0.9, even[-1] + 0.08, y - 0.6)

    # take the odd strips up to Metal2
    for strip in odd:
        bias_mirror_stack(cell, "Metal1", "Metal2", strip, y + 8.8, 1, 3)
    rect(cell, "Metal2", odd[0] - 0.1, y + 8.3, odd[-1] + 0.1, y + 9.3)

    # contact the gates on a poly bar
    left, right = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
    rect(cell, "GatPoly", left, y + 10.1, right, y + 10.5)
    columns = max(1, int((right - left + 0.04) / 0.34) - 1)
    bias_mirror_stack(cell, "GatPoly", "Metal1", (left + right) / 2, y + 10.3, columns, 1)
    rect(cell, "Metal1", left, y + 10.195, right, y + 10.405)
    return {"even": (even[0], even[-1], y - 0.75), "odd": (odd[0], odd[-1], y + 8.8),
            "gate": (left, right, y + 10.3)}


def draw_bias_mirror(layout):
    top = layout.create_cell("bias_mirror")
    transistor = npn(layout)
    pitch = BIAS_MIRROR_PITCH
    row = {kind: [] for kind in BIAS_MIRROR_ROW}
    for index, kind in enumerate(BIAS_MIRROR_ROW):
        row[kind].append(index * pitch)

    # set the heights
    ground_bus = (-13.6, -12.0)
    ballast_contact = -6.04
    base_link = -3.5
    mos_y = 6.0
    buses = {"vb2": 18.0, "vccs": 19.2, "vb1": 20.4, "iref": 21.6}
    upper_y = 23.0
    base_line = -16.0

    # place the npn row
    # XQR is drawn as a CE device of the gain cell: same cell, orientation and pitch,
    # the same ballast below its emitter, and a device on either side.
    for index, kind in enumerate(BIAS_MIRROR_ROW):
        x = index * pitch
        place(top, transistor, x, 0)
        line = x - 1.7
        if kind == "dummy":
            # tie every terminal to vss
            rect(top, "Metal1", x - 0.975, -1.26, line - 0.2, -1.02)
            rect(top, "Metal1", line - 0.2, 1.01, x - 0.925, 1.25)
            rect(top, "Metal1", line - 0.2, ground_bus[1], line + 0.2, 1.25)
            rect(top, "Metal2", x - 0.4, -0.5, x + 0.4, sum(ground_bus) / 2)
            bias_mirror_stack(top, "Metal1", "Metal2", x, sum(ground_bus) / 2, 2, 1)
            continue

        # take the collector up to Metal2
        bias_mirror_stack(top, "Metal1", "Metal2", x, 1.13, 2, 1)
        if kind == "reference":
            rect(top, "Metal1", x - 0.975, -1.26, line - 0.2, -1.02)
            rect(top, "Metal1", line - 0.2, base_link - 0.31, line + 0.2, -1.02)
            bias_mirror_stack(top, "Metal1", "Metal3", line, base_link)
            rect(top, "Metal2", x - 0.35, 1.03, x + 0.35, mos_y - 0.75)
            bias_mirror_stack(top, "Metal1", "Metal2", x, mos_y - 0.75, 2, 1)
        else:
            # tie the base to the collector
            rect(top, "Metal1", x - 0.975, -1.26, line - 0.2, -1.02)
            rect(top, "Metal1", line - 0.2, 1.01, x - 0.925, 1.25)
            rect(top, "Metal1", line - 0.2, -1.26, line + 0.2, 1.25)
            if kind == "bleed":
                rect(top, "Metal2", x - 0.35, 1.03, x + 0.35, mos_y - 0.75)
                bias_mirror_stack(top, "Metal1", "Metal2", x, mos_y - 0.75, 2, 1)
            else:
                rect(top, "Metal2", x - 0.35, 1.03, x + 0.35, 3.0)
                bias_mirror_stack(top, "Metal2", "Metal4", x, 3.0)
                rect(top, "Metal4", x - 0.3, 3.0, x + 0.3, buses["vb2"])
                bias_mirror_stack(top, "Metal3", "Metal4", x, buses["vb2"])

        # run the emitter down to its resistor, whose top contact sits where a CE ballast's does
        rect(top, "Metal2", x - 0.4, -0.5, x + 0.4, ballast_contact)
        bias_mirror_stack(top, "Metal1", "Metal2", x, ballast_contact, 2, 1)
        width, length = {"reference": (1.0, 0.78), "bleed": (4.0, 0.5), "stack": (2.0, 4.43)}[kind]
        bottom = ballast_contact - 0.28 - length
        place(top, device(layout, "rppd", w=width, l=length, b=0), x - width / 2, bottom)
        rect(top, "Metal1", x - width / 2 + 0.02, bottom - 0.43, x + width / 2 - 0.02, ground_bus[1])

    # lay the ground bus and substrate ties
    rect(top, "Metal1", -3.5, ground_bus[0], 31.0, ground_bus[1])
    for index in range(5):
        place(top, tap(layout, "ptap1", w=6.0, l=0.6), -3.0 + index * 6.6, ground_bus[0] + 0.5)

    # place the cascode and the follower
    cascode = bias_mirror_mos(top, 1.0, mos_y, 10, 0.45)
    follower = bias_mirror_mos(top, 12.0, mos_y, 20, 0.45)
    rect(top, "Metal1", follower["even"][1], mos_y - 0.9, 29.9, mos_y - 0.6)

    # draw the buses
    spans = {"vb2": (4.8, 36.5), "vccs": (12.6, 24.0), "vb1": (13.8, 29.9), "iref": (1.6, 35.0)}
    for net, (left, right) in spans.items():
        rect(top, "Metal3", left, buses[net] - 0.25, right, buses[net] + 0.25)

    # join the cascode's gate to vb2 and its drain to iref
    gate = cascode["gate"]
    bias_mirror_stack(top, "Metal1", "Metal3", 5.3, gate[2], 2, 1)
    rect(top, "Metal2", 4.95, gate[2] - 0.15, 5.65, gate[2] + 0.15)
    rect(top, "Metal3", 5.0, gate[2], 5.6, buses["vb2"])
    rect(top, "Metal2", 1.8, cascode["odd"][2], 2.2, buses["iref"])
    bias_mirror_stack(top, "Metal2", "Metal3", 2.0, buses["iref"])

    # join the follower's drain to vccs
    rect(top, "Metal2", 12.8, follower["odd"][2], 13.2, buses["vccs"])
    bias_mirror_stack(top, "Metal2", "Metal3", 13.0, buses["vccs"])

    # raise vb1 from the base resistor past the follower's source to its bus
    riser = 29.5
    bias_mirror_stack(top, "Metal1", "Metal4", riser, mos_y - 0.75)
    rect(top, "Metal4", riser - 0.3, base_line, riser + 0.3, buses["vb1"])
    bias_mirror_stack(top, "Metal3", "Metal4", riser, buses["vb1"])
    bias_mirror_stack(top, "Metal3", "Metal4", riser, base_line)

    # lay the base resistor along the bottom
    # Its left end feeds XQR's base and its right end hangs from vb1.
    right_end = 46.56
    place(top, device(layout, "rppd", w=1.0, l=48.0, b=0), right_end - 0.28, base_line - 0.5, rotation=90)
    left_end = right_end - 48.56
    bias_mirror_stack(top, "Metal1", "Metal3", left_end, base_line, 1, 3)
    bias_mirror_stack(top, "Metal1", "Metal3", right_end, base_line, 1, 3)
    rect(top, "Metal3", riser, base_line - 0.2, right_end, base_line + 0.2)
    line = row["reference"][0] - 1.7
    rect(top, "Metal3", left_end, base_line - 0.2, line + 0.3, base_line + 0.2)
    rect(top, "Metal3", line - 0.3, base_line, line + 0.3, base_link)

    # place the gate stopper with its iref end down
    stopper = 27.0
    place(top, device(layout, "rppd", w=1.0, l=4.0, b=0), stopper - 0.5, upper_y)
    rect(top, "Metal1", stopper + 0.48, upper_y - 0.43, stopper + 1.6, upper_y - 0.13)
    bias_mirror_stack(top, "Metal1", "Metal3", stopper + 1.3, upper_y - 0.28, 2, 1)
    rect(top, "Metal2", stopper + 0.95, upper_y - 0.43, stopper + 1.65, upper_y - 0.13)
    rect(top, "Metal3", stopper + 1.0, buses["iref"], stopper + 1.6, upper_y - 0.28)
    gate = follower["gate"]
    bias_mirror_stack(top, "Metal1", "Metal2", stopper - 0.2, gate[2], 2, 1)
    bias_mirror_stack(top, "Metal1", "Metal2", stopper - 0.2, upper_y + 4.28, 2, 1)
    rect(top, "Metal2", stopper - 0.4, gate[2], stopper, upper_y + 4.28)

    # feed vb2 from vccs
    feed = 23.0
    place(top, device(layout, "rppd", w=2.0, l=4.27, b=0), feed - 1.0, upper_y)
    bias_mirror_stack(top, "Metal1", "Metal2", feed - 0.5, upper_y - 0.28, 1, 1)
    rect(top, "Metal2", feed - 0.7, buses["vb2"], feed - 0.3, upper_y - 0.28)
    bias_mirror_stack(top, "Metal2", "Metal3", feed - 0.5, buses["vb2"], 1, 2)
    bias_mirror_stack(top, "Metal1", "Metal2", feed + 0.5, upper_y + 4.55, 1, 1)
    rect(top, "Metal2", feed + 0.3, buses["vccs"], feed + 0.7, upper_y + 4.55)
    bias_mirror_stack(top, "Metal2", "Metal3", feed + 0.5, buses["vccs"], 1, 2)

    # place the mirror node's conductance between iref and vb1
    node = 14.0
    place(top, device(layout, "nmosHV", w=1.0, l=4.0, ng=1), node, upper_y)
    rect(top, "GatPoly", node + 0.34, upper_y + 1.1, node + 4.34, upper_y + 1.5)
    bias_mirror_stack(top, "GatPoly", "Metal1", node + 2.34, upper_y + 1.3, 8, 1)
    rect(top, "Metal1", node + 2.3, upper_y + 1.195, node + 4.61, upper_y + 1.405)
    rect(top, "Metal1", node + 4.45, upper_y + 0.5, node + 4.61, upper_y + 1.405)
    for strip, net in ((node + 0.15, "vb1"), (node + 4.53, "iref")):
        rect(top, "Metal1", strip - 0.105, upper_y - 0.8, strip + 0.105, upper_y + 0.5)
        bias_mirror_stack(top, "Metal1", "Metal2", strip, upper_y - 0.55, 1, 2)
        rect(top, "Metal2", strip - 0.2, buses[net], strip + 0.2, upper_y - 0.55)
        bias_mirror_stack(top, "Metal2", "Metal3", strip, buses[net], 1, 2)

    # place the bypass MIMs with their bottom plates on the ground bus
    caps = {"iref": (32.5, 26.0), "vb2": (60.5, 36.5)}
    rect(top, "Metal1", 31.0, -15.0, 98.0, ground_bus[1])
    for net, (x, size) in caps.items():
        place(top, device(layout, "cmim", w=size, l=size), x, -13.5)
        rect(top, "Metal5", x - 0.6, -14.85, x + size + 0.6, -14.0)
        for column in range(int(size // 6) + 1):
            bias_mirror_stack(top, "Metal1", "Metal5", x + 1.0 + column * 6.0, -14.5)

    # join the top plates to iref and vb2
    rect(top, "TopMetal1", 33.1, 11.0, 34.9, 22.4)
    bias_mirror_stack(top, "Metal3", "TopMetal1", 34.0, buses["iref"], 3, 3)
    rect(top, "TopMetal1", 61.1, 22.0, 62.9, 25.4)
    bias_mirror_stack(top, "Metal3", "TopMetal1", 62.0, 24.6, 3, 3)
    rect(top, "Metal4", 35.8, 24.3, 62.0, 24.9)
    rect(top, "Metal4", 35.8, buses["vb2"], 36.4, 24.9)
    bias_mirror_stack(top, "Metal3", "Metal4", 36.1, buses["vb2"])

    # label the ports
    for net in buses:
        label(top, "Metal3", net, spans[net][0] + 0.5, buses[net])
    label(top, "Metal1", "vss", 0.0, sum(ground_bus) / 2)
    return top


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
