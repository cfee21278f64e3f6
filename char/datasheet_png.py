# Layout picture of one cell for its datasheet page
#
# KLayout draws the top cell inside its prBoundary with the kit's layer
# properties.  The labels of the GDS are hidden, because those of mirrored
# subcells come out mirrored, and the top cell's own pin labels are drawn
# again as black text on white, each near its anchor, inside the picture
# and clear of the other labels.  The PNG is written with a palette, which
# keeps even the bank under the size limit.

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# pixels per um, and the block scale for anything wider than BLOCK_WIDTH um
CELL_SCALE = 64.0
BLOCK_SCALE = 24.0
BLOCK_WIDTH = 20.0

# label height in pixels, and the least it may shrink to in a narrow cell
LABEL_PX = 18.0
LABEL_MIN_PX = 9.0
HALO_PX = 2.0

LIMIT = 100000
PR_BOUNDARY = db.LayerInfo(189, 4)
PIN_PURPOSE = 2


def fail(message):
    print("datasheet_png: " + message, file=sys.stderr)
    sys.exit(1)


def argument(name):
    value = globals().get(name)
    if not value:
        fail("usage: klayout -b -r char/datasheet_png.py -rd gds=GDS -rd lyp=LYP -rd out=PNG [-rd limit=BYTES]")
    return value


def size_limit():
    text = globals().get("limit")
    if not text:
        return LIMIT
    try:
        value = int(text)
    except ValueError:
        fail("-rd limit is '%s', not a whole number of bytes" % text)
    if value <= 0:
        fail("-rd limit must be positive, not %s" % text)
    return value


def top_cell(layout, gds):
    tops = layout.top_cells()
    if len(tops) == 0:
        fail("%s holds no top cell" % gds)
    if len(tops) > 1:
        fail("%s holds %d top cells: %s" % (gds, len(tops), " ".join(sorted(c.name for c in tops))))
    return tops[0]


def outline(layout, cell):
    """The cell's prBoundary, else its bounding box."""
    index = layout.find_layer(PR_BOUNDARY)
    if index is not None:
        box = cell.dbbox_per_layer(index)
        if not box.empty():
            return box
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail("%s is empty" % cell.name)
    return box


