# ==============================================================================
# design.py  design file reader and checks
# ==============================================================================

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .array_cell import PLANS


class DesignError(Exception):
    pass


SIZER = "duris size"
SIZING = "build/size/spdt.json"
SIDES = ("tx", "rx")
ARRAYS = tuple(f"array.{side}" for side in SIDES)
FROM_SIZING = "because the unit counts come from the sizing (make size), not the design file"
SIZED = "sized"

# branch geometry that the compiler takes from the sizing: key, then its place
# in the sizer's report
SIZED_GEOMETRY = {
    "line_width_um":   ("line", "width_um"),
    "stub_width_um":   ("stub", "width_um"),
    "stub_length_um":  ("stub", "length_um"),
    "block_plate_um":  ("mim", "block_um"),
    "mim_feed_um":     ("mim", "feed_um"),
}

# stub returns: a via stack into the plane, or a cap_rfcmim whose plate and
# feed are the sizer's own
VIA_RETURN = "via"
CAP_RETURN = "cap"
STUB_RETURNS = (VIA_RETURN, CAP_RETURN)
CAP_GEOMETRY = {
    "stub_plate_um":   "plate_um",
    "stub_feed_um":    "feed_um",
}

# metal names of the kit's stack, lower to upper
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# sg13_lv_nmos model of the switch fingers, by its design-file name, as the
# rfmode value of the kit's subcircuit; "rf" holds the gate and substrate networks
DEVICE_MODELS = {"rf": 1, "default": 0}

# one multi-finger device, or one device a finger as Magic extracts it
DEVICE_FORMS = ("multi", "fingers")

# side of the branch that the DC block's PLUS (TopMetal1) faces
BLOCK_PLUS = ("node", "port")

# a via-stack stub return is sized beside the capacitor returns, and chosen
# only where the design file allows it
VIA_RETURN_USE = ("compared", "chosen")

# least plate side and feed width of the kit's cap_rfcmim, from its model, and
# the least TopMetal2 width (TM2.a)
MIM_SIDE_UM = 7.0
MIM_FEED_UM = 1.0
TOPMETAL2_WIDTH_UM = 2.0

# the PCell keeps this much of the plate's side beside the feed
MIM_FEED_MARGIN_UM = 1.2


# ------------------------------------------------------------------------------
# Schema: key, type, lower bound or the words allowed
# ------------------------------------------------------------------------------

