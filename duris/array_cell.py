# ==============================================================================
# array_cell.py  duris_array_tx and duris_array_rx shunt arrays
# ==============================================================================

import math
from dataclasses import dataclass

from .canvas import (CLEAR, CUT_ABOVE, DBU, METAL_OVER_VIA, METALS, VIA, Canvas, Drawn, Port,
                     nm, snap)


# ------------------------------------------------------------------------------
# duris_array_tx, duris_array_rx
# ------------------------------------------------------------------------------

def grid(units, unit_w, unit_h, fill=0.0):
    """Columns and rows of the most nearly square tile that holds every unit,
    with at least fill of a row in its last row."""
    best = None
    for columns in range(1, units + 1):
        rows = math.ceil(units / columns)
        if (rows - 1) * columns >= units:
            continue
        if rows > 1 and units - (rows - 1) * columns < fill * columns:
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
    feed:           str   = "middle"
    feed_metal:     str   = ""
    feed_size:      tuple = (6.0, 4.0)
    feed_pad:       tuple = (0.0, 0.0)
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
            feed_pad=tuple(design["buses.feed_pad_um"]),
        )
        given.update(changes)
        if len(given["feed_pad"]) != 2:
            raise ValueError(f"buses.feed_pad_um {list(given['feed_pad'])} is not a width "
                             "and a height")
        return cls(**given)


GAP = 0.2
METAL3_SPACE = 0.21
TOPMETAL1_SPACE = 1.64
TILE_FILL = 0.5

# tile: rows of the most nearly square grid, a rail a row and a centre spine
# row: every unit on one rail, the spine reduced to the feed stack
PLANS = ("tile", "row")


def _span(metals):
    order = sorted(metals, key=METALS.index)
    return order[0], order[-1]


@dataclass
class _Placement:
    unit:       Drawn
    buses:      Buses
    columns:    int
    rows:       int
    unit_w:     float
    unit_h:     float
    ring:       float
    places:     list    # row, x and y of every unit
    flipped:    set     # row and x of the mirrored units
    row_places: list    # x of every unit, row by row
    transforms: list    # placement of every unit, in netlist order

    @property
    def total_w(self):
        return self.columns * self.unit_w

    @property
    def total_h(self):
        return self.rows * self.unit_h

    def across(self, box, row, x):
        if (row, x) in self.flipped:
            return x + self.unit_w - box[2], x + self.unit_w - box[0]
        return x + box[0], x + box[2]

    def mirror(self, end_x, row, x):
        return x + self.unit_w - end_x if (row, x) in self.flipped else x + end_x

    def land(self, row, x):
        x1, x2 = self.across(self.unit.anchors["drain_bar"], row, x)
        if self.buses.landing_width <= x2 - x1:
            return x1, x2
        x1 = snap((x1 + x2 - self.buses.landing_width) / 2)
        return x1, snap(x1 + self.buses.landing_width)


@dataclass
class _Frame:
    spine_x1:   float
    spine_x2:   float
    spine_low:  str
    spine_high: str
    ctrl_x1:    float
    ctrl_x2:    float
    rail_low:   str
    rail_high:  str
    rail_y1:    float
    rail_y2:    float
    land_y1:    float
    cut_y1:     float
    pad_y2:     float
    pad_top:    str


def draw_array(layout, unit, units, name, buses=None):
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

    # repeated instances, the last row centred
    tile = _place_units(name, cell, unit, units, buses)
    _check_closure(name, buses, unit, tile.total_w)
    plan = {"units": [], "rails": [], "ctrl": [], "ring": tile.ring,
            "ring_contacts": unit.anchors["ring_contacts"], "unit_size": (tile.unit_w, tile.unit_h),
            "grid": (tile.columns, tile.rows), "rail_metals": tuple(buses.rail_metals),
            "spine_metals": tuple(buses.spine_metals)}
    if unit.anchors["drain_metal"] != "Metal2":
        raise ValueError(f"{name}: the buses land on a Metal2 drain, not "
                         f"{unit.anchors['drain_metal']}")
    frame = _frame(name, tile)

    # drain landings on Metal2 over each drain bar, with a via stack up to the rail
    _landings(canvas, tile, frame, plan)

    # drain rails, one a row, and the centre spine
    rails = _drain_rails(canvas, tile, frame, plan)

    # control rails, one a row, joined at the left edge on Metal4
    _control_bus(canvas, name, tile, frame, plan)

    # ground
    left_edge, right_edge = _ground(canvas, tile, plan)

    # ports, and each unit's gate net named as in the schematic
    _ports(canvas, drawn, tile, frame, rails, left_edge, right_edge, plan)
    gates = gate_labels(canvas, unit, tile.transforms)
    drawn.anchors = {"grid": (tile.columns, tile.rows),
                     "size": (right_edge - left_edge, tile.total_h + buses.bar_height),
                     "plan": plan, "gates": gates}
    return drawn


