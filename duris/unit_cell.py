# ==============================================================================
# unit_cell.py  duris_unit layout, device, gate resistor and ring
# ==============================================================================

import math
from dataclasses import dataclass

from . import kit
from .canvas import (CLEAR, CONT, CONT_IN_ACTIV, CONT_IN_POLY, CONT_SPACE, DBU, IMPLANT_CLEAR,
                     METAL_OVER_CONT, METAL_OVER_VIA, POLY_ENDCAP, PSD_OVER_ACTIV, VIA,
                     VIA_SPACE, Canvas, Drawn, Port, boxes, nm, pcell, snap)

# width of the gate and control straps on Metal2
WIRE = VIA + 2 * METAL_OVER_VIA + 0.10

METAL1_SPACE = 0.18
SIDE_TIE     = 0.5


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


def _moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


@dataclass
class _UnitKeys:
    fingers:     int
    finger_w:    float
    length:      float
    drain_rows:  int
    source_rows: int
    place:       str
    via_count:   int
    via_columns: int
    drain_metal: int
    strap_w:     float
    bar_place:   str
    gate_side:   str
    gate_metal:  int
    above:       bool
    ring_w:      float
    res_w:       float
    bends:       int
    res_l:       float
    rows:        int


@dataclass
class _Device:
    columns: list
    gates:   list
    width:   float
    height:  float
    pitch:   float


@dataclass
class _Strips:
    drains:    list    # x, Via1 pad bottom and top, top Via1 centre
    sources:   list    # x, lower contact spans, reaches the top, Metal1 top
    contacts:  list    # "d" or "s", x, contact spans
    lowest:    float
    via_pad_w: float
    strap_w:   float
    source_w:  float


@dataclass
class _Gate:
    poly_bar: tuple
    pad_x2:   float
    x:        float
    y:        float
    half:     float
    top:      float


def draw_unit(layout, design, name="duris_unit"):
    """Layout of one switch unit from the [unit] keys of the design.

    The drain strips carry unit.drain_contacts rows of contacts and the source
    strips unit.source_contacts rows. With contact_place "ends" the drain rows
    sit at the top of each strip and the source rows at the bottom. With
    "centre" the drain rows sit in the middle and the source rows are split
    between both ends, each end tied to the ring. Each drain strip has a column
    of unit.drain_vias Via1, strapped on Metal2 or, through stacked Via2, on
    Metal3, and the straps join in a bar at the top Via1 row or above the
    active. A second Via1 column is left out where its wider pad would come
    within the Metal1 space of the source strips, as on narrow fingers. The
    poly gate bar runs along the top or the bottom of the fingers. The gate
    resistor sits beside the device, or above it with its gate head over a
    contact in the middle of a top gate bar.
    """
    import pya

    keys = _unit_keys(design)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    drawn = Drawn(cell)

    # transistor from the kit PCell, flattened so its strips can be trimmed
    device = _device(canvas, keys)

    # source and drain strips: contacts, Metal1 and the drain Via1 column
    strips = _strips(canvas, keys, device)

    # poly gate bar and its contact, right of the active
    gate = _gate_contact(canvas, keys, device)

    # drain straps and the bar that joins them
    strap, bar = _drain_bar(canvas, keys, device, strips, gate)

    # gate resistor, folded, right of the gate contact with both heads low
    placed, ctrl_head = _gate_resistor(canvas, keys, gate)

    # control port on Metal2, kept below a Metal3 drain so the array's rail can pass
    ctrl_box = _ctrl_pad(canvas, keys, strips, ctrl_head)

    # closed ptap ring, the source strips run down into its lower side
    hole = _hole(keys, device, gate, bar, placed, ctrl_box)
    ring_contacts = _ring(canvas, *hole, keys.ring_w)
    _tie_sources(canvas, keys, device, strips, hole)

    # ports
    hole_x1, hole_y1, hole_x2, hole_y2 = hole
    ring_w = keys.ring_w
    canvas.port(drawn, "d", strap, *bar)
    canvas.port(drawn, "ctrl", "Metal2", *ctrl_box)
    canvas.port(drawn, "gnd", "Metal1", hole_x1 - ring_w, hole_y1 - ring_w, hole_x1, hole_y1)

    # origin at the ring's lower left corner
    shift = pya.Trans(pya.Vector(-nm(hole_x1 - ring_w), -nm(hole_y1 - ring_w)))
    cell.transform(shift)
    offset_x = -(hole_x1 - ring_w)
    offset_y = -(hole_y1 - ring_w)
    drawn.ports = [Port(p.name, p.layer, _moved(p.box, offset_x, offset_y)) for p in drawn.ports]
    landing_top = device.height if keys.above else hole_y2 - CLEAR
    drawn.anchors = {
        "drain_bar": _moved(bar, offset_x, offset_y),
        "drain_metal": strap,
        "ctrl": _moved(ctrl_box, offset_x, offset_y),
        "ring": ring_w,
        "ring_contacts": ring_contacts,
        "size": (hole_x2 - hole_x1 + 2 * ring_w, hole_y2 - hole_y1 + 2 * ring_w),
        "active": (offset_x, offset_y, device.width + offset_x, device.height + offset_y),
        "strips": strips.contacts,
        "landing": _moved((bar[0], bar[1], bar[2], landing_top), offset_x, offset_y),
        # the gate net's Metal1 over the poly contact, where the arrays name it
        "gate": (gate.x + offset_x, gate.y + offset_y),
        # where source Metal1 meets the ring's lower and upper sides
        "source_ends": [(x + offset_x, end) for x, _, reaches_top, _ in strips.sources
                        for end in (("bottom", "top") if reaches_top and not keys.above
                                    else ("bottom",))],
    }
    return drawn


