# ==============================================================================
# floor.py  least array Coff of each floorplan
# ==============================================================================

import argparse
import importlib.util
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import array_cell, buses, canvas, characterise, unit_cell, wiring
from . import design as design_file

GENERATOR = "duris floor"
CORNERS = ("tt", "ss", "ff")
RAIL_METALS = ("Metal3", "Metal4", "Metal5", "TopMetal1")
MAX_CUTS = 64

# least drawn width of each rail metal, from the kit's layout rules
MIN_WIDTH_UM = {"Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
                "TopMetal1": 1.64}


class FloorError(wiring.WiringError):
    pass


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    name: str
    plan: str
    fingers: int


# tile and row are drawn by array_cell; facing is two rows mirrored about one rail
CANDIDATES = (
    Candidate("tile_2",    "tile",   2),
    Candidate("facing_2",  "facing", 2),
    Candidate("row_2",     "row",    2),
    Candidate("tile_4",    "tile",   4),
    Candidate("facing_4",  "facing", 4),
    Candidate("row_4",     "row",    4),
    Candidate("tile_12",   "tile",   12),
    Candidate("facing_12", "facing", 12),
    Candidate("row_12",    "row",    12),
)
PLANS = ("tile", "facing", "row")


def unit_count(design, fingers):
    """Units of fingers each that hold at least the sized RX array's total gate
    width; the floor is a share of the units' Coff, so the few fingers added
    where the width does not split leave it nearly unchanged."""
    total = design["array.rx.units"] * design["unit.fingers"]
    return math.ceil(total / fingers)


def variant_name(design, fingers):
    return "base" if fingers == design["unit.fingers"] else f"fingers_{fingers}"


# ------------------------------------------------------------------------------
# Least drain wiring
# ------------------------------------------------------------------------------

@dataclass
class Geometry:
    """Unit size and drain bar, in um from the unit's lower left corner, and the
    tap rule's worst distance on the unit."""
    width: float
    height: float
    bar: tuple
    tap_um: float = None

    @property
    def bar_length(self):
        return self.bar[2] - self.bar[0]


def unit_design(design, fingers):
    if fingers == design["unit.fingers"]:
        return design
    return characterise.regrouped(design, fingers)


def unit_geometry(design, fingers, folder):
    """Size and drain bar of the unit, and its worst tap distance from the tap rule."""
    layout = canvas.new_layout()
    drawn = unit_cell.draw_unit(layout, unit_design(design, fingers))
    width, height = drawn.anchors["size"]
    path = Path(folder) / f"unit_{fingers}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write_cell(layout, drawn.cell, path)
    result = tap_rule().check(path, design["tap.max_distance_um"], design["tap.ring_width_um"])
    if result.problem or result.worst_um is None:
        raise FloorError(f"the tap rule cannot judge the unit of {fingers} fingers: "
                         f"{result.problem or 'no distance'}")
    return Geometry(width, height, drawn.anchors["drain_bar"], result.worst_um)


