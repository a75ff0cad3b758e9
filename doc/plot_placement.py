"""Macro placement picture and area"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "doc"), str(ROOT / "model")]

import plot_layout  # noqa: E402
import sizing  # noqa: E402

# Spacing, edge to edge, with each coil taken as the square around its octagon.
# Neighbouring coils are kept half the larger outer diameter apart, because the line model has no
# mutual inductance. A filament estimate of two section coils, worked by hand, gave a coupling
# factor of 0.8 % at that gap and 1.7 % at a quarter.
# Cells are kept a quarter of the coil's outer diameter from a coil, because metal in the coil's
# near field lowers its Q through eddy currents and adds capacitance to the line.
# Cells are kept 10 um from each other for the wires between them.
COIL_GAP = 0.5
COIL_CELL_GAP = 0.25
CELL_GAP = 10.0

CELLS = [
    "gain_cell", "bias_mirror", "pd_switch", "dc_block", "base_termination", "collector_termination",
    "base_padding", "collector_padding", "end_padding", "output_loss", "supply_decoupling",
]
CORE = {"gain_cell", "bias_mirror", "pd_switch"}

# Top-level wires are TopMetal2 of the coils' track width, in F per um of length.
# Over a cell a wire is taken as lying on TopMetal1 (the kit's Magic extraction rules, nominal,
# TopMetal2 to TopMetal1), the highest metal a cell may hold, so a run across a cell is not
# underestimated.
WIRE_WIDTH = 5.0
WIRE_F_PER_UM = sizing.TOPMETAL2_AREA_F * WIRE_WIDTH * 1e-12 + 2 * sizing.TOPMETAL2_FRINGE_F * 1e-6
WIRE_OVER_CELL_F_PER_UM = 12.965e-18 * WIRE_WIDTH + 2 * 44.735e-18


def line_nets(cells=4):
    """Wires of each top-level net, as pairs of ends: a coil by its name, a cell's port as block:port.

    Each tap joins its two coils and its gain cell's port. The macro's pins are not placed, so the
    nets from rfin, rfout, iref, pd and vcc are left out, and vss is the ground plane.
    """
    base = ["LB0"] + [f"LB{index}" for index in range(1, cells)] + [f"LB{cells}"]
    collector = ["LD0"] + [f"LD{index}" for index in range(1, cells)] + [f"LD{cells}"]
    nets = {"b0": [("dc_block rfin:b", "LB0")]}
    for index in range(1, cells + 1):
        nets[f"g{index}"] = [(base[index - 1], f"g{index}:tap"), (f"g{index}:tap", base[index]),
                             (f"g{index}:tap", f"G{index}:b")]
    nets["gm"] = [(f"LB{cells}", "base_termination:gm")]
    nets["gmx"] = [("base_termination:gmx", "LGM")]
    nets["d0"] = [("collector_termination:d0", "LD0")]
    for index in range(1, cells + 1):
        nets[f"c{index}"] = [(collector[index - 1], f"c{index}:tap"), (f"c{index}:tap", collector[index]),
                             (f"c{index}:tap", f"G{index}:c")]
    nets["d5"] = [(f"LD{cells}", "output_loss:d5"), ("output_loss:d5", "dc_block rfout:a")]

    # bias and supply
    cascodes = [f"G{index}:cas" for index in range(1, cells + 1)]
    nets["vb2"] = list(zip(["collector_termination:vb2"] + cascodes, cascodes + ["bias_mirror:vb2"]))
    nets["vb2"].append(("bias_mirror:vb2", "pd_switch:vb2"))
    nets["vb1"] = [("bias_mirror:vb1", "base_termination:vb1"), ("bias_mirror:vb1", "pd_switch:vb1")]
    nets["irefm"] = [("pd_switch:irefm", "bias_mirror:iref")]
    nets["vccs"] = [("pd_switch:vccs", "supply_decoupling:vccs"), ("supply_decoupling:vccs", "bias_mirror:vccs"),
                    ("pd_switch:vccs", "collector_termination:vccs")]
    return nets

# layers drawn inside the cells, vias and contacts are too small at this scale
SHOWN = ["NWell", "Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2"]

OUTLINE = "#e8e8e8"
COIL = "#ff8000"


@dataclass
class Block:
    name: str
    width: float
    height: float
    cell: str = ""
    diameter: float = 0.0
    x: float = 0.0
    y: float = 0.0

    @property
    def is_coil(self):
        return self.diameter > 0

    @property
    def box(self):
        return self.x, self.y, self.x + self.width, self.y + self.height

    def centre(self, x, y):
        self.x, self.y = x - self.width / 2, y - self.height / 2
        return self


def coil_diameters():
    """Outer diameter of every kind of coil, in um."""
    result = sizing.plan(**sizing.DESIGN)
    return {name: outer * 1e6 for name, _, _, outer, _, _ in result["coils"]}


def gap(first, second):
    if first.is_coil and second.is_coil:
        return COIL_GAP * max(first.diameter, second.diameter)
    if first.is_coil or second.is_coil:
        return COIL_CELL_GAP * max(first.diameter, second.diameter)
    return CELL_GAP


def separation(first, second):
    """Edge-to-edge distance along x and along y, negative where the blocks overlap."""
    ax1, ay1, ax2, ay2 = first.box
    bx1, by1, bx2, by2 = second.box
    return max(bx1 - ax2, ax1 - bx2), max(by1 - ay2, ay1 - by2)


def lift_above(block, obstacles):
    """Lowest y for the block's bottom that clears every obstacle it shares columns with."""
    lowest = -math.inf
    for obstacle in obstacles:
        apart_x, _ = separation(block, obstacle)
        if apart_x < gap(block, obstacle):
            lowest = max(lowest, obstacle.box[3] + gap(block, obstacle))
    return lowest


