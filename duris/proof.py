# ==============================================================================
# proof.py  sizer, compiled and extracted arrays compared
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as design_file
from . import wiring

SIDES     = ("tx", "rx")
NMOS      = "sg13_lv_nmos"
VIEWS     = ("sizer", "compiled", "extracted")
ENVIRON   = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
             "SIGNOFF_VDD")
# a width ratio this close to a whole number is that number of units
COUNT_TOLERANCE = 1e-6


class ProofError(Exception):
    pass


def array_name(side):
    return f"duris_array_{side}"


# ------------------------------------------------------------------------------
# Sizer entries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    units: int
    coff_f: float


def sizer_entries(path, corner):
    """Each array's unit count and its Coff at the corner, at nominal wiring."""
    path = Path(path)
    try:
        report = design_file.read_report(path)
    except design_file.DesignError as error:
        raise ProofError(str(error)) from None

    arrays = report.get("arrays")
    if not isinstance(arrays, dict):
        raise ProofError(f"{path}: no arrays")
    entries = {}
    for side in SIDES:
        where = f"{path}: arrays.{side}"
        array = arrays.get(side)
        if not isinstance(array, dict):
            raise ProofError(f"{where} is missing")
        units = array.get("units")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ProofError(f"{where}.units is {units!r}, not a count")
        corners = array.get("array")
        figures = corners.get(corner) if isinstance(corners, dict) else None
        if not isinstance(figures, dict):
            raise ProofError(f"{where}.array has no entry for the corner {corner}")
        coff = figures.get("coff_f")
        if not isinstance(coff, (int, float)) or isinstance(coff, bool) \
                or not math.isfinite(coff) or coff <= 0:
            raise ProofError(f"{where}.array.{corner}.coff_f is {coff!r}, not a capacitance")
        entries[side] = Entry(units, float(coff))
    return entries


# ------------------------------------------------------------------------------
# Gate width of a netlist
# ------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ProofError("a netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _subcircuits(text):
    subcircuits, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ProofError(f"a .subckt line without a name: {line!r}")
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            subcircuits[current].append(words)
    return subcircuits


