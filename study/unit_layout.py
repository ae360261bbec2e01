# ==============================================================================
# unit_layout.py  extracted Ron and Coff of unit layout variants
# ==============================================================================
# Run from the project root: .venv/bin/python study/unit_layout.py [NAME ...]
# Each variant is built, extracted with RC and simulated in its own folder under
# build/study/unit_layout/, and the table goes to build/study/unit_layout/table.csv.

import csv
import json
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import design as design_file  # noqa: E402
from duris import canvas, kit, netlist, unit_cell, wiring  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "unit_layout"
CELL = "duris_unit"
WORKERS = 3

# ------------------------------------------------------------------------------
# Variants, each a set of design keys over designs/spdt_78g.toml
# ------------------------------------------------------------------------------

# The layout before this study, so that every variant below starts from it
# whatever the design file holds now.
BEFORE = {
    "unit.fingers": 4, "unit.finger_width_um": 2.5, "unit.drain_contacts": 2,
    "unit.source_contacts": 2, "unit.contact_place": "ends", "unit.drain_vias": 1,
    "unit.drain_via_columns": 1, "unit.drain_metal": 2, "unit.drain_strap_um": 0.29, "unit.drain_bar": "over",
    "unit.gate_bar": "top", "unit.gate_strap_metal": 2,
}
SPLIT_4X = {"unit.drain_contacts": 4, "unit.source_contacts": 3, "unit.drain_vias": 3}
GATE_LOW = {"unit.gate_bar": "bottom", "unit.gate_strap_metal": 1}
TWO_FINGERS = {"unit.fingers": 2, "unit.finger_width_um": 5.0}
F2_SPLIT = {"unit.fingers": 2, "unit.finger_width_um": 5.0, "unit.gate_bar": "bottom",
            "unit.gate_strap_metal": 1, "unit.drain_contacts": 7, "unit.source_contacts": 7,
            "unit.drain_vias": 5}
F2_CENTRE = {**F2_SPLIT, "unit.contact_place": "centre", "unit.drain_contacts": 6,
             "unit.source_contacts": 8}
SIX_FINGERS = {"unit.fingers": 6, "unit.finger_width_um": 10 / 6}
GATE_LOW_BAR_ABOVE = {**GATE_LOW, "unit.drain_bar": "above"}

