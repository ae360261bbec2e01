# ==============================================================================
# buses.py  analytic model of the shunt array's buses
# ==============================================================================

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# one BLAS thread, so the solved figures do not change with the number of cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

from . import array_cell, canvas, characterise, kit, netlist, unit_cell, wiring
from . import design as design_file

FREQUENCY_HZ = 78e9
EPS0_F_UM    = 8.8541878128e-18
UNIT         = "duris_unit"
ARRAY        = "duris_array_rx"
GENERATOR    = "duris buses"
LATERAL_UM   = 5.0
AGREEMENT    = 0.20

# kit layer names against the Magic technology's plane names
MAGIC_METALS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
                "metal5": "Metal5", "metal6": "TopMetal1", "metal7": "TopMetal2"}
MAGIC_VIAS   = {"via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4",
                "via5": "TopVia1", "via6": "TopVia2", "alldiffcont": "ContIntActiv", "pc": "Cont"}
MAGIC_STYLES = {"nominal": "()", "high": "(hrhc)", "low": "(lrlc)"}


class BusError(wiring.WiringError):
    pass


# ------------------------------------------------------------------------------
# Kit interconnect: ITF stack, Magic wiring variants
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Conductor:
    name: str
    bottom_um: float
    thickness_um: float
    sheet_ohm: float
    around_er: float


@dataclass(frozen=True)
class Stack:
    conductors: dict
    vias: dict
    dielectrics: list

    def metal(self, name):
        if name not in self.conductors:
            metals = [c for c in self.conductors if c.startswith(("Metal", "TopMetal"))]
            raise BusError(f"{name!r} is not a metal of the kit's ITF ({', '.join(metals)})")
        return self.conductors[name]

    def oxide_um(self, height_um):
        """Sum of thickness over permittivity of the dielectrics below height_um."""
        total = 0.0
        for bottom, top, er in self.dielectrics:
            if bottom >= height_um:
                break
            total += (min(top, height_um) - bottom) / er
        return total

    def plate_f_um2(self, metal):
        conductor = self.metal(metal)
        return EPS0_F_UM / self.oxide_um(conductor.bottom_um)

    def shielding(self, metal, gap_um):
        """Part of an edge's fringe left when a metal of the same net faces it at gap_um."""
        return 2 / math.pi * math.atan(gap_um / self.metal(metal).bottom_um)

    def fringe_f_um(self, metal):
        """Fringe of one edge to the substrate, the edge term of Sakurai and Tamaru's
        single-line formula with the stack's mean permittivity."""
        conductor = self.metal(metal)
        height = conductor.bottom_um
        permittivity = EPS0_F_UM * height / self.oxide_um(height)
        return 1.40 * permittivity * (conductor.thickness_um / height) ** 0.222


ITF_LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}\s*$")
ITF_VALUE = re.compile(r"(\w+)\s*=\s*(\S+)")


def itf_path():
    return kit.kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def read_itf(path):
    """Conductors, vias and dielectric slabs of an ITF file, the substrate at height 0.

    Layers are listed from the top. A dielectric takes its thickness, and each
    conductor sits on the dielectric listed below it.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BusError(f"{path}: no ITF file") from None

    layers = []
    vias = {}
    for number, line in enumerate(text.splitlines(), start=1):
        bare = line.split("$", 1)[0].strip()
        if not bare or bare.startswith("TECHNOLOGY"):
            continue
        match = ITF_LINE.match(bare)
        if not match:
            raise BusError(f"{path}:{number}: unread line {bare!r}")
        kind, name, body = match.groups()
        values = dict(ITF_VALUE.findall(body))
        try:
            if kind == "VIA":
                vias[(values["FROM"], values["TO"])] = (name, float(values["RPV"]))
            elif kind == "DIELECTRIC":
                layers.append((kind, name, float(values["THICKNESS"]), float(values["ER"])))
            else:
                layers.append((kind, name, float(values["THICKNESS"]), float(values["RPSQ"])))
        except (KeyError, ValueError) as error:
            raise BusError(f"{path}:{number}: {kind} {name} without a readable {error}") from None

    dielectrics = []
    conductors = {}
    height = 0.0
    for kind, name, thickness, value in reversed(layers):
        if thickness <= 0 or value <= 0:
            raise BusError(f"{path}: {name} has a figure that is not positive")
        if kind == "DIELECTRIC":
            dielectrics.append((height, height + thickness, value))
            height += thickness
        else:
            conductors[name] = [height, thickness, value]
    if not dielectrics or not conductors:
        raise BusError(f"{path}: no dielectric or no conductor")
    for name, (bottom, thickness, sheet) in list(conductors.items()):
        around = next((er for low, top, er in dielectrics if low <= bottom < top), None)
        if around is None:
            raise BusError(f"{path}: {name} sits above every dielectric")
        conductors[name] = Conductor(name, bottom, thickness, sheet, around)
    return Stack(conductors, vias, dielectrics)


def magic_extract_path():
    return kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def read_magic_variants(path):
    """Sheet and cut resistance, plate and fringe of each wiring variant of the
    Magic technology, by kit layer name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BusError(f"{path}: no Magic extraction rules") from None

    found = {variant: {"sheet": {}, "cut": {}, "area": {}, "fringe": {}}
             for variant in MAGIC_STYLES}
    active = []
    for line in lines:
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            listed = " ".join(words[1:]).split(",")
            active = [variant for variant, style in MAGIC_STYLES.items() if style in listed]
            continue
        for variant in active:
            table = found[variant]
            if words[0] == "resist" and len(words) >= 3:
                metal = re.fullmatch(r"\(allm(\d)\)/(metal\d)", words[1])
                if metal and metal.group(2) in MAGIC_METALS:
                    table["sheet"][MAGIC_METALS[metal.group(2)]] = float(words[2]) / 1000
            elif words[0] == "contact" and len(words) >= 3 and words[1] in MAGIC_VIAS:
                table["cut"][MAGIC_VIAS[words[1]]] = float(words[2]) / 1000
            elif words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4 \
                    and words[2] in MAGIC_METALS:
                key = "area" if words[0] == "defaultareacap" else "fringe"
                table[key][MAGIC_METALS[words[2]]] = float(words[3])
    for variant, table in found.items():
        for key, values in table.items():
            if not values:
                raise BusError(f"{path}: no {key} figures in the {variant} wiring variant")
    return found