def _unit_keys(design):
    keys = _UnitKeys(
        fingers=design["unit.fingers"],
        finger_w=design["unit.finger_width_um"],
        length=design["unit.length_um"],
        drain_rows=design["unit.drain_contacts"],
        source_rows=design["unit.source_contacts"],
        place=design["unit.contact_place"],
        via_count=design["unit.drain_vias"],
        via_columns=design["unit.drain_via_columns"],
        drain_metal=design["unit.drain_metal"],
        strap_w=design["unit.drain_strap_um"],
        bar_place=design["unit.drain_bar"],
        gate_side=design["unit.gate_bar"],
        gate_metal=design["unit.gate_strap_metal"],
        above=design["gate_resistor.place"] == "above",
        ring_w=design["tap.ring_width_um"],
        res_w=design["gate_resistor.width_um"],
        bends=design["gate_resistor.bends"],
        res_l=kit.rppd_length_um(design["gate_resistor.ohms"], design["gate_resistor.width_um"],
                                 design["gate_resistor.bends"]),
        rows=contact_rows(design["unit.finger_width_um"]),
    )

    for key, count in (("drain_contacts", keys.drain_rows),
                       ("source_contacts", keys.source_rows)):
        if count > keys.rows:
            raise ValueError(f"unit.{key} = {count}, but a {keys.finger_w} um finger holds "
                             f"{keys.rows} rows")
    if keys.via_columns > 2:
        raise ValueError(f"unit.drain_via_columns = {keys.via_columns}, at most 2 fit over "
                         "a strip")
    if keys.drain_metal > 3:
        raise ValueError(f"unit.drain_metal = {keys.drain_metal}, only Metal2 and Metal3 are "
                         "drawn")
    if keys.gate_metal > 2:
        raise ValueError(f"unit.gate_strap_metal = {keys.gate_metal}, only Metal1 and Metal2 "
                         "are drawn")
    if keys.above and (keys.gate_side != "top" or keys.gate_metal != 1 or keys.bends % 2 != 1):
        raise ValueError("a gate resistor above the device needs unit.gate_bar = \"top\", "
                         "unit.gate_strap_metal = 1 and an odd gate_resistor.bends")
    return keys


