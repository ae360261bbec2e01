# ==============================================================================
# tiler.py  unit cell and shunt array layouts
# ==============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

DBU = 0.001


def nm(value_um):
    return int(round(value_um / DBU))


# ------------------------------------------------------------------------------
# Drawing rules used here
# ------------------------------------------------------------------------------

CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
METAL_OVER_CONT = 0.05
VIA = 0.19
VIA_SPACE = 0.22
METAL_OVER_VIA = 0.05
PSD_OVER_ACTIV = 0.03
POLY_ENDCAP = 0.18
CLEAR = 0.30
IMPLANT_CLEAR = 0.45
GRID = 0.005

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1"}

# size, space and the larger of the two metal enclosures
CUTS = {
    "Via1":    (VIA,  VIA_SPACE, METAL_OVER_VIA),
    "Via2":    (VIA,  VIA_SPACE, METAL_OVER_VIA),
    "Via3":    (VIA,  VIA_SPACE, METAL_OVER_VIA),
    "Via4":    (VIA,  VIA_SPACE, METAL_OVER_VIA),
    "TopVia1": (0.42, 0.42,      0.42),
}
WIDE_ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}


@dataclass
class Port:
    name: str
    layer: str
    box: tuple


@dataclass
class Drawn:
    cell: object
    ports: list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = kit.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        import pya
        self.cell.shapes(self.layer(name)).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def polygon(self, name, polygon):
        self.cell.shapes(self.layer(name)).insert(polygon)

    def via_array(self, via, x1, y1, x2, y2, enclosure=None):
        """Vias of minimum size, as many as fit inside the box with the metal enclosure."""
        size, space, widest = CUTS[via]
        enclosure = widest if enclosure is None else enclosure
        pitch = size + space
        # one grid step of slack, so snapping the array keeps the enclosure
        inner_x = (x2 - x1) - 2 * enclosure - GRID
        inner_y = (y2 - y1) - 2 * enclosure - GRID
        count_x = max(1, int((inner_x - size) // pitch) + 1)
        count_y = max(1, int((inner_y - size) // pitch) + 1)
        pitch_y = pitch
        if count_x > 3 and count_y > 3 and via in WIDE_ARRAY_SPACE:
            pitch_y = size + WIDE_ARRAY_SPACE[via]
            count_y = max(1, int((inner_y - size) // pitch_y) + 1)
        span_x = (count_x - 1) * pitch + size
        span_y = (count_y - 1) * pitch_y + size
        start_x = _snap(((x1 + x2) - span_x) / 2)
        start_y = _snap(((y1 + y2) - span_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch
                y = start_y + j * pitch_y
                self.box(via, x, y, x + size, y + size)
        return count_x * count_y

    def stack(self, lower, upper, x1, y1, x2, y2, cuts=True):
        """Metals lower to upper over the box, joined by via arrays when cuts is set."""
        first = METALS.index(lower)
        last = METALS.index(upper)
        counts = {}
        for index in range(first, last + 1):
            self.box(METALS[index], x1, y1, x2, y2)
            if cuts and index < last:
                via = CUT_ABOVE[METALS[index]]
                counts[via] = self.via_array(via, x1, y1, x2, y2)
        return counts

    def port(self, drawn, name, metal, x1, y1, x2, y2):
        import pya
        self.box(metal + "pin", x1, y1, x2, y2)
        text = pya.Text(name, pya.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
        self.cell.shapes(self.layer(metal + "txt")).insert(text)
        self.cell.shapes(self.layer(metal)).insert(text)
        drawn.ports.append(Port(name, metal, (x1, y1, x2, y2)))


def new_layout():
    import pya
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def _pcell(layout, name, **parameters):
    kit.pcell_library()
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise kit.KitError(f"the SG13_dev {name} PCell did not build")
    return cell


def _boxes(cell, layer):
    found = []
    for shape in cell.shapes(layer).each():
        if not shape.is_text():
            found.append(shape.bbox())
    return found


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
        bottom = _snap((height - span) / 2)
    else:
        pitch = CONT + CONT_SPACE
        span = (count - 1) * pitch + CONT
        if place == "centre":
            bottom = _snap((height - span) / 2)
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
        bottom = _snap((low + high) / 2 - span / 2)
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
    device = _pcell(layout, "nmos", model="sg13_lv_nmos", w=f"{fingers * finger_w:.3f}u",
                    l=f"{length:.3f}u", ng=fingers)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)

    contacts = _boxes(cell, canvas.layer("Cont"))
    columns = sorted({(box.left + box.right) // 2 for box in contacts})
    columns = [x * DBU for x in columns]
    gates = sorted(_boxes(cell, canvas.layer("GatPoly")), key=lambda b: b.left)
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
        pad_x1 = _snap(width / 2 - pad / 2)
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
    resistor = _pcell(layout, "rppd", model="res_rppd", w=f"{res_w:.3f}u", l=f"{res_l:.3f}u",
                      b=bends)
    res_box = resistor.bbox()
    heads = sorted(_boxes(resistor, canvas.layer("Metal1")), key=lambda b: b.left)
    if len(heads) != 2 or (bends % 2 == 1) != (heads[0].bottom == heads[1].bottom):
        raise kit.KitError("the rppd PCell was not drawn as expected")
    dx = _snap(pad_x2 + IMPLANT_CLEAR - res_box.left * DBU)
    if above:
        # the gate head sits straight over the gate contact, so the strap is one bar
        dx = _snap(gate_x - heads[0].center().x * DBU)
        dy = _snap(gate_top + IMPLANT_CLEAR - res_box.bottom * DBU)
    elif gate_side == "top":
        dy = _snap(-res_box.bottom * DBU)
    else:
        dy = _snap(gate_y - heads[0].center().y * DBU)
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


# ------------------------------------------------------------------------------
# duris_array_tx, duris_array_rx
# ------------------------------------------------------------------------------

def grid(units, unit_w, unit_h):
    """Columns and rows of the most nearly square tile that holds every unit."""
    best = None
    for columns in range(1, units + 1):
        rows = math.ceil(units / columns)
        if (rows - 1) * columns >= units:
            continue
        aspect = max(columns * unit_w, rows * unit_h) / min(columns * unit_w, rows * unit_h)
        key = (round(aspect, 6), rows * columns - units)
        if best is None or key < best[0]:
            best = (key, columns, rows)
    return best[1], best[2]


@dataclass
class Buses:
    """Bus plan of an array, in um from the unit's drain bar, control box and ring.

    The first group comes from the design file's [buses] table. The rest are
    layout choices that the array studies vary.
    """
    rail_metals:    tuple
    rail_below:     float
    rail_height:    float
    landing:        float
    landing_width:  float
    landing_below:  float
    pad_below:      float
    spine_metals:   tuple
    spine_width:    float
    hub:            tuple
    ctrl_metal:     str
    ctrl_spine:     float
    ctrl_height:    float
    ctrl_clear:     float
    column_metals:  tuple
    column_width:   float
    column_landing: float
    bar_height:     float
    bar_metals:     tuple
    band_half:      float
    plan:           str   = "tile"
    pad_grow:       float = 0.0
    feed:           str   = "row"
    feed_metal:     str   = ""
    feed_size:      tuple = (6.0, 4.0)
    mirror:         str   = "left"
    grid_columns:   int   = 0
    ring_copy:      str   = ""
    band_metals:    tuple = ("Metal1",)
    column_outside: bool  = True
    gnd_label:      str   = "box"

    @classmethod
    def from_design(cls, design, **changes):
        given = dict(
            plan=design["buses.plan"],
            rail_metals=tuple(design["buses.rail_metals"]),
            rail_below=design["buses.rail_below_um"],
            rail_height=design["buses.rail_height_um"],
            landing=design["buses.landing_above_um"],
            landing_width=design["buses.landing_width_um"],
            landing_below=design["buses.landing_below_um"],
            pad_below=design["buses.pad_below_um"],
            spine_metals=tuple(design["buses.spine_metals"]),
            spine_width=design["buses.spine_width_um"],
            hub=(design["buses.hub_width_um"], design["buses.hub_height_um"]),
            ctrl_metal=design["buses.ctrl_metal"],
            ctrl_spine=design["buses.ctrl_spine_um"],
            ctrl_height=design["buses.ctrl_height_um"],
            ctrl_clear=design["buses.ctrl_clear_um"],
            column_metals=tuple(design["buses.ground_metals"]),
            column_width=design["buses.ground_column_um"],
            column_landing=design["buses.column_landing_um"],
            bar_height=design["buses.ground_bar_um"],
            bar_metals=tuple(design["buses.ground_metals"]),
            band_half=design["buses.band_half_um"],
        )
        given.update(changes)
        return cls(**given)


GAP = 0.2
METAL3_SPACE = 0.21

# tile: rows of the most nearly square grid, a rail a row and a centre spine
# row: every unit on one rail, the spine reduced to the feed stack
PLANS = ("tile", "row")


def _span(metals):
    order = sorted(metals, key=METALS.index)
    return order[0], order[-1]


def draw_array(layout, unit, units, name, buses=None):
    import pya

    if units < 1:
        raise ValueError(f"{name}: unit count {units} is below 1")
    if buses is None:
        raise ValueError(f"{name}: no bus plan")
    for metals in (buses.rail_metals, buses.spine_metals, buses.column_metals,
                   buses.bar_metals, buses.band_metals, (buses.ctrl_metal,)):
        for metal in metals:
            if metal not in METALS:
                raise ValueError(f"{name}: {metal!r} is not a metal the buses can be drawn on "
                                 f"({', '.join(METALS)})")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    drawn = Drawn(cell)
    unit_w, unit_h = unit.anchors["size"]
    ring = unit.anchors["ring"]
    if buses.plan not in PLANS:
        raise ValueError(f"{name}: the tiler draws no plan {buses.plan!r} "
                         f"({', '.join(PLANS)})")
    columns, rows = grid(units, unit_w, unit_h)
    if buses.plan == "row":
        columns, rows = units, 1
    elif buses.grid_columns:
        columns = buses.grid_columns
        rows = math.ceil(units / columns)

    # repeated instances, the last row centred
    # Units left of the centre can be mirrored, which brings their drain bars closer to the
    # spine and shortens every rail.
    places = []
    flipped = set()
    for index in range(units):
        row, column = divmod(index, columns)
        in_row = min(columns, units - row * columns)
        shift = (columns - in_row) * unit_w / 2
        x = _snap(shift + column * unit_w)
        y = row * unit_h
        trans = pya.Trans(pya.Vector(nm(x), nm(y)))
        left_half = x + unit_w / 2 < columns * unit_w / 2
        if buses.mirror == "first" and column == 0 or buses.mirror == "left" and left_half:
            trans = pya.Trans(pya.Trans.M90, pya.Vector(nm(x + unit_w), nm(y)))
            flipped.add((row, x))
        cell.insert(pya.CellInstArray(unit.cell.cell_index(), trans))
        places.append((row, x, y))
    row_places = [[x for r, x, _ in places if r == row] for row in range(rows)]
    _check_closure(name, buses, unit, columns * unit_w)
    plan = {"units": [], "rails": [], "ctrl": [], "ring": ring,
            "ring_contacts": unit.anchors["ring_contacts"], "unit_size": (unit_w, unit_h),
            "grid": (columns, rows), "rail_metals": tuple(buses.rail_metals),
            "spine_metals": tuple(buses.spine_metals)}

    def across(box, row, x):
        if (row, x) in flipped:
            return x + unit_w - box[2], x + unit_w - box[0]
        return x + box[0], x + box[2]

    def _mirror(end_x, row, x):
        return x + unit_w - end_x if (row, x) in flipped else x + end_x

    def land(row, x):
        x1, x2 = across(unit.anchors["drain_bar"], row, x)
        if buses.landing_width <= x2 - x1:
            return x1, x2
        x1 = _snap((x1 + x2 - buses.landing_width) / 2)
        return x1, _snap(x1 + buses.landing_width)

    total_w = columns * unit_w
    total_h = rows * unit_h
    spine_x1 = _snap(total_w / 2 - buses.spine_width / 2)
    spine_x2 = _snap(spine_x1 + buses.spine_width)
    ctrl_x1 = 0.0
    ctrl_x2 = buses.ctrl_spine
    bar = unit.anchors["drain_bar"]
    ctrl = unit.anchors["ctrl"]
    if unit.anchors["drain_metal"] != "Metal2":
        raise ValueError(f"{name}: the buses land on a Metal2 drain, not "
                         f"{unit.anchors['drain_metal']}")
    landing = unit.anchors["landing"]
    if "Metal3" in buses.spine_metals:
        # a spine on Metal3 must clear the control vias, so it moves right of any it meets
        for left, right in sorted({across(ctrl, row, x) for row, x, _ in places}):
            if spine_x1 < right + CLEAR and left - CLEAR < spine_x2:
                spine_x1 = _snap(right + CLEAR)
                spine_x2 = _snap(spine_x1 + buses.spine_width)

    # drain landings on Metal2 over each drain bar, with a via stack up to the rail
    rail_low, rail_high = _span(buses.rail_metals)
    rail_y1 = bar[1] - buses.rail_below
    rail_y2 = rail_y1 + (buses.rail_height or bar[3] - bar[1])
    pad_y2 = min(bar[3] + buses.landing, landing[3])
    pad_top = METALS[METALS.index(rail_low) - 1]
    land_y1 = bar[1] - buses.landing_below
    cut_y1 = max(land_y1, rail_y1)
    if pad_top != "Metal2":
        cut_y1 = max(cut_y1, bar[1] - buses.pad_below)
    if min(pad_y2, rail_y2) - cut_y1 < VIA + 2 * METAL_OVER_VIA:
        raise ValueError(f"{name}: no Via2 fits between the drain landing and the rail")
    for row, x, y in places:
        land_x1, land_x2 = land(row, x)
        record = {"row": row, "origin": (x, y), "flipped": (row, x) in flipped,
                  "drain": _centre(across(_port(unit, "d"), row, x), y, _port(unit, "d")),
                  "gnd": _centre(across(_port(unit, "gnd"), row, x), y, _port(unit, "gnd")),
                  "sources": [(_mirror(end_x, row, x), y + (ring / 2 if end == "bottom"
                                                            else unit_h - ring / 2))
                              for end_x, end in unit.anchors["source_ends"]],
                  "shapes": [], "cuts": {}}
        bar_x1, bar_x2 = across(bar, row, x)
        record["drain_bar"] = (bar_x1, y + bar[1], bar_x2, y + bar[3])
        if buses.landing:
            canvas.box("Metal2", land_x1, y + land_y1, land_x2, y + pad_y2)
            record["shapes"].append(("Metal2", (land_x1, y + land_y1, land_x2, y + pad_y2)))
        record["cuts"]["Via2"] = canvas.via_array("Via2", land_x1, y + cut_y1, land_x2,
                                                  y + min(pad_y2, rail_y2))
        if pad_top != "Metal2":
            pad = (max(land_x1 - buses.pad_grow, min(land_x1, ctrl_x2 + buses.ctrl_clear)),
                   y + bar[1] - buses.pad_below,
                   land_x2 + buses.pad_grow, y + pad_y2)
            canvas.stack("Metal3", pad_top, *pad)
            record["shapes"] += [(metal, pad) for metal in _between("Metal3", pad_top)]
            # the rail overhangs the pad, so only the pad's enclosure limits the cut
            via = CUT_ABOVE[pad_top]
            record["cuts"][via] = canvas.via_array(via, *pad, enclosure=0.1 if rail_low ==
                                                   "TopMetal1" else None)
        plan["units"].append(record)

    # drain rails, one a row, and the centre spine
    spine_low, spine_high = _span(buses.spine_metals)
    low = min(METALS.index(rail_low), METALS.index(spine_low))
    high = max(METALS.index(rail_high), METALS.index(spine_high))
    rails = []
    for row, in_row in enumerate(row_places):
        y1 = row * unit_h + rail_y1
        y2 = row * unit_h + rail_y2
        grow = buses.pad_grow if pad_top != "Metal2" else 0.0
        overhang = 0.42 if rail_low == "TopMetal1" else 0.0
        first = min(land(row, x)[0] for x in in_row)
        last = max(land(row, x)[1] for x in in_row)
        left = max(first - grow, min(first, ctrl_x2 + buses.ctrl_clear))
        x1 = min(left - overhang, spine_x1)
        x2 = max(last + grow + overhang, spine_x2)
        rails.append((y1, y2))
        canvas.stack(rail_low, rail_high, x1, y1, x2, y2, cuts=False)
        for left, right in ((x1, spine_x1 - GAP), (spine_x2 + GAP, x2)):
            if right - left > 0.5:
                canvas.stack(rail_low, rail_high, left, y1, right, y2)
        rail = {"row": row, "box": (x1, y1, x2, y2)}
        # one stack a row from the rail up to the spine, under the spine's crossing
        hub_w = max(buses.hub[0], spine_x2 - spine_x1)
        hub_h = max(buses.hub[1], y2 - y1)
        hub_x1 = _snap((spine_x1 + spine_x2 - hub_w) / 2)
        hub_y1 = _snap((y1 + y2 - hub_h) / 2)
        if hub_h > y2 - y1:
            # a tall hub is centred between two control rails, away from both
            middle = row * unit_h + (ctrl[1] + ctrl[3] + unit_h) / 2
            hub_y1 = min(_snap(middle - hub_h / 2), y1)
        hub = (hub_x1, hub_y1, hub_x1 + hub_w, max(hub_y1 + hub_h, y2))
        rail["hub"] = hub
        rail["hub_metals"] = _between(METALS[low], METALS[high])
        rail["hub_cuts"] = canvas.stack(METALS[low], METALS[high], *hub)
        plan["rails"].append(rail)
    canvas.stack(spine_low, spine_high, spine_x1, rails[0][0], spine_x2, rails[-1][1], cuts=False)
    plan["spine"] = (spine_x1, rails[0][0], spine_x2, rails[-1][1])
    for (_, below), (above, _) in zip(rails, rails[1:]):
        canvas.stack(spine_low, spine_high, spine_x1, below + GAP, spine_x2, above - GAP)

    # control rails, one a row, joined at the left edge on Metal4
    # A rail on the pads' metal that would cross them at the control contact's height
    # is moved down between the ring and the pads, and each control contact is
    # strapped down to it.
    ctrl_metal = buses.ctrl_metal
    pad_metals = list(_between("Metal3", pad_top)) if pad_top != "Metal2" else []
    pad_y1 = min(bar[1] - buses.pad_below, land_y1)
    ctrl_span = []
    for row, in_row in enumerate(row_places):
        moved = False
        y1 = row * unit_h + ctrl[1]
        y2 = row * unit_h + ctrl[3]
        if buses.ctrl_height:
            y1 = _snap((y1 + y2 - buses.ctrl_height) / 2)
            y2 = y1 + buses.ctrl_height
        meets = (row * unit_h + pad_y1 - METAL3_SPACE < y2
                 and y1 < row * unit_h + pad_y2 + METAL3_SPACE)
        if ctrl_metal in pad_metals + ["Metal2"] and meets:
            if ctrl_metal != "Metal3":
                raise ValueError(f"{name}: the {ctrl_metal} control rail crosses the drain "
                                 "landings")
            height = y2 - y1
            low = row * unit_h + ring
            high = row * unit_h + pad_y1 - METAL3_SPACE
            if high - low < height:
                raise ValueError(f"{name}: no room for the control rail below the drain pads")
            y1 = _snap((low + high - height) / 2)
            y2 = y1 + height
            moved = True
        x2 = max(across(ctrl, row, x)[1] for x in in_row)
        if ctrl_metal in buses.spine_metals and x2 > spine_x1:
            # the spine cuts the control rail, which hops over it one metal higher
            bridge = METALS[METALS.index(spine_high) + 1]
            left = spine_x1 - CLEAR
            right = spine_x2 + CLEAR
            canvas.box(ctrl_metal, ctrl_x1, y1, left, y2)
            canvas.box(ctrl_metal, right, y1, x2, y2)
            canvas.stack(ctrl_metal, bridge, left - 0.6, y1, left, y2)
            canvas.stack(ctrl_metal, bridge, right, y1, right + 0.6, y2)
            canvas.box(bridge, left - 0.6, y1, right + 0.6, y2)
        else:
            canvas.box(ctrl_metal, ctrl_x1, y1, x2, y2)
        plan["ctrl"].append((ctrl_metal, (ctrl_x1, y1, x2, y2)))
        ctrl_span += [y1, y2]
        for x in in_row:
            box_x1, box_x2 = across(ctrl, row, x)
            canvas.stack("Metal3", ctrl_metal, box_x1, row * unit_h + ctrl[1],
                         box_x2, row * unit_h + ctrl[3])
            if moved:
                canvas.box("Metal3", box_x1, y1, box_x2, row * unit_h + ctrl[3])
                canvas.via_array("Via2", box_x1, row * unit_h + ctrl[1], box_x2,
                                 row * unit_h + ctrl[3])
                plan["ctrl"].append(("Metal3", (box_x1, y1, box_x2, row * unit_h + ctrl[3])))
            else:
                canvas.via_array("Via2", box_x1, y1, box_x2, y2)
        if ctrl_metal == "Metal3":
            canvas.via_array("Via3", ctrl_x1, y1, ctrl_x2, y2)
        elif ctrl_metal != "Metal4":
            canvas.stack("Metal4", ctrl_metal, ctrl_x1, y1, ctrl_x2, y2)
    spine_y1 = min(ctrl[1], min(ctrl_span))
    spine_y2 = max((rows - 1) * unit_h + ctrl[3], max(ctrl_span))
    canvas.box("Metal4", ctrl_x1, spine_y1, ctrl_x2, spine_y2)
    plan["ctrl"].append(("Metal4", (ctrl_x1, spine_y1, ctrl_x2, spine_y2)))

    # ground
    left_edge = 0.0
    right_edge = total_w
    if buses.column_metals:
        left_edge = -buses.column_width - CLEAR
        if buses.column_outside:
            right_edge = total_w + CLEAR + buses.column_width
    if buses.ring_copy:
        _ring_copy(canvas, places, unit_w, unit_h, ring, buses.ring_copy)
    if buses.band_metals:
        band_low, band_high = _span(buses.band_metals)
        for index in range(rows + 1):
            y = index * unit_h
            near = [x for r in (index - 1, index) if 0 <= r < rows for x in row_places[r]]
            x1 = min(near)
            x2 = max(near) + unit_w
            if x1 == 0.0:
                x1 = left_edge
            if x2 == total_w:
                x2 = right_edge
            y1 = y - buses.band_half if index else -buses.bar_height
            y2 = y + buses.band_half if index < rows else y
            canvas.stack(band_low, band_high, x1, y1, x2, y2)
            below = index > 0 and len(row_places[index - 1]) == columns
            above = index < rows and len(row_places[index]) == columns
            ring_y1 = y - ring if below or not above else y
            ring_y2 = y + ring if above or not below else y
            if band_low != "Metal1":
                canvas.via_array("Via1", min(near), ring_y1, max(near) + unit_w, ring_y2)
    if buses.column_metals:
        lowest, highest = _span(buses.column_metals)
        top = _column_top(row_places, columns, unit_h)
        for x1, x2 in ((left_edge, left_edge + buses.column_width),
                       (right_edge - buses.column_width, right_edge)):
            canvas.stack(lowest, highest, x1, -buses.bar_height, x2, top, cuts=False)
            if buses.band_metals:
                band_top = _span(buses.band_metals)[1]
                for index in range(rows + 1):
                    y = index * unit_h
                    if y > top:
                        continue
                    reach = max(buses.band_half, buses.column_landing)
                    y1 = max(y - reach, -buses.bar_height)
                    y2 = min(y + reach, top)
                    joined = band_top
                    if not index and buses.bar_height:
                        joined = _span(buses.bar_metals)[1]
                    canvas.stack(joined, highest, x1, y1, x2, y2)
    if buses.bar_height:
        bar_low, bar_high = _span(buses.bar_metals)
        canvas.stack(bar_low, bar_high, left_edge, -buses.bar_height, right_edge, 0.0)
    plan["ground"] = {
        "edges": (left_edge, right_edge), "tile": (0.0, total_w), "clear": CLEAR,
        "bar": (left_edge, -buses.bar_height, right_edge, 0.0) if buses.bar_height else None,
        "bar_metals": _between(*_span(buses.bar_metals)),
        "columns": [] if not buses.column_metals else [
            (left_edge, -buses.bar_height, left_edge + buses.column_width, _column_top(
                row_places, columns, unit_h)),
            (right_edge - buses.column_width, -buses.bar_height, right_edge, _column_top(
                row_places, columns, unit_h))],
        "column_metals": _between(*_span(buses.column_metals)) if buses.column_metals else (),
        "column_landing": max(buses.band_half, buses.column_landing),
        "band_metals": _between(*_span(buses.band_metals)) if buses.band_metals else (),
        "band_half": buses.band_half if buses.band_metals else 0.0,
    }

    # ports
    middle_row = (rows - 1) // 2
    feed_y1, feed_y2 = rails[middle_row]
    if buses.feed == "centre":
        feed_y1 = _snap(total_h / 2 - (rail_y2 - rail_y1) / 2)
        feed_y2 = feed_y1 + rail_y2 - rail_y1
    feed_metal = buses.feed_metal or spine_high
    if METALS.index(feed_metal) > METALS.index(spine_high):
        # the stack that the TopMetal2 line will land on, so its vias are measured here
        width, height = buses.feed_size
        middle_x = (spine_x1 + spine_x2) / 2
        middle_y = (feed_y1 + feed_y2) / 2
        box = (_snap(middle_x - width / 2), _snap(middle_y - height / 2),
               _snap(middle_x + width / 2), _snap(middle_y + height / 2))
        canvas.stack(spine_low, feed_metal, *box)
        canvas.port(drawn, "d", feed_metal, *box)
    else:
        canvas.port(drawn, "d", spine_high, spine_x1, feed_y1, spine_x2, feed_y2)
    canvas.port(drawn, "ctrl", "Metal4", ctrl_x1, ctrl[1], ctrl_x2, ctrl[3])
    _gnd_port(canvas, drawn, buses, places, left_edge, right_edge, ring, unit_w)
    d = _port(drawn, "d")
    plan["d"] = _centre((d[0], d[2]), 0.0, d)
    gnd = [port.box for port in drawn.ports if port.name == "gnd"]
    plan["gnd"] = [_centre((box[0], box[2]), 0.0, box) for box in gnd]
    drawn.anchors = {"grid": (columns, rows), "size": (right_edge - left_edge,
                                                       total_h + buses.bar_height),
                     "plan": plan}
    return drawn


def _port(drawn, name):
    return next(port.box for port in drawn.ports if port.name == name)


def _centre(span, y, box):
    """Text point of a port box whose x span has been placed and mirrored."""
    return ((span[0] + span[1]) / 2, y + (box[1] + box[3]) / 2)


def _between(lower, upper):
    return tuple(METALS[METALS.index(lower):METALS.index(upper) + 1])


def _column_top(row_places, columns, unit_h):
    full = [row for row, places in enumerate(row_places) if len(places) == columns]
    return (max(full) + 1) * unit_h if full else unit_h


def _check_closure(name, buses, unit, tile_w):
    """Bus dimensions that would short two rows or leave the tile."""
    unit_w, unit_h = unit.anchors["size"]
    ring = unit.anchors["ring"]
    if buses.rail_height + 2 * GAP >= unit_h:
        raise ValueError(f"{name}: a {buses.rail_height} um rail leaves no gap to the next "
                         f"row at a {unit_h:.2f} um pitch")
    if buses.hub[1] >= unit_h:
        raise ValueError(f"{name}: a {buses.hub[1]} um hub meets the next row's hub at a "
                         f"{unit_h:.2f} um pitch")
    if max(buses.hub[0], buses.spine_width) >= tile_w:
        raise ValueError(f"{name}: the spine or hub is as wide as the {tile_w:.2f} um tile")
    if buses.landing_width > unit_w - 2 * ring:
        raise ValueError(f"{name}: a {buses.landing_width} um landing is wider than the unit "
                         f"inside its ring")


def _ring_copy(canvas, places, unit_w, unit_h, ring, sides):
    """Metal2 over the sides of every unit's ring, with Via1 down to it."""
    for _, x, y in places:
        if sides == "all":
            for x1, y1, x2, y2 in ((x, y, x + unit_w, y + ring),
                                   (x, y + unit_h - ring, x + unit_w, y + unit_h)):
                canvas.box("Metal2", x1, y1, x2, y2)
                canvas.via_array("Via1", x1, y1, x2, y2)
        for x1, x2 in ((x, x + ring), (x + unit_w - ring, x + unit_w)):
            canvas.box("Metal2", x1, y, x2, y + unit_h)
            canvas.via_array("Via1", x1, y + ring + GAP, x2, y + unit_h - ring - GAP)


def _gnd_port(canvas, drawn, buses, places, left_edge, total_w, ring, unit_w):
    import pya

    bottom = [x for r, x, _ in places if r == 0]
    if buses.bar_height:
        y1, y2 = -buses.bar_height, 0.0
        x1, x2 = left_edge, total_w
    else:
        y1, y2 = 0.0, ring
        x1, x2 = min(bottom), max(bottom) + unit_w
    style = buses.gnd_label
    if style == "corner":
        canvas.port(drawn, "gnd", "Metal1", x1, y1, x1 + (y2 - y1), y2)
    elif style == "middle":
        middle = _snap((x1 + x2) / 2)
        canvas.port(drawn, "gnd", "Metal1", middle - 0.2, y1, middle + 0.2, y2)
    elif style == "box":
        canvas.port(drawn, "gnd", "Metal1", x1, y1, x2, y2)
    elif style == "box_left":
        # whole south side as the pin, with its text at the left end
        canvas.box("Metal1pin", x1, y1, x2, y2)
        text = pya.Text("gnd", pya.Trans(nm(x1 + (y2 - y1) / 2), nm((y1 + y2) / 2)))
        canvas.cell.shapes(canvas.layer("Metal1txt")).insert(text)
        canvas.cell.shapes(canvas.layer("Metal1")).insert(text)
        drawn.ports.append(Port("gnd", "Metal1", (x1, y1, x2, y2)))
    elif style == "corner_middle":
        middle = _snap((x1 + x2) / 2)
        canvas.port(drawn, "gnd", "Metal1", x1, y1, x1 + (y2 - y1), y2)
        canvas.port(drawn, "gnd", "Metal1", middle - 0.2, y1, middle + 0.2, y2)
    elif style == "points":
        count = len(bottom) * 2
        pitch = (x2 - x1) / count
        for index in range(count):
            middle = _snap(x1 + (index + 0.5) * pitch)
            canvas.port(drawn, "gnd", "Metal1", middle - 0.2, y1, middle + 0.2, y2)
    else:
        raise ValueError(f"unknown gnd label style {style!r}")


# ------------------------------------------------------------------------------
# Build every cell into its own GDS
# ------------------------------------------------------------------------------

def write_cell(layout, cell, path):
    import pya
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def build_in_memory(design, unit_only=False):
    layout = new_layout()
    unit = draw_unit(layout, design)
    drawn = {"duris_unit": unit}
    if unit_only:
        return layout, drawn
    for side in ("tx", "rx"):
        name = f"duris_array_{side}"
        drawn[name] = draw_array(layout, unit, design[f"array.{side}.units"], name,
                                 Buses.from_design(design))
    return layout, drawn


def write_all(built, gds_dir):
    layout, drawn = built
    for name, cell in drawn.items():
        write_cell(layout, cell.cell, Path(gds_dir) / f"{name}.gds")