@dataclass(frozen=True)
class Wiring:
    """Sheet and cut resistance and capacitance factors of one wiring corner."""
    name: str
    variant: str
    scale: float
    sheet: dict
    cut: dict
    area_factor: dict
    fringe_factor: dict
    stack: Stack

    def sheet_ohm(self, metals):
        """Sheet resistance of metals stacked in parallel."""
        for metal in metals:
            if metal not in self.sheet:
                raise BusError(f"the kit's ITF and Magic rules give no sheet resistance "
                               f"for {metal}")
        return 1 / sum(1 / self.sheet[metal] for metal in metals)

    def cut_ohm(self, via):
        if via not in self.cut:
            raise BusError(f"the kit's ITF and Magic rules give no resistance for {via}")
        return self.cut[via]


def wiring_corner(stack, magic_variants, variant, scale, name=None):
    """ITF figures with the Magic variant's change over its nominal, times scale."""
    nominal = magic_variants["nominal"]
    chosen = magic_variants[variant]
    sheet, cut, area, fringe = {}, {}, {}, {}
    for metal, conductor in stack.conductors.items():
        if metal not in nominal["sheet"]:
            continue
        sheet[metal] = conductor.sheet_ohm * chosen["sheet"][metal] / nominal["sheet"][metal] * scale
        area[metal] = chosen["area"].get(metal, 1.0) / nominal["area"].get(metal, 1.0)
        fringe[metal] = chosen["fringe"].get(metal, 1.0) / nominal["fringe"].get(metal, 1.0)
    for (lower, upper), (via, ohms) in stack.vias.items():
        if via in nominal["cut"]:
            cut[via] = ohms * chosen["cut"][via] / nominal["cut"][via] * scale
    return Wiring(name or variant, variant, scale, sheet, cut, area, fringe, stack)


def wiring_corners(config, stack=None, magic_variants=None):
    """The wiring corners of make wiring, with the sign-off corners' temperatures."""
    stack = stack or read_itf(itf_path())
    magic_variants = magic_variants or read_magic_variants(magic_extract_path())
    found = {}
    for name, device_corner, variant in wiring.CORNERS:
        scale = 1.0 if variant == "nominal" else kit.wiring_scale(config.corners[device_corner].temp)
        found[name] = (device_corner, wiring_corner(stack, magic_variants, variant, scale, name))
    return found


# ------------------------------------------------------------------------------
# Tile geometry from the array compiler
# ------------------------------------------------------------------------------

def draw_plan(design, units):
    """Bus plan of an array of units as array_cell draws it."""
    layout = canvas.new_layout()
    unit = unit_cell.draw_unit(layout, design)
    drawn = array_cell.draw_array(layout, unit, units, ARRAY, array_cell.Buses.from_design(design))
    box = drawn.cell.bbox().to_dtype(layout.dbu)
    return {**drawn.anchors["plan"], "box": (box.left, box.bottom, box.right, box.top)}


# ------------------------------------------------------------------------------
# Capacitance of the drain buses
# ------------------------------------------------------------------------------

def _region(boxes):
    import klayout.db as db
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(canvas.nm(x1), canvas.nm(y1), canvas.nm(x2), canvas.nm(y2)))
    return region.merged()


def _area_um2(region):
    return region.area() * canvas.DBU ** 2


def _perimeter_um(region):
    return region.perimeter() * canvas.DBU


def drain_shapes(plan):
    """Drain bus boxes by metal, each with the drain node it loads."""
    shapes = []
    for index, record in enumerate(plan["units"]):
        for metal, box in record["shapes"]:
            shapes.append((metal, box, ("drain", index)))
    for rail in plan["rails"]:
        for metal in plan["rail_metals"]:
            shapes.append((metal, rail["box"], ("rail", rail["row"])))
        for metal in rail["hub_metals"]:
            shapes.append((metal, rail["hub"], ("hub", rail["row"])))
    for metal in plan["spine_metals"]:
        shapes.append((metal, plan["spine"], ("spine",)))
    feed = plan.get("feed")
    if feed and feed["drawn"]:
        shapes.append((feed["metal"], feed["box"], ("spine",)))
    return shapes


def ground_shapes(plan):
    """Ground and control boxes by metal, all at AC ground."""
    ground = plan["ground"]
    shapes = []
    if ground["bar"]:
        shapes += [(metal, ground["bar"]) for metal in ground["bar_metals"]]
    for column in ground["columns"]:
        shapes += [(metal, column) for metal in ground["column_metals"]]
    shapes += plan.get("ctrl", [])
    return shapes


def _facing(first, second):
    """Facing length and gap of two boxes side by side, or None."""
    ax1, ay1, ax2, ay2 = first
    bx1, by1, bx2, by2 = second
    overlap_x = min(ax2, bx2) - max(ax1, bx1)
    overlap_y = min(ay2, by2) - max(ay1, by1)
    if overlap_x > 0 and overlap_y <= 0:
        return overlap_x, -overlap_y
    if overlap_y > 0 and overlap_x <= 0:
        return overlap_y, -overlap_x
    return None