VARIANTS = {
    "base": {},
    "c1_1": {"unit.drain_contacts": 1, "unit.source_contacts": 1},
    "c3_3": {"unit.drain_contacts": 3, "unit.source_contacts": 3},
    "c3_4": {"unit.drain_contacts": 3, "unit.source_contacts": 4},
    "c4_3": {"unit.drain_contacts": 4, "unit.source_contacts": 3},
    "c7_7": {"unit.drain_contacts": 7, "unit.source_contacts": 7},
    "c2_2_centre": {"unit.contact_place": "centre"},
    "v2": {"unit.drain_contacts": 3, "unit.drain_vias": 2},
    "v3_m2": {"unit.drain_contacts": 4, "unit.source_contacts": 3, "unit.drain_vias": 3},
    "v3_m3": {"unit.drain_contacts": 4, "unit.source_contacts": 3, "unit.drain_vias": 3,
              "unit.drain_metal": 3},
    "bar_above": {"unit.drain_bar": "above"},
    "gate_bottom": {"unit.gate_bar": "bottom", "unit.drain_bar": "above"},
    "gate_bottom_m1": GATE_LOW_BAR_ABOVE,
    "d4s3v3_gb_over": {**SPLIT_4X, **GATE_LOW, "unit.drain_bar": "over"},
    "d4s3v3_gb_above": {**SPLIT_4X, **GATE_LOW, "unit.drain_bar": "above"},
    "d4s3v3_gb_strap21": {**SPLIT_4X, **GATE_LOW, "unit.drain_strap_um": 0.21},
    "d4s3v3_gb_m3": {**SPLIT_4X, **GATE_LOW, "unit.drain_metal": 3},
    "d5s2v3_gb": {**GATE_LOW, "unit.drain_contacts": 5, "unit.source_contacts": 2,
                  "unit.drain_vias": 3},
    "d3s4v2_gb": {**GATE_LOW, "unit.drain_contacts": 3, "unit.source_contacts": 4,
                  "unit.drain_vias": 2},
    "f2_d2s2": {**TWO_FINGERS},
    "f2_d8s6v6": {**TWO_FINGERS, **GATE_LOW, "unit.drain_contacts": 8,
                  "unit.source_contacts": 6, "unit.drain_vias": 6},
    "f2_d8s6v6_top": {**TWO_FINGERS, "unit.drain_contacts": 8,
                      "unit.source_contacts": 6, "unit.drain_vias": 6},
    "f2_d7s7v5": {**TWO_FINGERS, **GATE_LOW, "unit.drain_contacts": 7,
                  "unit.source_contacts": 7, "unit.drain_vias": 5},
    "f2_d9s5v7": {**TWO_FINGERS, **GATE_LOW, "unit.drain_contacts": 9,
                  "unit.source_contacts": 5, "unit.drain_vias": 7},
    "f2_d7s7v6": {**F2_SPLIT, "unit.drain_vias": 6},
    "f2_d7s7v4": {**F2_SPLIT, "unit.drain_vias": 4},
    "f2_d7s7v3": {**F2_SPLIT, "unit.drain_vias": 3},
    "f2_d7s7v5_strap21": {**F2_SPLIT, "unit.drain_strap_um": 0.21},
    "f2_d7s7v5_above": {**F2_SPLIT, "unit.drain_bar": "above"},
    "f2_d7s7v5_top": {**F2_SPLIT, "unit.gate_bar": "top", "unit.gate_strap_metal": 2},
    "f2_d7s7v5_m3": {**F2_SPLIT, "unit.drain_metal": 3},
    "f2_d6s8v5": {**F2_SPLIT, "unit.drain_contacts": 6, "unit.source_contacts": 8},
    "f2_d14s14v12": {**F2_SPLIT, "unit.drain_contacts": 14, "unit.source_contacts": 14,
                     "unit.drain_vias": 12},
    "centre_d3s4v2": {**GATE_LOW, "unit.contact_place": "centre", "unit.drain_contacts": 3,
                      "unit.source_contacts": 4, "unit.drain_vias": 2},
    "centre_d3s4v2_top": {"unit.contact_place": "centre", "unit.drain_contacts": 3,
                          "unit.source_contacts": 4, "unit.drain_vias": 2},
    "centre_d5s2v3": {**GATE_LOW, "unit.contact_place": "centre", "unit.drain_contacts": 5,
                      "unit.source_contacts": 2, "unit.drain_vias": 3},
    "centre_d4s2v3": {**GATE_LOW, "unit.contact_place": "centre", "unit.drain_contacts": 4,
                      "unit.source_contacts": 2, "unit.drain_vias": 3},
    "f2c_d6s8v5": {**F2_SPLIT, "unit.contact_place": "centre", "unit.drain_contacts": 6,
                   "unit.source_contacts": 8},
    "f2c_d8s6v6": {**F2_SPLIT, "unit.contact_place": "centre", "unit.drain_contacts": 8,
                   "unit.source_contacts": 6, "unit.drain_vias": 6},
    "f2c_d10s4v7": {**F2_SPLIT, "unit.contact_place": "centre", "unit.drain_contacts": 10,
                    "unit.source_contacts": 4, "unit.drain_vias": 7},
    "f2c_d4s10v3": {**F2_SPLIT, "unit.contact_place": "centre", "unit.drain_contacts": 4,
                    "unit.source_contacts": 10, "unit.drain_vias": 3},
    "f2c_d6s8v4": {**F2_CENTRE, "unit.drain_vias": 4},
    "f2c_d6s8v6": {**F2_CENTRE, "unit.drain_vias": 6},
    "f2c_d6s8v5_strap21": {**F2_CENTRE, "unit.drain_strap_um": 0.21},
    "f2c_d6s8v5_top": {**F2_CENTRE, "unit.gate_bar": "top", "unit.gate_strap_metal": 2},
    "f2c_d6s8v5_gm2": {**F2_CENTRE, "unit.gate_strap_metal": 2},
    "f2c_d6s8v5_m3": {**F2_CENTRE, "unit.drain_metal": 3},
    "f2c_d7s7v5": {**F2_CENTRE, "unit.drain_contacts": 7, "unit.source_contacts": 7},
    "f2c_d6s6v5": {**F2_CENTRE, "unit.source_contacts": 6},
    "f2c_d5s8v4": {**F2_CENTRE, "unit.drain_contacts": 5, "unit.drain_vias": 4},
    "f2c_d8s6v6_strap21": {**F2_CENTRE, "unit.drain_contacts": 8, "unit.source_contacts": 6,
                           "unit.drain_vias": 6, "unit.drain_strap_um": 0.21},
    "f6c_d3s2v2": {**SIX_FINGERS, **GATE_LOW, "unit.contact_place": "centre",
                   "unit.drain_contacts": 3, "unit.source_contacts": 2, "unit.drain_vias": 2},
    "f6_d3s2v2": {**SIX_FINGERS, **GATE_LOW, "unit.drain_contacts": 3,
                  "unit.source_contacts": 2, "unit.drain_vias": 2},
    "f2c_d6s8v4x2": {**F2_CENTRE, "unit.drain_vias": 4, "unit.drain_via_columns": 2},
    "f2c_d6s8v3x2": {**F2_CENTRE, "unit.drain_vias": 3, "unit.drain_via_columns": 2},
    "f2c_d6s8v2x2": {**F2_CENTRE, "unit.drain_vias": 2, "unit.drain_via_columns": 2},
    "f2c_d5s8v3x2": {**F2_CENTRE, "unit.drain_contacts": 5, "unit.drain_vias": 3,
                     "unit.drain_via_columns": 2},
    "f2c_d6s6v4x2": {**F2_CENTRE, "unit.source_contacts": 6, "unit.drain_vias": 4,
                     "unit.drain_via_columns": 2},
    "f2c_d4s8v3x2": {**F2_CENTRE, "unit.drain_contacts": 4, "unit.drain_vias": 3,
                     "unit.drain_via_columns": 2},
    "f2c_d6s8v1x2": {**F2_CENTRE, "unit.drain_vias": 1, "unit.drain_via_columns": 2},
    "f2c_d7s8v2x2": {**F2_CENTRE, "unit.drain_contacts": 7, "unit.drain_vias": 2,
                     "unit.drain_via_columns": 2},
    "f2c_d7s8v3x2": {**F2_CENTRE, "unit.drain_contacts": 7, "unit.drain_vias": 3,
                     "unit.drain_via_columns": 2},
    "f2c_d7s7v2x2": {**F2_CENTRE, "unit.drain_contacts": 7, "unit.source_contacts": 7,
                     "unit.drain_vias": 2, "unit.drain_via_columns": 2},
    "f2c_d8s6v2x2": {**F2_CENTRE, "unit.drain_contacts": 8, "unit.source_contacts": 6,
                     "unit.drain_vias": 2, "unit.drain_via_columns": 2},
    "centre_d3s4v2x2": {**GATE_LOW, "unit.contact_place": "centre", "unit.drain_contacts": 3,
                        "unit.source_contacts": 4, "unit.drain_vias": 2,
                        "unit.drain_via_columns": 2},
    "f2_d10s4v8": {**TWO_FINGERS, **GATE_LOW, "unit.drain_contacts": 10,
                   "unit.source_contacts": 4, "unit.drain_vias": 8},
    "f2c_d6s8v2x2_above": {**F2_CENTRE, "unit.drain_vias": 2, "unit.drain_via_columns": 2,
                           "unit.gate_bar": "top", "gate_resistor.place": "above"},
}