SCHEMA = {
    "unit": {
        "finger_width_um": (float, 0.15),
        "fingers": (int, 1),
        "length_um": (float, 0.13),
        "drain_contacts": (int, 1),
        "source_contacts": (int, 1),
        "contact_place": (str, ("ends", "centre")),
        "drain_vias": (int, 1),
        "drain_via_columns": (int, 1),
        "drain_metal": (int, 2),
        "drain_strap_um": (float, 0.21),
        "drain_bar": (str, ("over", "above")),
        "gate_bar": (str, ("top", "bottom")),
        "gate_strap_metal": (int, 1),
        "model": (str, tuple(DEVICE_MODELS)),
        "netlist_form": (str, DEVICE_FORMS),
    },
    "gate_resistor": {
        "ohms": (float, 200.0),
        "width_um": (float, 0.5),
        "bends": (int, 0),
        "place": (str, ("side", "above")),
    },
    "tap": {
        "ring_width_um": (float, 0.36),
        "max_distance_um": (float, 0.1),
    },
    "switch": {
        "bands_ghz": (list, (float, 1e-3)),
        "centre_ghz": (float, 1e-3),
        "band_step_ghz": (float, 1e-3),
        "antenna_ohms": (float, 1e-3),
        "port_ohms": (float, 1e-3),
        "isolation_margin_db": (float, 0.0),
        "match_margin_db": (float, 0.0),
        "max_units": (int, 1),
        "tuning_ghz": (list, (float, 1e-3)),
        "tuning_step_ghz": (float, 1e-3),
        "unit_choice_db": (float, 0.0),
        "tt_loss_margin_db": (float, 0.0),
    },
    "lines": {
        "metal": (str, STACK),
        "plane": (str, STACK),
        "stub_ohms": (float, 1e-3),
        "highest_ghz": (float, 1e-3),
    },
    "mim": {
        "stub_plates_um": (list, (float, MIM_SIDE_UM)),
        "stub_feeds_um": (list, (float, MIM_FEED_UM)),
        "block_um": (float, MIM_SIDE_UM),
        "feed_um": (float, MIM_FEED_UM),
        "via_return": (str, VIA_RETURN_USE),
    },
    "feed": {
        "landing_width_um": (float, TOPMETAL2_WIDTH_UM),
        "longest_um": (float, 0.0),
    },
    "branch": {
        "port_pad_um": (float, TOPMETAL2_WIDTH_UM),
        "via_patch_um": (float, TOPMETAL2_WIDTH_UM),
        "stub_pad_um": (float, TOPMETAL2_WIDTH_UM),
        "ground_stack_um": (float, 1.0),
        "clear_um": (float, 0.5),
        "plane_margin_um": (float, 0.0),
        "plane_hole_um": (float, 0.5),
        "plane_pitch_um": (float, 1.0),
        "block_plus": (str, BLOCK_PLUS),
    },
    "budget": {
        "array_coff_pct": (float, 0.0),
        "array_ron_pct": (float, 0.0),
        "unit_coff_pct": (float, 0.0),
        "unit_ron_pct": (float, 0.0),
    },
    "characterise": {
        "gate_resistor_ohms": (list, (float, 200.0)),
        "finger_widths_um": (list, (float, 0.15)),
        "finger_counts": (list, (int, 1)),
    },
    "buses": {
        "plan": (str, PLANS),
        "rail_metals": (list, (str, None)),
        "rail_below_um": (float, 0.0),
        "rail_height_um": (float, 0.2),
        "landing_width_um": (float, 0.2),
        "landing_below_um": (float, 0.0),
        "landing_above_um": (float, 0.0),
        "pad_below_um": (float, 0.0),
        "spine_metals": (list, (str, None)),
        "spine_width_um": (float, 0.2),
        "hub_width_um": (float, 0.0),
        "hub_height_um": (float, 0.0),
        "ctrl_metal": (str, None),
        "ctrl_spine_um": (float, 0.2),
        "ctrl_height_um": (float, 0.2),
        "ctrl_clear_um": (float, 0.0),
        "ground_metals": (list, (str, None)),
        "ground_bar_um": (float, 0.2),
        "ground_column_um": (float, 0.2),
        "column_landing_um": (float, 0.0),
        "band_half_um": (float, 0.0),
        "feed_pad_um": (list, (float, 0.0)),
    },
}


@dataclass(frozen=True)
class Design:
    name: str
    values: dict

    def __getitem__(self, dotted):
        table, key = dotted.rsplit(".", 1)
        if table in ARRAYS and table not in self.values:
            raise DesignError(f"{self.name}: {dotted} is not set {FROM_SIZING}")
        if table == SIZED and table not in self.values:
            raise DesignError(f"{self.name}: {dotted} is not set, because the branch geometry "
                              "comes from the sizing (make size)")
        if table == SIZED and key not in self.values[table]:
            kind = self.values[table].get("stub_return")
            raise DesignError(f"{self.name}: {dotted} is not set for a stub return of kind "
                              f"{kind!r}")
        return self.values[table][key]


def _flatten(raw, prefix=""):
    tables = {}
    for key, value in raw.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            if any(isinstance(v, dict) for v in value.values()):
                tables.update(_flatten(value, name + "."))
            else:
                tables[name] = value
        else:
            raise DesignError(f"{name}: a value outside any table")
    return tables


def _word(where, value, allowed):
    if not isinstance(value, str) or not value.strip():
        raise DesignError(f"{where}: {value!r} is not a word")
    if allowed is not None and value not in allowed:
        raise DesignError(f"{where}: {value!r} is not one of {', '.join(allowed)}")
    return value


