# Deliberate test bug: joins drain and source of one unit with Metal1, so LVS
# must fail. It damages a built GDS in place and is run only on signoff's copy.
# ==============================================================================
# drain_source_short.py  Metal1 short across one switch unit
# ==============================================================================

import sys

import klayout.db as db

DRAIN_VIA = (19, 0)
METAL1 = (8, 0)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)


def unit_short(unit, layout):
    """Metal1 from the first drain pad across to the source contacts beside it."""
    metal = db.Region(unit.shapes(layout.layer(*METAL1))).merged()
    via = db.Region(unit.shapes(layout.layer(*DRAIN_VIA)))
    implant = db.Region(unit.begin_shapes_rec(layout.layer(*PSD)))
    active = db.Region(unit.shapes(layout.layer(*ACTIV))).merged() - implant
    contacts = db.Region(unit.shapes(layout.layer(*CONT))) & active
    drains = sorted((p.bbox() for p in metal.interacting(via).interacting(active).each()
                     if p.bbox().width() < 1000), key=lambda b: b.left)
    if not drains:
        raise SystemExit("drain_source_short: no drain pad found")
    drain = drains[0]
    beside = [c.bbox() for c in contacts.each()
              if c.bbox().right <= drain.left and not c.bbox().overlaps(drain)]
    if not beside:
        raise SystemExit("drain_source_short: no source contact left of the drain pad")
    source = max(beside, key=lambda b: (b.right, b.top))
    return db.Box(source.left, source.top - 50, drain.right, drain.top)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    unit = layout.cell("duris_unit")
    if unit is None:
        raise SystemExit(f"drain_source_short: no duris_unit in {path}")
    short = unit_short(unit, layout)
    if top.cell_index() == unit.cell_index():
        top.shapes(layout.layer(*METAL1)).insert(short)
    else:
        first = next(i for i in top.each_inst() if i.cell_index == unit.cell_index())
        top.shapes(layout.layer(*METAL1)).insert(short.transformed(first.trans))
    layout.write(path)
    print(f"drain_source_short: Metal1 {short} added in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