# ------------------------------------------------------------------------------
# Diffusion spreading, which Magic does not extract
# ------------------------------------------------------------------------------

# Assumed sheet resistance of salicided n+ Activ. The kit's ITF file gives no
# usable figure, so the kit's value for its salicided poly resistor (rsil) is
# taken instead.
DIFFUSION_OHMS = 7.0
INNER_STRIP_UM = 0.38
OUTER_STRIP_UM = 0.34


def diffusion_ohms(strips, fingers, height):
    """Series resistance of the uncontacted diffusion, for current fed evenly along each strip.

    A strip end of length a beyond the last contact adds a^3 / 3 to the sum and a
    gap of length b between contacts adds b^3 / 12, both times Rs / (w L^2), and
    each strip counts with the square of its share of the current.
    """
    total = 0.0
    last = len(strips) - 1
    for index, (_, _, spans) in enumerate(strips):
        outer = index in (0, last)
        width = OUTER_STRIP_UM if outer else INNER_STRIP_UM
        share = (1 if outer else 2) / fingers
        ends = spans[0][0] ** 3 + (height - spans[-1][1]) ** 3
        gaps = sum((b[0] - a[1]) ** 3 for a, b in zip(spans, spans[1:]))
        strip = DIFFUSION_OHMS / (width * height ** 2) * (ends / 3 + gaps / 12)
        total += share ** 2 * strip
    return total