def tap_rule():
    """The project's tap rule, which lives beside the other rules as a script."""
    path = Path(__file__).resolve().parent.parent / "rules" / "taps.py"
    spec = importlib.util.spec_from_file_location("duris_rules_taps", path)
    if spec is None or not path.is_file():
        raise FloorError(f"no tap rule at {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _row_span(geometry, count):
    """Length from the first drain bar to the last of a row of count units, with
    the units left of the centre mirrored as array_cell draws them."""
    lefts = []
    for column in range(count):
        x = column * geometry.width
        if x + geometry.width / 2 < count * geometry.width / 2:
            lefts.append((x + geometry.width - geometry.bar[2], x + geometry.width - geometry.bar[0]))
        else:
            lefts.append((x + geometry.bar[0], x + geometry.bar[2]))
    return max(right for _, right in lefts) - min(left for left, _ in lefts)


@dataclass
class Wires:
    """Drain wiring outside the units: rails and spine of one width on one metal,
    and Metal2 extensions of the drain bars."""
    rails: list
    spine_um: float
    extension_um: float
    extensions: int
    ohm_factor_um: float


def least_wires(plan, geometry, units):
    """Drain wires that join every drain bar, with the factor that turns a sheet
    resistance over a width into their Ron share."""
    if plan == "tile":
        columns, rows = array_cell.grid(units, geometry.width, geometry.height)
        counts = [min(columns, units - row * columns) for row in range(rows)]
        rails = [_row_span(geometry, count) for count in counts]
        spine = (rows - 1) * geometry.height
        extension = 0.0
    elif plan == "row":
        rows, counts = 1, [units]
        rails = [_row_span(geometry, units)]
        spine = 0.0
        extension = 0.0
    elif plan == "facing":
        rows, counts = 1, [math.ceil(units / 2), units // 2]
        rails = [_row_span(geometry, counts[0])]
        spine = 0.0
        # each drain bar runs on across its ring to the rail between the rows
        extension = geometry.height - geometry.bar[3]
    else:
        raise FloorError(f"no floor for the plan {plan!r} ({', '.join(PLANS)})")

    # a rail fed at its middle and loaded evenly takes a twelfth of its end-to-end
    # resistance, and the rows share the current
    factor = sum(rails) / len(rails) / (12 * rows) + spine / 12
    return Wires(rails, spine, extension, units if extension else 0, factor)


def wire_capacitance(length_um, width_um, metal, stack):
    """Plate and fringe of a wire of length_um by width_um to the substrate."""
    return length_um * (width_um * stack.plate_f_um2(metal) + 2 * stack.fringe_f_um(metal))


def least_drain(wires, geometry, units, wiring_at, allowance_ohm):
    """The rail metal and width that give the least capacitance with the wires'
    Ron share within allowance_ohm."""
    stack = wiring_at.stack
    extension_ohm = 0.0
    extension_f = 0.0
    if wires.extensions:
        bar = geometry.bar_length
        extension_ohm = wiring_at.sheet_ohm(["Metal2"]) * wires.extension_um / bar / units
        extension_f = wires.extensions * wires.extension_um * (
            bar * stack.plate_f_um2("Metal2") + 2 * stack.fringe_f_um("Metal2"))
    left = allowance_ohm - extension_ohm
    if left <= 0:
        raise FloorError(f"the drain extensions alone take {extension_ohm:.4g} Ohm of the "
                         f"{allowance_ohm:.4g} Ohm allowance")

    best = None
    length = sum(wires.rails) + wires.spine_um
    for metal in RAIL_METALS:
        for cuts in range(1, MAX_CUTS + 1):
            landing = least_landing(geometry, metal, cuts, wiring_at)
            rest = left - landing["ohm"] / units
            if rest <= 0:
                continue
            width = max(MIN_WIDTH_UM[metal],
                        wiring_at.sheet_ohm([metal]) * wires.ohm_factor_um / rest)
            wires_f = wire_capacitance(length, width, metal, stack)
            total = wires_f + units * landing["f"]
            if best is None or total < best["wires_f"] + best["landings_f"]:
                best = {"metal": metal, "width_um": width, "length_um": length,
                        "wires_f": wires_f, "landings_f": units * landing["f"], "cuts": cuts}
    if best is None:
        raise FloorError(f"no rail metal keeps the landings within the {allowance_ohm:.4g} Ohm "
                         "allowance")
    best["extensions_f"] = extension_f
    best["drain_f"] = best["wires_f"] + best["landings_f"] + extension_f
    return best


def least_landing(geometry, metal, cuts, wiring_at):
    """A square array of cuts on every level from Metal2 up to the rail metal, with
    a pad of its size on each metal between and on Metal2 where it leaves the bar."""
    stack = wiring_at.stack
    pitch = canvas.VIA + canvas.VIA_SPACE
    across = math.ceil(math.sqrt(cuts))
    side = across * pitch - canvas.VIA_SPACE + 2 * canvas.METAL_OVER_VIA
    levels = canvas.METALS[canvas.METALS.index("Metal2"):canvas.METALS.index(metal)]
    ohms = sum(wiring_at.cut_ohm(canvas.CUT_ABOVE[lower]) for lower in levels) / cuts

    capacitance = 0.0
    for pad in levels:
        area = side * side
        edges = 4 * side
        if pad == "Metal2":
            bar_w = geometry.bar[3] - geometry.bar[1]
            area -= min(side, geometry.bar_length) * min(side, bar_w)
            edges -= 2 * min(side, geometry.bar_length)
        capacitance += area * stack.plate_f_um2(pad) + max(edges, 0.0) * stack.fringe_f_um(pad)
    return {"ohm": ohms, "f": capacitance}


# ------------------------------------------------------------------------------
# Floor of each candidate
# ------------------------------------------------------------------------------

def unit_rows(table, variant, corner):
    """Device and extracted unit rows of a variant at a corner with nominal wiring,
    on the RF model, the device in the form that Magic extracts."""
    found = {}
    for view, wiring_name in (("device", "none"), ("unit", "nominal")):
        chosen = [row for row in table if row["variant"] == variant and row["view"] == view
                  and row["process"] == corner and row["condition"] == corner
                  and row["wiring"] == wiring_name and row["model"] == characterise.SIZED_MODEL
                  and row["form"] == characterise.EXTRACTED_FORM]
        if len(chosen) != 1:
            raise FloorError(f"the unit table holds {len(chosen)} {view} rows of {variant} "
                             f"at {corner}, not one")
        found[view] = chosen[0]
    return found["device"], found["unit"]


def missing(design, unit_table, candidates=CANDIDATES):
    """Candidates whose unit the table has no rows of, because characterise left
    out a swept unit that failed the tap rule, drc or lvs."""
    held = {row["variant"] for row in unit_table}
    return [candidate for candidate in candidates
            if variant_name(design, candidate.fingers) not in held]


def floors(design, unit_table, wiring_at, folder, candidates=CANDIDATES, corners=CORNERS):
    budget = design["budget.array_ron_pct"] / 2 / 100
    geometries = {}
    table = []
    left_out = missing(design, unit_table, candidates)
    for candidate in candidates:
        if candidate in left_out:
            continue
        units = unit_count(design, candidate.fingers)
        if candidate.fingers not in geometries:
            geometries[candidate.fingers] = unit_geometry(design, candidate.fingers, folder)
        geometry = geometries[candidate.fingers]
        variant = variant_name(design, candidate.fingers)
        wires = least_wires(candidate.plan, geometry, units)
        device_tt, _ = unit_rows(unit_table, variant, "tt")
        allowance = budget * device_tt["ron_ohm"] / units
        drain = least_drain(wires, geometry, units, wiring_at, allowance)
        for corner in corners:
            device, unit = unit_rows(unit_table, variant, corner)
            schematic = units * device["coff_ff"]
            own = units * (unit["coff_ff"] - device["coff_ff"])
            drain_ff = drain["drain_f"] * 1e15
            table.append({
                "candidate": candidate.name, "plan": candidate.plan,
                "fingers": candidate.fingers, "units": units, "corner": corner,
                "unit_w_um": geometry.width, "unit_h_um": geometry.height,
                "tap_um": geometry.tap_um,
                "taps": "pass" if geometry.tap_um <= design["tap.max_distance_um"] else "fail",
                "rail_metal": drain["metal"], "rail_width_um": drain["width_um"],
                "wire_length_um": drain["length_um"],
                "extension_um": wires.extension_um,
                "coff_schematic_ff": schematic, "units_share_ff": own,
                "landing_cuts": drain["cuts"], "landings_ff": drain["landings_f"] * 1e15,
                "drain_ff": drain_ff,
                "floor_pct": 100 * (own + drain_ff) / schematic,
                "units_pct": 100 * own / schematic,
                "drain_pct": 100 * drain_ff / schematic,
            })
    return table


COLUMNS = [
    ("candidate", str), ("plan", str), ("fingers", int), ("units", int), ("corner", str),
    ("unit_w_um", float), ("unit_h_um", float), ("tap_um", float), ("taps", str),
    ("rail_metal", str), ("rail_width_um", float), ("wire_length_um", float),
    ("extension_um", float), ("coff_schematic_ff", float), ("units_share_ff", float),
    ("landing_cuts", int), ("landings_ff", float), ("drain_ff", float), ("floor_pct", float),
    ("units_pct", float), ("drain_pct", float),
]


def lowest(table, count=2, corner="tt"):
    """Names of the count candidates of lowest floor at corner whose unit passes
    the tap rule."""
    chosen = sorted((row for row in table if row["corner"] == corner and row["taps"] == "pass"),
                    key=lambda row: (row["floor_pct"], row["candidate"]))
    if len(chosen) < count:
        raise FloorError(f"{len(chosen)} candidates at {corner} pass the tap rule, "
                         f"fewer than {count}")
    return [row["candidate"] for row in chosen[:count]]


def csv_text(table, source):
    return wiring.typed_csv(table, COLUMNS, f"Generated by {GENERATOR} from {source}")


def text_table(table):
    lines = ["least array Coff of each plan: units' own share plus the least drain wiring",
             f"  {'candidate':<11}{'units':>6}{'taps':>6}{'corner':>7}{'metal':>10}{'width':>7}"
             f"{'length':>8}{'units fF':>9}{'drain fF':>9}{'floor':>8}"]
    for row in table:
        lines.append(f"  {row['candidate']:<11}{row['units']:>6}{row['taps']:>6}{row['corner']:>7}"
                     f"{row['rail_metal']:>10}{row['rail_width_um']:>7.2f}"
                     f"{row['wire_length_um']:>8.1f}{row['units_share_ff']:>9.2f}"
                     f"{row['drain_ff']:>9.2f}{row['floor_pct']:>7.1f}%")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("design")
    parser.add_argument("--signoff", default="signoff/spdt.toml")
    parser.add_argument("--unit-table", default="build/unit/unit_table.csv")
    parser.add_argument("--sizing", default=design_file.SIZING)
    parser.add_argument("--out", default="build/floor")
    args = parser.parse_args(argv)

    try:
        design = design_file.load_sized(args.design, args.sizing, geometry=False)
        config = wiring.read_config(args.signoff)
        unit_table = characterise.read_csv(args.unit_table)
        wiring_at = buses.wiring_corners(config)["tt"][1]
        table = floors(design, unit_table, wiring_at, Path(args.out))
        left_out = missing(design, unit_table)
        chosen = lowest(table)
    except (design_file.DesignError, wiring.WiringError, ValueError) as error:
        print(f"floor: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "floor.csv").write_text(csv_text(table, args.design))
    print(text_table(table))
    for candidate in left_out:
        print(f"left out: {candidate.name}, whose unit failed a check in characterise "
              f"(build/unit/variants.json)")
    print(f"lowest floors at tt: {', '.join(chosen)}")
    print(f"floor: wrote {out / 'floor.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