def chain_east(blocks, start):
    """Place blocks in a row to the east of a placed block, each on the line's axis."""
    previous = start
    for block in blocks:
        block.centre(previous.box[2] + gap(previous, block) + block.width / 2, start.y + start.height / 2)
        previous = block


def chain_west(blocks, start):
    previous = start
    for block in blocks:
        block.centre(previous.box[0] - gap(previous, block) - block.width / 2, start.y + start.height / 2)
        previous = block


def place(sizes):
    diameters = coil_diameters()

    def cell(name, kind):
        width, height = sizes[kind]
        return Block(name, width, height, cell=kind)

    def coil(name, kind):
        return Block(name, diameters[kind], diameters[kind], diameter=diameters[kind])

    # taps and line coils
    base_taps = [cell("g1", "end_padding")] + [cell(f"g{index}", "base_padding") for index in (2, 3, 4)]
    collector_taps = [cell(f"c{index}", "collector_padding") for index in (1, 2, 3)] + [cell("c4", "end_padding")]
    base_coils = [coil(f"LB{index}", "section") for index in (1, 2, 3)]
    collector_coils = [coil(f"LD{index}", "section") for index in (1, 2, 3)]
    gains = [cell(f"G{index}", "gain_cell") for index in (1, 2, 3, 4)]

    # one tap pitch for both lines and the gain cells
    section = base_coils[0]
    pitch = max(gains[0].width + CELL_GAP, section.width * (1 + COIL_GAP))
    for tap in base_taps + collector_taps:
        pitch = max(pitch, tap.width + 2 * gap(tap, section) + section.width)

    # base line on y = 0
    for index, tap in enumerate(base_taps):
        tap.centre(index * pitch, 0.0)
    for index, line_coil in enumerate(base_coils):
        line_coil.centre((index + 0.5) * pitch, 0.0)
    base_west = [coil("LB0", "half"), cell("dc_block rfin", "dc_block")]
    base_east = [coil("LB4", "end"), cell("base_termination", "base_termination")]
    chain_west(base_west, base_taps[0])
    chain_east(base_east, base_taps[-1])
    base_row = base_taps + base_coils + base_west + base_east

    # gain cells above their base taps
    for tap, gain_cell in zip(base_taps, gains):
        gain_cell.centre(tap.x + tap.width / 2, 0.0)
        gain_cell.y = lift_above(gain_cell, base_row)

    # collector line above the gain cells
    for index, tap in enumerate(collector_taps):
        tap.centre(index * pitch, 0.0)
    for index, line_coil in enumerate(collector_coils):
        line_coil.centre((index + 0.5) * pitch, 0.0)
    collector_west = [coil("LD0", "half"), cell("collector_termination", "collector_termination")]
    collector_east = [coil("LD4", "half"), cell("output_loss", "output_loss"), cell("dc_block rfout", "dc_block")]
    chain_west(collector_west, collector_taps[0])
    chain_east(collector_east, collector_taps[-1])
    collector_row = collector_taps + collector_coils + collector_west + collector_east
    axis = max(lift_above(block, base_row + gains) + block.height / 2 for block in collector_row)
    for block in collector_row:
        block.y += axis

    # bias and supply cells, and the m-derived arm, under the base line
    switch = cell("pd_switch", "pd_switch")
    decoupling = cell("supply_decoupling", "supply_decoupling")
    mirror = cell("bias_mirror", "bias_mirror")
    arm = coil("LGM", "m_shunt")
    lines = base_row + gains + collector_row
    switch.x = min(block.box[0] for block in lines)
    decoupling.x = switch.box[2] + CELL_GAP
    termination = base_east[-1]
    tail = mirror.width + gap(mirror, arm) + arm.width
    mirror.x = max(decoupling.box[2] + CELL_GAP, termination.box[2] - tail)
    arm.x = mirror.box[2] + gap(mirror, arm)
    below = [switch, decoupling, mirror, arm]
    for block in below:
        top = min((other.box[1] - gap(block, other) for other in lines
                   if separation(block, other)[0] < gap(block, other)), default=-CELL_GAP)
        block.y = top - block.height
    return lines + below