def _fitting_vias(rows):
    return max(1, int((rows * 0.34 - 0.18 + 0.25) / 0.41))


def _sweeps():
    found = {}
    for rows in (1, 2, 4, 6, 8, 10, 14):
        found[f"f2c_d{rows}s7"] = {**F2_CENTRE, "unit.drain_contacts": rows,
                                   "unit.source_contacts": 7,
                                   "unit.drain_vias": min(_fitting_vias(rows), 12)}
        found[f"f2c_d7s{rows}"] = {**F2_CENTRE, "unit.drain_contacts": 7,
                                   "unit.source_contacts": rows, "unit.drain_vias": 5}
    for vias in (1, 2, 3, 4, 6):
        found[f"f2c_d7s7v{vias}"] = {**F2_CENTRE, "unit.drain_contacts": 7,
                                     "unit.source_contacts": 7, "unit.drain_vias": vias}
    for width in (0.21, 0.5):
        found[f"f2c_d7s7v5_strap{round(width * 100)}"] = {
            **F2_CENTRE, "unit.drain_contacts": 7, "unit.source_contacts": 7,
            "unit.drain_strap_um": width}
    return found


def variant(base, overrides):
    values = {table: dict(keys) for table, keys in base.values.items()}
    for dotted, value in {**BEFORE, **overrides}.items():
        table, key = dotted.rsplit(".", 1)
        values[table][key] = value
    return design_file.Design(base.name, values)


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

CONFIG = """\
kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["duris_unit"]
layout    = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name       = "duris_unit"
ports      = "d ctrl gnd"
parasitics = "rc"
"""


def extract(folder):
    netlists = wiring.signoff_extract("signoff/unit.toml", [CELL], folder / "build" / "extract",
                                      root=folder)
    return netlists[CELL]


# Short every extracted wire and drop every wire capacitor, so the devices are
# simulated as Magic wrote them with no wiring at all.
def bare(extracted, path):
    lines = []
    for line in extracted.read_text().splitlines():
        words = line.split()
        if words and re.match(r"(?i)^rw", words[0]):
            line = f"{words[0]} {words[1]} {words[2]} 1e-3"
        elif words and re.match(r"(?i)^cw", words[0]):
            continue
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Bench, the same as make wiring's at tt
# ------------------------------------------------------------------------------

def simulate(folder, view, netlist_path):
    corner = wiring.read_config(ROOT / "signoff" / "spdt.toml").corners["tt"]
    deck = wiring.bench(CELL, [netlist_path], corner, f"{CELL} {view} at 78 GHz")
    found = wiring.simulate(deck, folder / "sim" / view)
    return found["ron_ohm"], found["coff_f"], found["rser_off_ohm"]


