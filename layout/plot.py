"""Summing core layout plot"""

import datetime
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ota", "cmfb"]
OUTPUT = ROOT / "doc" / "sumcore_layout.png"
GAP = 6.0
TEXT = (200, 0)
SCALE_UM = 10.0
TITLE = "Summing core layout, ota and cmfb on IHP SG13G2"

# name, GDS layer, colour and dither pattern (0 solid, 1 hollow, others stippled)
LAYERS = [
    ("NWell", (31, 0), 0xd8d8d8, 0),
    ("Activ", (1, 0), 0x2ca02c, 0),
    ("GatPoly", (5, 0), 0xd62728, 0),
    ("Metal1", (8, 0), 0x1f77b4, 5),
    ("Metal2", (10, 0), 0xff7f0e, 5),
    ("Metal3", (30, 0), 0x8c564b, 9),
    ("Metal4", (50, 0), 0x9467bd, 9),
    ("Metal5", (67, 0), 0x7f7f7f, 1),
    ("TopMetal1", (126, 0), 0xbcbd22, 9),
    ("MIM", (36, 0), 0xe377c2, 0),
]


def write(cell, text, x, y, height):
    """Text as polygons, which the image shows at any zoom."""
    glyphs = db.TextGenerator.default_generator().text(text, cell.layout().dbu, height)
    glyphs.move(db.Vector(int(x / cell.layout().dbu), int(y / cell.layout().dbu)))
    cell.shapes(cell.layout().layer(*TEXT)).insert(glyphs)


def caption(path, title, description):
    """Add the datasheet's caption to the PNG as tEXt chunks after its header."""
    data = path.read_bytes()
    chunks = b""
    for key, text in (("Title", title), ("Description", description)):
        body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header = 8 + 8 + 13 + 4
    path.write_bytes(data[:header] + chunks + data[header:])


def checkout():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    # The plot itself is written before its caption
    changes = [line for line in status.split("\n") if line.strip() and not line[3:].startswith("doc/")]
    return commit + " with uncommitted changes" * bool(changes)


def main():
    # place the cells side by side, each with its name above it
    layout = db.Layout()
    top = layout.create_cell("sumcore_plot")
    x, height = 0.0, 0.0
    for name in CELLS:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.exists():
            sys.exit(f"plot.py: {path.relative_to(ROOT)} is missing; run layout/draw.tcl first")
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        write(top, name, x + box.width() / 2 - 1.6 * len(name), box.height() + 1.5, 3.0)
        print(f"plot.py: {name} is {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP
        height = max(height, box.height())

    # add the title above and a scale bar below the cells
    width = x - GAP
    write(top, TITLE, 0.0, height + 7.0, 3.0)
    top.shapes(layout.layer(*TEXT)).insert(db.DBox(0.0, -3.0, SCALE_UM, -2.4))
    for end in (0.0, SCALE_UM - 0.3):
        top.shapes(layout.layer(*TEXT)).insert(db.DBox(end, -3.6, end + 0.3, -1.8))
    write(top, f"{SCALE_UM:g} um", SCALE_UM + 1.5, -3.5, 1.5)

    # add a legend of the layers below
    step = width / 5
    for index, (label, layer, colour, dither) in enumerate(LAYERS):
        left, y = step * (index % 5), -8.0 - 3.5 * (index // 5)
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, y, left + 2.0, y + 2.0))
        write(top, label, left + 2.8, y + 0.3, 1.5)

    # render only those layers
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("sumcore_plot").cell_index(), index)
    view.max_hier()
    for label, (number, datatype), colour, dither in LAYERS + [("text", TEXT, 0x000000, 0)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    OUTPUT.parent.mkdir(exist_ok=True)
    view.save_image(str(OUTPUT), 900, 1000)
    drawn = max(path.stat().st_mtime for path in (ROOT / "build" / "gds").glob("*.gds"))
    moment = datetime.datetime.fromtimestamp(drawn, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    caption(OUTPUT, TITLE, f"Source: drawn layout, build/gds of layout/draw.tcl. Run: make gds, GDS written {moment}, plotted at checkout {checkout()}.")
    print(f"plot.py: wrote {OUTPUT.relative_to(ROOT)}, {OUTPUT.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