def end_boxes(end, blocks, cells):
    """Boxes of one end of a wire in the placement: the port's shape and its block's outline.

    A coil is its own port, the square around its octagon.
    """
    name, _, port = end.partition(":")
    block = next((block for block in blocks if block.name == name), None)
    if block is None:
        raise ValueError(f"no block {name} in the placement")
    if not port:
        return block.box, block.box
    pins = cells[block.cell]["pins"]
    if port not in pins:
        raise ValueError(f"{block.cell} has no port {port}")
    left, bottom = cells[block.cell]["box"][:2]
    x1, y1, x2, y2 = pins[port]
    return (x1 - left + block.x, y1 - bottom + block.y, x2 - left + block.x, y2 - bottom + block.y), block.box


def wire_length(first, second):
    """Manhattan length of a wire between the nearest points of two boxes."""
    (ax1, ay1, ax2, ay2), (bx1, by1, bx2, by2) = first, second
    return max(bx1 - ax2, ax1 - bx2, 0.0) + max(by1 - ay2, ay1 - by2, 0.0)


def wire_loads(blocks, cells, nets):
    """Length in um, of it the length over cells, and capacitance in F of every net's wires."""
    loads = {}
    for net, wires in nets.items():
        length = over = 0.0
        for first, second in wires:
            (first_port, first_block), (second_port, second_block) = (end_boxes(first, blocks, cells),
                                                                      end_boxes(second, blocks, cells))
            between = wire_length(first_block, second_block)
            total = wire_length(first_port, second_port)
            length += total
            over += total - between
        loads[net] = (length, over, (length - over) * WIRE_F_PER_UM + over * WIRE_OVER_CELL_F_PER_UM)
    return loads


def check(blocks):
    """Every pair of blocks keeps its gap in x or in y."""
    problems = []
    for index, first in enumerate(blocks):
        for second in blocks[index + 1:]:
            apart_x, apart_y = separation(first, second)
            needed = gap(first, second)
            if max(apart_x, apart_y) < needed - 1e-6:
                problems.append(f"{first.name} and {second.name} are {max(apart_x, apart_y):.1f} um apart, "
                                f"{needed:.1f} um needed")
    return problems


def octagon(block):
    radius = block.diameter / 2 / math.cos(math.pi / 8)
    centre_x, centre_y = block.x + block.width / 2, block.y + block.height / 2
    return [(centre_x + radius * math.cos(math.pi / 8 + step * math.pi / 4),
             centre_y + radius * math.sin(math.pi / 8 + step * math.pi / 4)) for step in range(8)]


def bounds(blocks):
    boxes = [block.box for block in blocks]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def polygon_area(contours):
    """Area of a polygon given as its hull and holes, each a list of points."""
    def signed(points):
        return 0.5 * sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
    hull, *holes = contours
    return abs(signed(hull)) - sum(abs(signed(hole)) for hole in holes)


def report(blocks, cells):
    placed = [block for block in blocks if not block.is_coil]
    coils = [block for block in blocks if block.is_coil]

    # area of every cell
    print(f"{'cell':22s} {'count':>5s} {'width x height (um)':>20s} {'area (um2)':>11s} {'total (um2)':>12s}")
    for name in CELLS:
        x1, y1, x2, y2 = cells[name]["box"]
        count = sum(1 for block in placed if block.cell == name)
        area = (x2 - x1) * (y2 - y1)
        print(f"{name:22s} {count:5d} {x2 - x1:9.1f} x {y2 - y1:8.1f} {area:11.0f} {count * area:12.0f}")

    # totals
    core = sum(block.width * block.height for block in placed if block.cell in CORE)
    total = sum(block.width * block.height for block in placed)
    coil_area = sum(block.width * block.height for block in coils)
    x1, y1, x2, y2 = bounds(blocks)
    print(f"drawn core (4 gain_cell, bias_mirror, pd_switch): {core:.0f} um2")
    print(f"all {len(placed)} cells: {total:.0f} um2")
    print(f"{len(coils)} coil sites (square around each octagon): {coil_area:.0f} um2")
    print(f"macro with its coils: {x2 - x1:.1f} x {y2 - y1:.1f} um, {(x2 - x1) * (y2 - y1):.0f} um2")
    mim = sum(polygon_area([[tuple(point) for point in contour] for contour in polygon])
              for block in placed for polygon in cells[block.cell]["shapes"].get("MIM", []))
    print(f"MIM of all cells: {mim:.0f} um2")

    # wire loads
    print(f"wire loads, TopMetal2 {WIRE_WIDTH:g} um wide, {WIRE_F_PER_UM * 1e18:.1f} aF/um to substrate, "
          f"{WIRE_OVER_CELL_F_PER_UM * 1e18:.1f} aF/um over a cell")
    print(f"{'net':8s} {'length (um)':>12s} {'over cells':>11s} {'C (fF)':>8s}")
    for net, (length, over, capacitance) in wire_loads(blocks, cells, line_nets()).items():
        print(f"{net:8s} {length:12.1f} {over:11.1f} {capacitance * 1e15:8.2f}")


