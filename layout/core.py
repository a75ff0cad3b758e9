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

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PYCELLS = KIT / "libs.tech/klayout/python"
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

# The kit's PCell library writes its preprocessed modules into the temporary directory under
# fixed names and deletes them, so two drawings at once collide. Each run takes its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sage_ladder_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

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
# The CB devices (about 1 mW each against 0.15 mW for a CE device) sit mid-row, where the
# collector tap, the snubber and the cascode base decoupling meet them with the least wire.
# The CE devices next to them run warmer than those at the row ends, which the models do not
# show because they heat each device alone. The mirror's reference sits in bias_mirror, away
# from all of it.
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
        elif kind == "dummy":
            rect(top, "Metal2", x - 0.35, -0.5, x + 0.35, 1.23)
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

    # cascode node divider above the row
    # The lower resistor's ground end drops onto the first dummy's grounded collector, and the
    # upper one starts at the east end of the collector bus.
    divider_y, divider_length = 7.0, 18.9
    span = divider_length + 0.56

    def divider(left, left_layer):
        place(top, device(layout, "rppd", w=0.5, l=divider_length, b=0), left + span - 0.28, divider_y - 0.25,
              rotation=90)
        for x, layer_name in ((left, left_layer), (left + span, "Metal3")):
            gain_cell_stack(top, "Metal1", layer_name, x, divider_y, 1, 1)
            rect(top, "Metal2", x - 0.2, divider_y - 0.2, x + 0.2, divider_y + 0.2)
        return left + span

    lower_end = divider(0.0, "Metal2")
    rect(top, "Metal2", -0.35, 1.03, 0.35, divider_y + 0.2)
    rect(top, "Metal3", lower_end - 0.2, cascode_bus[0], lower_end + 0.2, divider_y + 0.2)
    upper_start = group[-1] + 1.5
    upper_end = divider(upper_start, "Metal3")
    rect(top, "Metal3", group[-1], collector_bus[0], upper_start + 0.2, collector_bus[1])
    rect(top, "Metal3", upper_start - 0.2, collector_bus[0], upper_start + 0.2, divider_y + 0.2)
    rect(top, "Metal3", upper_end - 0.2, cascode_bus[0], upper_end + 0.2, divider_y + 0.2)

    # ports
    label(top, "Metal3", "b", pitch, sum(base_bus) / 2)
    label(top, "Metal3", "c", group[0], sum(collector_bus) / 2)
    label(top, "Metal3", "cas", group[0] - 1.0, sum(cas_bus) / 2)
    label(top, "Metal1", "vss", 0.0, sum(ground_bus) / 2)
    return top


# bias_mirror

BIAS_MIRROR_PITCH = 4.5
BIAS_MIRROR_ROW = ["dummy", "reference", "dummy", "dummy", "bleed", "stack", "bleed"]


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
    # the same ballast below its emitter, and a device on either side. The hot devices sit
    # at the east end: the vb2 stack (about 1.3 mW) and the two bleed diodes (0.4 mW each),
    # 13.5 um and more from XQR behind two dummies, because a warmer reference would set the
    # cells' current low and the models, which heat each device alone, would not show it. The follower and the
    # cascode are MOS devices above the row, with their heat spread over 20 fingers.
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
        width, length = {"reference": (1.0, 0.78), "bleed": (4.0, 0.5), "stack": (2.5, 4.45)}[kind]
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

    # lay a second row of substrate ties above the MOS devices
    # The row below reaches 20 um, to y = 7.5, which leaves the tops of the cascode and the follower
    # and all of the mirror node's device beyond the kit's latch-up rule LU.b. This row, fed from
    # the emitter of the dummy at 9 um on Metal2 in the gap between the two devices, reaches them all.
    tie_row = 17.5
    substrate_ties(top, 0.9, 26.9, tie_row)
    rect(top, "Metal2", 9.3, 0.0, 10.9, 0.77)
    rect(top, "Metal2", 10.3, 0.0, 10.9, tie_row)
    bias_mirror_stack(top, "Metal1", "Metal2", 10.6, tie_row, 1, 1)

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
    feed, feed_length = 23.0, 3.36
    place(top, device(layout, "rppd", w=2.0, l=feed_length, b=0), feed - 1.0, upper_y)
    bias_mirror_stack(top, "Metal1", "Metal2", feed - 0.5, upper_y - 0.28, 1, 1)
    rect(top, "Metal2", feed - 0.7, buses["vb2"], feed - 0.3, upper_y - 0.28)
    bias_mirror_stack(top, "Metal2", "Metal3", feed - 0.5, buses["vb2"], 1, 2)
    bias_mirror_stack(top, "Metal1", "Metal2", feed + 0.5, upper_y + feed_length + 0.28, 1, 1)
    rect(top, "Metal2", feed + 0.3, buses["vccs"], feed + 0.7, upper_y + feed_length + 0.28)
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

PD_SWITCH_RAIL = 3.0
PD_SWITCH_GAP = 0.6
PD_SWITCH_TRACK_PITCH = 0.7


