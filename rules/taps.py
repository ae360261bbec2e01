#!/usr/bin/env python3
# ==============================================================================
# taps.py  contacted ptap ring around every NMOS active
# ==============================================================================

import argparse
import math
import sys
import tomllib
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
LAYER_FILE = duris_kit.LAYER_FILE
LAYER_NAMES = ("Activ", "pSD", "NWell", "Cont", "Metal1")
GDS_HEADER = b"\x00\x06\x00\x02"
SHOWN_MISSES = 5
SEARCH_START_UM = 1.0
SEARCH_DOUBLINGS = 24

# Mode 0 cuts both corners of a grown contact at 45 degrees, so a contact grown by
# d covers exactly the points within Manhattan distance d of it. The distance is
# exact straight out from a contact edge and up to 41 % long on a diagonal, which
# keeps the check on the safe side (no point beyond the limit is ever covered).
SIZING_MODE = 0


class TapError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def kit_layers(kit=KIT):
    """GDS layer and datatype of every layer the rule reads, from the kit's layer file."""
    try:
        found = duris_kit.layer_file_layers([f"{name}.drawing" for name in LAYER_NAMES], kit)
    except duris_kit.KitError as error:
        raise TapError(str(error)) from None
    return {name[:-len(".drawing")]: layer for name, layer in found.items()}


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
    """Smallest hole that contains the active, with the contacts of its ring and band, or None."""
    best = None
    for entry in holes:
        hole = entry[0]
        if not active.bbox().inside(hole.bbox()):
            continue
        if not (db.Region(active) - db.Region(hole)).is_empty():
            continue
        if best is None or hole.area() < best[0].area():
            best = entry
    return best


def _band(ring, hole, width):
    """Part of the ring within width of the hole's edge."""
    inside = db.Region(hole)
    return (inside.sized(width) - inside) & db.Region(ring)


def _taps_within(active, taps, reach):
    """Contacted spots that can cover part of the active when grown by reach."""
    window = db.Region(active.bbox().enlarged(reach, reach))
    return taps & window


def _covered(active, taps, reach):
    # clipping the grown contacts to the active's box first runs about four times faster
    grown = _taps_within(active, taps, reach).sized(reach, reach, SIZING_MODE)
    grown &= db.Region(active.bbox())
    return (db.Region(active) - grown).is_empty()


def _worst_distance(active, taps, start):
    """Smallest growth of the contacted spots, in database units, that covers the active."""
    high = start
    for _ in range(SEARCH_DOUBLINGS):
        if _covered(active, taps, high):
            break
        high *= 2
    else:
        raise TapError(f"active at {active.bbox()} is not covered by its grown tap contacts")

    low = high // 2 if high > start else 0
    while high - low > 1:
        middle = (low + high) // 2
        if _covered(active, taps, middle):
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


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TapError(f"{name} {value!r} is not a number")
    if not value > 0 or not math.isfinite(value):
        raise TapError(f"{name} {value} um is not a positive number")


def check(path, distance_um, ring_width_um, kit=KIT):
    result = Result(Path(path), distance_um)
    try:
        layers = kit_layers(kit)
        _positive("distance", distance_um)
        _positive("ring width", ring_width_um)
        layout = _read(path)
        width = round(ring_width_um / layout.dbu)
        if width < 1:
            raise TapError(f"ring width {ring_width_um} um is below one database unit")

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
    contacted = (flat("Cont") & ptap & flat("Metal1")).merged()
    if nmos.is_empty():
        result.problem = "no NMOS active (Activ not pSD not NWell)"
        return result

    # contacts of each ring and of each hole's own band
    # The contacts are clipped to the band rather than picked whole, so a contact on
    # the seam of two abutting rings counts for each hole only by its own part.
    holes = []
    for ring in ptap.each():
        ring_taps = contacted & db.Region(ring)
        for hole in _hole_polygons(ring):
            holes.append((hole, ring_taps, ring_taps & _band(ring, hole, width)))
    dbu = layout.dbu
    limit = math.floor(distance_um / dbu + 1e-6)
    start = max(round(SEARCH_START_UM / dbu), 1)

    # every active against its innermost ring
    for active in nmos.each():
        centre = active.bbox().center()
        where = f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"
        enclosing = _enclosing_ring(active, holes)
        if enclosing is None:
            result.distances_um.append(None)
            result.misses.append(f"no closed ptap ring around the active at {where}")
            continue

        _, ring_taps, taps = enclosing
        if ring_taps.is_empty():
            result.distances_um.append(None)
            result.misses.append(
                f"the ptap ring around the active at {where} has no contact under Metal1")
            continue
        if taps.is_empty():
            result.distances_um.append(None)
            result.misses.append(
                f"the ptap ring around the active at {where} has no contact under Metal1 "
                f"within {ring_width_um:.3f} um of the hole edge")
            continue

        distance = _worst_distance(active, taps, start)
        result.distances_um.append(round(distance * dbu, 6))
        if distance > limit:
            grown = _taps_within(active, taps, limit).sized(limit, limit, SIZING_MODE)
            spot = next(iter((db.Region(active) - grown).each())).bbox().center()
            result.misses.append(
                f"active at {where} reaches {distance * dbu:.3f} um from the nearest "
                f"tap contact near ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def design_tap(path):
    """Largest distance and ring width, um, from the [tap] table of a design file."""
    try:
        with open(path, "rb") as stream:
            design = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TapError(f"cannot read the design file {path}: {error}") from None
    tap = design.get("tap", {})
    if not isinstance(tap, dict):
        raise TapError(f"{path} has no [tap] table")

    values = []
    for key in ("max_distance_um", "ring_width_um"):
        value = tap.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TapError(f"{path} has no numeric [tap] {key}")
        values.append(float(value))
    return tuple(values)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="taps.py",
        description="contacted ptap ring within a distance of every NMOS active")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--distance", type=float, help="largest distance to a tap contact, um")
    source.add_argument("--design",
                        help="design file holding [tap] max_distance_um and ring_width_um")
    parser.add_argument("--ring-width", type=float,
                        help="ptap ring width, um, needed with --distance")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    if args.design is None and args.ring_width is None:
        parser.error("--distance needs --ring-width")
    if args.design is not None and args.ring_width is not None:
        parser.error("--ring-width cannot be given with --design, which holds it")

    try:
        kit_layers(args.kit)
        if args.design is None:
            distance, ring_width = args.distance, args.ring_width
        else:
            distance, ring_width = design_tap(args.design)
        _positive("distance", distance)
        _positive("ring width", ring_width)

        passed = True
        for path in args.gds:
            result = check(path, distance, ring_width, args.kit)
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
