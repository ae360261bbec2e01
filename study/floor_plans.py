# ==============================================================================
# floor_plans.py  extracted arrays of the floor candidates
# ==============================================================================
# Run from the project root with the venv after make characterise:
# .venv/bin/python study/floor_plans.py [--fingers N] [NAME ...]
# Writes build/study/floor/plans.csv and prints the same table. The candidates
# hold 36 fingers, the gate width of the plan's choice, unless --fingers says
# otherwise; a run of other width writes plans_fN.csv.

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import buses, characterise, wiring  # noqa: E402
from duris import design as design_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "floor"
CORNERS = ("tt", "ss_high", "ff_low")
TOTAL_FINGERS = 36
WORKERS = 2
JOBS = 2

# candidate name, plan, fingers a unit, further design-file keys
# tile_2 is the tile of the first two rounds, with its gate resistor folded once
CANDIDATES = [
    ("tile_2",       "tile", 2,  {"gate_resistor.bends": 1}),
    ("tile_4",       "tile", 4,  {}),
    ("row_4",        "row",  4,  {}),
    ("tile_4_flat",  "tile", 4,  {"buses.landing_below_um": 0.0, "buses.landing_above_um": 0.0,
                                  "buses.pad_below_um": 0.0}),
]

COLUMNS = [
    ("candidate", str), ("corner", str), ("units", int), ("fingers", int),
    ("ron_schematic_ohm", float), ("ron_extracted_ohm", float), ("ron_ratio", float),
    ("coff_schematic_ff", float), ("coff_extracted_ff", float), ("coff_ratio", float),
    ("rser_off_schematic_ohm", float), ("rser_off_extracted_ohm", float),
    ("ron_model_ohm", float), ("coff_model_ff", float), ("rser_off_model_ohm", float),
    ("units_coff_ff", float), ("bus_coff_extracted_ff", float), ("bus_coff_model_ff", float),
    ("area_um2", float),
]


def candidate_design(base, plan, fingers, changes, total=TOTAL_FINGERS):
    units = -(-total // fingers)
    design = base
    if fingers != base["unit.fingers"]:
        design = characterise.regrouped(base, fingers)
    changes = dict(changes)
    bends = changes.pop("gate_resistor.bends", None)
    if bends is not None:
        design = characterise.resized(characterise._changed(design, {"gate_resistor.bends": bends}),
                                      design["gate_resistor.ohms"])
    design = characterise._changed(design, {"buses.plan": plan, **changes})
    return buses.sized(design, units), units


def main(argv):
    total = TOTAL_FINGERS
    if argv[:1] == ["--fingers"]:
        total = int(argv[1])
        argv = argv[2:]
    names = argv
    base = design_file.load(ROOT / "designs" / "spdt_78g.toml")
    config = wiring.read_config(ROOT / "signoff" / "spdt.toml")
    corners = buses.wiring_corners(config)
    chosen = [entry for entry in CANDIDATES if not names or entry[0] in names]

    # the kit's PCells load badly from several threads, so every candidate is drawn first
    drawn = []
    for name, plan, fingers, changes in chosen:
        design, units = candidate_design(base, plan, fingers, changes, total)
        folder = OUT / (name if total == TOTAL_FINGERS else f"{name}_f{total}")
        layout_plan = buses.draw_size(design, units, folder, f"study/floor_plans.py {name}")
        drawn.append((name, fingers, units, folder, layout_plan))
        print(f"floor_plans: drew {name}", flush=True)

    def measure(entry):
        name, fingers, units, folder, layout_plan = entry
        measured = buses.measure_size(config, folder, JOBS)
        rows = []
        for corner in CORNERS:
            unit_row = measured[(buses.UNIT, corner)]
            array = measured[(buses.ARRAY, corner)]
            model = buses.array_figures(layout_plan, corners[corner][1],
                                        buses.unit_from_wiring(unit_row))
            columns, rows_drawn = layout_plan["grid"]
            width, height = layout_plan["unit_size"]
            units_coff = unit_row["coff_f_extracted"] * units
            rows.append({
                "candidate": name, "corner": corner, "units": units, "fingers": fingers,
                "ron_schematic_ohm": array["ron_ohm_schematic"],
                "ron_extracted_ohm": array["ron_ohm_extracted"],
                "ron_ratio": array["ron_ohm_ratio"],
                "coff_schematic_ff": array["coff_f_schematic"] * 1e15,
                "coff_extracted_ff": array["coff_f_extracted"] * 1e15,
                "coff_ratio": array["coff_f_ratio"],
                "rser_off_schematic_ohm": array["rser_off_ohm_schematic"],
                "rser_off_extracted_ohm": array["rser_off_ohm_extracted"],
                "ron_model_ohm": model["ron_ohm"], "coff_model_ff": model["coff_f"] * 1e15,
                "rser_off_model_ohm": model["rser_off_ohm"],
                "units_coff_ff": units_coff * 1e15,
                "bus_coff_extracted_ff": (array["coff_f_extracted"] - units_coff) * 1e15,
                "bus_coff_model_ff": model["bus_coff_f"] * 1e15,
                "area_um2": columns * width * rows_drawn * height,
            })
        print(f"floor_plans: measured {name}", flush=True)
        return rows

    with ThreadPoolExecutor(WORKERS) as pool:
        table = [row for rows in pool.map(measure, drawn) for row in rows]

    OUT.mkdir(parents=True, exist_ok=True)
    name = "plans.csv" if not names else f"plans_{'_'.join(names)}.csv"
    if total != TOTAL_FINGERS:
        name = name.replace(".csv", f"_f{total}.csv")
    (OUT / name).write_text(wiring.typed_csv(table, COLUMNS,
                                             "Generated by study/floor_plans.py"))
    print(f"{'candidate':<13}{'corner':<9}{'Ron':>7}{'ratio':>7}{'Coff fF':>9}{'ratio':>7}"
          f"{'Rser':>7}{'ratio':>7}{'Ron mod':>8}{'Coff mod':>9}{'bus ext':>8}{'bus mod':>8}")
    for row in table:
        print(f"{row['candidate']:<13}{row['corner']:<9}{row['ron_extracted_ohm']:>7.3f}"
              f"{row['ron_ratio']:>7.3f}{row['coff_extracted_ff']:>9.2f}{row['coff_ratio']:>7.3f}"
              f"{row['rser_off_extracted_ohm']:>7.3f}"
              f"{row['rser_off_extracted_ohm'] / row['rser_off_schematic_ohm']:>7.3f}"
              f"{row['ron_model_ohm']:>8.3f}{row['coff_model_ff']:>9.2f}"
              f"{row['bus_coff_extracted_ff']:>8.2f}{row['bus_coff_model_ff']:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