def _number(where, value, kind, lower):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {value!r} is not a number")
    if kind is int:
        if isinstance(value, float) and not value.is_integer():
            raise DesignError(f"{where}: {value!r} is not a whole number")
        value = int(value)
    else:
        value = float(value)
        if not math.isfinite(value):
            raise DesignError(f"{where}: {value!r} is not finite")
    if value < lower:
        raise DesignError(f"{where}: {value} is below {lower}")
    return value


def _numbers(where, value, kind, lower):
    if not isinstance(value, list) or not value:
        raise DesignError(f"{where}: {value!r} is not a list")
    if kind is str:
        return [_word(f"{where}[{index}]", item, lower) for index, item in enumerate(value)]
    return [_number(f"{where}[{index}]", item, kind, lower) for index, item in enumerate(value)]


def load(path):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None

    tables = _flatten(raw)
    for table in tables:
        if table == "array" or table.startswith("array."):
            raise DesignError(f"{path}: [{table}] is not read {FROM_SIZING}")
        if table not in SCHEMA:
            raise DesignError(f"{path}: unknown table [{table}]")

    values = {}
    for table, keys in SCHEMA.items():
        given = tables.get(table)
        if given is None:
            raise DesignError(f"{path}: missing table [{table}]")
        for key in given:
            if key not in keys:
                raise DesignError(f"{path}: unknown key {table}.{key}")
        values[table] = {}
        for key, (kind, lower) in keys.items():
            if key not in given:
                raise DesignError(f"{path}: missing key {table}.{key}")
            where = f"{path}: {table}.{key}"
            if kind is str:
                values[table][key] = _word(where, given[key], lower)
            elif kind is list:
                values[table][key] = _numbers(where, given[key], *lower)
            else:
                values[table][key] = _number(where, given[key], kind, lower)

    return Design(name=path.stem, values=values)


# ------------------------------------------------------------------------------
# Unit counts and branch geometry from the sizing
# ------------------------------------------------------------------------------

def read_report(path, design_name=None):
    """The sizer's report as read from JSON, checked for its generator and design."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no sizing report, run make size first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DesignError(f"{path}: not a sizing report ({error})") from None

    if not isinstance(report, dict):
        raise DesignError(f"{path}: not a sizing report (a JSON object is expected)")
    if report.get("generator") != SIZER:
        raise DesignError(f"{path}: generator {report.get('generator')!r}, not {SIZER!r}")
    name = report.get("design")
    if not isinstance(name, str) or not name:
        raise DesignError(f"{path}: no design name")
    if design_name is not None and name != design_name:
        raise DesignError(f"{path}: sized for the design {name!r}, not {design_name!r}")
    return report


def read_sizing(path, design_name=None):
    """Unit count of each array, {"tx": N, "rx": N}, from the sizer's report."""
    report = read_report(path, design_name)
    arrays = report.get("arrays")
    if not isinstance(arrays, dict):
        raise DesignError(f"{path}: no arrays")
    counts = {}
    for side in SIDES:
        array = arrays.get(side)
        if not isinstance(array, dict) or "units" not in array:
            raise DesignError(f"{path}: no arrays.{side}.units")
        counts[side] = _number(f"{path}: arrays.{side}.units", array["units"], int, 1)
    return counts


def _capacitor(path, where, plate, feed):
    """Plate side and feed width of one cap_rfcmim, as the kit's PCell draws it."""
    plate = _number(f"{path}: {where[0]}", plate, float, MIM_SIDE_UM)
    feed = _number(f"{path}: {where[1]}", feed, float, MIM_FEED_UM)
    if feed > plate - MIM_FEED_MARGIN_UM:
        raise DesignError(f"{path}: a {feed:g} um feed ({where[1]}) does not fit a {plate:g} um "
                          f"plate, which takes at most {plate - MIM_FEED_MARGIN_UM:g} um")
    return plate, feed


# what the sizer reports of a via-stack return beside its kind
VIA_FIGURES = {"name", "r_ohm", "l_h"}