def _shielded_um(region, metal, stack):
    """Edge length lost to same-net metal facing it within LATERAL_UM."""
    import klayout.db as db
    lost = 0.0
    for pair in region.space_check(canvas.nm(LATERAL_UM), False, db.Metrics.Projection).each():
        length = (pair.first.length() + pair.second.length()) * canvas.DBU
        lost += length * (1 - stack.shielding(metal, pair.distance() * canvas.DBU))
    return lost


def bus_capacitance(plan, wiring_at):
    """Capacitance of the drain buses to ground in F, total and by loaded node.

    Plate is taken over the part of each metal that no lower drain metal
    covers, and fringe on every edge of each metal, as Magic counts it. An edge
    that faces drain metal on its own layer within 5 um keeps only part of its
    fringe, and one that faces ground metal there gains a parallel-plate side
    term. The units' own drain bars are taken out, because the unit table
    holds them.
    """
    stack = wiring_at.stack
    shapes = drain_shapes(plan)
    bars = [record["drain_bar"] for record in plan["units"]]

    by_metal = {}
    below = _region([])
    for metal in canvas.METALS:
        own = [box for shape_metal, box, _ in shapes if shape_metal == metal]
        unit_own = bars if metal == "Metal2" else []
        if not own:
            below = below + _region(unit_own)
            continue
        with_units = _region(own + unit_own)
        units_only = _region(unit_own)
        area = _area_um2(with_units - below) - _area_um2(units_only - below)
        perimeter = _perimeter_um(with_units) - _perimeter_um(units_only)
        shielded = _shielded_um(with_units, metal, stack) - _shielded_um(units_only, metal, stack)
        plate = stack.plate_f_um2(metal) * wiring_at.area_factor[metal]
        fringe = stack.fringe_f_um(metal) * wiring_at.fringe_factor[metal]
        by_metal[metal] = plate * area + fringe * (perimeter - shielded)
        below = below + with_units

    side = 0.0
    for metal, box, _ in shapes:
        conductor = stack.metal(metal)
        for other_metal, other in ground_shapes(plan):
            if other_metal != metal:
                continue
            facing = _facing(box, other)
            if facing and 0 < facing[1] <= LATERAL_UM:
                length, gap = facing
                side += EPS0_F_UM * conductor.around_er * conductor.thickness_um / gap * length
    total = sum(by_metal.values()) + side

    # each node takes a share in proportion to its own shapes' unmerged area and edges
    weights = {}
    for metal, box, node in shapes:
        x1, y1, x2, y2 = box
        weight = stack.plate_f_um2(metal) * (x2 - x1) * (y2 - y1) \
            + stack.fringe_f_um(metal) * 2 * ((x2 - x1) + (y2 - y1))
        weights[node] = weights.get(node, 0.0) + weight
    scale = total / sum(weights.values())
    loads = {node: weight * scale for node, weight in weights.items()}
    return {"total_f": total, "side_f": side, "by_metal_f": by_metal, "loads_f": loads}


# ------------------------------------------------------------------------------
# Resistive network
# ------------------------------------------------------------------------------

class Network:
    """Branches between named nodes; a branch of no resistance joins its two nodes."""

    def __init__(self):
        self.keys = {}
        self.joined = []
        self.branches = []

    def _see(self, key):
        self.keys.setdefault(key, len(self.keys))

    def add(self, first, second, admittance, kind):
        if first == second:
            return
        if not (admittance != 0 and numpy.isfinite(admittance)):
            raise BusError(f"branch {kind} between {first} and {second} has admittance "
                           f"{admittance}")
        self._see(first)
        self._see(second)
        self.branches.append((first, second, admittance, kind))

    def resistor(self, first, second, ohms, kind):
        if ohms <= 0:
            self._see(first)
            self._see(second)
            self.joined.append((first, second))
        else:
            self.add(first, second, 1 / ohms, kind)

    def ohms(self, first, second, kind):
        """Resistance of the one branch of kind between two nodes."""
        found = [value for a, b, value, branch in self.branches
                 if branch == kind and {a, b} == {first, second}]
        if len(found) != 1:
            raise BusError(f"{len(found)} {kind} branches between {first} and {second}")
        return 1 / found[0]

    def _groups(self, short):
        parent = {key: key for key in self.keys}

        def root(key):
            while parent[key] != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        pairs = list(self.joined) + [(a, b) for a, b, _, kind in self.branches if kind in short]
        for first, second in pairs:
            parent[root(first)] = root(second)
        return root

    def admittance(self, port, ground, short=()):
        """Admittance into port against ground, with the branch kinds in short taken as
        shorts. Nodes that no branch ties to ground are left out."""
        root = self._groups(short)
        branches = [(root(a), root(b), value) for a, b, value, kind in self.branches
                    if kind not in short and root(a) != root(b)]
        reach = {root(ground)}
        grown = True
        while grown:
            grown = False
            for first, second, _ in branches:
                if (first in reach) != (second in reach):
                    reach |= {first, second}
                    grown = True
        if root(port) not in reach:
            raise BusError("the bus network is not connected from d to gnd")
        index = {key: number for number, key in enumerate(sorted(reach - {root(ground)},
                                                                  key=self.keys.get))}
        matrix = numpy.zeros((len(index), len(index)), dtype=complex)
        for first, second, value in branches:
            for one, other in ((first, second), (second, first)):
                if one in index:
                    matrix[index[one], index[one]] += value
                    if other in index:
                        matrix[index[one], index[other]] -= value
        source = numpy.zeros(len(index), dtype=complex)
        source[index[root(port)]] = 1.0
        voltage = numpy.linalg.solve(matrix, source)
        return 1 / voltage[index[root(port)]]


