import struct
import sys
import zlib

import klayout.lay as lay

LAYERS = [
    ("nwell", "64/20", 0xd8f0d8, 0x60a060, 0),
    ("diff", "65/20", 0x9ad27f, 0x33a02c, 0),
    ("tap", "65/44", 0xc8a860, 0x8c6d31, 0),
    ("poly", "66/20", 0xe8504a, 0xb01010, 0),
    ("li1", "67/20", 0x6a7ab6, 0x6a7ab6, 1),
    ("met1", "68/20", 0x1f78b4, 0x1f78b4, 5),
    ("met2", "69/20", 0xc51b7d, 0xc51b7d, 8),
    ("via2", "69/44", 0x202020, 0x202020, 0),
    ("met3", "70/20", 0xff7f00, 0xd06000, 11),
    ("labels", "68/5 69/5 70/5", 0x000000, 0x000000, 1),
]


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


def plot(gds, png, width=1500, height=680):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(gds, False)
    view.clear_layers()

    for name, source, fill, frame, pattern in LAYERS:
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
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    plot(sys.argv[1], sys.argv[2])
