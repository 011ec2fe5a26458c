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
    ("labels", "68/5 69/5 70/5", 0x000000, 0x000000, 1, None),
]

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


def add_legend(layout, cell):
    box = cell.dbbox()
    note = layout.layer(*NOTE)
    x = box.right + 3.0
    y = box.top - 1.0
    for name, source, _, _, _, entry in LAYERS:
        if entry is None:
            continue
        layer, datatype = map(int, source.split("/"))
        target = layout.layer(layer, datatype)
        if datatype == 44:
            # contacts and vias as one cut
            cell.shapes(target).insert(db.DBox(x + 0.55, y - 0.9, x + 0.95, y - 0.5))
        else:
            cell.shapes(target).insert(db.DBox(x, y - 1.2, x + 1.5, y - 0.2))
        cell.shapes(note).insert(db.DText(entry, db.DTrans(x + 2.2, y - 0.7)))
        y -= 1.8
    y -= 1.0
    cell.shapes(note).insert(db.DBox(x, y - 0.3, x + SCALE_UM, y))
    cell.shapes(note).insert(db.DText(f"{SCALE_UM:g} um", db.DTrans(x, y - 1.2)))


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


def plot(gds, ext, png, width=1200, height=1100):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-point-mode", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    add_legend(layout, layout.top_cell())
    add_names(layout, layout.top_cell(), ext)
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

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    mark_generated(png, gds)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py LAYOUT.gds LAYOUT.ext OUT.png")
    plot(*sys.argv[1:])