def _path_cuts(lower_metals, upper_metals):
    """Cut layers a current crosses from the top of one stack to the bottom of another."""
    low = max(canvas.METALS.index(metal) for metal in lower_metals)
    high = min(canvas.METALS.index(metal) for metal in upper_metals)
    if low > high:
        low, high = high, low
    return [canvas.CUT_ABOVE[canvas.METALS[index]] for index in range(low, high)]


def _rail_length(x_first, x_second, hub):
    """Length of rail between two points that the hub does not cover."""
    low, high = sorted((x_first, x_second))
    covered = max(0.0, min(high, hub[2]) - max(low, hub[0]))
    return (high - low) - covered


def _add_unit(network, mesh, drain, record, unit_core):
    """The unit's device as equal branches from its drain to each source end on the ring."""
    ends = record["sources"]
    for point in ends:
        network.add(drain, mesh.node_at(point), unit_core / len(ends), "unit")


def lone_unit(plan):
    """The first unit of a plan on its own, with its ring and its own gnd label."""
    record = plan["units"][0]
    x0, y0 = record["origin"]
    moved = dict(record, origin=(0.0, 0.0), row=0,
                 gnd=(record["gnd"][0] - x0, record["gnd"][1] - y0),
                 sources=[(x - x0, y - y0) for x, y in record["sources"]])
    unit_w = plan["unit_size"][0]
    ground = {"bar": None, "bar_metals": (), "columns": [], "column_metals": (),
              "column_landing": 0.0, "band_metals": (), "band_half": 0.0,
              "edges": (0.0, unit_w), "tile": (0.0, unit_w), "clear": 0.0}
    return {"units": [moved], "unit_size": plan["unit_size"], "ring": plan["ring"],
            "ring_contacts": plan["ring_contacts"], "grid": (1, 1), "ground": ground,
            "gnd": [moved["gnd"]]}


def core_admittance(plan, wiring_at, unit_admittance):
    """Device admittance that, behind the unit's own ring to its gnd label, gives
    the unit's measured admittance."""
    alone = lone_unit(plan)
    target = 1 / unit_admittance
    core = target
    for _ in range(6):
        network = Network()
        mesh = GroundMesh(alone, wiring_at)
        _add_unit(network, mesh, "drain", alone["units"][0], 1 / core)
        gnd = mesh.node_at(alone["gnd"][0])
        mesh.build(network)
        core -= 1 / network.admittance("drain", gnd) - target
    if core.real <= 0:
        raise BusError(f"the unit's own ring takes more than its {target.real:.3g} Ohm")
    return 1 / core


def build_network(plan, wiring_at, unit_core, loads=None):
    """Nodal network of the array: drain buses, units and ground mesh."""
    network = Network()

    # spine, with the d port on it
    spine = plan["spine"]
    spine_sheet = wiring_at.sheet_ohm(plan["spine_metals"])
    spine_w = spine[2] - spine[0]
    stops = {rail["row"]: (rail["box"][1] + rail["box"][3]) / 2 for rail in plan["rails"]}
    points = sorted([(y, ("spine", row)) for row, y in stops.items()]
                    + [(plan["d"][1], "d")], key=lambda point: point[0])
    for (y1, first), (y2, second) in zip(points, points[1:]):
        network.resistor(first, second, spine_sheet * (y2 - y1) / spine_w, "spine")

    # hubs and rails
    rail_sheet = wiring_at.sheet_ohm(plan["rail_metals"])
    centre_x = (spine[0] + spine[2]) / 2
    cuts = _path_cuts(plan["rail_metals"], plan["spine_metals"])
    for rail in plan["rails"]:
        row = rail["row"]
        hub_ohm = sum(wiring_at.cut_ohm(via) / rail["hub_cuts"][via] for via in cuts)
        network.resistor(("spine", row), ("rail", row, centre_x), hub_ohm, "hub")
        height = rail["box"][3] - rail["box"][1]
        xs = sorted({centre_x} | {record["drain"][0] for record in plan["units"]
                                   if record["row"] == row})
        for x1, x2 in zip(xs, xs[1:]):
            length = _rail_length(x1, x2, rail["hub"])
            network.resistor(("rail", row, x1), ("rail", row, x2),
                             rail_sheet * length / height, "rail")

    # landings and units
    mesh = GroundMesh(plan, wiring_at)
    for index, record in enumerate(plan["units"]):
        drain = ("drain", index)
        landing_ohm = sum(wiring_at.cut_ohm(via) / count for via, count in record["cuts"].items())
        network.resistor(("rail", record["row"], record["drain"][0]), drain, landing_ohm,
                         "landing")
        _add_unit(network, mesh, drain, record, unit_core)

    # Magic takes the first gnd label's text as the port
    gnd = mesh.node_at(plan["gnd"][0])
    mesh.build(network)

    # bus capacitance to ground, at the node each part loads
    if loads:
        omega = 2 * math.pi * FREQUENCY_HZ
        for node, farads in loads.items():
            if node[0] == "rail":
                row = node[1]
                targets = [key for key in network.keys if key[0] == "rail" and key[1] == row]
            elif node[0] == "hub":
                targets = [("rail", node[1], centre_x)]
            elif node[0] == "spine":
                targets = [key for key in network.keys if key[0] == "spine" or key == "d"]
            else:
                targets = [node]
            for target in targets:
                network.add(target, gnd, 1j * omega * farads / len(targets), "bus_c")
    return network, gnd