# The extraction carries rfmode=1 only onto fingers whose gate net keeps a
# schematic name, and the arrays' gate nets are inner nets of repeated units,
# so each one is labelled with its flattened schematic name.
def gate_labels(canvas, unit, transforms, prefix=""):
    """Label xuN/g on the gate of each unit, N in netlist order; the labels and
    their places."""
    import pya
    gate_x, gate_y = unit.anchors["gate"]
    point = pya.Point(nm(gate_x), nm(gate_y))
    labels = []
    for index, trans in enumerate(transforms, start=1):
        placed = trans * point
        name = f"{prefix}xu{index}/g"
        x, y = placed.x * DBU, placed.y * DBU
        canvas.label(name, "Metal1", x, y)
        labels.append((name, x, y))
    return labels


def _place_units(name, cell, unit, units, buses):
    import pya

    unit_w, unit_h = unit.anchors["size"]
    if buses.plan not in PLANS:
        raise ValueError(f"{name}: the array compiler draws no plan {buses.plan!r} "
                         f"({', '.join(PLANS)})")
    # A last row of one or two units lengthens the spine for little current,
    # which raises the feed's inductance, so the tile keeps its last row half full.
    columns, rows = grid(units, unit_w, unit_h, fill=TILE_FILL)
    if buses.plan == "row":
        columns, rows = units, 1
    elif buses.grid_columns:
        columns = buses.grid_columns
        rows = math.ceil(units / columns)

    # Units left of the centre can be mirrored, which brings their drain bars closer to the
    # spine and shortens every rail.
    places = []
    transforms = []
    flipped = set()
    for index in range(units):
        row, column = divmod(index, columns)
        in_row = min(columns, units - row * columns)
        shift = (columns - in_row) * unit_w / 2
        x = snap(shift + column * unit_w)
        y = row * unit_h
        trans = pya.Trans(pya.Vector(nm(x), nm(y)))
        left_half = x + unit_w / 2 < columns * unit_w / 2
        if buses.mirror == "first" and column == 0 or buses.mirror == "left" and left_half:
            trans = pya.Trans(pya.Trans.M90, pya.Vector(nm(x + unit_w), nm(y)))
            flipped.add((row, x))
        cell.insert(pya.CellInstArray(unit.cell.cell_index(), trans))
        places.append((row, x, y))
        transforms.append(trans)
    row_places = [[x for r, x, _ in places if r == row] for row in range(rows)]
    return _Placement(unit, buses, columns, rows, unit_w, unit_h, unit.anchors["ring"],
                      places, flipped, row_places, transforms)


def _frame(name, tile):
    """Spine and rail positions and the drain landing's levels, common to every row."""
    buses = tile.buses
    bar = tile.unit.anchors["drain_bar"]
    ctrl = tile.unit.anchors["ctrl"]
    landing = tile.unit.anchors["landing"]
    spine_x1 = snap(tile.total_w / 2 - buses.spine_width / 2)
    spine_x2 = snap(spine_x1 + buses.spine_width)
    if "Metal3" in buses.spine_metals:
        # a spine on Metal3 must clear the control vias, so it moves right of any it meets
        for left, right in sorted({tile.across(ctrl, row, x) for row, x, _ in tile.places}):
            if spine_x1 < right + CLEAR and left - CLEAR < spine_x2:
                spine_x1 = snap(right + CLEAR)
                spine_x2 = snap(spine_x1 + buses.spine_width)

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
    spine_low, spine_high = _span(buses.spine_metals)
    return _Frame(spine_x1, spine_x2, spine_low, spine_high, 0.0, buses.ctrl_spine,
                  rail_low, rail_high, rail_y1, rail_y2, land_y1, cut_y1, pad_y2, pad_top)


