# ==============================================================================
# branch_cell.py  branch layout: array, DC block and stub return
# ==============================================================================

from dataclasses import dataclass

from .canvas import CUTS, Canvas, Drawn, nm, pcell, snap
from .design import BLOCK_PLUS, CAP_RETURN, STUB_RETURNS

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

# TM1.b and TM2.b
TOPMETAL1_SPACE = 1.64
TOPMETAL2_SPACE = 2.0

# ports of a branch whose stub returns through a via stack; a capacitor return
# adds the stub pin after the drain
BRANCH_PORTS = ("node", "drain", "port", "ctrl", "gnd")


@dataclass(frozen=True)
class BranchPlan:
    line_width:    float
    stub_width:    float
    stub_length:   float
    stub_return:   str
    stub_plate:    float
    stub_feed:     float
    block_plate:   float
    feed_width:    float
    port_pad:      float
    via_patch:     float
    stub_pad:      float
    ground_stack:  float
    clear:         float
    plane_margin:  float
    plane_hole:    float
    plane_pitch:   float
    block_plus:    str

    @classmethod
    def from_design(cls, design):
        kind = design["sized.stub_return"]
        if kind not in STUB_RETURNS:
            raise ValueError(f"sized.stub_return: {kind!r} is not one of {', '.join(STUB_RETURNS)}")
        cap = kind == CAP_RETURN
        block_plus = design["branch.block_plus"]
        if block_plus not in BLOCK_PLUS:
            raise ValueError(f"branch.block_plus: {block_plus!r} is not one of "
                             f"{', '.join(BLOCK_PLUS)}")
        return cls(
            line_width=snap(design["sized.line_width_um"]),
            stub_width=snap(design["sized.stub_width_um"]),
            stub_length=snap(design["sized.stub_length_um"]),
            stub_return=kind,
            stub_plate=design["sized.stub_plate_um"] if cap else None,
            stub_feed=design["sized.stub_feed_um"] if cap else None,
            block_plate=design["sized.block_plate_um"],
            feed_width=design["sized.mim_feed_um"],
            port_pad=design["branch.port_pad_um"],
            via_patch=design["branch.via_patch_um"],
            stub_pad=design["branch.stub_pad_um"],
            ground_stack=design["branch.ground_stack_um"],
            clear=design["branch.clear_um"],
            plane_margin=design["branch.plane_margin_um"],
            plane_hole=design["branch.plane_hole_um"],
            plane_pitch=design["branch.plane_pitch_um"],
            block_plus=block_plus,
        )



def branch_ports(stub_return):
    if stub_return == CAP_RETURN:
        return BRANCH_PORTS[:2] + ("stub",) + BRANCH_PORTS[2:]
    return BRANCH_PORTS


def _port_box(drawn, name):
    return next(port.box for port in drawn.ports if port.name == name)


def _mim(layout, plate, feed):
    return pcell(layout, "rfcmim", w=plate * 1e-6, l=plate * 1e-6, wfeed=feed * 1e-6)


def _overlaps(first, second, margin=0.0):
    return (first[0] < second[2] + margin and second[0] < first[2] + margin
            and first[1] < second[3] + margin and second[1] < first[3] + margin)


# ------------------------------------------------------------------------------
# Link from the node to the DC block
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class BlockLink:
    form:       str
    patch:      tuple
    boxes:      tuple
    feed_y:     float
    ring_west:  float
    length_um:  float


def block_links(node, array_box, plan):
    """Both ways of reaching a DC block clear of the array on TopMetal2: level
    with the node east of the array, or east of the stub north of the array."""
    node_y = snap((node[1] + node[3]) / 2)
    half = plan.via_patch / 2
    links = {}

    # east: the patch ends at the array's east edge or at the node. A patch over
    # MINUS carries Metal5, which must clear the ground column on that edge, so
    # it starts past the edge instead.
    if plan.block_plus == "port":
        x1 = snap(max(node[2], array_box[2] + plan.clear))
    else:
        x1 = snap(max(node[2], array_box[2] - plan.via_patch))
    patch = (x1, snap(node_y - half), snap(x1 + plan.via_patch), snap(node_y + half))
    links["east"] = BlockLink("east", patch, ((node[2], patch[1], patch[2], patch[3]),), node_y,
                              snap(max(patch[2], array_box[2]) + plan.clear), patch[2] - node[2])

    # north: the stub leaves the node's whole north edge, so the riser keeps
    # TopMetal2 spacing from it
    feed_y = snap(max(node_y, array_box[3] + plan.clear + RING_OUTER + plan.block_plate / 2))
    x1 = snap(node[2] + TOPMETAL2_SPACE)
    patch = (x1, snap(feed_y - half), snap(x1 + plan.via_patch), snap(feed_y + half))
    boxes = ((node[2], snap(node_y - half), patch[2], snap(node_y + half)),
             (patch[0], snap(node_y - half), patch[2], patch[3]))
    links["north"] = BlockLink("north", patch, boxes, feed_y, snap(patch[2] + plan.clear),
                               patch[2] - node[2] + feed_y - node_y)
    return links