def pd_switch_stack(cell, bottom, top, x, y, columns=1, rows=1):
    if bottom != top:
        place(cell, via(cell.layout(), bottom, top, columns, rows), x, y)


def pd_switch_oxide(cell, x1, y1, x2, y2):
    """Thick gate oxide, which the shared layer table leaves out."""
    cell.shapes(cell.layout().layer(44, 0)).insert(pya.DBox(x1, y1, x2, y2))


def pd_switch_terminals(l, ng):
    """Source and drain strip centres, and the outermost x of the device's stubs."""
    pitch = l + 0.38
    strips = [0.15 + index * pitch for index in range(ng + 1)]
    if ng == 1:
        gate = 0.34 + l / 2
        low, high = min(strips[0], gate - 0.7), max(strips[1], gate + 0.7)
    else:
        low, high = -0.6, strips[-1] + 0.7
    left = min(-0.62, low - 0.3)
    right = max(ng * pitch + 0.3 + 0.62, high + 0.3)
    return strips, low, high, left, right


def pd_switch_mos(cell, model, x, y, flip, w, l, ng, drain, gate, source, supply, drain_out=True):
    """A MOS with its far side on the supply rail and its other terminals brought out
    on Metal1 or Metal2 along its near side. Flipped devices face down. Returns the
    stub points as (net, x, y, layer). With drain_out false, a multi-finger drain stays
    on its Metal2 bar."""
    sign = -1 if flip else 1

    def box(name, u1, v1, u2, v2):
        rect(cell, name, x + u1, y + sign * v1, x + u2, y + sign * v2)

    def stack(bottom, top, u, v, columns=1, rows=1):
        pd_switch_stack(cell, bottom, top, x + u, y + sign * v, columns, rows)

    place(cell, device(cell.layout(), model, w=w, l=l, ng=ng), x, y, mirror=flip)
    strips, low, high, _, _ = pd_switch_terminals(l, ng)
    finger = w / ng
    points = []

    # single finger: strips and gate straight out, the strips jogged clear of the gate
    if ng == 1:
        near = finger + 1.3
        centre = 0.34 + l / 2
        half = min(l, 0.45) / 2
        box("GatPoly", centre - half, finger, centre + half, finger + 0.75)
        stack("GatPoly", "Metal1", centre, finger + 0.6)
        box("Metal1", centre - 0.1, finger + 0.52, centre + 0.1, near)
        points.append((gate, centre, near))
        for strip, net, target in ((strips[0], source, low), (strips[1], drain, high)):
            if net == supply:
                box("Metal1", strip - 0.08, -1.3, strip + 0.08, 0.1)
                continue
            box("Metal1", strip - 0.08, finger - 0.1, strip + 0.08, near + 0.105)
            box("Metal1", min(strip - 0.08, target), near - 0.105, max(strip + 0.08, target), near + 0.105)
            points.append((net, target, near))
        return [(net, x + u, y + sign * v, "Metal1") for net, u, v in points]

    # several fingers: gates on a poly bar, odd strips on a Metal2 bar
    near = finger + 1.4
    pitch = l + 0.38
    left, right = 0.34, 0.34 + (ng - 1) * pitch + l
    box("GatPoly", left, finger + 0.1, right, finger + 0.5)
    columns = max(1, int((right - left + 0.04) / 0.34) - 1)
    stack("GatPoly", "Metal1", (left + right) / 2, finger + 0.3, columns, 1)
    box("Metal1", left, finger + 0.195, high + 0.1, finger + 0.405)
    box("Metal1", high - 0.1, finger + 0.195, high + 0.1, near)
    result = [(gate, x + high, y + sign * near, "Metal1")]

    odd = strips[1::2]
    bar = finger - 1.2
    for strip in odd:
        stack("Metal1", "Metal2", strip, bar, 1, 3)
    box("Metal2", odd[0] - 0.1, bar - 0.5, odd[-1] + 0.1, bar + 0.5)
    if drain_out:
        box("Metal2", odd[0] - 0.1, bar, odd[0] + 0.1, near)
        result.append((drain, x + odd[0], y + sign * near, "Metal2"))

    # even strips to the rail, or on a Metal1 bar behind the device and up its left side
    even = strips[0::2]
    if source == supply:
        for strip in even:
            box("Metal1", strip - 0.08, -1.3, strip + 0.08, 0.1)
    else:
        for strip in even:
            box("Metal1", strip - 0.08, -0.9, strip + 0.08, 0.1)
        box("Metal1", low - 0.1, -0.9, even[-1] + 0.08, -0.6)
        box("Metal1", low - 0.1, -0.9, low + 0.1, near)
        result.append((source, x + low, y + sign * near, "Metal1"))
    return result


