# ==============================================================================
# sizing_levers.py  loss and match levers of the sized switch
# ==============================================================================
# Run from the project root with the venv after make size:
# .venv/bin/python study/sizing_levers.py writes build/study/sizing/levers.csv.

import csv
import dataclasses
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import characterise, size, wiring  # noqa: E402
from duris import design as design_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "sizing"
SCALED = ("goff_us", "coff_ff", "ron_rf_ohm", "xon_ohm")


# ------------------------------------------------------------------------------
# Single changes to the sized branches
# ------------------------------------------------------------------------------

def lossless(line):
    return dataclasses.replace(line, gamma=1j * line.gamma.imag, impedance=line.impedance.real + 0j)


LEVERS = [
    ("as sized",            lambda part: part),
    ("no feed inductance",  lambda part: dataclasses.replace(part, feed_l_h=0.0)),
    ("no feed resistance",  lambda part: dataclasses.replace(part, feed_r_ohm=0.0)),
    ("lossless stub end",   lambda part: dataclasses.replace(part, stub_end=1j * part.stub_end.imag)),
    ("lossless lines",      lambda part: dataclasses.replace(part, line=lossless(part.line),
                                                             stub=lossless(part.stub))),
    ("no off-array series R", lambda part: dataclasses.replace(
        part, array=dataclasses.replace(part.array, r_off_ohm=0.0))),
]


def with_variant(unit_table, variant):
    """The base unit's rows scaled by a sweep variant's ratio at each nominal corner."""
    def key(row):
        return row["process"], row["condition"]

    base = {key(row): row for row in unit_table if row["variant"] == "base"
            and row["view"] == "unit" and row["wiring"] == "nominal" and row["model"] == "rf"}
    found = {key(row): row for row in unit_table if row["variant"] == variant
             and row["view"] == "unit" and row["wiring"] == "nominal" and row["model"] == "rf"}
    if not found:
        raise SystemExit(f"sizing_levers: the unit table has no {variant} rows")
    ratio = {corner: {name: found[corner][name] / base[corner][name] for name in SCALED}
             for corner in found}
    table = []
    for row in unit_table:
        row = dict(row)
        if row["variant"] == "base" and row["view"] == "unit":
            corner = key(row)
            corner = corner if corner in ratio else (corner[1], corner[1])
            if corner in ratio:
                for name in SCALED:
                    row[name] *= ratio[corner][name]
        table.append(row)
    return table


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def evaluate(fixed, shapes, branch_by_corner):
    found = size.best_tuning(fixed, branch_by_corner, shapes["stub"]["ohms"],
                             shapes["stub"]["eps_eff"])
    worst = size.evaluate(found["branches"], ["ss", "ff"], size.frequency_axis(fixed.band_hz),
                          fixed.port_ohm)
    return found, worst


def main():
    design = design_file.load(ROOT / "designs" / "spdt_78g.toml")
    config = wiring.read_config(ROOT / "signoff" / "spdt.toml")
    unit_table = characterise.read_csv(ROOT / "build" / "unit" / "unit_table.csv")
    sizing = json.loads((ROOT / "build" / "size" / "spdt.json").read_text())
    units = sizing["arrays"]["rx"]["units"]

    fixed, shapes = size.fixed_parts(design, config, ROOT / "signoff" / "spdt.limits.toml",
                                     OUT / "parts")
    figures, plan = size.array_models(design, config, unit_table, units)
    sized = size.branches(fixed, figures, plan)

    cases = [(name, {corner: change(part) for corner, part in sized.items()})
             for name, change in LEVERS]
    for name, variant in (("gate resistor 5 kOhm", "gate_5000"),
                          ("gate resistor 20 kOhm", "gate_20000"),
                          ("2 fingers of 10 um", "width_10")):
        figures_unit, plan_unit = size.array_models(design, config,
                                                    with_variant(unit_table, variant), units)
        cases.append((name, size.branches(fixed, figures_unit, plan_unit)))
    tiled = characterise._changed(design, {"buses.plan": "tile"})
    figures_tile, plan_tile = size.array_models(tiled, config, unit_table, units)
    cases.append(("tile plan", size.branches(fixed, figures_tile, plan_tile)))

    rows = []
    for name, branch_by_corner in cases:
        found, worst = evaluate(fixed, shapes, branch_by_corner)
        row = {"change": name, "units": units, "tuning_ghz": found["stub"].tuning_hz / 1e9,
               "feed_ph": branch_by_corner["tt"].feed_l_h * 1e12,
               "least_margin_db": found["least"][0]}
        for corner in ("ss", "ff"):
            for figure in size.SENSES:
                row[f"{figure}_{corner}_db"] = worst[corner][figure][0]
        rows.append(row)
        print(f"{name:<24} tuned {row['tuning_ghz']:6.2f} GHz  feed {row['feed_ph']:5.2f} pH  "
              f"ss IL {row['insertion_loss_ss_db']:5.2f} iso {row['isolation_ss_db']:5.2f} "
              f"S11 {row['s11_ss_db']:6.2f} S22 {row['s22_ss_db']:6.2f}  "
              f"ff IL {row['insertion_loss_ff_db']:5.2f} S22 {row['s22_ff_db']:6.2f}  "
              f"least {row['least_margin_db']:+.2f} dB")

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "levers.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    print(f"sizing_levers: wrote {OUT / 'levers.csv'}")


if __name__ == "__main__":
    main()
