# ==============================================================================
# make_ground_cases.py  generator of the tests/cases ground GDS files
# ==============================================================================

import argparse
import random
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Layers and sizes, nm
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD         = (7, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
PSD         = (14, 0)
NWELL       = (31, 0)

# metals and the cut above each, with the cut's size
STACK = [
    ((8, 0),   (19, 0),  190),
    ((10, 0),  (29, 0),  190),
    ((30, 0),  (49, 0),  190),
    ((50, 0),  (66, 0),  190),
    ((67, 0),  (125, 0), 420),
    ((126, 0), (133, 0), 900),
    ((134, 0), None,     0),
]
CUT_NAMES = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

RING           = 440
PSD_OVER_ACTIV = 30
CONT_SIZE      = 160
CONT_PITCH     = 360
UNIT_WIDTH     = 3880
UNIT_HEIGHT    = 2880
UNIT_SPACE     = 1000
BAR_HEIGHT     = 1000
PAD_HEIGHT     = 2000
PAD_WIDTH      = 2000
METAL_GAP      = 400

GARBLED_SEED  = 78
GARBLED_BYTES = 512


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))


def text(layout, cell, layer, string, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.Text(string, db.Trans(db.Vector(x, y))))


def contacts(layout, cell, x1, y1, x2, y2, skip=()):
    """Contacts at the pitch along the centre line of a bar, none inside the skipped spans."""
    half = CONT_SIZE // 2
    horizontal = x2 - x1 >= y2 - y1
    low, high = (x1, x2) if horizontal else (y1, y2)
    middle = (y1 + y2) // 2 if horizontal else (x1 + x2) // 2
    count = (high - low - CONT_SIZE) // CONT_PITCH + 1
    first = (low + high) // 2 - (count - 1) * CONT_PITCH // 2
    for index in range(count):
        along = first + index * CONT_PITCH
        if any(start - half <= along <= end + half for start, end in skip):
            continue
        if horizontal:
            box(layout, cell, CONT, along - half, middle - half, along + half, middle + half)
        else:
            box(layout, cell, CONT, middle - half, along - half, middle + half, along + half)


def ptap_ring(layout, cell, x1, y1, x2, y2, metal=True, gap=None):
    """Contacted ptap ring filling the box (x1, y1, x2, y2), its hole inset by the ring width.

    A gap (x_low, x_high) cuts the Metal1 of the lower and upper sides, and no
    contact is placed under it. The diffusion stays whole.
    """
    outer = db.Region(db.Box(x1, y1, x2, y2))
    ring = outer - db.Region(db.Box(x1 + RING, y1 + RING, x2 - RING, y2 - RING))
    cell.shapes(layout.layer(*ACTIV)).insert(ring)
    cell.shapes(layout.layer(*PSD)).insert(
        outer.sized(PSD_OVER_ACTIV) - db.Region(db.Box(x1 + RING, y1 + RING, x2 - RING,
                                                       y2 - RING)).sized(-PSD_OVER_ACTIV))
    skip = []
    if metal:
        drawn = ring
        if gap is not None:
            skip = [gap]
            drawn = ring - db.Region(db.Box(gap[0], y1, gap[1], y2))
        cell.shapes(layout.layer(*METAL1)).insert(drawn)

    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for index, side in enumerate(sides):
        contacts(layout, cell, *side, skip=skip if index < 2 else ())


def contacted_active(layout, cell, x1, y1, x2, y2):
    """Diffusion with contacts under Metal1 of its own, as a drain or source is drawn."""
    box(layout, cell, ACTIV, x1, y1, x2, y2)
    box(layout, cell, METAL1, x1 + 100, y1 + 100, x2 - 100, y2 - 100)
    contacts(layout, cell, x1 + 100, y1 + 100, x2 - 100, y2 - 100)