def pd_switch_row(cell, devices, y, flip, supply, start=0.0):
    """Places a row of devices from x = start and returns their stub points, the x extent
    of each device and the greatest finger width."""
    points, extents = [], []
    cursor = start
    for name, model, drain, gate, source, w, l, ng in devices:
        if model == "npn13G2":
            # diode-connected npn, emitter down to the rail on Metal2
            centre = cursor + 4.4
            place(cell, npn(cell.layout()), centre, y + 3.4)
            line = centre - 1.7
            rect(cell, "Metal1", centre - 0.975, y + 2.14, line - 0.2, y + 2.38)
            rect(cell, "Metal1", line - 0.2, y + 4.41, centre - 0.925, y + 4.65)
            rect(cell, "Metal1", line - 0.2, y + 2.14, line + 0.2, y + 8.0)
            rect(cell, "Metal2", centre - 0.4, y + 2.9, centre + 0.4, y - 1.2 - PD_SWITCH_RAIL / 2)
            pd_switch_stack(cell, "Metal1", "Metal2", centre, y - 1.2 - PD_SWITCH_RAIL / 2, 2, 1)
            points.append((drain, line, y + 8.0, "Metal1"))
            extents.append((name, cursor, cursor + 8.8))
            cursor += 8.8 + PD_SWITCH_GAP
            continue
        if model == "rppd":
            # resistor lying along the row, both heads on Metal1 facing the channel
            start = cursor + 1.0
            right_head = start + l + 0.56
            height = y + (-1 if flip else 1) * 3.0
            place(cell, device(cell.layout(), "rppd", w=w, l=l, b=0), right_head - 0.28, height - w / 2, rotation=90)
            points += [(drain, start, height, "Metal1"), (source, right_head, height, "Metal1")]
            extents.append((name, cursor, right_head + 1.0))
            cursor = right_head + 1.0 + PD_SWITCH_GAP
            continue
        _, _, _, left, right = pd_switch_terminals(l, ng)
        x = cursor - left
        points += pd_switch_mos(cell, model, x, y, flip, w, l, ng, drain, gate, source, supply)
        extents.append((name, cursor, x + right))
        cursor = x + right + PD_SWITCH_GAP
    widest = max(w / ng for _, model, _, _, _, w, _, ng in devices if model not in ("npn13G2", "rppd"))
    return points, extents, widest


def pd_switch_stubs(cell, points, tracks, layer_name):
    """Runs a vertical stub from every point to its net's track."""
    ends = {}
    for net, x, y, arrival in points:
        track = tracks[net]
        pd_switch_stack(cell, arrival, layer_name, x, y)

        # pad the stack's inner layers out to the least metal area
        inner = ["Metal2", "Metal3"] if arrival == "Metal1" else ["Metal3"]
        if layer_name == "Metal4":
            for name in inner:
                rect(cell, name, x - 0.145, y - 0.26, x + 0.145, y + 0.26)
        rect(cell, layer_name, x - 0.1, min(y, track), x + 0.1, max(y, track))
        if layer_name == "Metal2":
            pd_switch_stack(cell, "Metal2", "Metal3", x, track)
        else:
            pd_switch_stack(cell, "Metal3", "Metal4", x, track)
        ends.setdefault(net, []).append(x)
    return ends