def draw(blocks, cells, target):
    from matplotlib.lines import Line2D
    from matplotlib.patches import Polygon, Rectangle
    from matplotlib.patheffects import withStroke

    colours = {name: colour for name, _, colour in plot_layout.kit_layers()}
    placed = [block for block in blocks if not block.is_coil]
    present = [name for name in SHOWN if any(name in cells[block.cell]["shapes"] for block in placed)]
    box = bounds(blocks)
    columns = plot_layout.legend_columns(len(present) + 2)
    rows = math.ceil((len(present) + 2) / columns)
    figure, axes = plot_layout.new_figure(plot_layout.limits(box), rows)

    # cell contents, layer by layer over all cells
    for order, name in enumerate(present):
        paths = []
        for block in placed:
            polygons = cells[block.cell]["shapes"].get(name)
            if polygons:
                left, bottom = cells[block.cell]["box"][:2]
                paths += plot_layout.layer_paths(polygons, block.x - left, block.y - bottom)
        plot_layout.draw_layer(axes, paths, colours[name], order)

    # cell outlines and names
    label_size = 6.5
    halo = [withStroke(linewidth=2.0, foreground=plot_layout.BACKGROUND)]
    for block in placed:
        axes.add_patch(Rectangle((block.x, block.y), block.width, block.height, fill=False, edgecolor=OUTLINE,
                                 linewidth=0.6, linestyle=(0, (3, 2)), zorder=50))
        small = block.width < 40
        axes.text(block.x + block.width / 2, block.box[3] + 2 if small else block.y + block.height / 2,
                  block.name, color=OUTLINE, fontsize=label_size, ha="center", va="bottom" if small else "center",
                  path_effects=halo, zorder=60)

    # coil sites
    for block in blocks:
        if block.is_coil:
            axes.add_patch(Polygon(octagon(block), closed=True, fill=False, edgecolor=COIL, linewidth=1.0,
                                   zorder=50))
            axes.text(block.x + block.width / 2, block.y + block.height / 2, block.name, color=COIL,
                      fontsize=label_size, ha="center", va="center", path_effects=halo, zorder=60)

    plot_layout.scale_bar(axes, box)
    entries = [plot_layout.layer_swatch(name, colours[name]) for name in present]
    entries.append(Line2D([], [], color=OUTLINE, linewidth=0.8, linestyle=(0, (3, 2)), label="cell outline"))
    entries.append(Line2D([], [], color=COIL, linewidth=1.0, label="coil site"))
    plot_layout.legend(figure, entries, columns)
    (width, height), size = plot_layout.save(figure, target)
    print(f"wrote {target} ({width} x {height}, {size / 1000:.0f} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the macro's cells and coils and report its area.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds", help="folder of the cells' GDS files")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/macro_placement.png")
    args = parser.parse_args(argv)

    # every cell must be there
    paths = [args.gds / f"{name}.gds" for name in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        print("plot_placement: missing layout " + ", ".join(missing), file=sys.stderr)
        return 1

    # read the cells
    print(f"reading {len(paths)} cells from {args.gds}")
    try:
        loaded = plot_layout.load_cells(paths, SHOWN)
    except plot_layout.LayoutError as error:
        print(f"plot_placement: {error}", file=sys.stderr)
        return 1
    cells = {name: loaded[str(path)] for name, path in zip(CELLS, paths)}
    sizes = {name: (cell["box"][2] - cell["box"][0], cell["box"][3] - cell["box"][1]) for name, cell in cells.items()}

    # place and check the gaps
    print("placing the cells and coils")
    blocks = place(sizes)
    problems = check(blocks)
    if problems:
        for problem in problems:
            print(f"plot_placement: {problem}", file=sys.stderr)
        return 1

    report(blocks, cells)
    draw(blocks, cells, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