def _landings(canvas, tile, frame, plan):
    unit = tile.unit
    buses = tile.buses
    ring = tile.ring
    bar = unit.anchors["drain_bar"]
    for row, x, y in tile.places:
        land_x1, land_x2 = tile.land(row, x)
        record = {"row": row, "origin": (x, y), "flipped": (row, x) in tile.flipped,
                  "drain": _centre(tile.across(_port(unit, "d"), row, x), y, _port(unit, "d")),
                  "gnd": _centre(tile.across(_port(unit, "gnd"), row, x), y, _port(unit, "gnd")),
                  "sources": [(tile.mirror(end_x, row, x),
                               y + (ring / 2 if end == "bottom" else tile.unit_h - ring / 2))
                              for end_x, end in unit.anchors["source_ends"]],
                  "shapes": [], "cuts": {}}
        bar_x1, bar_x2 = tile.across(bar, row, x)
        record["drain_bar"] = (bar_x1, y + bar[1], bar_x2, y + bar[3])
        if buses.landing:
            canvas.box("Metal2", land_x1, y + frame.land_y1, land_x2, y + frame.pad_y2)
            record["shapes"].append(("Metal2", (land_x1, y + frame.land_y1, land_x2,
                                                y + frame.pad_y2)))
        record["cuts"]["Via2"] = canvas.via_array("Via2", land_x1, y + frame.cut_y1, land_x2,
                                                  y + min(frame.pad_y2, frame.rail_y2))
        if frame.pad_top != "Metal2":
            pad = (max(land_x1 - buses.pad_grow, min(land_x1, frame.ctrl_x2 + buses.ctrl_clear)),
                   y + bar[1] - buses.pad_below,
                   land_x2 + buses.pad_grow, y + frame.pad_y2)
            canvas.stack("Metal3", frame.pad_top, *pad)
            record["shapes"] += [(metal, pad) for metal in _between("Metal3", frame.pad_top)]
            # the rail overhangs the pad, so only the pad's enclosure limits the cut
            via = CUT_ABOVE[frame.pad_top]
            record["cuts"][via] = canvas.via_array(via, *pad, enclosure=0.1 if frame.rail_low ==
                                                   "TopMetal1" else None)
        plan["units"].append(record)


def _drain_rails(canvas, tile, frame, plan):
    buses = tile.buses
    ctrl = tile.unit.anchors["ctrl"]
    spine_x1, spine_x2 = frame.spine_x1, frame.spine_x2
    low = min(METALS.index(frame.rail_low), METALS.index(frame.spine_low))
    high = max(METALS.index(frame.rail_high), METALS.index(frame.spine_high))
    rails = []
    for row, in_row in enumerate(tile.row_places):
        y1 = row * tile.unit_h + frame.rail_y1
        y2 = row * tile.unit_h + frame.rail_y2
        grow = buses.pad_grow if frame.pad_top != "Metal2" else 0.0
        overhang = 0.42 if frame.rail_low == "TopMetal1" else 0.0
        first = min(tile.land(row, x)[0] for x in in_row)
        last = max(tile.land(row, x)[1] for x in in_row)
        left = max(first - grow, min(first, frame.ctrl_x2 + buses.ctrl_clear))
        x1 = min(left - overhang, spine_x1)
        x2 = max(last + grow + overhang, spine_x2)
        rails.append((y1, y2))
        canvas.stack(frame.rail_low, frame.rail_high, x1, y1, x2, y2, cuts=False)
        for left, right in ((x1, spine_x1 - GAP), (spine_x2 + GAP, x2)):
            if right - left > 0.5:
                canvas.stack(frame.rail_low, frame.rail_high, left, y1, right, y2)
        rail = {"row": row, "box": (x1, y1, x2, y2)}

        # one stack a row from the rail up to the spine, under the spine's crossing
        hub_w = max(buses.hub[0], spine_x2 - spine_x1)
        hub_h = max(buses.hub[1], y2 - y1)
        hub_x1 = snap((spine_x1 + spine_x2 - hub_w) / 2)
        hub_y1 = snap((y1 + y2 - hub_h) / 2)
        if hub_h > y2 - y1:
            # a tall hub is centred between two control rails, away from both
            middle = row * tile.unit_h + (ctrl[1] + ctrl[3] + tile.unit_h) / 2
            hub_y1 = min(snap(middle - hub_h / 2), y1)
        hub = (hub_x1, hub_y1, hub_x1 + hub_w, max(hub_y1 + hub_h, y2))
        rail["hub"] = hub
        rail["hub_metals"] = _between(METALS[low], METALS[high])
        rail["hub_cuts"] = canvas.stack(METALS[low], METALS[high], *hub)
        plan["rails"].append(rail)

    canvas.stack(frame.spine_low, frame.spine_high, spine_x1, rails[0][0], spine_x2,
                 rails[-1][1], cuts=False)
    plan["spine"] = (spine_x1, rails[0][0], spine_x2, rails[-1][1])
    for (_, below), (above, _) in zip(rails, rails[1:]):
        canvas.stack(frame.spine_low, frame.spine_high, spine_x1, below + GAP, spine_x2,
                     above - GAP)
    return rails