# ------------------------------------------------------------------------------
# duris_branch_tx, duris_branch_rx
# ------------------------------------------------------------------------------

def draw_branch(layout, array, plan, name):
    """Array at the origin, the node pad over its feed point, the DC block clear
    of it and, for a capacitor return, the stub end one stub length north of the
    node, over a Metal1 plane."""
    import pya

    cap = plan.stub_return == CAP_RETURN
    if plan.line_width < TOPMETAL2_WIDTH or plan.stub_width < TOPMETAL2_WIDTH:
        raise ValueError(f"{name}: a line or stub under {TOPMETAL2_WIDTH} um of TopMetal2")
    enclosure = CUTS["TopVia2"][2]
    if plan.feed_width + 2 * enclosure > plan.via_patch:
        raise ValueError(f"{name}: a {plan.via_patch} um via patch is narrower than the feed")
    if cap and plan.stub_feed + 2 * enclosure > plan.stub_width:
        raise ValueError(f"{name}: a {plan.stub_feed} um stub end feed is too wide for the "
                         f"{plan.stub_width} um stub")
    if plan.via_patch > plan.line_width:
        raise ValueError(f"{name}: a {plan.via_patch} um via patch is wider than the "
                         f"{plan.line_width} um node")
    if cap and plan.stub_length <= 0:
        raise ValueError(f"{name}: a stub of {plan.stub_length} um")

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    drawn = Drawn(cell)
    cell.insert(pya.CellInstArray(array.cell.cell_index(), pya.Trans()))

    drain = _port_box(array, "d")
    box = array.cell.bbox().to_dtype(layout.dbu)
    array_box = (box.left, box.bottom, box.right, box.top)
    ring_top = _top_of(layout, array.cell, "Metal1")
    centre_x, centre_y = (snap(value) for value in array.anchors["plan"]["d"])

    # node pad centred over the array's feed point, with no via down to the drain
    half = plan.line_width / 2
    node = (snap(centre_x - half), snap(centre_y - half),
            snap(centre_x + half), snap(centre_y + half))
    canvas.box("TopMetal2", *node)

    # DC block on the shorter link, with the plate that block_plus leaves to the node
    turned = plan.block_plus == "port"
    link = min(block_links(node, array_box, plan).values(), key=lambda found: found.length_um)
    spine = _region(layout, array.cell, "TopMetal1")
    patch_box = pya.Box(*(nm(value) for value in link.patch))
    if not (spine & pya.Region(patch_box).sized(nm(TOPMETAL1_SPACE) - 1)).is_empty():
        raise ValueError(f"{name}: the DC block's via patch comes within {TOPMETAL1_SPACE} um of "
                         "the array's TopMetal1")
    if turned:
        ground_metal = _region(layout, array.cell, "Metal5")
        if not (ground_metal & pya.Region(patch_box).sized(nm(plan.clear) - 1)).is_empty():
            raise ValueError(f"{name}: the DC block's via patch comes within {plan.clear} um of "
                             "the array's Metal5")
    for link_box in link.boxes:
        canvas.box("TopMetal2", *link_box)
    feed_y = link.feed_y
    feed_half = plan.feed_width / 2
    block = _mim(layout, plan.block_plate, plan.feed_width)
    block_x = snap(link.ring_west + RING_OUTER)
    block_y = snap(feed_y - plan.block_plate / 2)
    block_ring = (block_x - RING_OUTER, block_y - RING_OUTER,
                  block_x + plan.block_plate + RING_OUTER, block_y + plan.block_plate + RING_OUTER)
    if _overlaps(block_ring, array_box, plan.clear - 1e-6):
        raise ValueError(f"{name}: the DC block's ring reaches into the array")
    if turned:
        # half a turn about the plate's centre keeps the plate and ring in place
        placed = pya.Trans(pya.Trans.R180, pya.Vector(nm(block_x + plan.block_plate),
                                                      nm(block_y + plan.block_plate)))
    else:
        placed = pya.Trans(pya.Vector(nm(block_x), nm(block_y)))
    cell.insert(pya.CellInstArray(block.cell_index(), placed))

    # node side: TopMetal1 to PLUS, or on down through TopVia1 to MINUS
    canvas.box("TopMetal1", *link.patch)
    if turned:
        canvas.box("Metal5", *link.patch)
        canvas.box("Metal5", link.patch[0], feed_y - feed_half,
                   block_x - RING_OUTER + RING_OVERLAP, feed_y + feed_half)
        node_cuts = {"TopVia2": canvas.via_array("TopVia2", *link.patch),
                     "TopVia1": canvas.via_array("TopVia1", *link.patch)}
    else:
        canvas.box("TopMetal1", link.patch[0], feed_y - feed_half, block_x - RING_INNER,
                   feed_y + feed_half)
        node_cuts = {"TopVia2": canvas.via_array("TopVia2", *link.patch)}

    # port pad at the block's east feed, from Metal5 on MINUS or TopMetal1 on PLUS
    east_end = block_x + plan.block_plate + RING_OUTER
    port_x1 = snap(east_end)
    port = (port_x1, snap(feed_y - plan.port_pad / 2), snap(port_x1 + plan.port_pad),
            snap(feed_y + plan.port_pad / 2))
    if _overlaps(port, array_box, plan.clear):
        raise ValueError(f"{name}: a {plan.port_pad} um port pad reaches into the array")
    if turned:
        canvas.box("TopMetal1", block_x + plan.block_plate + RING_INNER, feed_y - feed_half,
                   port[0], feed_y + feed_half)
    else:
        canvas.box("Metal5", east_end - RING_OVERLAP, feed_y - feed_half, port[0],
                   feed_y + feed_half)
    port_cuts = _pad_stack(canvas, port, metal5=not turned)
    cuts = {"node": node_cuts, "port": port_cuts}

    # The plane stays clear of each plate. A turned block's keep-out also reaches
    # west over the node's Metal5, which keeps the plane beside an east link
    # narrow enough for M1.f along the array's ground column.
    keep_out = RING_OUTER - RING_OVERLAP
    keep_outs = [(block_x - keep_out, block_y - keep_out, block_x + plan.block_plate + keep_out,
                  block_y + plan.block_plate + keep_out)]
    if turned:
        x1, y1, x2, y2 = keep_outs[0]
        keep_outs[0] = (link.patch[0] - plan.clear, min(y1, link.patch[1] - plan.clear), x2,
                        max(y2, link.patch[3] + plan.clear))
    top = max(block_ring[3], port[3]) + plan.plane_margin

    # stub end one stub length north of the node, PLUS turned to the south
    if cap:
        stub_end = _mim(layout, plan.stub_plate, plan.stub_feed)
        stub_half = plan.stub_feed / 2
        stub_pad = (snap(centre_x - plan.stub_width / 2), snap(node[3] + plan.stub_length),
                    snap(centre_x + plan.stub_width / 2),
                    snap(node[3] + plan.stub_length + plan.stub_pad))
        canvas.box("TopMetal2", *stub_pad)
        plate_y = snap(stub_pad[3] + plan.clear + RING_OUTER)
        plate_x = snap(centre_x - plan.stub_plate / 2)
        stub_ring = (plate_x - RING_OUTER, plate_y - RING_OUTER,
                     plate_x + plan.stub_plate + RING_OUTER, plate_y + plan.stub_plate + RING_OUTER)
        if _overlaps(stub_ring, block_ring, plan.clear):
            raise ValueError(f"{name}: the stub end's ring reaches the DC block's")
        cell.insert(pya.CellInstArray(stub_end.cell_index(),
                                      pya.Trans(pya.Trans.R90, pya.Vector(nm(plate_x + plan.stub_plate),
                                                                          nm(plate_y)))))
        # the patch takes the pad's whole width, so that the stub current
        # crosses as many TopVia2 cuts as the pad holds
        patch_half = plan.stub_width / 2
        stub_patch = (snap(centre_x - patch_half), stub_pad[1],
                      snap(centre_x + patch_half), stub_pad[3])
        canvas.box("TopMetal1", *stub_patch)
        canvas.box("TopMetal1", centre_x - stub_half, stub_patch[1], centre_x + stub_half,
                   plate_y - RING_INNER)
        cuts["stub"] = canvas.via_array("TopVia2", *stub_patch)

        # stub end's MINUS to the plane through every metal
        minus_top = plate_y + plan.stub_plate + RING_OUTER
        ground = (snap(plate_x - RING_OUTER), snap(minus_top),
                  snap(plate_x + plan.stub_plate + RING_OUTER), snap(minus_top + plan.ground_stack))
        canvas.box("Metal5", centre_x - stub_half, minus_top - RING_OVERLAP, centre_x + stub_half,
                   ground[1])
        cuts["ground"] = canvas.stack("Metal1", "Metal5", *ground)

        # The stack carries a gnd label of its own. The stub's return current
        # leaves it into the plane under the stub, whose loss the line model
        # already carries, so the extraction must not also charge the plane from
        # here back to the array's gnd label.
        canvas.label("gnd", "Metal1", snap((ground[0] + ground[2]) / 2),
                     snap((ground[1] + ground[3]) / 2))

        far_x = plate_x + plan.stub_plate
        far_y = plate_y + plan.stub_plate
        keep_outs.append((plate_x - keep_out, plate_y - keep_out,
                          far_x + keep_out, far_y + keep_out))
        top = ground[3]

    # Metal1 plane over the rings of the array's north or east side and round
    # each capacitor's ring, clear of its plate
    right = max(array_box[2], port[2] + plan.plane_margin)
    plane = pya.Region()
    if link.form == "north" or cap:
        plane.insert(pya.Box(nm(array_box[0]), nm(ring_top - 0.2), nm(right), nm(top)))
    if link.form == "east":
        # the array's east edge is its ground column, from the bar up
        plane.insert(pya.Box(nm(array_box[2] - 0.2), nm(array_box[1]), nm(right), nm(top)))
    plane.merge()
    for box in keep_outs:
        plane -= pya.Region(pya.Box(*(nm(value) for value in box)))
    plane -= _holes(plane, plan)
    for polygon in plane.each():
        canvas.polygon("Metal1", polygon)

    # ports
    canvas.port(drawn, "node", "TopMetal2", *node)
    canvas.port(drawn, "drain", "TopMetal1", *drain)
    if cap:
        canvas.port(drawn, "stub", "TopMetal2", *stub_pad)
    canvas.port(drawn, "port", "TopMetal2", *port)
    canvas.port(drawn, "ctrl", *_layer_box(array, "ctrl"))
    canvas.port(drawn, "gnd", *_layer_box(array, "gnd"))

    # the array's gate labels again, under the array instance's schematic name
    for gate, x, y in array.anchors["gates"]:
        canvas.label(f"{ARRAY_INSTANCE}/{gate}", "Metal1", x, y)

    drawn.anchors.update({
        "node": node, "port": port, "drain": drain, "feed_point": (centre_x, centre_y),
        "block": (block_x, block_y, plan.block_plate), "block_ring": block_ring,
        "link": link, "plane": plane.bbox().to_dtype(layout.dbu), "cuts": cuts,
        "stub_return": plan.stub_return, "node_plate": "MINUS" if turned else "PLUS",
    })
    if cap:
        drawn.anchors.update({"stub": stub_pad, "stub_end": (plate_x, plate_y, plan.stub_plate),
                              "ground_stack": ground})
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


def _pad_stack(canvas, box, metal5=True):
    """Metal5 or TopMetal1 up to TopMetal2 over one box."""
    counts = {}
    if metal5:
        counts["TopVia1"] = canvas.via_array("TopVia1", *box)
        canvas.box("Metal5", *box)
    canvas.box("TopMetal1", *box)
    canvas.box("TopMetal2", *box)
    counts["TopVia2"] = canvas.via_array("TopVia2", *box)
    return counts


def _layer_box(drawn, name):
    port = next(port for port in drawn.ports if port.name == name)
    return (port.layer, *port.box)


def _region(layout, cell, metal):
    from .kit import LAYERS
    import pya
    return pya.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[metal]))).merged()


def _top_of(layout, cell, metal):
    from .kit import LAYERS
    import pya
    index = layout.find_layer(*LAYERS[metal])
    region = pya.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise ValueError(f"{cell.name}: no {metal} to land on")
    return region.bbox().top * layout.dbu
