# ==============================================================================
# branch_cell.py  branch layout: array, DC block and stub end
# ==============================================================================

from dataclasses import dataclass

from .canvas import CUTS, Canvas, Drawn, nm, pcell, snap

# instance name of the array in the branch schematic, lower case as extracted
ARRAY_INSTANCE = "xa"

# ------------------------------------------------------------------------------
# cap_rfcmim PCell geometry, about its plate's lower left corner
# ------------------------------------------------------------------------------

# The feeds leave the plate at its middle: PLUS on TopMetal1 to the west and
# MINUS on Metal5 to the east, each running to the outer edge of the Metal1 ring.
RING_OUTER = 5.6
RING_INNER = 3.6
RING_OVERLAP = 1.0

TOPMETAL2_WIDTH = 2.0


@dataclass(frozen=True)
class BranchPlan:
    line_width:    float
    stub_width:    float
    stub_length:   float
    stub_plate:    float
    block_plate:   float
    feed_width:    float
    landing:       float
    port_pad:      float
    via_patch:     float
    stub_pad:      float
    ground_stack:  float
    clear:         float
    plane_margin:  float
    plane_hole:    float
    plane_pitch:   float

    @classmethod
    def from_design(cls, design):
        return cls(
            line_width=snap(design["sized.line_width_um"]),
            stub_width=snap(design["sized.stub_width_um"]),
            stub_length=snap(design["sized.stub_length_um"]),
            stub_plate=design["sized.stub_plate_um"],
            block_plate=design["sized.block_plate_um"],
            feed_width=design["sized.mim_feed_um"],
            landing=design["feed.longest_um"],
            port_pad=design["branch.port_pad_um"],
            via_patch=design["branch.via_patch_um"],
            stub_pad=design["branch.stub_pad_um"],
            ground_stack=design["branch.ground_stack_um"],
            clear=design["branch.clear_um"],
            plane_margin=design["branch.plane_margin_um"],
            plane_hole=design["branch.plane_hole_um"],
            plane_pitch=design["branch.plane_pitch_um"],
        )


def _port_box(drawn, name):
    return next(port.box for port in drawn.ports if port.name == name)


def _mim(layout, plate, feed):
    return pcell(layout, "rfcmim", w=plate * 1e-6, l=plate * 1e-6, wfeed=feed * 1e-6)


# ------------------------------------------------------------------------------
# duris_branch_tx, duris_branch_rx
# ------------------------------------------------------------------------------