def _device(canvas, keys):
    import pya

    cell = canvas.cell
    device = pcell(canvas.layout, "nmos", model="sg13_lv_nmos",
                   w=f"{keys.fingers * keys.finger_w:.3f}u", l=f"{keys.length:.3f}u",
                   ng=keys.fingers)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)

    contacts = boxes(cell, canvas.layer("Cont"))
    columns = sorted({(box.left + box.right) // 2 for box in contacts})
    columns = [x * DBU for x in columns]
    gates = sorted(boxes(cell, canvas.layer("GatPoly")), key=lambda b: b.left)
    active = cell.bbox_per_layer(canvas.layer("Activ"))
    width = active.width() * DBU
    height = active.height() * DBU
    if (len(columns) != keys.fingers + 1 or len(gates) != keys.fingers
            or abs(height - keys.finger_w) > 0.006):
        raise kit.KitError("the nmos PCell was not drawn as expected")
    pitch = columns[1] - columns[0]

    for layer in ("Cont", "Metal1", "Metal1pin", "GatPolypin"):
        cell.shapes(canvas.layer(layer)).clear()
    return _Device(columns, gates, width, height, pitch)


def _strips(canvas, keys, device):
    height = device.height
    rows = keys.rows
    place = keys.place
    pad_w = VIA + 2 * 0.01
    via_pitch = VIA + VIA_SPACE
    source_w = CONT
    if device.pitch - (pad_w + source_w) / 2 < METAL1_SPACE - 1e-9:
        raise ValueError("drain and source Metal1 are closer than 0.18 um")

    # source rows, at the lower end or split between both ends
    count = keys.source_rows
    groups = [_row_spans(count, rows, height, "ends", from_top=False)]
    if place == "centre" and count < rows and count > 1:
        lower_count = (count + 1) // 2
        groups = [_row_spans(lower_count, rows, height, "ends", from_top=False),
                  _row_spans(count - lower_count, rows, height, "ends", from_top=True)]
    reaches_top = len(groups) == 2 or (place == "centre" and count == rows)

    # drain rows and Via1 column
    drain_spans = _row_spans(keys.drain_rows, rows, height, place, from_top=True)
    drain_low = min(y for y, _ in drain_spans)
    drain_high = max(y for _, y in drain_spans)
    middles = _via_column(keys.via_count, drain_low, drain_high, height,
                          from_top=(place == "ends"))
    via_low = min(middles) - VIA / 2 - METAL_OVER_VIA
    via_high = max(middles) + VIA / 2 + METAL_OVER_VIA

    # A second Via1 column widens the drain pad past the source strips' Metal1
    # on narrow fingers, so a single column is drawn wherever it would crowd them.
    via_columns = keys.via_columns
    if via_columns > 1:
        wide_pad_w = (via_columns - 1) * via_pitch + pad_w
        reach = _source_reach(keys, groups, reaches_top)
        if _crowds(device.pitch - (wide_pad_w + source_w) / 2, via_low, via_high, reach):
            via_columns = 1
    via_offsets = [(i - (via_columns - 1) / 2) * via_pitch for i in range(via_columns)]
    via_pad_w = (via_columns - 1) * via_pitch + pad_w
    strap_w = max(keys.strap_w, via_pad_w)

    lowest = None
    drains = []
    sources = []
    contacts = []
    for index, x in enumerate(device.columns):

        # source strip
        if index % 2 == 0:
            for spans in groups:
                for y1, y2 in spans:
                    canvas.box("Cont", x - CONT / 2, y1, x + CONT / 2, y2)
                low = min(y for y, _ in spans) - METAL_OVER_CONT
                high = max(y for _, y in spans) + METAL_OVER_CONT
                canvas.box("Metal1", x - source_w / 2, low, x + source_w / 2, high)
            sources.append((x, groups[0], reaches_top, high))
            contacts.append(("s", x, sorted(span for spans in groups for span in spans)))
            continue

        # drain strip
        for y1, y2 in drain_spans:
            canvas.box("Cont", x - CONT / 2, y1, x + CONT / 2, y2)
        contacts.append(("d", x, sorted(drain_spans)))
        for middle in middles:
            for offset in via_offsets:
                box = (x + offset - VIA / 2, middle - VIA / 2, x + offset + VIA / 2, middle + VIA / 2)
                canvas.box("Via1", *box)
                if keys.drain_metal == 3:
                    canvas.box("Via2", *box)
        canvas.box("Metal1", x - pad_w / 2, min(drain_low - METAL_OVER_CONT, via_low),
                   x + pad_w / 2, max(drain_high + METAL_OVER_CONT, via_high))
        canvas.box("Metal1", x - via_pad_w / 2, via_low, x + via_pad_w / 2, via_high)
        drains.append((x, via_low, via_high, max(middles)))
        lowest = via_low if lowest is None else min(lowest, via_low)
    return _Strips(drains, sources, contacts, lowest, via_pad_w, strap_w, source_w)


def _source_reach(keys, groups, reaches_top):
    """Heights of the source Metal1 beside a drain strip, its ties to the ring included."""
    lower_top = max(y for _, y in groups[0]) + METAL_OVER_CONT
    reach = [(-math.inf, lower_top)]
    if reaches_top:
        upper_low = min(y for y, _ in groups[-1]) - METAL_OVER_CONT
        upper_top = max(y for _, y in groups[-1]) + METAL_OVER_CONT
        if keys.above:
            reach.append((min(upper_low, upper_top - SIDE_TIE), upper_top))
        else:
            reach.append((upper_low, math.inf))
    return reach


def _crowds(space, low, high, reach):
    """Whether a drain pad from low to high, space beside the source Metal1, breaks M1.b."""
    if space >= METAL1_SPACE - 1e-9:
        return False
    rise = math.sqrt(METAL1_SPACE ** 2 - max(space, 0) ** 2)
    return any(low - top < rise - 1e-9 and bottom - high < rise - 1e-9 for bottom, top in reach)


def _gate_contact(canvas, keys, device):
    width = device.width
    height = device.height
    pad = CONT + 2 * CONT_IN_POLY
    if keys.gate_side == "top":
        poly_bar = (height + POLY_ENDCAP - 0.06, height + POLY_ENDCAP + 0.16)
        pad_y1 = poly_bar[0]
    else:
        poly_bar = (-POLY_ENDCAP - 0.16, -POLY_ENDCAP + 0.06)
        pad_y1 = poly_bar[1] - pad
    pad_x1 = width + CLEAR
    if keys.above:
        pad_x1 = snap(width / 2 - pad / 2)
    pad_x2 = pad_x1 + pad
    canvas.box("GatPoly", device.gates[0].left * DBU, poly_bar[0],
               max(pad_x2, device.gates[-1].right * DBU), poly_bar[1])
    canvas.box("GatPoly", pad_x1, pad_y1, pad_x2, pad_y1 + pad)

    gate_x = (pad_x1 + pad_x2) / 2
    gate_y = pad_y1 + pad / 2
    canvas.box("Cont", gate_x - CONT / 2, gate_y - CONT / 2, gate_x + CONT / 2, gate_y + CONT / 2)
    half = CONT / 2 + METAL_OVER_CONT if keys.gate_metal == 1 else VIA / 2 + METAL_OVER_VIA + 0.01
    canvas.box("Metal1", gate_x - half, gate_y - half, gate_x + half, gate_y + half)
    gate_top = max(poly_bar[1], gate_y + half)
    return _Gate(poly_bar, pad_x2, gate_x, gate_y, half, gate_top)


def _drain_bar(canvas, keys, device, strips, gate):
    bar_h = VIA + 2 * METAL_OVER_VIA
    if keys.bar_place == "over":
        middle = max(top for *_, top in strips.drains)
        bar = (middle - bar_h / 2, middle + bar_h / 2)
    else:
        floor = (device.height + POLY_ENDCAP + 0.10 if keys.gate_side == "bottom"
                 else gate.top + 0.25)
        bar = (floor, floor + bar_h)

    strap = "Metal3" if keys.drain_metal == 3 else "Metal2"
    half_pad = strips.via_pad_w / 2
    half_strap = strips.strap_w / 2
    for x, via_low, via_high, _ in strips.drains:
        if keys.drain_metal == 3:
            canvas.box("Metal2", x - half_pad, via_low, x + half_pad, via_high)
        canvas.box(strap, x - half_strap, via_low, x + half_strap, max(via_high, bar[1]))
    bar_x1 = strips.drains[0][0] - half_strap
    bar_x2 = strips.drains[-1][0] + half_strap
    canvas.box(strap, bar_x1, bar[0], bar_x2, bar[1])
    return strap, (bar_x1, bar[0], bar_x2, bar[1])


def _gate_resistor(canvas, keys, gate):
    import pya

    resistor = pcell(canvas.layout, "rppd", model="res_rppd", w=f"{keys.res_w:.3f}u",
                     l=f"{keys.res_l:.3f}u", b=keys.bends)
    res_box = resistor.bbox()
    heads = sorted(boxes(resistor, canvas.layer("Metal1")), key=lambda b: b.left)
    if len(heads) != 2 or (keys.bends % 2 == 1) != (heads[0].bottom == heads[1].bottom):
        raise kit.KitError("the rppd PCell was not drawn as expected")

    dx = snap(gate.pad_x2 + IMPLANT_CLEAR - res_box.left * DBU)
    if keys.above:
        # the gate head sits straight over the gate contact, so the strap is one bar
        dx = snap(gate.x - heads[0].center().x * DBU)
        dy = snap(gate.top + IMPLANT_CLEAR - res_box.bottom * DBU)
    elif keys.gate_side == "top":
        dy = snap(-res_box.bottom * DBU)
    else:
        dy = snap(gate.y - heads[0].center().y * DBU)
    canvas.cell.insert(pya.CellInstArray(resistor.cell_index(),
                                         pya.Trans(pya.Vector(nm(dx), nm(dy)))))
    placed = res_box.moved(nm(dx), nm(dy))
    gate_head, ctrl_head = [head.moved(nm(dx), nm(dy)) for head in heads]

    # gate strap from the contact to the resistor's gate head
    head_y = gate_head.center().y * DBU
    head_x = gate_head.center().x * DBU
    half = gate.half
    if keys.gate_metal == 1:
        if abs(head_y - gate.y) > half:
            canvas.box("Metal1", gate.x - half, head_y, gate.x + half, gate.y)
        canvas.box("Metal1", gate.x - half, head_y - half, gate_head.left * DBU + 0.01,
                   head_y + half)
    else:
        for x, y in ((gate.x, gate.y), (head_x, head_y)):
            canvas.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        canvas.box("Metal2", gate.x - WIRE / 2, head_y - WIRE / 2,
                   gate.x + WIRE / 2, max(gate.y + half, head_y + WIRE / 2))
        canvas.box("Metal2", gate.x - WIRE / 2, head_y - WIRE / 2,
                   head_x + WIRE / 2, head_y + WIRE / 2)
    return placed, ctrl_head


def _ctrl_pad(canvas, keys, strips, ctrl_head):
    ctrl_x = ctrl_head.center().x * DBU
    ctrl_y = ctrl_head.center().y * DBU
    canvas.box("Via1", ctrl_x - VIA / 2, ctrl_y - VIA / 2, ctrl_x + VIA / 2, ctrl_y + VIA / 2)
    ctrl_top = ctrl_y + 0.25
    if keys.drain_metal == 3:
        ctrl_top = min(ctrl_top, strips.lowest - 0.30)
    ctrl_box = (ctrl_x - WIRE / 2, ctrl_top - 0.50, ctrl_x + WIRE / 2, ctrl_top)
    canvas.box("Metal2", ctrl_x - WIRE / 2, min(ctrl_box[1], ctrl_y - VIA / 2 - METAL_OVER_VIA),
               ctrl_x + WIRE / 2, max(ctrl_box[3], ctrl_y + VIA / 2 + METAL_OVER_VIA))
    return ctrl_box


def _hole(keys, device, gate, bar, placed, ctrl_box):
    """Inner edges of the ring around the device, the resistor and the control pad."""
    hole_x1 = min(-IMPLANT_CLEAR, placed.left * DBU - IMPLANT_CLEAR)
    hole_x2 = max(device.width, placed.right * DBU) + IMPLANT_CLEAR
    hole_y1 = min(-IMPLANT_CLEAR, placed.bottom * DBU - IMPLANT_CLEAR, ctrl_box[1] - 0.10)
    if keys.gate_side == "bottom":
        hole_y1 = min(hole_y1, gate.poly_bar[0] - 0.30)
    hole_y2 = max(bar[3], gate.top, placed.top * DBU, device.height + POLY_ENDCAP) + IMPLANT_CLEAR
    return hole_x1, hole_y1, hole_x2, hole_y2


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


def _tie_sources(canvas, keys, device, strips, hole):
    hole_x1, hole_y1, hole_x2, hole_y2 = hole
    ring_w = keys.ring_w
    source_w = strips.source_w
    for x, spans, reaches_top, top in strips.sources:
        pad_low = min(y for y, _ in spans) - METAL_OVER_CONT
        canvas.box("Metal1", x - source_w / 2, hole_y1 - ring_w / 2, x + source_w / 2,
                   max(pad_low, CONT_IN_ACTIV + CONT))
        if reaches_top and keys.above:
            # the resistor sits above, so the upper contacts are tied to the ring's side
            if x == device.columns[0]:
                canvas.box("Metal1", hole_x1 - ring_w / 2, top - SIDE_TIE, x + source_w / 2, top)
            elif x == device.columns[-1]:
                canvas.box("Metal1", x - source_w / 2, top - SIDE_TIE, hole_x2 + ring_w / 2, top)
            else:
                raise ValueError("with the gate resistor above, only the outer source strips "
                                 "can reach the ring from their upper contacts")
        elif reaches_top:
            canvas.box("Metal1", x - source_w / 2, top, x + source_w / 2, hole_y2 + ring_w / 2)