class GroundMesh:
    """Metal1 ring mesh, bands, ground bar and edge columns, as lines between nodes.

    The units' rings abut, so their ptap is one region, which Magic extracts as
    one node with no resistance. Each ring reaches it through its contacts.
    """

    def __init__(self, plan, wiring_at):
        self.plan = plan
        self.wiring = wiring_at
        self.unit_w, self.unit_h = plan["unit_size"]
        self.ring = plan["ring"]
        self.rows = plan["grid"][1]
        self.extra = {}

    def line_of(self, y):
        index = round(y / self.unit_h)
        if abs(y - index * self.unit_h) > self.unit_h / 4 and y > 0:
            raise BusError(f"ground point at y = {y:.3f} um is on no ring row")
        return max(0, min(self.rows, index))

    def node_at(self, point):
        x, y = point
        line = self.line_of(y)
        self.extra.setdefault(line, set()).add(round(x, 4))
        return ("mesh", line, round(x, 4))

    def _units_at(self, row):
        return [record["origin"][0] for record in self.plan["units"] if record["row"] == row]

    def _band(self, line):
        ground = self.plan["ground"]
        near = self._units_at(line - 1) + self._units_at(line)
        tile_left, tile_right = ground["tile"]
        left, right = min(near), max(near) + self.unit_w
        if math.isclose(left, tile_left):
            left = ground["edges"][0]
        if math.isclose(right, tile_right, abs_tol=1e-6):
            right = ground["edges"][1]
        return left, right

    def _metal1_width(self, line, x):
        """Height of Metal1 across the line at x, over the union of rings and band."""
        y = line * self.unit_h
        spans = []
        for row, low, high in ((line - 1, y - self.ring, y), (line, y, y + self.ring)):
            if any(origin <= x <= origin + self.unit_w for origin in self._units_at(row)):
                spans.append((low, high))
        ground = self.plan["ground"]
        left, right = self._band(line)
        half = ground["band_half"]
        if ground["band_metals"] and left <= x <= right:
            spans.append((y - half if line else y, y + half if line < self.rows else y))
        if line == 0 and ground["bar"] and ground["bar"][0] <= x <= ground["bar"][2]:
            spans.append((ground["bar"][1], 0.0))
        return _union_length(spans)

    def build(self, network):
        """Add the mesh's branches, once every point on it is known."""
        sheet_m1 = self.wiring.sheet["Metal1"]
        ground = self.plan["ground"]
        bar_upper = [metal for metal in ground["bar_metals"] if metal != "Metal1"]
        column_x = [(column[0] + column[2]) / 2 for column in ground["columns"]]
        column_top = ground["columns"][0][3] if ground["columns"] else 0.0
        on_line = {}

        for line in range(self.rows + 1):
            y = line * self.unit_h
            xs = set(self.extra.get(line, ()))
            for row in (line - 1, line):
                for origin in self._units_at(row):
                    xs |= {round(origin, 4), round(origin + self.unit_w, 4)}
            left, right = self._band(line)
            reaches = ground["columns"] and y <= column_top + 1e-6 and \
                math.isclose(left, ground["edges"][0]) and math.isclose(right, ground["edges"][1])
            if reaches or line == 0:
                xs |= {round(x, 4) for x in column_x}
                xs |= {round(edge, 4) for column in ground["columns"] for edge in column[::2]}
            xs = sorted(xs)
            on_line[line] = xs
            for x1, x2 in zip(xs, xs[1:]):
                middle = (x1 + x2) / 2
                conductance = self._metal1_width(line, middle) / sheet_m1
                if line == 0 and ground["bar"] and ground["bar"][0] <= middle <= ground["bar"][2]:
                    height = ground["bar"][3] - ground["bar"][1]
                    conductance += sum(height / self.wiring.sheet[m] for m in bar_upper)
                elif line and any(column[0] <= middle <= column[2] for column in ground["columns"]):
                    # the band meets the column in a stack of every column metal
                    height = 2 * ground["column_landing"]
                    conductance += sum(height / self.wiring.sheet[m]
                                       for m in ground["column_metals"] if m != "Metal1")
                if conductance <= 0:
                    continue
                network.resistor(("mesh", line, x1), ("mesh", line, x2),
                                 (x2 - x1) / conductance, "ground")

        # ring sides between rows, each unit's left and right side
        for record in self.plan["units"]:
            x = record["origin"][0]
            line = record["row"]
            for side in (x, x + self.unit_w):
                network.resistor(("mesh", line, round(side, 4)),
                                 ("mesh", line + 1, round(side, 4)),
                                 sheet_m1 * self.unit_h / self.ring, "ground")

        # ring contacts to the shared ptap, a quarter of them on each side
        contact_ohm = self.wiring.cut_ohm("ContIntActiv")
        share = self.plan["ring_contacts"] / 4
        for record in self.plan["units"]:
            x = record["origin"][0]
            line = record["row"]
            groups = []
            for side_line in (line, line + 1):
                keys = [key for key in on_line[side_line] if x - 1e-6 <= key <= x + self.unit_w + 1e-6]
                groups.append([((side_line, key), share / len(keys)) for key in keys])
            for side_x in (x, x + self.unit_w):
                groups.append([((line, round(side_x, 4)), share / 2),
                               ((line + 1, round(side_x, 4)), share / 2)])
            for group in groups:
                for (side_line, key), count in group:
                    network.resistor(("mesh", side_line, key), "ptap", contact_ohm / count,
                                     "ground")

        # edge columns, from the bar up to the last full row
        if ground["columns"]:
            column_sheet = self.wiring.sheet_ohm(ground["column_metals"])
            width = ground["columns"][0][2] - ground["columns"][0][0]
            lines = [line for line in range(self.rows + 1)
                     if line * self.unit_h <= column_top + 1e-6]
            for x in column_x:
                key = round(x, 4)
                for first, second in zip(lines, lines[1:]):
                    network.resistor(("mesh", first, key), ("mesh", second, key),
                                     column_sheet * self.unit_h / width, "ground")


