import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

from centroids import devices, read

# name, source, fill, frame, dither pattern (0 solid, 1 hollow), legend entry
LAYERS = [
    ("dnwell", "64/18", 0xf0e8f8, 0x8060b0, 0, "deep n-well"),
    ("nwell", "64/20", 0xd8f0d8, 0x60a060, 0, "n-well"),
    ("diff", "65/20", 0x9ad27f, 0x33a02c, 0, "diffusion"),
    ("tap", "65/44", 0xc8a860, 0x8c6d31, 0, "tap"),
    ("poly", "66/20", 0xe8504a, 0xd01010, 1, "poly"),
    ("licon", "66/44", 0x404040, 0x404040, 0, "contact to li"),
    ("li1", "67/20", 0x6a7ab6, 0x6a7ab6, 1, "local interconnect"),
    ("mcon", "67/44", 0x1a3a7a, 0x1a3a7a, 0, "contact to metal1"),
    ("met1", "68/20", 0x1f78b4, 0x1f78b4, 5, "metal1"),
    ("via", "68/44", 0x0a2f55, 0x0a2f55, 0, "via1"),
    ("met2", "69/20", 0xc51b7d, 0xc51b7d, 8, "metal2"),
    ("via2", "69/44", 0x5a0a38, 0x5a0a38, 0, "via2"),
    ("met3", "70/20", 0xff7f00, 0xd06000, 11, "metal3"),
    ("via3", "70/44", 0x7a3a00, 0x7a3a00, 0, "via3"),
    ("met4", "71/20", 0x17a2a8, 0x0e7479, 13, "metal4"),
    ("capm", "89/44", 0xb0b0b0, 0x606060, 1, "MIM capacitor"),
    ("via4", "71/44", 0x0a4a4a, 0x0a4a4a, 0, "via4"),
    ("met5", "72/20", 0x8a6d3b, 0x5a4020, 1, "metal5"),
    ("labels", "68/5 69/5 70/5", 0x000000, 0x000000, 1, None),
]

CUTS = {"licon", "mcon", "via", "via2", "via3", "via4"}

# legend and scale bar, drawn beside the cell on a layer of their own
NOTE = (1000, 0)
SCALE_UM = 10.0


def text_chunk(key, value):
    data = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    crc = zlib.crc32(b"tEXt" + data) & 0xFFFFFFFF
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", crc)


def mark_generated(path, gds):
    with open(path, "rb") as handle:
        png = handle.read()
    # after the signature and the IHDR chunk
    header_end = 8 + 8 + 13 + 4
    chunks = text_chunk("Software", "layout/plot.py with the KLayout Python module")
    chunks += text_chunk("Comment", f"generated from {gds}; do not edit")
    with open(path, "wb") as handle:
        handle.write(png[:header_end] + chunks + png[header_end:])


def add_legend(layout, cell, scale):
    box = cell.dbbox()
    note = layout.layer(*NOTE)
    x = box.right + 3.0 * scale
    y = box.top - 1.0 * scale
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not cell.bbox_per_layer(index).empty()}
    for name, source, _, _, _, entry in LAYERS:
        if entry is None:
            continue
        layer, datatype = map(int, source.split("/"))
        if (layer, datatype) not in drawn:
            continue
        target = layout.layer(layer, datatype)
        if name in CUTS:
            cell.shapes(target).insert(db.DBox(x + 0.55 * scale, y - 0.9 * scale, x + 0.95 * scale, y - 0.5 * scale))
        else:
            cell.shapes(target).insert(db.DBox(x, y - 1.2 * scale, x + 1.5 * scale, y - 0.2 * scale))
        cell.shapes(note).insert(db.DText(entry, db.DTrans(x + 2.2 * scale, y - 0.7 * scale)))
        y -= 1.8 * scale
    y -= 1.0 * scale
    bar = SCALE_UM * scale_bar(scale)
    cell.shapes(note).insert(db.DBox(x, y - 0.3 * scale, x + bar, y))
    cell.shapes(note).insert(db.DText(f"{bar:g} um", db.DTrans(x, y - 1.2 * scale)))


def scale_bar(scale):
    """A round multiple of the bar's length near the drawing's scale."""
    for factor in (1, 2, 5, 10, 20, 50):
        if factor >= scale:
            return factor
    return 100


def units(fingers, pitch=1.5):
    """Centres of the runs of neighbouring fingers in one row."""
    rows = []
    for finger in sorted(fingers, key=lambda f: (round(f[4], 2), f[3])):
        last = rows[-1][-1] if rows else None
        if last and abs(finger[4] - last[4]) < 0.01 and finger[3] - last[3] < pitch:
            rows[-1].append(finger)
        else:
            rows.append([finger])
    return [(sum(f[3] for f in run) / len(run), sum(f[4] for f in run) / len(run)) for run in rows]


def add_names(layout, cell, ext):
    note = layout.layer(*NOTE)
    for name, fingers in devices(read(ext)).items():
        for x, y in units(fingers):
            text = db.DText(name, db.DTrans(x, y))
            text.halign = db.HAlign.HAlignCenter
            text.valign = db.VAlign.VAlignCenter
            cell.shapes(note).insert(text)


def add_cell_names(layout, cell):
    note = layout.layer(*NOTE)
    for instance in cell.each_inst():
        box = instance.dbbox()
        text = db.DText(instance.cell.name, db.DTrans(box.center().x, box.center().y))
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        cell.shapes(note).insert(text)


def plot(gds, ext, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-point-mode", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    # legend and names grow with the drawing; 55 um is the height of the core
    drawing = layout.top_cell().dbbox()
    scale = max(1.0, max(drawing.width(), drawing.height()) / 55.0)
    view.set_config("default-text-size", f"{0.6 * scale:.2f}")
    add_legend(layout, layout.top_cell(), scale)
    if ext:
        add_names(layout, layout.top_cell(), ext)
    else:
        add_cell_names(layout, layout.top_cell())
    view.clear_layers()

    for name, source, fill, frame, pattern, _ in LAYERS + [("notes", "1000/0", 0, 0, 0, None)]:
        for item in source.split():
            props = lay.LayerPropertiesNode()
            props.source = item
            props.name = name
            props.fill_color = fill
            props.frame_color = frame
            props.dither_pattern = pattern
            props.width = 1
            view.insert_layer(view.end_layers(), props)

    # the picture takes the drawing's shape, legend included, with a margin
    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width() * 1.08)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    mark_generated(png, gds)


if __name__ == "__main__":
    # a cell's devices are named from its extraction; an assembly's cells from its instances
    if len(sys.argv) == 4:
        plot(*sys.argv[1:])
    elif len(sys.argv) == 3:
        plot(sys.argv[1], None, sys.argv[2])
    else:
        sys.exit("usage: plot.py LAYOUT.gds [LAYOUT.ext] OUT.png")
