#!/usr/bin/env python3
# ==============================================================================
# taps.py  closed ptap ring around every NMOS active
# ==============================================================================

import argparse
import math
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

# klayout and duris come from the venv, and without them the rule must fail rather than skip
try:
    import klayout.db as db
    from duris import kit as duris_kit
except ImportError as error:
    print(f"taps: cannot import ({error})")
    print("taps: FAIL")
    sys.exit(2)

KIT = duris_kit.KIT
LAYER_FILE = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"
LAYER_NAMES = ("Activ", "pSD", "NWell")
GDS_HEADER = b"\x00\x06\x00\x02"
SHOWN_MISSES = 5

# Mode 0 cuts every convex corner of the grown ring with a chord inside the true
# circle, so no point farther than the limit is ever covered. Near a convex ring
# corner that faces the active the check is strict (by 29 % at a right angle),
# while straight edges and the inner corners of a rectangular hole are exact.
SIZING_MODE = 0


class TapError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def kit_layers(kit=KIT):
    """GDS layer and datatype of Activ, pSD and NWell from the kit's layer file."""
    try:
        layer_file = duris_kit.kit_root(kit) / LAYER_FILE
    except duris_kit.KitError as error:
        raise TapError(str(error)) from None
    try:
        tree = ElementTree.parse(layer_file)
    except (OSError, ElementTree.ParseError) as error:
        raise TapError(f"cannot read the kit layer file {layer_file}: {error}") from None

    found = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if name.endswith(".drawing") and name[:-len(".drawing")] in LAYER_NAMES:
            layer, _, datatype = source.partition("/")
            found[name[:-len(".drawing")]] = (int(layer), int(datatype.split("@")[0]))
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise TapError(f"{layer_file} defines no drawing layer for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

@dataclass
class Result:
    path: Path
    limit_um: float
    cell: str = ""
    distances_um: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    problem: str = ""

    @property
    def passed(self):
        return not self.problem and not self.misses and bool(self.distances_um)

    @property
    def worst_um(self):
        measured = [d for d in self.distances_um if d is not None]
        return max(measured) if measured else None

    def lines(self):
        name = self.cell or str(self.path)
        if self.problem:
            return [f"taps: {name}: FAIL, {self.problem}"]
        count = len(self.distances_um)
        worst = "none" if self.worst_um is None else f"{self.worst_um:.3f} um"
        if self.passed:
            return [f"taps: {name}: pass, {count} active regions, worst distance {worst}"]
        lines = [f"taps: {name}: FAIL, {count} active regions, {len(self.misses)} misses, "
                 f"worst distance {worst}, limit {self.limit_um:.3f} um"]
        lines += [f"taps:   {miss}" for miss in self.misses[:SHOWN_MISSES]]
        if len(self.misses) > SHOWN_MISSES:
            lines.append(f"taps:   and {len(self.misses) - SHOWN_MISSES} more")
        return lines


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def _hole_polygons(ring):
    for index in range(ring.holes()):
        yield db.Polygon(list(ring.each_point_hole(index)))


def _enclosing_ring(active, holes):
    """Smallest hole that contains the active, with its ring, or None."""
    best = None
    for hole, ring in holes:
        if not active.bbox().inside(hole.bbox()):
            continue
        if not (db.Region(active) - db.Region(hole)).is_empty():
            continue
        if best is None or hole.area() < best[0].area():
            best = (hole, ring)
    return best


def _covered(active, ring, reach):
    return (db.Region(active) - db.Region(ring).sized(reach, reach, SIZING_MODE)).is_empty()


def _worst_distance(active, ring, hole_box):
    """Smallest growth of the ring, in database units, that covers the active."""
    high = max(hole_box.width(), hole_box.height(), 1)
    for _ in range(16):
        if _covered(active, ring, high):
            break
        high *= 2
    else:
        raise TapError(f"active at {active.bbox()} is not covered by its grown ring")
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if _covered(active, ring, middle):
            high = middle
        else:
            low = middle
    return high


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise TapError("no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise TapError("not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapError(f"cannot read: {error}") from None
    return layout


def check(path, distance_um, kit=KIT):
    result = Result(Path(path), distance_um)
    try:
        layers = kit_layers(kit)
        if not distance_um > 0 or not math.isfinite(distance_um):
            raise TapError(f"distance {distance_um} um is not a positive number")
        layout = _read(path)

        tops = layout.top_cells()
        if not tops:
            raise TapError("no top cell")
        if len(tops) > 1:
            raise TapError(f"{len(tops)} top cells ({', '.join(c.name for c in tops)})")
        top = tops[0]
        result.cell = top.name
    except TapError as error:
        result.problem = str(error)
        return result

    # flat merged layers of the top cell
    def flat(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    activ = flat("Activ")
    psd = flat("pSD")
    nwell = flat("NWell")
    ptap = ((activ & psd) - nwell).merged()
    nmos = (activ - psd - nwell).merged()
    if nmos.is_empty():
        result.problem = "no NMOS active (Activ not pSD not NWell)"
        return result

    holes = [(hole, ring) for ring in ptap.each() for hole in _hole_polygons(ring)]
    dbu = layout.dbu
    limit = math.floor(distance_um / dbu + 1e-6)

    # every active against its innermost ring
    for active in nmos.each():
        centre = active.bbox().center()
        where = f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"
        enclosing = _enclosing_ring(active, holes)
        if enclosing is None:
            result.distances_um.append(None)
            result.misses.append(f"no closed ptap ring around the active at {where}")
            continue

        hole, ring = enclosing
        distance = _worst_distance(active, ring, hole.bbox())
        result.distances_um.append(round(distance * dbu, 6))
        if distance > limit:
            beyond = db.Region(active) - db.Region(ring).sized(limit, limit, SIZING_MODE)
            spot = next(iter(beyond.each())).bbox().center()
            result.misses.append(
                f"active at {where} reaches {distance * dbu:.3f} um from its ring "
                f"near ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def design_distance(path):
    try:
        with open(path, "rb") as stream:
            design = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TapError(f"cannot read the design file {path}: {error}") from None
    value = design.get("tap", {}).get("max_distance_um")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TapError(f"{path} has no numeric [tap] max_distance_um")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="taps.py", description="closed ptap ring within a distance of every NMOS active")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--distance", type=float, help="largest distance to the ring, um")
    source.add_argument("--design", help="design file holding [tap] max_distance_um")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    try:
        kit_layers(args.kit)
        distance = args.distance if args.design is None else design_distance(args.design)
        if not distance > 0 or not math.isfinite(distance):
            raise TapError(f"distance {distance} um is not a positive number")

        passed = True
        for path in args.gds:
            result = check(path, distance, args.kit)
            for line in result.lines():
                print(line)
            passed = passed and result.passed
    except TapError as error:
        print(f"taps: {error}")
        print("taps: FAIL")
        return 2
    except Exception as error:
        print(f"taps: {type(error).__name__}: {error}")
        print("taps: FAIL")
        return 2

    print("taps: PASS" if passed else "taps: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