def _union_length(spans):
    total = 0.0
    end = -math.inf
    for low, high in sorted(spans):
        if high <= end:
            continue
        total += high - max(low, end)
        end = high
    return total


# ------------------------------------------------------------------------------
# Array figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class UnitFigures:
    """One unit at one corner at 78 GHz: its on-state impedance, and Coff with its
    series resistance when off."""
    ron_ohm: float
    xon_ohm: float
    coff_f: float
    rser_off_ohm: float

    def on(self):
        return 1 / complex(self.ron_ohm, self.xon_ohm)

    def off(self):
        omega = 2 * math.pi * FREQUENCY_HZ
        susceptance = omega * self.coff_f
        root = 1 - 4 * (susceptance * self.rser_off_ohm) ** 2
        if root <= 0:
            raise BusError(f"unit Coff {self.coff_f:.3g} F and series {self.rser_off_ohm:.3g} Ohm "
                           "describe no series RC")
        reactance = (-1 - math.sqrt(root)) / (2 * susceptance)
        return 1 / complex(self.rser_off_ohm, reactance)


def unit_from_table(row):
    """Unit figures from a unit-table row, the off state from Goff and Coff."""
    omega = 2 * math.pi * FREQUENCY_HZ
    admittance = complex(row["goff_us"] * 1e-6, omega * row["coff_ff"] * 1e-15)
    return UnitFigures(row["ron_rf_ohm"], row["xon_ohm"], row["coff_ff"] * 1e-15,
                       (1 / admittance).real)


def ring_tie(unit, tie):
    """The unit as it sits in an array, its body held by the abutting rings: the
    change that tying every finger's body to gnd makes in the lone unit."""
    omega = 2 * math.pi * FREQUENCY_HZ
    on = 1 / unit.on() + complex(tie["ron_rf_ohm"], tie["xon_ohm"])
    off = unit.off() + complex(tie["goff_us"] * 1e-6, omega * tie["coff_ff"] * 1e-15)
    if on.real <= 0 or off.real <= 0 or off.imag <= 0:
        raise BusError(f"the ring tie {tie} leaves no unit")
    return UnitFigures(on.real, on.imag, off.imag / omega, (1 / off).real)


TIE_FIGURES = ("ron_rf_ohm", "xon_ohm", "goff_us", "coff_ff")


def ring_ties(table, corners):
    """Tied less lone extracted unit on the RF model, at each corner's process and
    nominal wiring."""
    found = {}
    for name, (device_corner, _) in corners.items():
        pair = {}
        for wiring_name in ("nominal", "tied"):
            chosen = [row for row in table if row["variant"] == "base" and row["view"] == "unit"
                      and row["process"] == device_corner and row["condition"] == device_corner
                      and row["wiring"] == wiring_name
                      and row["model"] == characterise.SIZED_MODEL]
            if len(chosen) != 1:
                raise BusError(f"the unit table holds {len(chosen)} {wiring_name} rows of the "
                               f"unit at {device_corner}, not one")
            pair[wiring_name] = chosen[0]
        found[name] = {key: pair["tied"][key] - pair["nominal"][key] for key in TIE_FIGURES}
    return found


def unit_from_wiring(row):
    """Unit figures from a row of make wiring's measurement."""
    return UnitFigures(row["ron_ohm_extracted"], row["xon_ohm_extracted"],
                       row["coff_f_extracted"], row["rser_off_ohm_extracted"])


def array_figures(plan, wiring_at, unit, placed=None):
    """Ron, Coff and off-state series resistance of the array, and of its units
    alone; placed is the unit as it sits in the array, whose change over the lone
    unit counts as the buses'."""
    count = len(plan["units"])
    placed = placed or unit
    capacitance = bus_capacitance(plan, wiring_at)
    on, gnd = build_network(plan, wiring_at, core_admittance(plan, wiring_at, placed.on()),
                            capacitance["loads_f"])
    off, _ = build_network(plan, wiring_at, core_admittance(plan, wiring_at, placed.off()),
                           capacitance["loads_f"])
    y_on = on.admittance("d", gnd)
    y_off = off.admittance("d", gnd)
    omega = 2 * math.pi * FREQUENCY_HZ
    figures = {
        "units": count,
        "ron_ohm": (1 / y_on).real,
        "xon_ohm": (1 / y_on).imag,
        "coff_f": y_off.imag / omega,
        "rser_off_ohm": (1 / y_off).real,
        "units_ron_ohm": unit.ron_ohm / count,
        "units_coff_f": unit.coff_f * count,
        "units_rser_off_ohm": unit.rser_off_ohm / count,
        "bus_c_f": capacitance["total_f"],
        "bus_side_c_f": capacitance["side_f"],
        "bus_c_by_metal_f": capacitance["by_metal_f"],
    }
    for kinds, name in ((("ground",), "drain_only"), (("spine", "hub", "rail", "landing"),
                                                     "ground_only")):
        figures[f"ron_{name}_ohm"] = (1 / on.admittance("d", gnd, short=kinds)).real
    for key in ("ron_ohm", "coff_f", "rser_off_ohm"):
        figures[f"bus_{key}"] = figures[key] - figures[f"units_{key}"]
    figures["bus_ron_drain_ohm"] = figures["ron_ohm"] - figures["ron_ground_only_ohm"]
    figures["bus_ron_ground_ohm"] = figures["ron_ohm"] - figures["ron_drain_only_ohm"]
    return figures


# ------------------------------------------------------------------------------
# Extracted arrays of other sizes
# ------------------------------------------------------------------------------

def sized(design, units):
    return design_file.with_units(design, units, units)


