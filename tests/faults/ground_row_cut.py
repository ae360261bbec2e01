# Deliberate test bug: cuts the top row of units off the array's ground metal,
# so the own ground rule must fail. It damages a built GDS in place and is run
# only on signoff's copy.
# ==============================================================================
# ground_row_cut.py  top row of an array without a metal path to gnd
# ==============================================================================

import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
LABEL = "gnd"
LABEL_LAYERS = [(8, 0), (8, 2), (8, 25)]

# metals and cuts from Metal1 up, in stacking order
CHAIN = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0),
         (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]
METAL1 = CHAIN[0]


def region(cell, layout, layer, recursive=False):
    index = layout.layer(*layer)
    return db.Region(cell.begin_shapes_rec(index) if recursive else cell.shapes(index))


def replace(cell, layout, layer, kept):
    """Polygons of a layer replaced by kept, with the texts left as they are."""
    shapes = cell.shapes(layout.layer(*layer))
    drawn = [shape for shape in shapes.each() if not shape.is_text()]
    for shape in drawn:
        shapes.erase(shape)
    shapes.insert(kept)


def ptap_of(cell, layout):
    return ((region(cell, layout, ACTIV, True) & region(cell, layout, PSD, True))
            - region(cell, layout, NWELL, True)).merged()


def ring_of(unit, layout):
    """Ptap ring of the unit, its bounding box and the depth of its lower side."""
    ptap = ptap_of(unit, layout)
    if ptap.is_empty():
        raise SystemExit("ground_row_cut: duris_unit has no ptap ring")
    box = ptap.bbox()
    holes = (db.Region(box) - ptap).merged()
    if holes.is_empty():
        raise SystemExit("ground_row_cut: the ptap ring of duris_unit is not closed")
    depth = min(hole.bbox().bottom for hole in holes.each()) - box.bottom
    return ptap, box, depth


def unit_variant(layout, unit, ptap, ring_box, depth):
    """Copy of the unit with a gap cut through the ground Metal1 of its lower ring side.

    The gap stops below any ground Metal1 that joins the lower side from inside the
    ring, so the unit's sources stay on the rest of its ring.
    """
    variant = layout.cell(layout.add_cell(f"{unit.name}_cut"))
    variant.copy_tree(unit)
    metal = region(variant, layout, METAL1).merged()
    taps = region(variant, layout, CONT, True) & ptap
    ground = metal.interacting(taps)
    pieces = ground.count()
    bottom = ring_box.bottom
    drawn = region(variant, layout, METAL1)
    drawn.merged_semantics = False
    starts = {shape.bbox().bottom for shape in drawn.interacting(ground).each()}
    tops = {bottom + depth} | {y for y in starts if bottom < y < bottom + depth}
    for top in sorted(tops, reverse=True):
        gap = db.Region(db.Box(ring_box.left - 1, bottom - 1, ring_box.right + 1, top))
        if (ground - gap).count() == pieces:
            replace(variant, layout, METAL1, metal - (ground & gap))
            return variant, top - bottom
    raise SystemExit("ground_row_cut: no gap through the lower ring side keeps the unit whole")


def top_ground(layout, top, seeds):
    """Shapes of the top cell itself, a region a layer, that join the seeds through the chain."""
    drawn = [region(top, layout, layer).merged() for layer in CHAIN]
    found = [db.Region() for _ in CHAIN]
    found[0] = drawn[0].interacting(seeds)
    sizes = None
    while sizes != [part.count() for part in found]:
        sizes = [part.count() for part in found]
        for low in range(len(CHAIN) - 1):
            found[low + 1] += drawn[low + 1].interacting(found[low])
            found[low] += drawn[low].interacting(found[low + 1])
            found[low + 1].merge()
            found[low].merge()
    return drawn, found


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    unit = layout.cell("duris_unit")
    if unit is None or top.cell_index() == unit.cell_index():
        raise SystemExit(f"ground_row_cut: {path} holds no array of duris_unit")
    ptap, ring_box, depth = ring_of(unit, layout)

    # top row and the seam under it
    units = [inst for inst in top.each_inst() if inst.cell_index == unit.cell_index()]
    if any(inst.is_regular_array() for inst in units):
        raise SystemExit("ground_row_cut: arrayed instances of duris_unit are not handled")
    bottoms = {id(inst): ring_box.transformed(inst.trans).bottom for inst in units}
    seam = max(bottoms.values())
    row = [inst for inst in units if bottoms[id(inst)] == seam]
    whole = top.bbox()
    strip = db.Box(whole.left - 1, seam, whole.right + 1, seam + depth)

    # ground metal of the top cell, found from its gnd labels and from the rings
    seeds = region(top, layout, METAL1, True).interacting(
        region(top, layout, CONT, True) & ptap_of(top, layout))
    for layer in LABEL_LAYERS:
        for shape in top.shapes(layout.layer(*layer)).each(db.Shapes.STexts):
            if shape.text_string == LABEL:
                x, y = shape.text.x, shape.text.y
                seeds.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    drawn, ground = top_ground(layout, top, seeds)

    # the row's units lose the ground Metal1 at the foot of their rings
    for inst in row:
        if inst.trans.rot not in (db.Trans.R0.rot, db.Trans.M90.rot):
            raise SystemExit(f"ground_row_cut: a top-row unit placed {inst.trans} is not handled")
    variant, gap = unit_variant(layout, unit, ptap, ring_box, depth)
    for inst in row:
        inst.cell_index = variant.cell_index()

    # bands, straps and column stacks of the top cell over the lower ring side
    for layer, shapes, part in zip(CHAIN, drawn, ground):
        removed = part & db.Region(strip)
        if not removed.is_empty():
            replace(top, layout, layer, shapes - removed)
    layout.write(path)
    print(f"ground_row_cut: top row of {len(row)} units cut from ground at "
          f"y = {seam * layout.dbu:.3f} um, {gap * layout.dbu:.3f} um deep in the units "
          f"and {depth * layout.dbu:.3f} um in the top cell, in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
