"""Layout pictures for the datasheet"""

import io
import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PROPERTIES = KIT / "libs.tech/klayout/tech/sg13g2.lyp"

# Only drawing layers are read, bottom to top. The kit's PCells also put annotation text and marker
# boxes on Substrate, HeatTrans and HeatRes, and ports go on the pin and text datatypes and on TEXT,
# so none of these are listed. Texts on the listed layers (NWell has some) are never read.
DRAWN = [
    "NWell", "Activ", "GatPoly", "EmWind", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
    "Metal4", "Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
]

BACKGROUND = "#1c1c1c"
FOREGROUND = "#e8e8e8"
FILL_ALPHA = 0.4
WIDTH_INCHES = 10.0
DPI = 100
SIZE_LIMIT = 200_000


class LayoutError(Exception):
    pass


def kit_layers():
    """Name, GDS layer and colour of every drawn layer the kit defines, in DRAWN order."""
    found = {}
    for properties in ElementTree.parse(PROPERTIES).getroot().iter("properties"):
        name = properties.findtext("name") or ""
        source = (properties.findtext("source") or "").split("@")[0].strip()
        if not name.endswith(".drawing") or "/" not in source:
            continue
        short = name[: -len(".drawing")]
        if short in DRAWN and short not in found:
            number, datatype = (int(part) for part in source.split("/"))
            found[short] = ((number, datatype), properties.findtext("fill-color") or "#808080")
    return [(name, *found[name]) for name in DRAWN if name in found]


# kit side, run with KLayout's Python

def read_cells(paths, layers):
    """Bounding box and merged polygons per layer of the top cell of every GDS, in um."""
    import pya

    cells = {}
    for path in paths:
        if not Path(path).is_file():
            raise LayoutError(f"missing layout {path}")
        if Path(path).stat().st_size == 0:
            raise LayoutError(f"empty layout {path}")
        layout = pya.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"unreadable layout {path}: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
        top = tops[0]
        if top.bbox().empty():
            raise LayoutError(f"empty layout {path}: cell {top.name} has no shapes")
        box = top.dbbox()
        scale = layout.dbu
        shapes = {}
        for name, (number, datatype) in layers:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            region = pya.Region(top.begin_shapes_rec(index)).merged()
            polygons = []
            for polygon in region.each():
                contours = [polygon.each_point_hull()]
                contours += [polygon.each_point_hole(hole) for hole in range(polygon.holes())]
                polygons.append([[(point.x * scale, point.y * scale) for point in contour] for contour in contours])
            if polygons:
                shapes[name] = polygons
        cells[str(path)] = {"name": top.name, "box": [box.left, box.bottom, box.right, box.top], "shapes": shapes,
                            "pins": pin_boxes(layout, top)}
    return cells


def pin_boxes(layout, top):
    """Box of the drawn shape under each port label of the top cell, in um."""
    import pya

    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        drawn = layout.find_layer(info.layer, 0)
        if drawn is None:
            continue
        region = pya.Region(top.begin_shapes_rec(drawn)).merged()
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            for polygon in region.each():
                if polygon.inside(point):
                    box = polygon.bbox().to_dtype(layout.dbu)
                    pins[shape.text.string] = [box.left, box.bottom, box.right, box.top]
                    break
    return pins