def _control_bus(canvas, name, tile, frame, plan):
    """Control rails, one a row, with the Metal4 spine at the left edge.

    A rail on the pads' metal that would cross them at the control contact's
    height is moved down between the ring and the pads, and each control
    contact is strapped down to it.
    """
    buses = tile.buses
    unit_h = tile.unit_h
    bar = tile.unit.anchors["drain_bar"]
    ctrl = tile.unit.anchors["ctrl"]
    ctrl_x1, ctrl_x2 = frame.ctrl_x1, frame.ctrl_x2
    ctrl_metal = buses.ctrl_metal
    pad_metals = list(_between("Metal3", frame.pad_top)) if frame.pad_top != "Metal2" else []
    pad_y1 = min(bar[1] - buses.pad_below, frame.land_y1)
    ctrl_span = []
    for row, in_row in enumerate(tile.row_places):
        moved = False
        y1 = row * unit_h + ctrl[1]
        y2 = row * unit_h + ctrl[3]
        if buses.ctrl_height:
            y1 = snap((y1 + y2 - buses.ctrl_height) / 2)
            y2 = y1 + buses.ctrl_height
        meets = (row * unit_h + pad_y1 - METAL3_SPACE < y2
                 and y1 < row * unit_h + frame.pad_y2 + METAL3_SPACE)
        if ctrl_metal in pad_metals + ["Metal2"] and meets:
            if ctrl_metal != "Metal3":
                raise ValueError(f"{name}: the {ctrl_metal} control rail crosses the drain "
                                 "landings")
            height = y2 - y1
            low = row * unit_h + tile.ring
            high = row * unit_h + pad_y1 - METAL3_SPACE
            if high - low < height:
                raise ValueError(f"{name}: no room for the control rail below the drain pads")
            y1 = snap((low + high - height) / 2)
            y2 = y1 + height
            moved = True

        # the rail itself
        x2 = max(tile.across(ctrl, row, x)[1] for x in in_row)
        if ctrl_metal in buses.spine_metals and x2 > frame.spine_x1:
            # the spine cuts the control rail, which hops over it one metal higher
            bridge = METALS[METALS.index(frame.spine_high) + 1]
            left = frame.spine_x1 - CLEAR
            right = frame.spine_x2 + CLEAR
            canvas.box(ctrl_metal, ctrl_x1, y1, left, y2)
            canvas.box(ctrl_metal, right, y1, x2, y2)
            canvas.stack(ctrl_metal, bridge, left - 0.6, y1, left, y2)
            canvas.stack(ctrl_metal, bridge, right, y1, right + 0.6, y2)
            canvas.box(bridge, left - 0.6, y1, right + 0.6, y2)
        else:
            canvas.box(ctrl_metal, ctrl_x1, y1, x2, y2)
        plan["ctrl"].append((ctrl_metal, (ctrl_x1, y1, x2, y2)))
        ctrl_span += [y1, y2]

        # each unit's control contact up or down to the rail
        for x in in_row:
            box_x1, box_x2 = tile.across(ctrl, row, x)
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
    spine_y2 = max((tile.rows - 1) * unit_h + ctrl[3], max(ctrl_span))
    canvas.box("Metal4", ctrl_x1, spine_y1, ctrl_x2, spine_y2)
    plan["ctrl"].append(("Metal4", (ctrl_x1, spine_y1, ctrl_x2, spine_y2)))


def _ground(canvas, tile, plan):
    buses = tile.buses
    columns, rows = tile.columns, tile.rows
    unit_w, unit_h = tile.unit_w, tile.unit_h
    ring = tile.ring
    row_places = tile.row_places
    total_w = tile.total_w
    left_edge = 0.0
    right_edge = total_w
    if buses.column_metals:
        left_edge = -buses.column_width - CLEAR
        if buses.column_outside:
            right_edge = total_w + CLEAR + buses.column_width
    if buses.ring_copy:
        _ring_copy(canvas, tile.places, unit_w, unit_h, ring, buses.ring_copy)

    # bands along the rings between the rows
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

    # columns at both sides, joined to every band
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

    # bar along the south side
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
    return left_edge, right_edge