def draw_branch(layout, array, plan, name):
    """Array at the origin, the node pad north of its hub, the DC block east of
    the node and the stub end one stub length north of it, over a Metal1 plane."""
    import pya

    if plan.line_width < TOPMETAL2_WIDTH or plan.stub_width < TOPMETAL2_WIDTH:
        raise ValueError(f"{name}: a line or stub under {TOPMETAL2_WIDTH} um of TopMetal2")
    if plan.feed_width + 2 * CUTS["TopVia2"][2] > plan.via_patch:
        raise ValueError(f"{name}: a {plan.via_patch} um via patch is narrower than the feed")
    if plan.stub_length <= 0:
        raise ValueError(f"{name}: a stub of {plan.stub_length} um")

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    drawn = Drawn(cell)
    cell.insert(pya.CellInstArray(array.cell.cell_index(), pya.Trans()))

    drain = _port_box(array, "d")
    hub_top = _top_of(layout, array.cell, "TopMetal1")
    array_box = array.cell.bbox().to_dtype(layout.dbu)
    ring_top = _top_of(layout, array.cell, "Metal1")
    centre_x = snap((drain[0] + drain[2]) / 2)

    # node pad, one landing north of the hub
    half = plan.line_width / 2
    node = (snap(centre_x - half), snap(hub_top + plan.landing),
            snap(centre_x + half), snap(hub_top + plan.landing + plan.line_width))
    canvas.box("TopMetal2", *node)
    node_y = snap((node[1] + node[3]) / 2)

    # DC block east of the node, PLUS to the node and MINUS to the port; its
    # feeds sit level with the node's middle unless its ring would then reach
    # into the array
    block = _mim(layout, plan.block_plate, plan.feed_width)
    block_x = snap(node[2] + plan.clear + RING_OUTER)
    feed_y = snap(max(node_y, array_box.top + plan.clear + RING_OUTER + plan.block_plate / 2))
    feed_half = plan.feed_width / 2
    if feed_y + feed_half + CUTS["TopVia2"][2] > node[3]:
        raise ValueError(f"{name}: the DC block's feed clears the array only above the "
                         f"{plan.line_width} um node pad")
    block_y = snap(feed_y - plan.block_plate / 2)
    cell.insert(pya.CellInstArray(block.cell_index(), pya.Trans(pya.Vector(nm(block_x), nm(block_y)))))
    patch = (snap(node[2] - plan.via_patch), snap(max(node[1], feed_y - plan.via_patch / 2)),
             node[2], snap(min(node[3], feed_y + plan.via_patch / 2)))
    canvas.box("TopMetal1", *patch)
    canvas.box("TopMetal1", patch[0], feed_y - feed_half, block_x - RING_INNER,
               feed_y + feed_half)
    node_cuts = canvas.via_array("TopVia2", *patch)

    # port pad from the end of MINUS, Metal5 up to TopMetal2
    minus_end = block_x + plan.block_plate + RING_OUTER
    port_x1 = snap(minus_end)
    port = (port_x1, snap(feed_y - plan.port_pad / 2), snap(port_x1 + plan.port_pad),
            snap(feed_y + plan.port_pad / 2))
    if port[1] < array_box.top + plan.clear:
        raise ValueError(f"{name}: a {plan.port_pad} um port pad reaches into the array")
    canvas.box("Metal5", minus_end - RING_OVERLAP, feed_y - feed_half, port[0], feed_y + feed_half)
    port_cuts = _pad_stack(canvas, port)

    # stub end one stub length north of the node, PLUS turned to the south
    stub_end = _mim(layout, plan.stub_plate, plan.feed_width)
    stub_pad = (snap(centre_x - plan.stub_width / 2), snap(node[3] + plan.stub_length),
                snap(centre_x + plan.stub_width / 2), snap(node[3] + plan.stub_length + plan.stub_pad))
    canvas.box("TopMetal2", *stub_pad)
    plate_y = snap(stub_pad[3] + plan.clear + RING_OUTER)
    plate_x = snap(centre_x - plan.stub_plate / 2)
    cell.insert(pya.CellInstArray(stub_end.cell_index(),
                                  pya.Trans(pya.Trans.R90, pya.Vector(nm(plate_x + plan.stub_plate),
                                                                      nm(plate_y)))))
    stub_patch = (snap(centre_x - plan.via_patch / 2), stub_pad[1],
                  snap(centre_x + plan.via_patch / 2), stub_pad[3])
    canvas.box("TopMetal1", *stub_patch)
    canvas.box("TopMetal1", centre_x - feed_half, stub_patch[1], centre_x + feed_half,
               plate_y - RING_INNER)
    stub_cuts = canvas.via_array("TopVia2", *stub_patch)

    # stub end's MINUS to the plane through every metal
    minus_top = plate_y + plan.stub_plate + RING_OUTER
    ground = (snap(plate_x - RING_OUTER), snap(minus_top),
              snap(plate_x + plan.stub_plate + RING_OUTER), snap(minus_top + plan.ground_stack))
    canvas.box("Metal5", centre_x - feed_half, minus_top - RING_OVERLAP, centre_x + feed_half,
               ground[1])
    ground_cuts = canvas.stack("Metal1", "Metal5", *ground)

    # Metal1 plane from the array's rings to the stub end's ground stack,
    # overlapping each capacitor's ring but clear of its plate
    plane = pya.Region(pya.Box(nm(array_box.left), nm(ring_top - 0.2),
                               nm(max(array_box.right, port[2] + plan.plane_margin)),
                               nm(ground[3])))
    for x, y, plate in ((block_x, block_y, plan.block_plate),
                        (plate_x, plate_y, plan.stub_plate)):
        keep_out = RING_OUTER - RING_OVERLAP
        plane -= pya.Region(pya.Box(nm(x - keep_out), nm(y - keep_out),
                                    nm(x + plate + keep_out), nm(y + plate + keep_out)))
    plane -= _holes(plane, plan)
    for polygon in plane.each():
        canvas.polygon("Metal1", polygon)

    # ports
    canvas.port(drawn, "node", "TopMetal2", *node)
    canvas.port(drawn, "drain", "TopMetal1", *drain)
    canvas.port(drawn, "stub", "TopMetal2", *stub_pad)
    canvas.port(drawn, "port", "TopMetal2", *port)
    canvas.port(drawn, "ctrl", *_layer_box(array, "ctrl"))
    canvas.port(drawn, "gnd", *_layer_box(array, "gnd"))

    # the array's gate labels again, under the array instance's schematic name
    for name, x, y in array.anchors["gates"]:
        canvas.label(f"{ARRAY_INSTANCE}/{name}", "Metal1", x, y)

    drawn.anchors.update({
        "node": node, "stub": stub_pad, "port": port, "drain": drain, "hub_top": hub_top,
        "block": (block_x, block_y, plan.block_plate), "stub_end": (plate_x, plate_y, plan.stub_plate),
        "ground_stack": ground, "plane": plane.bbox().to_dtype(layout.dbu),
        "cuts": {"node": node_cuts, "port": port_cuts, "stub": stub_cuts, "ground": ground_cuts},
    })
    return drawn


def _holes(plane, plan):
    """Square holes on a grid, each a hole's width inside the plane, so that no
    part of the plane is wider than the kit's limit for Metal1 without a slit."""
    import pya
    box = plane.bbox()
    inner = plane.sized(-nm(plan.plane_hole))
    holes = pya.Region()
    pitch, side = nm(plan.plane_pitch), nm(plan.plane_hole)
    for x in range(box.left + pitch // 2, box.right, pitch):
        for y in range(box.bottom + pitch // 2, box.top, pitch):
            holes.insert(pya.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2))
    return holes.inside(inner)


def _pad_stack(canvas, box):
    """Metal5 to TopMetal2 over one box."""
    counts = {"TopVia1": canvas.via_array("TopVia1", *box)}
    canvas.box("Metal5", *box)
    canvas.box("TopMetal1", *box)
    canvas.box("TopMetal2", *box)
    counts["TopVia2"] = canvas.via_array("TopVia2", *box)
    return counts


def _layer_box(drawn, name):
    port = next(port for port in drawn.ports if port.name == name)
    return (port.layer, *port.box)


def _top_of(layout, cell, metal):
    from .kit import LAYERS
    import pya
    index = layout.find_layer(*LAYERS[metal])
    region = pya.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise ValueError(f"{cell.name}: no {metal} to land on")
    return region.bbox().top * layout.dbu