def labels(layout, cell):
    """Text and anchor of every pin label of the cell itself, in a fixed
    order: a label is a pin's when it sits on a shape of its layer's pin
    purpose, so the net names of internal wires are left out."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pins = layout.find_layer(info.layer, PIN_PURPOSE)
        if info.datatype == PIN_PURPOSE or pins is None:
            continue
        region = db.Region(cell.shapes(pins))
        for shape in cell.shapes(index).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
                if not region.interacting(spot).is_empty():
                    found.append((shape.text_string, shape.text_dpos.x, shape.text_dpos.y))
    return sorted(set(found), key=lambda label: (label[2], label[1], label[0]))


def overlap(a, b):
    both = a & b
    return 0.0 if both.empty() else both.area()


def place(text_box, x, y, frame, placed, gap):
    """The box of one label near (x, y), pulled into the frame: the first
    candidate that clears every placed label, else the one that overlaps
    them least."""
    width, height = text_box.width(), text_box.height()
    candidates = [(x - width / 2, y - height / 2)]
    for row in range(4):
        step = gap + row * (height + gap)
        for left in (x - width / 2, x + gap, x - gap - width):
            candidates.append((left, y + step))
            candidates.append((left, y - step - height))
    candidates += [(x + gap, y - height / 2), (x - gap - width, y - height / 2)]

    best, best_cost = None, None
    for left, bottom in candidates:
        # pull the label into the frame
        left = min(max(left, frame.left), frame.right - width)
        bottom = min(max(bottom, frame.bottom), frame.top - height)
        box = db.DBox(left, bottom, left + width, bottom + height)
        cost = sum(overlap(box, other) for other in placed)
        if best is None or cost < best_cost:
            best, best_cost = box, cost
        if cost == 0.0:
            break
    return best


def draw_labels(view, layout, cell, frame, scale):
    generator = db.TextGenerator.default_generator()
    line = generator.height() * generator.dbu()
    text_layer = layout.layer()
    halo_layer = layout.layer()
    gap = 0.3 * LABEL_PX / scale
    halo = int(round(HALO_PX / scale / layout.dbu))

    placed = []
    for text, x, y in labels(layout, cell):
        # shrink a label that is wider than the cell, down to a floor
        size = LABEL_PX / scale
        glyphs = generator.text(text, layout.dbu, size / line)
        width = glyphs.bbox().width() * layout.dbu
        fit = size * (frame.width() - 2 * HALO_PX / scale) / width
        if fit < size:
            size = max(fit, LABEL_MIN_PX / scale)
            glyphs = generator.text(text, layout.dbu, size / line)
        bounds = glyphs.bbox().to_dtype(layout.dbu)
        box = place(bounds, x, y, frame, placed, gap)
        # keep neighbours a gap apart, so that two labels never read as one
        placed.append(box.enlarged(gap, HALO_PX / scale))

        shift = db.DCplxTrans(1.0, 0, False, box.left - bounds.left, box.bottom - bounds.bottom)
        glyphs.transform(shift.to_itrans(layout.dbu))
        cell.shapes(text_layer).insert(glyphs)
        cell.shapes(halo_layer).insert(glyphs.sized(halo))

    # the last layers of the list are drawn last, so on top
    for index, colour in ((halo_layer, 0xffffff), (text_layer, 0x000000)):
        properties = lay.LayerPropertiesNode()
        properties.source_layer_index = index
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)


def palette_png(pixels):
    """An 8-bit palette PNG of a pixel buffer, or None with over 256 colours."""
    width, height = pixels.width(), pixels.height()
    colours = {}
    rows = []
    for y in range(height):
        row = bytearray(width + 1)
        for x in range(width):
            rgb = pixels.pixel(x, y) & 0xffffff
            index = colours.get(rgb)
            if index is None:
                if len(colours) == 256:
                    return None
                index = colours[rgb] = len(colours)
            row[x + 1] = index
        rows.append(bytes(row))

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xffffffff)

    palette = b"".join(struct.pack(">I", rgb)[1:] for rgb, _ in sorted(colours.items(), key=lambda c: c[1]))
    header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"PLTE", palette)
            + chunk(b"IDAT", zlib.compress(b"".join(rows), 9)) + chunk(b"IEND", b""))


def main():
    gds = argument("gds")
    lyp = argument("lyp")
    out = argument("out")
    limit = size_limit()
    if not os.path.isfile(gds):
        fail("%s is missing" % gds)
    if not os.path.isfile(lyp):
        fail("the layer properties %s are missing" % lyp)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        view.load_layout(gds, True)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (gds, error))
    layout = view.cellview(0).layout()
    cell = top_cell(layout, gds)
    try:
        view.load_layer_props(lyp)
    except RuntimeError as error:
        fail("cannot read the layer properties %s: %s" % (lyp, error))
    if view.begin_layers().at_end():
        fail("the layer properties %s name no layer" % lyp)
    view.max_hier()

    frame = outline(layout, cell)
    scale = BLOCK_SCALE if frame.width() > BLOCK_WIDTH else CELL_SCALE
    width = int(round(frame.width() * scale))
    height = int(round(frame.height() * scale))
    draw_labels(view, layout, cell, frame, scale)

    data = palette_png(view.get_pixels_with_options(width, height, 0, 0, 0, frame))
    if data is None:
        fail("%s draws in more than 256 colours" % cell.name)
    if len(data) > limit:
        fail("the picture of %s is %d bytes, over the limit of %d; nothing written"
             % (cell.name, len(data), limit))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "wb") as png:
        png.write(data)
    print("datasheet_png: wrote %s, %d x %d, %d bytes" % (out, width, height, len(data)))


main()
