# Composition of the bank with its 1.2 V neighbours, for the kit's DRC deck
#
# Run as
#   klayout -b -r macro/compose.py -rd bank=BANK.gds -rd top=BANK_CELL \
#       -rd halo=UM -rd out=OUT.gds
#
# The bank sits at the origin.  Below it, a row of the kit's
# sg13g2_IOPadTriOut30mA pads, one under each slice, their core edge one halo
# below the bank.  Above it, two rows of the kit's 1.2 V sg13g2_stdcell cells
# one halo above the bank, the lower row flipped so that its NWell faces the
# bank's; and a short row of the same cells one halo to the left and one to
# the right of the bank, level with its NWell half.  Nothing connects the
# bank to its neighbours, so every group keeps its own supply nets.  The kit's
# cells are placed as they come from the kit's GDS, not copied into ours.

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref")
STDCELL_GDS = os.path.join(KIT, "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
STDCELL_LEF = os.path.join(KIT, "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
IO_GDS = os.path.join(KIT, "sg13g2_io", "gds", "sg13g2_io.gds")
PAD = "sg13g2_IOPadTriOut30mA"

# the kit's row: site width and height, um, and the cells of one stretch of
# a row, repeated, then filled to length with sg13g2_fill_1
SITE = 0.48
ROW = 3.78
PATTERN = ["sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1",
           "sg13g2_decap_8", "sg13g2_decap_8"]
FILL = "sg13g2_fill_1"

# slices' pitch and the end cap's width, um, and the short side rows' length
PITCH = 80.0
END = 0.48
SIDE_ROW = 30.72


def fail(message):
    print("compose: " + message, file=sys.stderr)
    sys.exit(1)


def number(name):
    text = globals().get(name)
    if text is None:
        fail("no -rd %s given" % name)
    try:
        value = float(text)
    except ValueError:
        fail("-rd %s is '%s', not a number" % (name, text))
    if value <= 0:
        fail("-rd %s must be positive, not %s" % (name, text))
    return value


def read_into(layout, path):
    """Reads a GDS into the layout, renaming any cell whose name is taken."""
    if not os.path.isfile(path):
        fail("%s is missing" % path)
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    layout.read(path, options)


def cell(layout, name):
    found = layout.cell(name)
    if found is None:
        fail("no cell %s" % name)
    return found


def row_cells(length):
    """Cell names of one row of at most length um, whole sites only."""
    sites = int(round(length / SITE, 6))
    names, used = [], 0
    # the kit cells' boxes overhang their sites by their NWell, so their
    # width in sites is the SIZE of the kit's LEF
    widths = {name: int(round(abutment_width(name) / SITE)) for name in PATTERN + [FILL]}
    while True:
        for name in PATTERN:
            if used + widths[name] > sites:
                names += [FILL] * (sites - used)
                return names
            names.append(name)
            used += widths[name]


def lef_sizes(path):
    """Width and height in um of every macro of a LEF."""
    if not os.path.isfile(path):
        fail("%s is missing" % path)
    sizes, macro = {}, None
    with open(path) as lef:
        for line in lef:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                try:
                    sizes[macro] = (float(words[1]), float(words[3].rstrip(";")))
                except ValueError:
                    fail("%s: garbled SIZE of %s" % (path, macro))
    return sizes


SIZES = {}


def abutment_width(name):
    """Width in um of a kit cell's site box, from the kit's LEF."""
    if name not in SIZES:
        fail("the kit's LEF has no %s" % name)
    return SIZES[name][0]


def place_row(layout, top, names, x, y, flipped):
    """A row from x with its bottom edge at y, um; flipped puts VDD below."""
    dbu = layout.dbu
    for name in names:
        if flipped:
            trans = db.Trans(db.Trans.M0, int(round(x / dbu)), int(round((y + ROW) / dbu)))
        else:
            trans = db.Trans(db.Trans.R0, int(round(x / dbu)), int(round(y / dbu)))
        top.insert(db.CellInstArray(cell(layout, name).cell_index(), trans))
        x += abutment_width(name)
    return x


def main():
    bank_gds = globals().get("bank")
    top_name = globals().get("top")
    out = globals().get("out")
    if not bank_gds or not top_name or not out:
        fail("usage: klayout -b -r macro/compose.py -rd bank=GDS -rd top=CELL -rd halo=UM -rd out=GDS")
    halo = number("halo")

    layout = db.Layout()
    layout.dbu = 0.001
    read_into(layout, bank_gds)
    bank_cell = cell(layout, top_name)
    box = bank_cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        fail("the bank's box starts at %s, not the origin" % box)
    width, height = box.width(), box.height()
    slices = int(round((width - 2 * END) / PITCH))
    if slices < 1 or abs(2 * END + slices * PITCH - width) > 1e-6:
        fail("the bank is %.3f um wide, no whole number of slices" % width)
    read_into(layout, STDCELL_GDS)
    read_into(layout, IO_GDS)
    SIZES.update(lef_sizes(STDCELL_LEF))

    top = layout.create_cell("ebtaper_compose")
    top.insert(db.CellInstArray(bank_cell.cell_index(), db.Trans()))

    # one pad under each slice, its core edge (the top of its 180 um) a halo
    # below the bank
    pad = cell(layout, PAD)
    pad_height = 180.0
    for k in range(slices):
        x = END + k * PITCH
        y = -halo - pad_height
        top.insert(db.CellInstArray(pad.cell_index(),
                                    db.Trans(int(round(x / layout.dbu)), int(round(y / layout.dbu)))))

    # two rows above the bank, the lower flipped, as long as the bank
    names = row_cells(width)
    place_row(layout, top, names, 0.0, height + halo, True)
    place_row(layout, top, names, 0.0, height + halo + ROW, False)

    # a short row at each side, its top level with the bank's top
    side = row_cells(SIDE_ROW)
    place_row(layout, top, side, -halo - SIDE_ROW, height - ROW, False)
    place_row(layout, top, side, width + halo, height - ROW, False)

    # only the composition and what it holds, not the libraries' other cells
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(out, options)
    print("compose: wrote %s, top ebtaper_compose, %d pads, halo %.2f um" % (out, slices, halo))


main()
