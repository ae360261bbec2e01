# ==============================================================================
# unit_cell.py  duris_unit layout, device, gate resistor and ring
# ==============================================================================

import math

from . import kit
from .canvas import (CLEAR, CONT, CONT_IN_ACTIV, CONT_IN_POLY, CONT_SPACE, DBU, IMPLANT_CLEAR,
                     METAL_OVER_CONT, METAL_OVER_VIA, POLY_ENDCAP, PSD_OVER_ACTIV, VIA,
                     VIA_SPACE, Canvas, Drawn, Port, boxes, nm, pcell, snap)


# ------------------------------------------------------------------------------
# duris_unit
# ------------------------------------------------------------------------------

def contact_rows(finger_w):
    return int((finger_w - 2 * CONT_IN_ACTIV + CONT_SPACE) // (CONT + CONT_SPACE) + 1e-9)


def _row_spans(count, rows, height, place, from_top):
    """Bottom and top of each contact in a strip, listed from the end it starts at."""
    if count == rows and rows > 1:
        pitch = math.floor((height - 2 * CONT_IN_ACTIV - CONT) / (rows - 1) / 0.005) * 0.005
        span = (rows - 1) * pitch + CONT
        bottom = snap((height - span) / 2)
    else:
        pitch = CONT + CONT_SPACE
        span = (count - 1) * pitch + CONT
        if place == "centre":
            bottom = snap((height - span) / 2)
        elif from_top:
            bottom = height - CONT_IN_ACTIV - span
        else:
            bottom = CONT_IN_ACTIV
    spans = [(round(bottom + i * pitch, 3), round(bottom + i * pitch + CONT, 3))
             for i in range(count)]
    return spans[::-1] if from_top else spans


def _via_column(count, low, high, height, from_top):
    """Via1 centres along a drain strip, from the strip's top or around the contacts' middle."""
    pitch = VIA + VIA_SPACE
    span = (count - 1) * pitch + VIA
    room = height - 2 * METAL_OVER_VIA
    if span > room + 1e-9:
        raise ValueError(f"unit.drain_vias = {count} do not fit along a {height} um strip")
    if from_top:
        top = min(high + (VIA - CONT) / 2, height - METAL_OVER_VIA)
        bottom = top - span
    else:
        bottom = snap((low + high) / 2 - span / 2)
    bottom = min(max(bottom, METAL_OVER_VIA), height - METAL_OVER_VIA - span)
    return [round(bottom + VIA / 2 + i * pitch, 3) for i in range(count)]


def draw_unit(layout, design, name="duris_unit"):
    """Layout of one switch unit from the [unit] keys of the design.

    The drain strips carry unit.drain_contacts rows of contacts and the source
    strips unit.source_contacts rows. With contact_place "ends" the drain rows
    sit at the top of each strip and the source rows at the bottom. With
    "centre" the drain rows sit in the middle and the source rows are split
    between both ends, each end tied to the ring. Each drain strip has a column
    of unit.drain_vias Via1, strapped on Metal2 or, through stacked Via2, on
    Metal3, and the straps join in a bar at the top Via1 row or above the
    active. The poly gate bar runs along the top or the bottom of the fingers.
    The gate resistor sits beside the device, or above it with its gate head
    over a contact in the middle of a top gate bar.
    """
    import pya

    fingers = design["unit.fingers"]
    finger_w = design["unit.finger_width_um"]
    length = design["unit.length_um"]
    drain_rows = design["unit.drain_contacts"]
    source_rows = design["unit.source_contacts"]
    place = design["unit.contact_place"]
    via_count = design["unit.drain_vias"]
    via_columns = design["unit.drain_via_columns"]
    drain_metal = design["unit.drain_metal"]
    strap_w = design["unit.drain_strap_um"]
    bar_place = design["unit.drain_bar"]
    gate_side = design["unit.gate_bar"]
    gate_metal = design["unit.gate_strap_metal"]
    above = design["gate_resistor.place"] == "above"
    ring_w = design["tap.ring_width_um"]
    res_w = design["gate_resistor.width_um"]
    bends = design["gate_resistor.bends"]
    res_l = kit.rppd_length_um(design["gate_resistor.ohms"], res_w, bends)

    rows = contact_rows(finger_w)
    for key, count in (("drain_contacts", drain_rows), ("source_contacts", source_rows)):
        if count > rows:
            raise ValueError(f"unit.{key} = {count}, but a {finger_w} um finger holds {rows} rows")
    if via_columns > 2:
        raise ValueError(f"unit.drain_via_columns = {via_columns}, at most 2 fit over a strip")
    if drain_metal > 3:
        raise ValueError(f"unit.drain_metal = {drain_metal}, only Metal2 and Metal3 are drawn")
    if gate_metal > 2:
        raise ValueError(f"unit.gate_strap_metal = {gate_metal}, only Metal1 and Metal2 are drawn")
    if above and (gate_side != "top" or gate_metal != 1 or bends % 2 != 1):
        raise ValueError("a gate resistor above the device needs unit.gate_bar = \"top\", "
                         "unit.gate_strap_metal = 1 and an odd gate_resistor.bends")

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    drawn = Drawn(cell)

    # transistor from the kit PCell, flattened so its strips can be trimmed
    device = pcell(layout, "nmos", model="sg13_lv_nmos", w=f"{fingers * finger_w:.3f}u",
                    l=f"{length:.3f}u", ng=fingers)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)

    contacts = boxes(cell, canvas.layer("Cont"))
    columns = sorted({(box.left + box.right) // 2 for box in contacts})
    columns = [x * DBU for x in columns]
    gates = sorted(boxes(cell, canvas.layer("GatPoly")), key=lambda b: b.left)
    active = cell.bbox_per_layer(canvas.layer("Activ"))
    width = active.width() * DBU
    height = active.height() * DBU
    if len(columns) != fingers + 1 or len(gates) != fingers or abs(height - finger_w) > 0.006:
        raise kit.KitError("the nmos PCell was not drawn as expected")
    pitch = columns[1] - columns[0]

    for layer in ("Cont", "Metal1", "Metal1pin", "GatPolypin"):
        cell.shapes(canvas.layer(layer)).clear()

    # drain strips: contacts, Metal1 and the Via1 column
    pad_w = VIA + 2 * 0.01
    via_pitch = VIA + VIA_SPACE
    via_offsets = [(i - (via_columns - 1) / 2) * via_pitch for i in range(via_columns)]
    via_pad_w = (via_columns - 1) * via_pitch + pad_w
    strap_w = max(strap_w, via_pad_w)
    source_w = CONT
    if pitch - (pad_w + source_w) / 2 < 0.18 - 1e-9:
        raise ValueError("drain and source Metal1 are closer than 0.18 um")
    upper = lower = None
    drains = []
    sources = []
    strips = []
    for index, x in enumerate(columns):
        is_drain = index % 2 == 1
        count = drain_rows if is_drain else source_rows
        if not is_drain:
            groups = [_row_spans(count, rows, height, "ends", from_top=False)]
            if place == "centre" and count < rows and count > 1:
                lower_count = (count + 1) // 2
                groups = [_row_spans(lower_count, rows, height, "ends", from_top=False),
                          _row_spans(count - lower_count, rows, height, "ends", from_top=True)]
            for spans in groups:
                for y1, y2 in spans:
                    canvas.box("Cont", x - CONT / 2, y1, x + CONT / 2, y2)
                low = min(y for y, _ in spans) - METAL_OVER_CONT
                high = max(y for _, y in spans) + METAL_OVER_CONT
                canvas.box("Metal1", x - source_w / 2, low, x + source_w / 2, high)
            reaches_top = len(groups) == 2 or (place == "centre" and count == rows)
            sources.append((x, groups[0], reaches_top, high))
            strips.append(("s", x, sorted(span for spans in groups for span in spans)))
            continue
        spans = _row_spans(count, rows, height, place, from_top=True)
        for y1, y2 in spans:
            canvas.box("Cont", x - CONT / 2, y1, x + CONT / 2, y2)
        low = min(y for y, _ in spans)
        high = max(y for _, y in spans)
        strips.append(("d", x, sorted(spans)))
        middles = _via_column(via_count, low, high, height, from_top=(place == "ends"))
        for middle in middles:
            for offset in via_offsets:
                box = (x + offset - VIA / 2, middle - VIA / 2, x + offset + VIA / 2, middle + VIA / 2)
                canvas.box("Via1", *box)
                if drain_metal == 3:
                    canvas.box("Via2", *box)
        via_low = min(middles) - VIA / 2 - METAL_OVER_VIA
        via_high = max(middles) + VIA / 2 + METAL_OVER_VIA
        canvas.box("Metal1", x - pad_w / 2, min(low - METAL_OVER_CONT, via_low),
                   x + pad_w / 2, max(high + METAL_OVER_CONT, via_high))
        canvas.box("Metal1", x - via_pad_w / 2, via_low, x + via_pad_w / 2, via_high)
        drains.append((x, via_low, via_high, max(middles)))
        lower = via_low if lower is None else min(lower, via_low)
        upper = via_high if upper is None else max(upper, via_high)

    # poly gate bar and its contact, right of the active
    pad = CONT + 2 * CONT_IN_POLY
    if gate_side == "top":
        poly_bar = (height + POLY_ENDCAP - 0.06, height + POLY_ENDCAP + 0.16)
        pad_y1 = poly_bar[0]
    else:
        poly_bar = (-POLY_ENDCAP - 0.16, -POLY_ENDCAP + 0.06)
        pad_y1 = poly_bar[1] - pad
    pad_x1 = width + CLEAR
    if above:
        pad_x1 = snap(width / 2 - pad / 2)
    pad_x2 = pad_x1 + pad
    canvas.box("GatPoly", gates[0].left * DBU, poly_bar[0],
               max(pad_x2, gates[-1].right * DBU), poly_bar[1])
    canvas.box("GatPoly", pad_x1, pad_y1, pad_x2, pad_y1 + pad)
    gate_x = (pad_x1 + pad_x2) / 2
    gate_y = pad_y1 + pad / 2
    canvas.box("Cont", gate_x - CONT / 2, gate_y - CONT / 2, gate_x + CONT / 2, gate_y + CONT / 2)
    half = CONT / 2 + METAL_OVER_CONT if gate_metal == 1 else VIA / 2 + METAL_OVER_VIA + 0.01
    canvas.box("Metal1", gate_x - half, gate_y - half, gate_x + half, gate_y + half)
    gate_top = max(poly_bar[1], gate_y + half)

    # drain straps and the bar that joins them
    bar_h = VIA + 2 * METAL_OVER_VIA
    if bar_place == "over":
        middle = max(top for *_, top in drains)
        bar = (middle - bar_h / 2, middle + bar_h / 2)
    else:
        floor = height + POLY_ENDCAP + 0.10 if gate_side == "bottom" else gate_top + 0.25
        bar = (floor, floor + bar_h)
    strap = "Metal3" if drain_metal == 3 else "Metal2"
    for x, via_low, via_high, _ in drains:
        if drain_metal == 3:
            canvas.box("Metal2", x - via_pad_w / 2, via_low, x + via_pad_w / 2, via_high)
        canvas.box(strap, x - strap_w / 2, via_low, x + strap_w / 2, max(via_high, bar[1]))
    bar_x1 = drains[0][0] - strap_w / 2
    bar_x2 = drains[-1][0] + strap_w / 2
    canvas.box(strap, bar_x1, bar[0], bar_x2, bar[1])

    # gate resistor, folded, right of the gate contact with both heads low
    resistor = pcell(layout, "rppd", model="res_rppd", w=f"{res_w:.3f}u", l=f"{res_l:.3f}u",
                      b=bends)
    res_box = resistor.bbox()
    heads = sorted(boxes(resistor, canvas.layer("Metal1")), key=lambda b: b.left)
    if len(heads) != 2 or (bends % 2 == 1) != (heads[0].bottom == heads[1].bottom):
        raise kit.KitError("the rppd PCell was not drawn as expected")
    dx = snap(pad_x2 + IMPLANT_CLEAR - res_box.left * DBU)
    if above:
        # the gate head sits straight over the gate contact, so the strap is one bar
        dx = snap(gate_x - heads[0].center().x * DBU)
        dy = snap(gate_top + IMPLANT_CLEAR - res_box.bottom * DBU)
    elif gate_side == "top":
        dy = snap(-res_box.bottom * DBU)
    else:
        dy = snap(gate_y - heads[0].center().y * DBU)
    cell.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans(pya.Vector(nm(dx), nm(dy)))))
    placed = res_box.moved(nm(dx), nm(dy))
    gate_head, ctrl_head = [head.moved(nm(dx), nm(dy)) for head in heads]
    head_y = gate_head.center().y * DBU
    head_x = gate_head.center().x * DBU
    wire = VIA + 2 * METAL_OVER_VIA + 0.10
    if gate_metal == 1:
        if abs(head_y - gate_y) > half:
            canvas.box("Metal1", gate_x - half, head_y, gate_x + half, gate_y)
        canvas.box("Metal1", gate_x - half, head_y - half, gate_head.left * DBU + 0.01,
                   head_y + half)
    else:
        for x, y in ((gate_x, gate_y), (head_x, head_y)):
            canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        canvas.box("Metal2", gate_x - wire / 2, head_y - wire / 2,
                   gate_x + wire / 2, max(gate_y + half, head_y + wire / 2))
        canvas.box("Metal2", gate_x - wire / 2, head_y - wire / 2,
                   head_x + wire / 2, head_y + wire / 2)

    # control port on Metal2, kept below a Metal3 drain so the array's rail can pass
    ctrl_x = ctrl_head.center().x * DBU
    ctrl_y = ctrl_head.center().y * DBU
    canvas.box("Via1", ctrl_x - VIA / 2, ctrl_y - VIA / 2, ctrl_x + VIA / 2, ctrl_y + VIA / 2)
    ctrl_top = ctrl_y + 0.25
    if drain_metal == 3:
        ctrl_top = min(ctrl_top, lower - 0.30)
    ctrl_box = (ctrl_x - wire / 2, ctrl_top - 0.50, ctrl_x + wire / 2, ctrl_top)
    canvas.box("Metal2", ctrl_x - wire / 2, min(ctrl_box[1], ctrl_y - VIA / 2 - METAL_OVER_VIA),
               ctrl_x + wire / 2, max(ctrl_box[3], ctrl_y + VIA / 2 + METAL_OVER_VIA))

    # closed ptap ring, the source strips run down into its lower side
    hole_x1 = min(-IMPLANT_CLEAR, placed.left * DBU - IMPLANT_CLEAR)
    hole_x2 = max(width, placed.right * DBU) + IMPLANT_CLEAR
    hole_y1 = min(-IMPLANT_CLEAR, placed.bottom * DBU - IMPLANT_CLEAR, ctrl_box[1] - 0.10)
    if gate_side == "bottom":
        hole_y1 = min(hole_y1, poly_bar[0] - 0.30)
    hole_y2 = max(bar[1], gate_top, placed.top * DBU, height + POLY_ENDCAP) + IMPLANT_CLEAR
    ring_contacts = _ring(canvas, hole_x1, hole_y1, hole_x2, hole_y2, ring_w)
    for x, spans, reaches_top, top in sources:
        pad_low = min(y for y, _ in spans) - METAL_OVER_CONT
        canvas.box("Metal1", x - source_w / 2, hole_y1 - ring_w / 2, x + source_w / 2,
                   max(pad_low, CONT_IN_ACTIV + CONT))
        if reaches_top and above:
            # the resistor sits above, so the upper contacts are tied to the ring's side
            if x == columns[0]:
                canvas.box("Metal1", hole_x1 - ring_w / 2, top - 0.5, x + source_w / 2, top)
            elif x == columns[-1]:
                canvas.box("Metal1", x - source_w / 2, top - 0.5, hole_x2 + ring_w / 2, top)
            else:
                raise ValueError("with the gate resistor above, only the outer source strips "
                                 "can reach the ring from their upper contacts")
        elif reaches_top:
            canvas.box("Metal1", x - source_w / 2, top, x + source_w / 2, hole_y2 + ring_w / 2)

    # ports
    canvas.port(drawn, "d", strap, bar_x1, bar[0], bar_x2, bar[1])
    canvas.port(drawn, "ctrl", "Metal2", *ctrl_box)
    canvas.port(drawn, "gnd", "Metal1", hole_x1 - ring_w, hole_y1 - ring_w, hole_x1, hole_y1)

    # origin at the ring's lower left corner
    shift = pya.Trans(pya.Vector(-nm(hole_x1 - ring_w), -nm(hole_y1 - ring_w)))
    cell.transform(shift)
    offset_x = -(hole_x1 - ring_w)
    offset_y = -(hole_y1 - ring_w)
    drawn.ports = [Port(p.name, p.layer, (p.box[0] + offset_x, p.box[1] + offset_y,
                                           p.box[2] + offset_x, p.box[3] + offset_y))
                   for p in drawn.ports]
    drawn.anchors = {
        "drain_bar": (bar_x1 + offset_x, bar[0] + offset_y, bar_x2 + offset_x, bar[1] + offset_y),
        "drain_metal": strap,
        "ctrl": (ctrl_box[0] + offset_x, ctrl_box[1] + offset_y,
                 ctrl_box[2] + offset_x, ctrl_box[3] + offset_y),
        "ring": ring_w,
        "ring_contacts": ring_contacts,
        "size": (hole_x2 - hole_x1 + 2 * ring_w, hole_y2 - hole_y1 + 2 * ring_w),
        "active": (offset_x, offset_y, width + offset_x, height + offset_y),
        "strips": strips,
        "landing": (bar_x1 + offset_x, bar[0] + offset_y, bar_x2 + offset_x,
                    (height if above else hole_y2 - CLEAR) + offset_y),
        # where source Metal1 meets the ring's lower and upper sides
        "source_ends": [(x + offset_x, end) for x, _, reaches_top, _ in sources
                        for end in (("bottom", "top") if reaches_top and not above
                                    else ("bottom",))],
    }
    return drawn


def _ring(canvas, x1, y1, x2, y2, ring_w):
    import pya
    outer = pya.Region(pya.Box(nm(x1 - ring_w), nm(y1 - ring_w), nm(x2 + ring_w), nm(y2 + ring_w)))
    inner = pya.Region(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    ring = outer - inner
    for polygon in ring.each():
        canvas.polygon("Activ", polygon)
        canvas.polygon("Metal1", polygon)
    grow = nm(PSD_OVER_ACTIV)
    implant = (outer.sized(grow)) - (inner.sized(-grow))
    for polygon in implant.each():
        canvas.polygon("pSD", polygon)

    # contacts along the centre line of each side
    pitch = CONT + CONT_SPACE + 0.02
    centre = ring_w / 2
    corners = [(x1 - centre, y1 - centre), (x2 + centre, y1 - centre),
               (x2 + centre, y2 + centre), (x1 - centre, y2 + centre)]
    spots = set()
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        run = math.hypot(bx - ax, by - ay)
        count = int(run // pitch)
        for i in range(count):
            t = i * pitch / run
            spots.add((round(ax + t * (bx - ax), 3), round(ay + t * (by - ay), 3)))
    for x, y in spots:
        canvas.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
    return len(spots)