def comparison_sizes(design):
    """The sizing's RX unit count, half of it and twice it."""
    units = design["array.rx.units"]
    return sorted({max(1, round(units / 2)), units, 2 * units})


def draw_size(design, units, folder, source):
    """Schematics, layouts and extraction set-up of the unit and an array of units."""
    folder = Path(folder)
    for part in ("cells", "gds"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    (folder / "array.toml").write_text(wiring.local_config([UNIT, ARRAY]))
    changed = sized(design, units)
    cells = netlist.render(changed, source, branches=False)
    for cell in (UNIT, ARRAY):
        (folder / "cells" / f"{cell}.spice").write_text(cells[cell])
    layout = canvas.new_layout()
    unit = unit_cell.draw_unit(layout, changed)
    array = array_cell.draw_array(layout, unit, units, ARRAY, array_cell.Buses.from_design(changed))
    canvas.write_cell(layout, unit.cell, folder / "gds" / f"{UNIT}.gds")
    canvas.write_cell(layout, array.cell, folder / "gds" / f"{ARRAY}.gds")
    return array.anchors["plan"]


def measure_size(config, folder, jobs):
    """make wiring's figures of the unit and the array drawn under folder."""
    folder = Path(folder).resolve()
    local = wiring.Config(folder / "array.toml", str(folder / "cells" / "{cell}.spice"),
                          str(folder / "gds" / "{cell}.gds"), config.corners)
    figures = wiring.measure(local, folder / "wiring", cells=(UNIT, ARRAY), jobs=jobs)
    return {(row["cell"], row["corner"]): row for row in wiring.rows(figures, (UNIT, ARRAY))}


# ------------------------------------------------------------------------------
# Model against extraction
# ------------------------------------------------------------------------------

# bus shares judged at tt and ss_high, with ff_low shown beside them
COMPARED = ("tt", "ss_high")
SHOWN    = ("tt", "ss_high", "ff_low")
COLUMNS = [
    ("units", int), ("corner", str), ("devices", str), ("wiring", str),
    ("ron_bus_model_ohm", float), ("ron_bus_extracted_ohm", float), ("ron_bus_error_pct", float),
    ("coff_bus_model_ff", float), ("coff_bus_extracted_ff", float), ("coff_bus_error_pct", float),
    ("ron_model_ohm", float), ("ron_extracted_ohm", float),
    ("coff_model_ff", float), ("coff_extracted_ff", float),
    ("rser_off_model_ohm", float), ("rser_off_extracted_ohm", float),
]


def published(value):
    """value to the 4 significant figures of the committed tables."""
    return float(f"{value:.4g}")


def compare_row(units, corner, unit_row, array_row, model):
    """Model and extraction side by side, each bus share over units alone.

    sign-off's extraction moves the array's figures by about 1e-7 from run to
    run, and a share is a small difference of two of them, so the shares are
    taken from the extracted figures at the 4 figures that the tables publish.
    """
    unit = unit_from_wiring({key: published(value) if key.endswith("_extracted") else value
                             for key, value in unit_row.items()})
    array_row = {key: published(value) if key.endswith("_extracted") else value
                 for key, value in array_row.items()}
    ron_bus = array_row["ron_ohm_extracted"] - unit.ron_ohm / units
    coff_bus = array_row["coff_f_extracted"] - unit.coff_f * units
    if ron_bus <= 0 or coff_bus <= 0:
        raise BusError(f"{units} units at {corner}: the extracted bus share is not positive "
                       f"({ron_bus:.4g} Ohm, {coff_bus * 1e15:.4g} fF)")
    return {
        "units": units, "corner": corner, "devices": array_row["devices"],
        "wiring": array_row["wiring"],
        "ron_bus_model_ohm": model["bus_ron_ohm"], "ron_bus_extracted_ohm": ron_bus,
        "ron_bus_error_pct": 100 * (model["bus_ron_ohm"] / ron_bus - 1),
        "coff_bus_model_ff": model["bus_coff_f"] * 1e15, "coff_bus_extracted_ff": coff_bus * 1e15,
        "coff_bus_error_pct": 100 * (model["bus_coff_f"] / coff_bus - 1),
        "ron_model_ohm": model["ron_ohm"], "ron_extracted_ohm": array_row["ron_ohm_extracted"],
        "coff_model_ff": model["coff_f"] * 1e15,
        "coff_extracted_ff": array_row["coff_f_extracted"] * 1e15,
        "rser_off_model_ohm": model["rser_off_ohm"],
        "rser_off_extracted_ohm": array_row["rser_off_ohm_extracted"],
    }


def misses(table, limit=AGREEMENT):
    """Rows at the compared corners where a bus share is off by more than limit."""
    found = []
    for row in table:
        for figure in ("ron", "coff"):
            error = row[f"{figure}_bus_error_pct"]
            if row["corner"] in COMPARED and abs(error) > 100 * limit:
                found.append((row["units"], row["corner"], figure, error))
    return found


def csv_text(table, source):
    return wiring.typed_csv(table, COLUMNS, f"Generated by {GENERATOR} --compare from {source}")


def read_csv(path):
    """Rows of a comparison table as csv_text writes it."""
    rows = wiring.read_typed_csv(path, COLUMNS, GENERATOR, "comparison table", BusError)
    for row in rows:
        del row["where"]
    return rows


def compare(design, config, sizes, out, jobs, source, ties):
    """Bus model and extraction of arrays of each size, at every wiring corner;
    the model's units carry the ring tie, and the extracted bus share is taken
    over the lone units."""
    corners = wiring_corners(config)
    table = []
    # the kit's PCells load badly from several threads, so each size is drawn in turn
    for units in sizes:
        folder = Path(out) / f"units_{units}"
        print(f"buses: {units} units, drawing and extracting", flush=True)
        plan = draw_size(design, units, folder, source)
        measured = measure_size(config, folder, jobs)
        for corner in SHOWN:
            wiring_at = corners[corner][1]
            unit_row = measured[(UNIT, corner)]
            model = array_figures(plan, wiring_at, unit_from_wiring(unit_row),
                                  ring_tie(unit_from_wiring(unit_row), ties[corner]))
            table.append(compare_row(units, corner, unit_row, measured[(ARRAY, corner)], model))
    return table


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def unit_rows(table, corners):
    """The base unit's extracted table row on the RF model for each wiring corner."""
    found = {}
    for name, (device_corner, wiring_at) in corners.items():
        chosen = [row for row in table if row["variant"] == "base" and row["view"] == "unit"
                  and row["process"] == device_corner and row["condition"] == device_corner
                  and row["wiring"] == wiring_at.variant
                  and row["model"] == characterise.SIZED_MODEL]
        if len(chosen) != 1:
            raise BusError(f"the unit table holds {len(chosen)} rows of the unit at {name}, "
                           "not one")
        found[name] = chosen[0]
    return found


def model_table(design, config, unit_table, units):
    plan = draw_plan(sized(design, units), units)
    corners = wiring_corners(config)
    rows = unit_rows(unit_table, corners)
    ties = ring_ties(unit_table, corners)
    found = {}
    for name, (device_corner, wiring_at) in corners.items():
        unit = unit_from_table(rows[name])
        found[name] = array_figures(plan, wiring_at, unit, ring_tie(unit, ties[name]))
        found[name]["devices"] = device_corner
        found[name]["wiring"] = wiring_at.variant
    return found


def text_model(found, units):
    lines = [f"array of {units} units at {FREQUENCY_HZ / 1e9:g} GHz, units from the unit table "
             "plus the bus model",
             f"  {'corner':<9}{'Ron':>8}{'bus':>8}{'drain':>8}{'ground':>8}"
             f"{'Coff fF':>9}{'bus fF':>8}{'Rser off':>10}"]
    for name, figures in found.items():
        lines.append(f"  {name:<9}{figures['ron_ohm']:>8.3f}{figures['bus_ron_ohm']:>8.3f}"
                     f"{figures['bus_ron_drain_ohm']:>8.3f}{figures['bus_ron_ground_ohm']:>8.3f}"
                     f"{figures['coff_f'] * 1e15:>9.2f}{figures['bus_coff_f'] * 1e15:>8.2f}"
                     f"{figures['rser_off_ohm']:>10.3f}")
    return "\n".join(lines)


def text_compare(table):
    lines = ["bus share of the array, model against extraction (make wiring's measurement)",
             f"  {'units':>5} {'corner':<9}{'Ron model':>10}{'extracted':>10}{'error':>8}"
             f"{'Coff model':>11}{'extracted':>10}{'error':>8}"]
    for row in table:
        lines.append(f"  {row['units']:>5} {row['corner']:<9}{row['ron_bus_model_ohm']:>10.4f}"
                     f"{row['ron_bus_extracted_ohm']:>10.4f}{row['ron_bus_error_pct']:>+7.1f}%"
                     f"{row['coff_bus_model_ff']:>11.2f}{row['coff_bus_extracted_ff']:>10.2f}"
                     f"{row['coff_bus_error_pct']:>+7.1f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris buses")
    parser.add_argument("design")
    parser.add_argument("--units", type=int, default=None)
    parser.add_argument("--sizing", default=design_file.SIZING)
    parser.add_argument("--signoff", default="signoff/spdt.toml")
    parser.add_argument("--unit-table", default="build/unit/unit_table.csv")
    parser.add_argument("--compare", action="store_true")
    parser.add_argument("--sizes", default=None)
    parser.add_argument("--out", default="build/buses")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        # the sizing is read only where no count is given
        given = args.sizes if args.compare else args.units
        if given is None:
            design = design_file.load_sized(args.design, args.sizing, geometry=False)
        else:
            design = design_file.load(args.design)
            if Path(args.sizing).exists():
                plan = design_file.read_plan(args.sizing, design.name)
                if plan is not None:
                    design = design_file.with_plan(design, plan)
        config = wiring.read_config(args.signoff)
        if args.compare:
            target = out / "compare.csv"
            target.unlink(missing_ok=True)
            if args.sizes:
                sizes = sorted({int(size) for size in args.sizes.split(",")})
            else:
                sizes = comparison_sizes(design)
            jobs = args.jobs or len(os.sched_getaffinity(0))
            ties = ring_ties(characterise.read_csv(args.unit_table), wiring_corners(config))
            table = compare(design, config, sizes, out, jobs, args.design, ties)
            target.write_text(csv_text(table, args.design))
            print(text_compare(table))
            for units, corner, figure, error in misses(table):
                print(f"buses: miss, {units} units at {corner}: bus {figure} off by {error:+.1f} % "
                      f"against {100 * AGREEMENT:g} %")
            return 0
        units = design["array.rx.units"] if args.units is None else args.units
        if units < 1:
            raise BusError(f"--units {units} is below 1")
        unit_table = characterise.read_csv(args.unit_table)
        found = model_table(design, config, unit_table, units)
    except (BusError, wiring.WiringError, characterise.CharacteriseError,
            design_file.DesignError, kit.KitError, ValueError) as error:
        print(f"buses: {error}", file=sys.stderr)
        return 2
    report = {"generator": GENERATOR, "design": design.name, "units": units,
              "frequency_hz": FREQUENCY_HZ, "corners": found}
    (out / f"model_{units}.json").write_text(json.dumps(report, indent=2) + "\n")
    print(text_model(found, units))
    return 0


if __name__ == "__main__":
    sys.exit(main())