def _instance(words):
    """Model or subcircuit name and parameters of one X line."""
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise ProofError(f"an instance without a model: {' '.join(words)!r}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return positional[-1].lower(), parameters


def _value(parameters, key, default, line):
    if key not in parameters:
        return default
    try:
        return wiring.parse_value(parameters[key])
    except (wiring.WiringError, ValueError):
        raise ProofError(f"{key}={parameters[key]!r} cannot be read in {line!r}") from None


def gate_width_um(text, top):
    """Total sg13_lv_nmos gate width of the subcircuit top, in um, through its hierarchy."""
    subcircuits = _subcircuits(text)
    if top.lower() not in subcircuits:
        raise ProofError(f"the netlist has no .subckt {top}")

    def width(name, path):
        if name in path:
            raise ProofError(f"the subcircuit {name} contains itself")
        total = 0.0
        for words in subcircuits[name]:
            model, parameters = _instance(words)
            line = " ".join(words)
            multiplier = _value(parameters, "m", 1.0, line)
            if model == NMOS:
                if "w" not in parameters:
                    raise ProofError(f"an {NMOS} without w: {line!r}")
                total += _value(parameters, "w", None, line) * 1e6 * multiplier
            elif model in subcircuits:
                total += width(model, path | {name}) * multiplier
        return total

    found = width(top.lower(), frozenset())
    if found <= 0:
        raise ProofError(f"the subcircuit {top} holds no {NMOS} device")
    return found


def unit_count(width_um, unit_width_um):
    count = width_um / unit_width_um
    whole = round(count)
    return float(whole) if abs(count - whole) < COUNT_TOLERANCE else count


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def spread_pct(values):
    """Largest less smallest, over smallest, in percent."""
    values = list(values)
    if not values:
        raise ProofError("no values to compare")
    least = min(values)
    if least <= 0 or not all(math.isfinite(value) for value in values):
        raise ProofError(f"values {values} are not all positive and finite")
    return (max(values) - least) / least * 100.0


def count_spread(counts):
    counts = list(counts)
    if not counts:
        raise ProofError("no counts to compare")
    return max(counts) - min(counts)


def error_pct(value, reference):
    if reference <= 0:
        raise ProofError(f"a reference of {reference!r}")
    return (value - reference) / reference * 100.0


def worst(per_side):
    """The side with the largest figure, and that figure."""
    if not per_side:
        raise ProofError("no arrays to compare")
    side = max(per_side, key=lambda name: per_side[name])
    return side, per_side[side]


def figures(entries, counts, coffs):
    """Printed figures from the sizer entries and, for each side, the compiled
    and extracted unit counts and Coff values."""
    printed = {}
    spreads, count_spreads, errors = {}, {}, {}
    for side in SIDES:
        view_counts = {"sizer": float(entries[side].units), **counts[side]}
        view_coffs = {"sizer": entries[side].coff_f, **coffs[side]}
        for view in VIEWS:
            printed[f"{side}_units_{view}"] = view_counts[view]
            printed[f"{side}_coff_{view}_ff"] = view_coffs[view] * 1e15
            printed[f"{side}_y11_{view}_ms"] = \
                2 * math.pi * wiring.FREQUENCY_HZ * view_coffs[view] * 1e3
        count_spreads[side] = count_spread(view_counts.values())
        spreads[side] = spread_pct(view_coffs.values())
        signed = error_pct(view_coffs["sizer"], view_coffs["extracted"])
        errors[side] = abs(signed)
        printed[f"{side}_unit_count_spread"] = count_spreads[side]
        printed[f"{side}_coff_spread_pct"] = spreads[side]
        printed[f"{side}_sizer_error_signed_pct"] = signed
    printed["unit_count_spread"] = worst(count_spreads)[1]
    printed["coff_spread_pct"] = worst(spreads)[1]
    printed["sizer_coff_error_pct"] = worst(errors)[1]
    return printed


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment(environ=os.environ):
    missing = [name for name in ENVIRON if not environ.get(name)]
    if missing:
        raise ProofError(f"not run by signoff: {', '.join(missing)} not set")
    values = {name: environ[name] for name in ENVIRON}
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise ProofError(f"SIGNOFF_VDD of {values['SIGNOFF_VDD']!r}") from None
    return values


def simulate(side, view, includes, env):
    cell = array_name(side)
    deck = wiring.bench_under(env["SIGNOFF_HEADER"], cell, includes, env["SIGNOFF_VDD"],
                              f"{cell} proof, {view}, {env['SIGNOFF_CORNER']}")
    folder = Path(env["SIGNOFF_DIR"]) / f"{side}_{view}"
    try:
        return wiring.simulate(deck, folder)["coff_f"]
    except wiring.WiringError as error:
        raise ProofError(str(error)) from None


def measure(design, cells, env):
    unit_width = design["unit.fingers"] * design["unit.finger_width_um"]
    extracted = Path(env["SIGNOFF_NETLIST"])
    try:
        extracted_text = extracted.read_text()
        unit_text = (Path(cells) / "duris_unit.spice").read_text()
    except OSError as error:
        raise ProofError(f"cannot read a netlist: {error}") from None

    counts, coffs = {}, {}
    for side in SIDES:
        compiled = Path(cells) / f"{array_name(side)}.spice"
        try:
            compiled_text = unit_text + compiled.read_text()
        except OSError as error:
            raise ProofError(f"cannot read a netlist: {error}") from None
        counts[side] = {
            "compiled": unit_count(gate_width_um(compiled_text, array_name(side)), unit_width),
            "extracted": unit_count(gate_width_um(extracted_text, array_name(side)), unit_width),
        }
        coffs[side] = {
            "compiled": simulate(side, "compiled", [Path(cells) / "duris_unit.spice", compiled],
                                 env),
            "extracted": simulate(side, "extracted", [extracted], env),
        }
    return counts, coffs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris proof")
    parser.add_argument("design")
    parser.add_argument("--sizing", default=design_file.SIZING)
    parser.add_argument("--cells", default="cells")
    args = parser.parse_args(argv)

    try:
        env = environment()
        design = design_file.load(args.design)
        entries = sizer_entries(args.sizing, env["SIGNOFF_CORNER"])
        counts, coffs = measure(design, args.cells, env)
        printed = figures(entries, counts, coffs)
    except (ProofError, design_file.DesignError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 2

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
