# ==============================================================================
# make_tap_cases.py  generator of the tests/cases tap GDS files
# ==============================================================================

import argparse
import random
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Layers and sizes, nm
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)

RING_WIDTH     = 440
PSD_OVER_ACTIV = 30
ACTIVE_WIDTH   = 2000
ACTIVE_HEIGHT  = 1000
GAP            = 500
LIMIT          = 1000

# worst distance is the spacing plus half the active height, 0.99 and 1.01 um
SPACING_WITHIN = LIMIT - ACTIVE_HEIGHT // 2 - 10
SPACING_PAST   = LIMIT - ACTIVE_HEIGHT // 2 + 10

GARBLED_SEED  = 78
GARBLED_BYTES = 512


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))


def ring(layout, cell, hole, gap=0):
    """Ptap ring around the hole (x1, y1, x2, y2), drawn as four overlapping bars.

    A gap cuts the right bar at its middle.
    """
    x1, y1, x2, y2 = hole
    w = RING_WIDTH
    bars = [
        (x1 - w, y1 - w, x2 + w, y1),
        (x1 - w, y2, x2 + w, y2 + w),
        (x1 - w, y1 - w, x1, y2 + w),
    ]
    if gap:
        middle = (y1 + y2) // 2
        bars.append((x2, y1 - w, x2 + w, middle - gap // 2))
        bars.append((x2, middle + gap // 2, x2 + w, y2 + w))
    else:
        bars.append((x2, y1 - w, x2 + w, y2 + w))
    for bar in bars:
        box(layout, cell, ACTIV, *bar)
        bx1, by1, bx2, by2 = bar
        box(layout, cell, PSD, bx1 - PSD_OVER_ACTIV, by1 - PSD_OVER_ACTIV,
            bx2 + PSD_OVER_ACTIV, by2 + PSD_OVER_ACTIV)


def worst(hole, active):
    """Farthest point of a rectangular active from the sides of a rectangular hole."""
    def reach(low, high, a_low, a_high):
        centre = (low + high) / 2
        nearest = min(max(centre, a_low), a_high)
        return min(nearest - low, high - nearest)

    return min(reach(hole[0], hole[2], active[0], active[2]),
               reach(hole[1], hole[3], active[1], active[3]))


def centred(spacing):
    active = (0, 0, ACTIVE_WIDTH, ACTIVE_HEIGHT)
    hole = (-spacing, -spacing, ACTIVE_WIDTH + spacing, ACTIVE_HEIGHT + spacing)
    return active, hole


# ------------------------------------------------------------------------------
# Cases, each returning its layout and the expected worst distance (nm or None)
# ------------------------------------------------------------------------------

def ring_case(name, spacing, gap=0):
    layout, cell = new_cell(name)
    active, hole = centred(spacing)
    box(layout, cell, ACTIV, *active)
    ring(layout, cell, hole, gap)
    return layout, (None if gap else worst(hole, active))


def just_within():
    return ring_case("just_within", SPACING_WITHIN)


def just_past():
    return ring_case("just_past", SPACING_PAST)


def ring_gap():
    return ring_case("ring_gap", SPACING_WITHIN, gap=GAP)


def no_ring():
    layout, cell = new_cell("no_ring")
    box(layout, cell, ACTIV, 0, 0, ACTIVE_WIDTH, ACTIVE_HEIGHT)
    return layout, None


def ring_only():
    layout, cell = new_cell("ring_only")
    ring(layout, cell, centred(SPACING_WITHIN)[1])
    return layout, None


def with_nwell():
    """The passing ring plus an n-tap and a PMOS active in an NWell beside it."""
    layout, cell = new_cell("with_nwell")
    active, hole = centred(SPACING_WITHIN)
    box(layout, cell, ACTIV, *active)
    ring(layout, cell, hole)
    box(layout, cell, NWELL, 4000, -1500, 9000, 2500)
    box(layout, cell, ACTIV, 4500, -1000, 5000, 2000)
    box(layout, cell, ACTIV, 6000, 0, 8000, 1000)
    box(layout, cell, PSD, 5970, -30, 8030, 1030)
    return layout, worst(hole, active)


def in_subcell():
    """The passing ring in the top cell, its active one level down."""
    layout, cell = new_cell("in_subcell")
    child = layout.create_cell("nmos_active")
    active, hole = centred(SPACING_WITHIN)
    box(layout, child, ACTIV, 0, 0, ACTIVE_WIDTH, ACTIVE_HEIGHT)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(0, 0))))
    ring(layout, cell, hole)
    return layout, worst(hole, active)


def two_actives(name, far_left):
    """Two actives in one ring, with equal tops and bottoms, so only x orders them.

    The narrow active beside a side of the ring reaches 0.80 um from it and the
    wide one in the middle 0.95 um.
    """
    layout, cell = new_cell(name)
    hole = (0, 0, 6000, 1900)
    if far_left:
        wide, narrow = (1000, 450, 3000, 1450), (5200, 450, 5700, 1450)
    else:
        narrow, wide = (300, 450, 800, 1450), (3000, 450, 5000, 1450)
    for active in (wide, narrow):
        box(layout, cell, ACTIV, *active)
    ring(layout, cell, hole)
    return layout, max(worst(hole, wide), worst(hole, narrow))


def two_actives_far_left():
    return two_actives("two_actives_far_left", far_left=True)


def two_actives_far_right():
    return two_actives("two_actives_far_right", far_left=False)


def no_top_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, None


LAYOUTS = [just_within, just_past, ring_gap, no_ring, ring_only, with_nwell,
           in_subcell, two_actives_far_left, two_actives_far_right, no_top_cell]


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def save(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "TAPS"
    layout.write(str(path), options)


def write_cases(directory=HERE):
    """Write every case into directory and return {file name: worst distance in nm}."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    expected = {}
    for make in LAYOUTS:
        layout, worst_nm = make()
        path = directory / f"{make.__name__}.gds"
        save(layout, path)
        expected[path.name] = worst_nm

    # unreadable streams, one of random bytes and one cut short
    noise = random.Random(GARBLED_SEED).randbytes(GARBLED_BYTES)
    (directory / "garbled.gds").write_bytes(noise)
    whole = (directory / "just_within.gds").read_bytes()
    (directory / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    expected["garbled.gds"] = None
    expected["truncated.gds"] = None
    return expected


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the substrate-tap test layouts")
    parser.add_argument("directory", nargs="?", default=str(HERE))
    args = parser.parse_args(argv)
    for name, worst_nm in write_cases(args.directory).items():
        shown = "-" if worst_nm is None else f"{worst_nm / 1000:.3f} um"
        print(f"{name:28s} {shown}")


if __name__ == "__main__":
    main()
