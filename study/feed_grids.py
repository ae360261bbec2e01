# ==============================================================================
# feed_grids.py  branch feed and array figures by tile column count
# ==============================================================================
# Run from the project root with the venv after make size:
# .venv/bin/python study/feed_grids.py writes build/study/feed/grids.csv.

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import array_cell, buses, canvas, characterise, lines, size, unit_cell, wiring  # noqa: E402
import json  # noqa: E402
from duris import design as design_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "feed"
COLUMNS = (3, 4, 5, 6, 7, 9)


def main():
    design = design_file.load_sized(ROOT / "designs" / "spdt_78g.toml",
                                    ROOT / "build" / "size" / "spdt.json")
    units = design["array.rx.units"]
    stack = buses.read_itf(buses.itf_path())
    corners = buses.wiring_corners(wiring.read_config(ROOT / "signoff" / "spdt.toml"))
    table = characterise.read_csv(ROOT / "build" / "unit" / "unit_table.csv")
    rows, ties = buses.unit_rows(table, corners), buses.ring_ties(table, corners)

    # the sized stub return, retuned for each grid
    config = wiring.read_config(ROOT / "signoff" / "spdt.toml")
    fixed, shapes = size.fixed_parts(design_file.load(ROOT / "designs" / "spdt_78g.toml"), config,
                                     ROOT / "signoff" / "spdt.limits.toml", OUT / "parts",
                                     log=lambda text: None)
    sizing = json.loads((ROOT / "build" / "size" / "spdt.json").read_text())
    stub_return = next(item for item in fixed.returns if item.name == sizing["stub_return"]["name"])

    found = []
    for columns in COLUMNS:
        layout = canvas.new_layout()
        unit = unit_cell.draw_unit(layout, design)
        drawn = array_cell.draw_array(layout, unit, units, buses.ARRAY,
                                      array_cell.Buses.from_design(design, grid_columns=columns))
        box = drawn.cell.bbox().to_dtype(layout.dbu)
        plan = {**drawn.anchors["plan"], "box": (box.left, box.bottom, box.right, box.top)}
        parts = {part.name: part for part in lines.array_feed(plan, stack, "TopMetal2")}
        row = {"columns": plan["grid"][0], "rows": plan["grid"][1], "units": units}
        for name, part in parts.items():
            row[f"{name.replace(' ', '_')}_ph"] = part.l_h * 1e12
        row["feed_ph"] = sum(part.l_h for part in parts.values()) * 1e12
        for corner in ("tt", "ss_high"):
            unit_figures = buses.unit_from_table(rows[corner])
            figures = buses.array_figures(plan, corners[corner][1], unit_figures,
                                          buses.ring_tie(unit_figures, ties[corner]))
            row[f"ron_{corner}_ohm"] = figures["ron_ohm"]
            row[f"coff_{corner}_ff"] = figures["coff_f"] * 1e15
            row[f"rser_off_{corner}_ohm"] = figures["rser_off_ohm"]
        figures = {}
        for name in size.CORNERS.values():
            unit_figures = buses.unit_from_table(rows[name])
            figures[name] = buses.array_figures(plan, corners[name][1], unit_figures,
                                                buses.ring_tie(unit_figures, ties[name]))
        sized = size.best_tuning(fixed, size.branches(fixed, figures, plan, stub_return,
                                                      size.feeds(fixed, plan),
                                                      size.links(fixed, plan, design)),
                                 shapes["stub"]["ohms"], shapes["stub"]["eps_eff"], stub_return)
        row["tuning_ghz"] = sized["stub"].tuning_hz / 1e9
        row["held_margin_db"] = sized["least"][0]
        row["held_figure"] = f"{sized['least'][1]} at {sized['least'][2]}"
        for corner in size.CORNERS:
            row[f"il_{corner}_db"] = sized["worst"][corner]["insertion_loss"][0]
        found.append(row)
        print(f"{row['columns']} x {row['rows']}  feed {row['feed_ph']:5.2f} pH  "
              f"Ron {row['ron_tt_ohm']:.3f} Ohm  Coff {row['coff_tt_ff']:6.2f} fF  "
              f"Rs off {row['rser_off_tt_ohm']:.3f} Ohm at tt  held {row['held_margin_db']:+.2f} dB "
              f"({row['held_figure']})  IL ss {row['il_ss_db']:.2f} dB")

    OUT.mkdir(parents=True, exist_ok=True)
    keys = list(dict.fromkeys(key for row in found for key in row))
    with open(OUT / "grids.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        for row in found:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    print(f"feed_grids: wrote {OUT / 'grids.csv'}")


if __name__ == "__main__":
    main()