def _ports(canvas, drawn, tile, frame, rails, left_edge, right_edge, plan):
    buses = tile.buses
    ctrl = tile.unit.anchors["ctrl"]
    middle_row = (tile.rows - 1) // 2
    feed_y1, feed_y2 = rails[middle_row]
    rail_h = frame.rail_y2 - frame.rail_y1
    if buses.feed == "centre":
        feed_y1 = snap(tile.total_h / 2 - rail_h / 2)
        feed_y2 = feed_y1 + rail_h
    elif buses.feed == "middle" and tile.rows % 2 == 0:
        feed_y1 = snap((rails[0][0] + rails[-1][1]) / 2 - rail_h / 2)
        feed_y2 = feed_y1 + rail_h
    elif buses.feed not in ("row", "middle"):
        raise ValueError(f"unknown feed point {buses.feed!r}")
    plan["feed"] = _feed_landing(canvas, frame, plan, feed_y1, feed_y2, buses.feed_pad)
    feed_metal = buses.feed_metal or frame.spine_high
    if METALS.index(feed_metal) > METALS.index(frame.spine_high):
        # the stack that the TopMetal2 line will land on, so its vias are measured here
        width, height = buses.feed_size
        middle_x = (frame.spine_x1 + frame.spine_x2) / 2
        middle_y = (feed_y1 + feed_y2) / 2
        box = (snap(middle_x - width / 2), snap(middle_y - height / 2),
               snap(middle_x + width / 2), snap(middle_y + height / 2))
        canvas.stack(frame.spine_low, feed_metal, *box)
        canvas.port(drawn, "d", feed_metal, *box)
    else:
        canvas.port(drawn, "d", frame.spine_high, frame.spine_x1, feed_y1, frame.spine_x2,
                    feed_y2)
    canvas.port(drawn, "ctrl", "Metal4", frame.ctrl_x1, ctrl[1], frame.ctrl_x2, ctrl[3])
    _gnd_port(canvas, drawn, buses, tile.places, left_edge, right_edge, tile.ring, tile.unit_w)

    d = _port(drawn, "d")
    plan["d"] = _centre((d[0], d[2]), 0.0, d)
    gnd = [port.box for port in drawn.ports if port.name == "gnd"]
    plan["gnd"] = [_centre((box[0], box[2]), 0.0, box) for box in gnd]



def _feed_landing(canvas, frame, plan, feed_y1, feed_y2, pad=(0.0, 0.0)):
    """TopMetal1 under the line's end, on which TopVia2 lands over the feed point.

    The landing is a pad of the design's size, or of the hub's where that is
    larger, and a feed point on a row's hub with no larger pad lands on the hub
    itself. A pad is grown to meet any hub nearer than the TopMetal1 space,
    because two boxes of one net closer than that fail TM1.b.
    """
    top = frame.spine_high
    middle_y = (feed_y1 + feed_y2) / 2
    hubs = [rail["hub"] for rail in plan["rails"] if top in rail["hub_metals"]]
    row = None
    for rail in plan["rails"]:
        hub = rail["hub"]
        if top in rail["hub_metals"] and hub[1] <= feed_y1 and feed_y2 <= hub[3]:
            row = rail["row"]
            if pad[0] <= hub[2] - hub[0] and pad[1] <= hub[3] - hub[1]:
                return {"box": hub, "metal": top, "drawn": False, "row": row}
    width = max(hub[2] - hub[0] for hub in hubs) if hubs else frame.spine_x2 - frame.spine_x1
    height = max(hub[3] - hub[1] for hub in hubs) if hubs else feed_y2 - feed_y1
    width, height = max(width, pad[0]), max(height, pad[1])
    middle_x = (frame.spine_x1 + frame.spine_x2) / 2
    x1, x2 = snap(middle_x - width / 2), snap(middle_x + width / 2)
    y1, y2 = snap(middle_y - height / 2), snap(middle_y + height / 2)
    for hub in hubs:
        if hub[3] <= y1 and y1 - hub[3] < TOPMETAL1_SPACE:
            y1 = hub[3]
        if y2 <= hub[1] and hub[1] - y2 < TOPMETAL1_SPACE:
            y2 = hub[1]
    canvas.box(top, x1, y1, x2, y2)
    return {"box": (x1, y1, x2, y2), "metal": top, "drawn": True, "row": row}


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
        middle = snap((x1 + x2) / 2)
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
        middle = snap((x1 + x2) / 2)
        canvas.port(drawn, "gnd", "Metal1", x1, y1, x1 + (y2 - y1), y2)
        canvas.port(drawn, "gnd", "Metal1", middle - 0.2, y1, middle + 0.2, y2)
    elif style == "points":
        count = len(bottom) * 2
        pitch = (x2 - x1) / count
        for index in range(count):
            middle = snap(x1 + (index + 0.5) * pitch)
            canvas.port(drawn, "gnd", "Metal1", middle - 0.2, y1, middle + 0.2, y2)
    else:
        raise ValueError(f"unknown gnd label style {style!r}")