def read_stub_return(path, report):
    """Kind of the stub's return and, for a capacitor, its plate and feed."""
    found = report.get("stub_return")
    if not isinstance(found, dict) or "kind" not in found:
        raise DesignError(f"{path}: no stub_return.kind ({' or '.join(STUB_RETURNS)})")
    kind = found["kind"]
    if kind not in STUB_RETURNS:
        raise DesignError(f"{path}: stub_return.kind {kind!r} is not one of "
                          f"{', '.join(STUB_RETURNS)}")
    if kind == VIA_RETURN:
        extra = sorted(set(found) - {"kind"} - VIA_FIGURES)
        if extra:
            raise DesignError(f"{path}: a via-stack return has no {', '.join(extra)}")
        return {"stub_return": kind}
    for entry in CAP_GEOMETRY.values():
        if entry not in found:
            raise DesignError(f"{path}: a capacitor return without stub_return.{entry}")
    plate, feed = _capacitor(path, ("stub_return.plate_um", "stub_return.feed_um"),
                             found["plate_um"], found["feed_um"])
    return {"stub_return": kind, "stub_plate_um": plate, "stub_feed_um": feed}


def read_geometry(path, design_name=None):
    """Line, stub and capacitor dimensions of the branches, in um, and the kind of
    stub return, from the sizer's report."""
    report = read_report(path, design_name)
    geometry = {}
    for key, (table, entry) in SIZED_GEOMETRY.items():
        section = report.get(table)
        if not isinstance(section, dict) or entry not in section:
            raise DesignError(f"{path}: no {table}.{entry}")
        geometry[key] = _number(f"{path}: {table}.{entry}", section[entry], float, 1e-3)
    geometry["block_plate_um"], geometry["mim_feed_um"] = _capacitor(
        path, ("mim.block_um", "mim.feed_um"), geometry["block_plate_um"],
        geometry["mim_feed_um"])
    geometry.update(read_stub_return(path, report))

    # A via-stack return puts ANT on gnd in DC, so only a block at ANT keeps it
    # a port of its own (design review R23).
    block = report["mim"].get("antenna_block")
    if not isinstance(block, bool):
        raise DesignError(f"{path}: mim.antenna_block {block!r} is not true or false")
    if geometry["stub_return"] == VIA_RETURN and not block:
        raise DesignError(f"{path}: a via-stack return needs mim.antenna_block = true, "
                          "because ANT would otherwise sit on gnd")
    geometry["antenna_block"] = block
    return geometry


def read_plan(path, design_name=None):
    """The arrays' floorplan that the sizer chose, or None for a report without one."""
    report = read_report(path, design_name)
    if "plan" not in report:
        return None
    return _word(f"{path}: plan", report["plan"], PLANS)


def with_plan(design, plan):
    """The design with the arrays drawn on plan, one of array_cell.PLANS."""
    values = {table: dict(keys) for table, keys in design.values.items()}
    values["buses"]["plan"] = _word(f"{design.name}: buses.plan", plan, PLANS)
    return Design(name=design.name, values=values)


def with_units(design, tx, rx):
    """The design with the unit count of each array set."""
    values = {table: dict(keys) for table, keys in design.values.items()}
    for side, units in zip(SIDES, (tx, rx)):
        where = f"{design.name}: array.{side}.units"
        values[f"array.{side}"] = {"units": _number(where, units, int, 1)}
    return Design(name=design.name, values=values)


def with_geometry(design, geometry):
    values = {table: dict(keys) for table, keys in design.values.items()}
    values[SIZED] = dict(geometry)
    return Design(name=design.name, values=values)


def load_sized(path, sizing_path=SIZING, geometry=True):
    """The design with its unit counts, the sizer's floorplan where the report
    names one, and, for the branches, the sized geometry."""
    design = load(path)
    counts = read_sizing(sizing_path, design.name)
    sized = with_units(design, counts["tx"], counts["rx"])
    plan = read_plan(sizing_path, design.name)
    if plan is not None:
        sized = with_plan(sized, plan)
    if not geometry:
        return sized
    return with_geometry(sized, read_geometry(sizing_path, design.name))