# The kit's PCell library writes scratch files under /tmp as it loads, and
# three processes loading it at once trip over each other, so every layout is
# drawn here in the parent before the workers start.
def build(name, overrides):
    base = design_file.load(ROOT / "designs" / "spdt_78g.toml")
    design = variant(base, overrides)
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "signoff").mkdir(parents=True)
    (folder / "cells").mkdir()
    (folder / "signoff" / "unit.toml").write_text(CONFIG)
    schematic = folder / "cells" / f"{CELL}.spice"
    schematic.write_text(netlist.render(design, "study/unit_layout.py", unit_only=True)[CELL])
    layout = canvas.new_layout()
    unit = unit_cell.draw_unit(layout, design)
    canvas.write_cell(layout, unit.cell, folder / "build" / "gds" / f"{CELL}.gds")
    spread = diffusion_ohms(unit.anchors["strips"], design["unit.fingers"],
                            design["unit.finger_width_um"])
    return {"name": name, "overrides": overrides, "diffusion_ohm": spread,
            "area_um2": round(unit.anchors["size"][0] * unit.anchors["size"][1], 2)}


def measure(result):
    folder = OUT / result["name"]
    schematic = folder / "cells" / f"{CELL}.spice"
    extracted = extract(folder)
    views = {"sch": schematic, "ext": extracted,
             "bare": bare(extracted, folder / "build" / "bare.spice")}
    for view, path in views.items():
        ron, coff, roff = simulate(folder, view, path)
        result[view] = {"ron": ron, "coff_f": coff, "roff": roff}
    (folder / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def row(result):
    sch, ext, dev = result["sch"], result["ext"], result["bare"]
    return {
        "variant": result["name"],
        "ron_ohm": round(ext["ron"], 2),
        "coff_fF": round(ext["coff_f"] * 1e15, 3),
        "roff_ohm": round(ext["roff"], 2),
        "ron_coff_fs": round(ext["ron"] * ext["coff_f"] * 1e15, 1),
        "ron_pct": round(100 * (ext["ron"] / sch["ron"] - 1), 1),
        "coff_pct": round(100 * (ext["coff_f"] / sch["coff_f"] - 1), 1),
        "sch_ron_ohm": round(sch["ron"], 2),
        "sch_coff_fF": round(sch["coff_f"] * 1e15, 3),
        "bare_ron_ohm": round(dev["ron"], 2),
        "bare_coff_fF": round(dev["coff_f"] * 1e15, 3),
        "diffusion_ohm": round(result.get("diffusion_ohm", float("nan")), 2),
        "ron_coff_diffusion_fs": round((ext["ron"] + result.get("diffusion_ohm", float("nan")))
                                       * ext["coff_f"] * 1e15, 1),
        "area_um2": result["area_um2"],
    }


def main(names):
    VARIANTS.update(_sweeps())
    chosen = {name: VARIANTS[name] for name in (names or VARIANTS)}
    OUT.mkdir(parents=True, exist_ok=True)
    built = {}
    for name, overrides in chosen.items():
        try:
            built[name] = build(name, overrides)
        except (ValueError, kit.KitError) as error:
            print(f"{name}: {error}", file=sys.stderr)
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(measure, result) for name, result in built.items()}
    rows = []
    for name, future in futures.items():
        try:
            rows.append(row(future.result()))
        except Exception as error:
            print(f"{name}: {error}", file=sys.stderr)

    for name in sorted(p.name for p in OUT.iterdir() if (p / "result.json").is_file()):
        if name not in chosen:
            rows.append(row(json.loads((OUT / name / "result.json").read_text())))
    with open(OUT / "table.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    header = list(rows[0])
    print("  ".join(f"{key:>12}" for key in header))
    for entry in rows:
        print("  ".join(f"{str(entry[key]):>12}" for key in header))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