def kit_python():
    for candidate in (os.environ.get("LAYOUT_PYTHON"), os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3"):
        if candidate and shutil.which(candidate):
            return candidate
    raise LayoutError("no Python with the klayout module: set PYTHON_EXE")


def load_cells(paths, names=None):
    """Read the cells in this process if it has pya, else in KLayout's Python."""
    layers = [(name, layer) for name, layer, _ in kit_layers() if names is None or name in names]
    try:
        import pya  # noqa: F401
    except ImportError:
        pass
    else:
        return read_cells(paths, layers)

    request = json.dumps({"paths": [str(path) for path in paths], "layers": layers})
    result = subprocess.run([kit_python(), __file__, "--read"], input=request, capture_output=True, text=True)
    if result.returncode != 0:
        raise LayoutError(result.stderr.strip() or f"reading the layouts failed ({result.returncode})")
    return json.loads(result.stdout)


def serve_read():
    request = json.load(sys.stdin)
    try:
        cells = read_cells(request["paths"], request["layers"])
    except LayoutError as error:
        print(error, file=sys.stderr)
        return 1
    json.dump(cells, sys.stdout)
    return 0


# drawing side, run with matplotlib

# KLayout's Python has no matplotlib, so it is imported only where a picture is drawn.
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def layer_paths(polygons, dx=0.0, dy=0.0):
    from matplotlib.path import Path as Outline

    paths = []
    for contours in polygons:
        vertices, codes = [], []
        for contour in contours:
            vertices += [(x + dx, y + dy) for x, y in contour] + [(0.0, 0.0)]
            codes += [Outline.MOVETO] + [Outline.LINETO] * (len(contour) - 1) + [Outline.CLOSEPOLY]
        paths.append(Outline(vertices, codes))
    return paths


def draw_layer(axes, paths, colour, zorder):
    from matplotlib.collections import PathCollection

    collection = PathCollection(paths, facecolors=[with_alpha(colour, FILL_ALPHA)],
                                edgecolors=[with_alpha(colour, 0.9)], linewidths=0.4, zorder=zorder)
    axes.add_collection(collection)


def with_alpha(colour, alpha):
    from matplotlib.colors import to_rgba

    return to_rgba(colour, alpha)


def new_figure(view, legend_rows):
    """A dark figure whose drawing keeps the layout's aspect, with room for the legend below."""
    plt = pyplot()
    (x1, x2), (y1, y2) = view
    drawing_height = WIDTH_INCHES * (y2 - y1) / (x2 - x1)
    legend_height = 0.25 * legend_rows + 0.15
    total = drawing_height + legend_height
    figure = plt.figure(figsize=(WIDTH_INCHES, total), dpi=DPI, facecolor=BACKGROUND)
    axes = figure.add_axes([0.0, legend_height / total, 1.0, drawing_height / total])
    axes.set_facecolor(BACKGROUND)
    axes.set_axis_off()
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    return figure, axes


def round_length(span):
    """A length of 1, 2 or 5 times a power of ten near a fifth of the span."""
    target = span / 5.0
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def limits(box, margin=0.03):
    """View limits around the box, with a strip under it for the scale bar."""
    x1, y1, x2, y2 = box
    pad = margin * max(x2 - x1, y2 - y1)
    strip = 0.08 * max(x2 - x1, y2 - y1)
    return (x1 - pad, x2 + pad), (y1 - pad - strip, y2 + pad)


def scale_bar(axes, box):
    x1, y1, x2, y2 = box
    length = round_length(x2 - x1)
    thickness = 0.008 * max(x2 - x1, y2 - y1)
    bottom = axes.get_ylim()[0] + 0.25 * (y1 - axes.get_ylim()[0])
    axes.add_patch(pyplot().Rectangle((x2 - length, bottom), length, thickness, color=FOREGROUND, zorder=100))
    axes.text(x2 - length / 2, bottom + 2.5 * thickness, f"{length:g} um", color=FOREGROUND,
              ha="center", va="bottom", fontsize=9, zorder=100)


def legend(figure, entries, columns):
    """Swatches under the drawing, one for every layer drawn."""
    if not entries:
        return
    figure.legend(handles=entries, loc="lower center", ncol=columns, frameon=False, fontsize=8.5,
                  labelcolor=FOREGROUND, handlelength=1.4, columnspacing=1.2, borderaxespad=0.3)


def layer_swatch(name, colour):
    from matplotlib.patches import Patch

    return Patch(facecolor=with_alpha(colour, FILL_ALPHA + 0.2), edgecolor=colour, linewidth=0.8, label=name)


def save(figure, target):
    """Write the figure as a palette PNG, which keeps it small for the repository."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, facecolor=BACKGROUND)
    pyplot().close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    image.save(target, optimize=True)
    size = Path(target).stat().st_size
    if size > SIZE_LIMIT:
        print(f"warning: {target} is {size / 1000:.0f} kB", file=sys.stderr)
    return image.size, size


def legend_columns(count):
    return min(count, 9)


def plot_cell(source, target):
    cell = load_cells([source])[source]
    colours = {name: colour for name, _, colour in kit_layers()}
    present = [name for name in DRAWN if name in cell["shapes"]]
    columns = legend_columns(len(present))
    x1, y1, x2, y2 = cell["box"]
    figure, axes = new_figure(limits(cell["box"]), math.ceil(len(present) / columns))

    # layers bottom to top
    for order, name in enumerate(present):
        draw_layer(axes, layer_paths(cell["shapes"][name]), colours[name], order)

    scale_bar(axes, cell["box"])
    legend(figure, [layer_swatch(name, colours[name]) for name in present], columns)
    (width, height), size = save(figure, target)
    print(f"wrote {target} ({width} x {height}, {size / 1000:.0f} kB) from {source}, "
          f"{x2 - x1:.1f} x {y2 - y1:.1f} um, {len(present)} layers")


def main(argv):
    if argv == ["--read"]:
        return serve_read()
    if len(argv) != 2:
        print("usage: plot_layout.py CELL_GDS OUTPUT_PNG", file=sys.stderr)
        return 2
    try:
        plot_cell(*argv)
    except LayoutError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