def draw_pd_switch(layout):
    top = layout.create_cell("pd_switch")
    nmos, pmos = "nmosHV", "pmosHV"

    # device table: name, model, drain, gate, source, w, l, fingers (collector, base, emitter for the npn)
    lower_row = [
        ("XMN1", nmos, "pd_inverted", "pd", "vss", 1, 0.45, 1),
        ("XMN2", nmos, "pd_buffered", "pd_inverted", "vss", 1, 0.45, 1),
        ("XMNS", nmos, "iref_low", "iref", "vss", 0.3, 10, 1),
        ("XMNO", nmos, "iref_ok", "iref_low", "vss", 1, 0.45, 1),
        ("XMNM", nmos, "iref_missing", "iref_ok", "vss", 1, 0.45, 1),
        ("XMNK", nmos, "iref", "vcc", "vss", 0.3, 20, 1),
        ("XMNA", nmos, "enable_raw", "pd_buffered", "vss", 1, 0.45, 1),
        ("XMNB", nmos, "enable_raw", "iref_missing", "vss", 1, 0.45, 1),
        ("XMN3", nmos, "disable", "enable_raw", "vss", 4, 0.45, 1),
        ("XMN4", nmos, "enable", "disable", "vss", 4, 0.45, 1),
        ("XMND", nmos, "header_drive", "enable", "vss", 4, 0.45, 1),
        ("XRG", "rppd", "header_drive", "", "header_gate", 1.0, 22.8, 1),
        ("XMNH", nmos, "header_on", "header_gate", "vss", 1, 2, 1),
        ("XMNE", nmos, "pulldown_gate", "enable", "vss", 1, 0.45, 1),
        ("XMNF", nmos, "pulldown_gate", "header_on", "vss", 1, 0.45, 1),
        ("XMPULL", nmos, "vccs", "pulldown_gate", "vss", 40, 0.45, 4),
        ("XMNG", nmos, "clamp_gate", "enable", "vss", 1, 0.45, 1),
        ("XMNV", nmos, "clamp_gate", "vccs", "vss", 4, 0.45, 1),
        ("XMC2", nmos, "vb2", "clamp_gate", "vss", 10, 0.45, 2),
        ("XMC1", nmos, "vb1", "hold", "vss", 10, 0.45, 2),
        ("XMIG", nmos, "irefm", "hold", "vss", 1, 0.45, 1),
        ("XMDD", nmos, "dummy_top", "dummy_top", "dummy_middle", 80, 0.45, 8),
        ("XQD2", "npn13G2", "dummy_middle", "dummy_middle", "vss", 0, 0, 0),
        ("XMBT", nmos, "vb1_low", "vb1", "vss", 16, 2, 1),
        ("XMNC", nmos, "dummy_off", "hold", "vss", 1, 0.45, 1),
        ("XMNQ", nmos, "dummy_off", "vb1_low", "vss", 1, 0.45, 1),
        ("XMDZ", nmos, "dummy_middle", "dummy_off", "vss", 1, 0.45, 1),
        ("XMDB", nmos, "vcc", "dummy_off", "dummy_top", 0.3, 20, 1),
        ("XMNU", nmos, "vccs", "vccs", "compare_tail", 8, 3, 1),
        ("XMNP", nmos, "vccs_up", "iref", "compare_tail", 16, 2, 1),
        ("XMNT", nmos, "compare_tail", "iref", "vss", 1.2, 4, 1),
        ("XMNX", nmos, "hold", "enable", "hold_middle", 2, 0.45, 1),
        ("XMNY", nmos, "hold_middle", "vccs_up", "vss", 2, 0.45, 1),
        ("XMNL", nmos, "release", "hold", "vss", 1, 0.45, 1),
        ("XMTD", nmos, "pass_gate", "release", "vss", 1, 0.45, 1),
    ]
    upper_row = [
        ("XMPU", pmos, "pd", "vss", "vcc", 0.3, 1, 1),
        ("XMP1", pmos, "pd_inverted", "pd", "vcc", 2, 0.45, 1),
        ("XMP2", pmos, "pd_buffered", "pd_inverted", "vcc", 2, 0.45, 1),
        ("XMPS", pmos, "iref_low", "iref", "vcc", 1, 10, 1),
        ("XMPO", pmos, "iref_ok", "iref_low", "vcc", 2, 0.45, 1),
        ("XMPM", pmos, "iref_missing", "iref_ok", "vcc", 2, 0.45, 1),
        ("XMPA", pmos, "nor_middle", "pd_buffered", "vcc", 4, 0.45, 1),
        ("XMPB", pmos, "enable_raw", "iref_missing", "nor_middle", 4, 0.45, 1),
        ("XMP3", pmos, "disable", "enable_raw", "vcc", 4, 0.45, 1),
        ("XMP4", pmos, "enable", "disable", "vcc", 8, 0.45, 1),
        ("XMPD", pmos, "header_drive", "enable", "vcc", 8, 0.45, 1),
        ("XMPH", pmos, "header_on", "header_gate", "vcc", 4, 0.45, 1),
        ("XMPE", pmos, "pulldown_middle", "enable", "vcc", 2, 0.45, 1),
        ("XMPF", pmos, "pulldown_gate", "header_on", "pulldown_middle", 2, 0.45, 1),
        ("XMPG", pmos, "clamp_middle", "enable", "vcc", 0.5, 5, 1),
        ("XMPV", pmos, "clamp_gate", "vccs", "clamp_middle", 0.5, 5, 1),
        ("XMBU", pmos, "vb1_low", "vss", "vcc", 2.6, 10, 1),
        ("XMPC", pmos, "dummy_off_middle", "hold", "vcc", 4, 0.45, 1),
        ("XMPQ", pmos, "dummy_off", "vb1_low", "dummy_off_middle", 4, 0.45, 1),
        ("XMCI", pmos, "vcc", "iref_low", "vcc", 4, 4, 1),
        ("XMPR", pmos, "vccs_up", "disable", "vcc", 1.2, 4, 1),
        ("XMPY", pmos, "compare_tail", "hold", "vcc", 2, 4, 1),
        ("XMPX", pmos, "hold", "enable", "vcc", 2, 0.45, 1),
        ("XMPZ", pmos, "hold", "vccs_up", "vcc", 2, 0.45, 1),
        ("XMPL", pmos, "release", "hold", "vcc", 2, 0.45, 1),
    ]

    # pMOS on the reference pin, in an n-well of their own on the pin
    pin_row = [
        ("XMTU", pmos, "pass_gate", "release", "iref", 2, 0.45, 1),
        ("XMT", pmos, "irefm", "pass_gate", "iref", 100, 0.45, 10),
        ("XMDS", pmos, "dummy_top", "dummy_off", "iref", 20, 0.45, 2),
    ]

    # channel tracks, bottom up
    tracks = [
        "vss", "pd", "pd_inverted", "pd_buffered", "iref_low", "iref", "iref_ok",
        "iref_missing", "enable_raw", "nor_middle", "disable", "enable",
        "vb1", "vb2", "irefm", "header_on",
        "pulldown_gate", "pulldown_middle", "clamp_gate", "clamp_middle",
        "vb1_low", "dummy_off", "dummy_off_middle", "dummy_top", "dummy_middle",
        "compare_tail", "vccs_up", "hold_middle", "hold", "release", "pass_gate",
        "header_drive", "header_gate", "vccs", "vcc",
    ]

    # lower row with the ground rail below
    rail = PD_SWITCH_RAIL
    lower_points, lower_extents, lower_widest = pd_switch_row(top, lower_row, 0.0, False, "vss")
    lower_near = max(y for _, _, y, _ in lower_points)
    channel = lower_near + 1.5
    heights = {net: channel + index * PD_SWITCH_TRACK_PITCH for index, net in enumerate(tracks)}
    channel_top = heights[tracks[-1]]

    # upper row, facing down, with the supply rail above
    upper_base = channel_top + 1.5 + 12.0
    upper_points, upper_extents, upper_widest = pd_switch_row(top, upper_row, upper_base, True, "vcc")
    upper_near = min(y for _, _, y, _ in upper_points)
    if upper_near < channel_top + 1.0:
        raise RuntimeError("the upper row reaches into the channel")

    # header, facing up above the supply rail
    header_base = upper_base + 2.4 + rail
    header = pd_switch_mos(top, pmos, 0.0, header_base, False, 3600, 0.45, 180, "vccs", "header_gate", "vcc", "vcc",
                           drain_out=False)
    header_strips, _, header_gate_x, _, header_right = pd_switch_terminals(0.45, 180)
    east = max([extent[2] for extent in lower_extents + upper_extents] + [header_right]) + 1.5

    # pin row east of the supply well, which stops at east + 4, facing down like the upper row
    pin_start = east + 8.0
    pin_points, pin_extents, pin_widest = pd_switch_row(top, pin_row, upper_base, True, "iref", pin_start)
    pin_right = pin_extents[-1][2]
    if min(y for _, _, y, _ in pin_points) < channel_top + 1.0:
        raise RuntimeError("the pin row reaches into the channel")

    # strap the header's drain strips onto a wide Metal3 vccs bus
    bus = header_base + 20.0 - 1.2
    for strip in header_strips[1::2]:
        pd_switch_stack(top, "Metal2", "Metal3", strip, bus, 1, 3)
    rect(top, "Metal3", 0.0, bus - 1.5, east + 0.5, bus + 1.5)

    # header gate track above the header
    header_tracks = {"header_gate": header_base + 22.4}
    for net, x, y, arrival in header:
        height = header_tracks[net]
        pd_switch_stack(top, arrival, "Metal2", x, y)
        rect(top, "Metal2", x - 0.1, y, x + 0.1, height)
        pd_switch_stack(top, "Metal2", "Metal3", x, height)

    # drop vccs and header_gate east of the rows to the channel
    risers = {"vccs": (east, bus), "header_gate": (east + 1.5, header_tracks["header_gate"])}
    for net, (x, height) in risers.items():
        if net != "vccs":
            rect(top, "Metal3", header_gate_x - 0.15, height - 0.15, x + 0.3, height + 0.15)
        rect(top, "Metal4", x - 0.3, heights[net], x + 0.3, height)
        pd_switch_stack(top, "Metal3", "Metal4", x, height, 2, 2)
        pd_switch_stack(top, "Metal3", "Metal4", x, heights[net], 2, 1)

    # stubs into the channel
    ends = {}
    for net, xs in pd_switch_stubs(top, lower_points, heights, "Metal4").items():
        ends.setdefault(net, []).extend(xs)
    for net, xs in pd_switch_stubs(top, upper_points + pin_points, heights, "Metal2").items():
        ends.setdefault(net, []).extend(xs)
    for net, (x, _) in risers.items():
        ends[net].append(x)

    ground = -1.2 - rail / 2

    # tie the vss and vcc tracks to their rails west of the rows
    supply = upper_base + 1.2 + rail / 2
    ties = {"vss": (-2.0, ground), "vcc": (-3.0, supply), "iref": (pin_right + 1.0, supply)}
    for net, (x, height) in ties.items():
        rect(top, "Metal4", x - 0.3, min(heights[net], height), x + 0.3, max(heights[net], height))
        pd_switch_stack(top, "Metal3", "Metal4", x, heights[net], 2, 1)
        pd_switch_stack(top, "Metal1", "Metal4", x, height, 2, 2)
        ends[net].append(x)

    # channel tracks
    for net in tracks:
        height = heights[net]
        rect(top, "Metal3", min(ends[net]) - 0.3, height - 0.15, max(ends[net]) + 0.3, height + 0.15)

    # rails with their substrate and well ties
    lower_right = lower_extents[-1][2]
    rect(top, "Metal1", -4.0, -1.2 - rail, lower_right + 0.5, -1.2)
    for index in range(int((lower_right - 4.0) // 8.0) + 1):
        place(top, tap(layout, "ptap1", w=4.0, l=1.0), index * 8.0, ground - 0.5)
    rect(top, "Metal1", -4.0, upper_base + 1.2, east + 3.5, upper_base + 1.2 + rail)
    for index in range(int((east - 4.0) // 8.0) + 1):
        place(top, tap(layout, "ntap1", w=4.0, l=1.0), index * 8.0, supply - 0.5)
    rect(top, "Metal1", pin_start - 1.0, upper_base + 1.2, pin_right + 1.5, upper_base + 1.2 + rail)
    for index in range(int((pin_right - pin_start - 4.0) // 8.0) + 1):
        place(top, tap(layout, "ntap1", w=4.0, l=1.0), pin_start + index * 8.0, supply - 0.5)

    # TopMetal1 straps over the header, fed from the middle
    # All 18 mA of the macro cross the header. The Metal1 rail and the Metal3 bus alone,
    # fed from one end, would carry 6 mA/um against the kit's 1 and 2 mA/um and drop about
    # 60 mV over 150 um (110 and 88 mohm/sq). Each 3 um TopMetal1 strap (18 mohm/sq, 15
    # mA/um) takes half the current each way from its middle pin, 3 mA/um at most and about
    # 2 mV end to end, and a via stack every 6 um leaves 0.2 mA in each cut.
    strap_ends = (1.0, header_right - 2.0)
    straps = {"vcc": (supply, "Metal1"), "vccs": (bus, "Metal3")}
    for net, (height, bottom) in straps.items():
        rect(top, "TopMetal1", strap_ends[0] - 1.0, height - 1.5, strap_ends[1] + 1.0, height + 1.5)
        x = strap_ends[0]
        while x <= strap_ends[1]:
            pd_switch_stack(top, bottom, "TopMetal1", x, height, 2, 2)
            x += 6.0
        label(top, "TopMetal1", net, sum(strap_ends) / 2, height)

    # second supply rail over the header
    # The header's fingers are 20 um long, so the far end of each is out of latch-up
    # reach of the ties below it, and a second row of ties runs along its top.
    crest = header_base + 22.8
    rect(top, "Metal1", -4.0, crest - 1.0, header_gate_x - 0.8, crest + 1.0)
    rect(top, "Metal1", -4.0, upper_base + 1.2, -2.6, crest + 1.0)
    for index in range(int((header_gate_x - 4.8) // 8.0) + 1):
        place(top, tap(layout, "ntap1", w=4.0, l=1.0), index * 8.0, crest - 0.5)

    # wells and thick gate oxide
    # The npn leaves a gap in the lower row's oxide, so the oxide is drawn device by device.
    upper_right = upper_extents[-1][2]
    rect(top, "NWell", -0.8, upper_base - upper_widest - 1.0, east + 4.0, crest + 1.5)
    pd_switch_oxide(top, -0.5, upper_base - upper_widest - 0.8, upper_right + 0.3, upper_base + 0.62)
    pd_switch_oxide(top, -0.62, header_base - 0.62, header_right, header_base + 20.8)
    rect(top, "NWell", pin_start - 0.8, upper_base - pin_widest - 1.0, pin_right + 2.5, supply + rail / 2 + 1.0)
    pd_switch_oxide(top, pin_start - 0.5, upper_base - pin_widest - 0.8, pin_right + 0.3, upper_base + 0.62)
    for name, left, right in lower_extents:
        if name.startswith(("XQ", "XR")):
            continue
        pd_switch_oxide(top, left - PD_SWITCH_GAP / 2, -0.62, right + PD_SWITCH_GAP / 2, lower_widest + 0.8)

    # ports
    for net in ("pd", "iref", "irefm", "vb1", "vb2"):
        label(top, "Metal3", net, min(ends[net]), heights[net])
    label(top, "Metal1", "vss", -3.0, ground)
    return top


# passives

MIM_GAP = 3.0


def mim_bank(cell, size, corners):
    """Places a MIM of the given side at each lower-left corner."""
    unit = device(cell.layout(), "cmim", w=size, l=size)
    for x, y in corners:
        place(cell, unit, x, y)


def bridge_plates(cell, size, first, second, width=20.0):
    """Joins the top plates of two neighbouring MIMs on TopMetal1."""
    (x1, y1), (x2, y2) = sorted([first, second])
    if y1 == y2:
        middle = y1 + size / 2
        rect(cell, "TopMetal1", x1 + size - 1.0, middle - width / 2, x2 + 1.0, middle + width / 2)
    else:
        middle = x1 + size / 2
        low, high = sorted([y1, y2])
        rect(cell, "TopMetal1", middle - width / 2, low + size - 1.0, middle + width / 2, high + 1.0)


def top_vias(cell, x1, y1, x2, y2):
    """Fills a box with TopVia1 cuts between a Metal5 and a TopMetal1 pad of its size."""
    rect(cell, "Metal5", x1, y1, x2, y2)
    rect(cell, "TopMetal1", x1, y1, x2, y2)
    x = x1 + 0.45
    while x + 0.42 <= x2 - 0.45:
        y = y1 + 0.45
        while y + 0.42 <= y2 - 0.45:
            rect(cell, "TopVia1", x, y, x + 0.42, y + 0.42)
            y += 1.0
        x += 1.0


def substrate_ties(cell, x1, x2, y, plate=None):
    """A row of ptap1 on a Metal1 vss strip at y, taken up to a Metal5 plate above when given."""
    rect(cell, "Metal1", x1, y - 0.5, x2, y + 0.5)
    x = x1
    while x + 4.0 <= x2:
        place(cell, tap(cell.layout(), "ptap1", w=4.0, l=1.0), x, y - 0.5)
        if plate is not None:
            place(cell, via(cell.layout(), "Metal1", "Metal5", 6, 1), x + 2.0, y)
        x += 8.0
    if plate is not None:
        rect(cell, "Metal5", x1, y - 0.31, x2, plate)
    label(cell, "Metal1", "vss", x1 + 2.0, y)


def termination_resistor(cell, x, y):
    """The 50 ohm rppd of both line terminations with its heads on Metal5 pads.
    Returns the lower and upper pads as (x1, y1, x2, y2)."""
    place(cell, device(cell.layout(), "rppd", w=20.0, l=3.58, b=0), x, y)
    pads = []
    for low, high, middle in ((y - 2.6, -0.1 + y, y - 1.5), (y + 3.68, y + 6.2, y + 5.1)):
        rect(cell, "Metal1", x + 0.02, low, x + 19.98, high)
        for column in (3.5, 10.0, 16.5):
            place(cell, via(cell.layout(), "Metal1", "Metal5", 13, 2), x + column, middle)
        pads.append((x, middle - 1.1, x + 20.0, middle + 1.1))
        rect(cell, "Metal5", *pads[-1])
    return pads


def draw_dc_block(layout):
    top = layout.create_cell("dc_block")
    size = 66.4
    corners = [(index * (size + MIM_GAP), 0.0) for index in range(3)]
    mim_bank(top, size, corners)
    for first, second in zip(corners, corners[1:]):
        bridge_plates(top, size, first, second)
    right = corners[-1][0] + size
    rect(top, "Metal5", -0.6, -0.6, right + 0.6, size + 0.6)

    # substrate ties under the bank's edge
    substrate_ties(top, 0.0, right, -3.0)

    # ports
    label(top, "TopMetal1", "a", size / 2, size / 2)
    label(top, "Metal5", "b", -0.3, size / 2)
    return top


def draw_supply_decoupling(layout):
    top = layout.create_cell("supply_decoupling")
    size, small = 71.28, 66.4
    pitch = size + MIM_GAP
    columns, rows = 8, 2
    slots = {(column, row): (column * pitch, row * pitch) for column in range(columns) for row in range(rows)}
    supply = {(column, 1) for column in range(columns - 3, columns)}
    switched = set(slots) - supply
    mim_bank(top, size, [slots[key] for key in sorted(switched)])
    mim_bank(top, small, [slots[key] for key in sorted(supply)])

    # top plates, one net a group
    for column, row in sorted(switched):
        if (column + 1, row) in switched:
            bridge_plates(top, size, slots[column, row], slots[column + 1, row])
        if (column, row + 1) in switched:
            bridge_plates(top, size, slots[column, row], slots[column, row + 1])
    for column, row in sorted(supply):
        if (column + 1, row) in supply:
            rect(top, "TopMetal1", slots[column, row][0] + small - 1.0, pitch + small / 2 - 10.0,
                 slots[column + 1, row][0] + 1.0, pitch + small / 2 + 10.0)

    # bottom plates on vss
    right, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
    rect(top, "Metal5", -0.6, -0.6, right + 0.6, height + 0.6)
    substrate_ties(top, 0.0, right, -3.0, plate=-0.6)

    # ports
    label(top, "TopMetal1", "vccs", size / 2, size / 2)
    label(top, "TopMetal1", "vcc", (columns - 3) * pitch + small / 2, pitch + small / 2)
    return top


def draw_base_termination(layout):
    top = layout.create_cell("base_termination")
    size = 70.4
    pitch = size + MIM_GAP
    corners = [(0.0, 0.0), (pitch, 0.0), (0.0, pitch), (pitch, pitch)]
    mim_bank(top, size, corners)
    bridge_plates(top, size, corners[0], corners[1])
    bridge_plates(top, size, corners[2], corners[3])
    bridge_plates(top, size, corners[1], corners[3])
    edge = pitch + size
    rect(top, "Metal5", -0.6, -0.6, edge + 0.6, edge + 0.6)
    substrate_ties(top, 0.0, edge + 40.0, -3.0, plate=-0.6)

    # termination with its upper head on the bank's top plates
    x, y = edge + 8.0, 50.0
    lower, upper = termination_resistor(top, x, y)
    top_vias(top, *lower)
    top_vias(top, *upper)
    rect(top, "TopMetal1", edge - 1.0, upper[1], upper[2], upper[3])

    # vb1 feed above the upper head
    feed_x, feed_y = x + 8.0, y + 7.0
    place(top, device(layout, "rppd", w=4.0, l=1.27, b=0), feed_x, feed_y)
    rect(top, "Metal1", feed_x + 0.02, y + 6.0, feed_x + 3.98, feed_y)
    rect(top, "Metal1", feed_x + 0.02, feed_y + 1.3, feed_x + 3.98, feed_y + 3.5)
    place(top, via(layout, "Metal1", "Metal3", 4, 2), feed_x + 2.0, feed_y + 2.6)

    # m-derived shunt MIM below the lower head
    arm = 7.11
    arm_x, arm_y = x + 6.0, lower[1] - 12.0
    mim_bank(top, arm, [(arm_x, arm_y)])
    rect(top, "TopMetal1", arm_x + 1.0, arm_y + arm - 1.0, arm_x + arm - 1.0, lower[1] + 0.5)
    rect(top, "Metal5", arm_x + arm, arm_y + 1.0, arm_x + arm + 4.0, arm_y + arm - 1.0)

    # ports
    label(top, "TopMetal1", "gm", x + 10.0, sum(lower[1::2]) / 2)
    label(top, "Metal5", "gmx", arm_x + arm + 2.0, arm_y + arm / 2)
    label(top, "Metal3", "vb1", feed_x + 2.0, feed_y + 2.6)
    return top


def draw_collector_termination(layout):
    top = layout.create_cell("collector_termination")
    size = 51.6
    corners = [(0.0, 0.0), (size + MIM_GAP, 0.0)]
    mim_bank(top, size, corners)
    bridge_plates(top, size, *corners)
    edge = 2 * size + MIM_GAP
    rect(top, "Metal5", -0.6, -0.6, edge + 0.6, size + 0.6)

    # termination, its upper head on the bank's bottom plates
    x, y = 10.0, -12.0
    lower, upper = termination_resistor(top, x, y)
    rect(top, "Metal5", upper[0], upper[1], upper[2], -0.6)
    top_vias(top, *lower)

    # vb2 feed from d0 up to the top plates
    feed_x, feed_y = 60.0, -14.0
    place(top, device(layout, "rppd", w=2.0, l=5.9, b=0), feed_x, feed_y)
    rect(top, "Metal1", feed_x + 0.02, feed_y - 2.6, feed_x + 1.98, feed_y - 0.1)
    place(top, via(layout, "Metal1", "Metal5", 2, 2), feed_x + 1.0, feed_y - 1.5)
    rect(top, "Metal5", lower[2] - 2.0, feed_y - 2.0, feed_x + 1.35, lower[1] + 1.0)
    rect(top, "Metal1", feed_x + 0.02, feed_y + 5.95, feed_x + 1.98, feed_y + 9.0)
    place(top, via(layout, "Metal1", "TopMetal1", 2, 2), feed_x + 1.0, feed_y + 8.0)
    rect(top, "TopMetal1", feed_x + 0.18, feed_y + 7.18, feed_x + 1.82, 1.0)
    substrate_ties(top, 0.0, edge, lower[1] - 4.0)

    # ports
    label(top, "TopMetal1", "d0", x + 10.0, sum(lower[1::2]) / 2)
    label(top, "Metal5", "vccs", x + 10.0, -3.0)
    label(top, "TopMetal1", "vb2", size / 2, size / 2)
    return top


def draw_padding(layout, name, size):
    top = layout.create_cell(name)
    mim_bank(top, size, [(0.0, 0.0)])
    substrate_ties(top, 0.0, max(size, 4.0), -3.0, plate=-0.6)
    label(top, "TopMetal1", "tap", size / 2, size / 2)
    return top


def draw_output_loss(layout):
    top = layout.create_cell("output_loss")

    # resistor with d5 below and the MIM above
    place(top, device(layout, "rppd", w=2.0, l=0.9, b=0), 0.0, 0.0)
    rect(top, "Metal1", 0.02, -2.6, 1.98, -0.1)
    place(top, via(layout, "Metal1", "TopMetal1", 2, 2), 1.0, -1.6)
    rect(top, "Metal1", 0.02, 0.95, 1.98, 2.7)
    place(top, via(layout, "Metal1", "TopMetal1", 2, 2), 1.0, 1.9)
    size = 4.08
    mim_bank(top, size, [(-1.04, 3.6)])
    rect(top, "TopMetal1", 0.18, 1.08, 1.82, 4.6)

    # bottom plate to the substrate ties on its right
    place(top, tap(layout, "ptap1", w=1.0, l=4.0), 5.0, 3.6)
    place(top, via(layout, "Metal1", "Metal5", 1, 4), 5.5, 5.6)
    rect(top, "Metal5", 2.5, 4.0, 5.85, 7.2)

    # ports
    label(top, "TopMetal1", "d5", 1.0, -1.6)
    label(top, "Metal1", "vss", 5.5, 5.6)
    return top


# cells and output

CELLS = {
    "gain_cell": draw_gain_cell, "bias_mirror": draw_bias_mirror, "pd_switch": draw_pd_switch,
    "dc_block": draw_dc_block, "supply_decoupling": draw_supply_decoupling,
    "base_termination": draw_base_termination, "collector_termination": draw_collector_termination,
    "base_padding": lambda layout: draw_padding(layout, "base_padding", 6.83),
    "collector_padding": lambda layout: draw_padding(layout, "collector_padding", 10.79),
    "end_padding": lambda layout: draw_padding(layout, "end_padding", 2.96),
    "output_loss": draw_output_loss,
}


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