def unit_cell(layout):
    """Ptap ring around an NMOS active, with a gnd label of its own as duris_unit has."""
    cell = layout.create_cell("ring_unit")
    ptap_ring(layout, cell, 0, 0, UNIT_WIDTH, UNIT_HEIGHT)
    contacted_active(layout, cell, 1000, 1000, UNIT_WIDTH - 1000, UNIT_HEIGHT - 1000)
    for layer in (METAL1, METAL1_TEXT):
        text(layout, cell, layer, "gnd", RING // 2, RING // 2)
    return cell


def place(cell, child, x, y):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, y))))


def label(layout, cell, x, y, layers=(METAL1, METAL1_TEXT), string="gnd"):
    for layer in layers:
        text(layout, cell, layer, string, x, y)


def bar(layout, cell, x1, x2):
    """Ground bar on Metal1 under the rings, labelled at its middle."""
    box(layout, cell, METAL1, x1, -BAR_HEIGHT, x2, 0)
    return (x1 + x2) // 2, -BAR_HEIGHT // 2


def stack(layout, cell, x, without=None):
    """Metal1 pad above the ring at x, stacked up to TopMetal2 with a cut on every level."""
    x1, y1 = x, UNIT_HEIGHT - RING
    x2, y2 = x + PAD_WIDTH, UNIT_HEIGHT + PAD_HEIGHT
    for metal, cut, size in STACK:
        box(layout, cell, metal, x1, y1, x2, y2)
        if cut is None or cut == without:
            continue
        middle_x, middle_y = (x1 + x2) // 2, (UNIT_HEIGHT + y2) // 2
        box(layout, cell, cut, middle_x - size // 2, middle_y - size // 2,
            middle_x + size // 2, middle_y + size // 2)


# ------------------------------------------------------------------------------
# Cases, each returning its layout
# ------------------------------------------------------------------------------

def rings(name, apart, labelled=True, label_layers=(METAL1, METAL1_TEXT)):
    """Two unit instances side by side, abutting or apart, over a labelled bar under the first.

    When the units abut, the bar runs under both.
    """
    layout = new_layout()
    top = layout.create_cell(name)
    unit = unit_cell(layout)
    second = UNIT_WIDTH + (UNIT_SPACE if apart else 0)
    place(top, unit, 0, 0)
    place(top, unit, second, 0)
    x, y = bar(layout, top, 0, UNIT_WIDTH if apart else second + UNIT_WIDTH)
    if labelled:
        label(layout, top, x, y, label_layers)
    return layout, top


def joined():
    return rings("joined", apart=False)[0]


def no_label():
    return rings("no_label", apart=False, labelled=False)[0]


def label_pin():
    layout, top = rings("label_pin", apart=False, label_layers=())
    box(layout, top, METAL1_PIN, 0, -BAR_HEIGHT, 2 * UNIT_WIDTH, 0)
    label(layout, top, UNIT_WIDTH, -BAR_HEIGHT // 2, (METAL1_PIN,))
    return layout


def label_on_metal2():
    layout, top = rings("label_on_metal2", apart=False, labelled=False)
    box(layout, top, METAL2, 0, -BAR_HEIGHT, 2 * UNIT_WIDTH, 0)
    label(layout, top, UNIT_WIDTH, -BAR_HEIGHT // 2, (METAL2,))
    return layout


def label_apart():
    """The rings on their bar, and the label on a Metal1 box of its own beside them."""
    layout, top = rings("label_apart", apart=False, labelled=False)
    x = 2 * UNIT_WIDTH + UNIT_SPACE
    box(layout, top, METAL1, x, -BAR_HEIGHT, x + BAR_HEIGHT, 0)
    label(layout, top, x + BAR_HEIGHT // 2, -BAR_HEIGHT // 2)
    return layout


def label_off_metal():
    layout, top = rings("label_off_metal", apart=False, labelled=False)
    label(layout, top, UNIT_WIDTH, -2 * BAR_HEIGHT)
    return layout


def two_rings():
    return rings("two_rings", apart=True)[0]


def stacked(name, without=None):
    """Two rings apart, joined through a stack on each up to a TopMetal2 bridge."""
    layout, top = rings(name, apart=True)
    second = UNIT_WIDTH + UNIT_SPACE + 1000
    stack(layout, top, 1000)
    stack(layout, top, second, without)
    box(layout, top, STACK[-1][0], 1000, UNIT_HEIGHT + 200, second + PAD_WIDTH,
        UNIT_HEIGHT + PAD_HEIGHT - 200)
    return layout


def two_rings_stacked():
    return stacked("two_rings_stacked")


def stacked_without(index):
    name = f"stacked_without_{CUT_NAMES[index].lower()}"

    def make():
        return stacked(name, STACK[index][1])

    make.__name__ = name
    return make


def diffusion_join():
    """One ptap ring whose Metal1 is cut in two, so only its diffusion joins the halves."""
    layout = new_layout()
    top = layout.create_cell("diffusion_join")
    middle = UNIT_WIDTH // 2
    ptap_ring(layout, top, 0, 0, UNIT_WIDTH, UNIT_HEIGHT,
              gap=(middle - METAL_GAP // 2, middle + METAL_GAP // 2))
    x, y = bar(layout, top, 0, middle - METAL_GAP)
    label(layout, top, x, y)
    return layout


def with_nwell():
    """The joined rings and, in an NWell beside them, a contacted p+ active and n-tap."""
    layout, top = rings("with_nwell", apart=False)
    x = 2 * UNIT_WIDTH + UNIT_SPACE
    box(layout, top, NWELL, x, 0, x + 3000, UNIT_HEIGHT)
    box(layout, top, PSD, x + 400, 400, x + 1400, UNIT_HEIGHT - 400)
    contacted_active(layout, top, x + 430, 430, x + 1370, UNIT_HEIGHT - 430)
    box(layout, top, NSD, x + 1800, 400, x + 2600, UNIT_HEIGHT - 400)
    contacted_active(layout, top, x + 1830, 430, x + 2570, UNIT_HEIGHT - 430)
    return layout


def no_ptap():
    layout = new_layout()
    top = layout.create_cell("no_ptap")
    contacted_active(layout, top, 0, 0, 2000, 1000)
    x, y = bar(layout, top, 0, 2000)
    label(layout, top, x, y)
    return layout


def bare_ring():
    """A ptap ring with contacts and no Metal1, beside a labelled bar."""
    layout = new_layout()
    top = layout.create_cell("bare_ring")
    ptap_ring(layout, top, 0, 0, UNIT_WIDTH, UNIT_HEIGHT, metal=False)
    x, y = bar(layout, top, UNIT_WIDTH + UNIT_SPACE, 2 * UNIT_WIDTH)
    label(layout, top, x, y)
    return layout


def two_tops():
    """The joined rings, and a second top cell holding one more unit with no label."""
    layout, _ = rings("joined", apart=False)
    stray = layout.create_cell("stray")
    place(stray, layout.cell("ring_unit"), 0, 0)
    return layout


def no_top_cell():
    return new_layout()


LAYOUTS = [joined, no_label, label_pin, label_on_metal2, label_apart, label_off_metal,
           two_rings, two_rings_stacked, *(stacked_without(i) for i in range(len(CUT_NAMES))),
           diffusion_join, with_nwell, no_ptap, bare_ring, two_tops, no_top_cell]


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def save(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "GROUND"
    layout.write(str(path), options)


def write_cases(directory=HERE):
    """Write every case into directory and return the file names."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    names = []
    for make in LAYOUTS:
        path = directory / f"{make.__name__}.gds"
        save(make(), path)
        names.append(path.name)

    # unreadable streams, one of random bytes and one cut short
    noise = random.Random(GARBLED_SEED).randbytes(GARBLED_BYTES)
    (directory / "garbled.gds").write_bytes(noise)
    whole = (directory / "joined.gds").read_bytes()
    (directory / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    return names + ["garbled.gds", "truncated.gds"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the ground connectivity test layouts")
    parser.add_argument("directory", nargs="?", default=str(HERE))
    args = parser.parse_args(argv)
    for name in write_cases(args.directory):
        print(name)


if __name__ == "__main__":
    main()
