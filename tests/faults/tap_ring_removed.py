# Deliberate test bug: deletes the ptap ring of one corner unit, so the own tap
# rule must fail. It damages a built GDS in place and is run only on signoff's copy.
# ==============================================================================
# tap_ring_removed.py  one switch unit without its ptap ring
# ==============================================================================

import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    unit = layout.cell("duris_unit")
    if unit is None:
        raise SystemExit(f"tap_ring_removed: no duris_unit in {path}")

    if top.cell_index() == unit.cell_index():
        bare = unit
    else:
        bare = layout.cell(layout.add_cell("duris_unit_noring"))
        bare.copy_tree(unit)
        corner = min(top.each_inst(), key=lambda i: (i.trans.disp.y, i.trans.disp.x))
        corner.cell_index = bare.cell_index()

    activ = layout.layer(*ACTIV)
    psd = layout.layer(*PSD)
    rings = db.Region(bare.shapes(activ)) & db.Region(bare.shapes(psd))
    if rings.is_empty():
        raise SystemExit("tap_ring_removed: no ptap ring found in duris_unit")
    kept = db.Region(bare.shapes(activ)) - rings
    bare.shapes(activ).clear()
    bare.shapes(activ).insert(kept)
    bare.shapes(psd).clear()

    layout.write(path)
    print(f"tap_ring_removed: ptap ring of one unit removed in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
