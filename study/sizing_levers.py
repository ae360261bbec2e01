# ==============================================================================
# sizing_levers.py  loss budget and levers of the sized switch
# ==============================================================================
# Run from the project root with the venv after make size:
# .venv/bin/python study/sizing_levers.py writes build/study/sizing/budget.csv
# and build/study/sizing/levers.csv.

import csv
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import characterise, size, threeport, wiring  # noqa: E402
from duris import design as design_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "sizing"


# ------------------------------------------------------------------------------
# Single changes to the sized branches
# ------------------------------------------------------------------------------

def lossless(line):
    return dataclasses.replace(line, gamma=1j * line.gamma.imag, impedance=line.impedance.real + 0j)


def lossless_block(y):
    """The DC block's Y matrix with the resistance of its series path taken out
    and its shunt paths to the plane kept."""
    series = -1 / y[:, 0, 1]
    kept = 1 / (1j * series.imag)
    changed = y.copy()
    for row, column in ((0, 0), (1, 1)):
        changed[:, row, column] = y[:, row, column] + y[:, 0, 1] + kept
    changed[:, 0, 1] = changed[:, 1, 0] = -kept
    return changed


LEVERS = [
    ("as sized",              lambda part: part),
    ("no feed inductance",    lambda part: dataclasses.replace(part, feed_l_h=0.0)),
    ("no feed resistance",    lambda part: dataclasses.replace(part, feed_r_ohm=0.0)),
    ("lossless stub return",  lambda part: dataclasses.replace(part, stub_end=1j * part.stub_end.imag)),
    ("lossless lines",        lambda part: dataclasses.replace(part, line=lossless(part.line))),
    ("lossless stubs",        lambda part: dataclasses.replace(part, stub=lossless(part.stub))),
    ("no off-array series R", lambda part: dataclasses.replace(
        part, array=dataclasses.replace(part.array, r_off_ohm=0.0))),
    ("lossless DC blocks",    lambda part: dataclasses.replace(part, block=lossless_block(part.block))),
    ("no block link",         lambda part: dataclasses.replace(part, link_r_ohm=0.0, link_l_h=0.0)),
]


# ------------------------------------------------------------------------------
# Sized design
# ------------------------------------------------------------------------------

def sized_design():
    design = design_file.load(ROOT / "designs" / "spdt_78g.toml")
    config = wiring.read_config(ROOT / "signoff" / "spdt.toml")
    unit_table = characterise.read_csv(ROOT / "build" / "unit" / "unit_table.csv")
    sizing = json.loads((ROOT / "build" / "size" / "spdt.json").read_text())
    fixed, shapes, stub_return, _, _, parts = size.sized_parts(
        design, config, unit_table, sizing, ROOT / "signoff" / "spdt.limits.toml", OUT / "parts")
    cut = {corner: size.with_stub(part, sizing["stub"]["length_um"] * 1e-6)
           for corner, part in parts.items()}
    return sizing, fixed, shapes, stub_return, parts, cut


# ------------------------------------------------------------------------------
# Budget at each corner's worst band point
# ------------------------------------------------------------------------------

def budget(sizing, fixed, stub_return, cut):
    rows = []
    for corner in size.CORNERS:
        part = cut[corner]
        worst = sizing["figures"][corner]["insertion_loss"]
        index = int(numpy.argmin(abs(fixed.band_hz - worst["frequency_hz"])))
        stub_y = threeport.stub_admittance(part)
        block = fixed.block[corner] if stub_return.antenna_block else None
        found = threeport.power_budget(part, part, worst["state"], fixed.port_ohm, fixed.band_hz,
                                  index, stub_y, stub_y, block)
        loss_db = -10 * math.log10(found["delivered"])
        lost = 1 - found["delivered"]
        row = {"corner": corner, "frequency_ghz": fixed.band_hz[index] / 1e9,
               "state": worst["state"], "il_db": loss_db}
        for term in threeport.BUDGET_TERMS:
            row[f"{term}_pct"] = 100 * found[term]
            row[f"{term}_db"] = loss_db * found[term] / lost
        rows.append(row)
    return rows


def levers(fixed, shapes, stub_return, parts):
    rows = []
    frequency = size.frequency_axis(fixed.band_hz)
    for name, change in LEVERS:
        changed = {corner: change(part) for corner, part in parts.items()}
        found = size.best_tuning(fixed, changed, shapes["stub"]["ohms"], shapes["stub"]["eps_eff"],
                                 stub_return)
        block = fixed.block if stub_return.antenna_block else None
        if name == "lossless DC blocks" and block is not None:
            block = {corner: lossless_block(y) for corner, y in block.items()}
        worst = size.evaluate(found["branches"], list(size.CORNERS), frequency, fixed.port_ohm,
                              antenna_block=block)
        row = {"change": name, "tuning_ghz": found["stub"].tuning_hz / 1e9}
        for corner in size.CORNERS:
            for figure in size.SENSES:
                row[f"{figure}_{corner}_db"] = worst[corner][figure][0]
        rows.append(row)
    return rows


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main():
    sizing, fixed, shapes, stub_return, parts, cut = sized_design()
    OUT.mkdir(parents=True, exist_ok=True)

    spent = budget(sizing, fixed, stub_return, cut)
    print(f"{'term':<16}" + "".join(f"{row['corner']:>18}" for row in spent))
    print(f"{'point':<16}" + "".join(f"{row['frequency_ghz']:>11.1f} GHz {row['state']:>2}"
                                     for row in spent))
    for term in threeport.BUDGET_TERMS:
        print(f"{term:<16}" + "".join(f"{row[f'{term}_pct']:>8.2f} % {row[f'{term}_db']:>5.2f} dB"
                                      for row in spent))
    print(f"{'insertion loss':<16}" + "".join(f"{row['il_db']:>16.2f} dB" for row in spent))
    write(OUT / "budget.csv", spent)

    changed = levers(fixed, shapes, stub_return, parts)
    for row in changed:
        print(f"{row['change']:<24} tuned {row['tuning_ghz']:6.2f} GHz  IL "
              + " ".join(f"{row[f'insertion_loss_{corner}_db']:5.2f}" for corner in size.CORNERS)
              + f"  iso ss {row['isolation_ss_db']:5.2f}  S22 "
              + " ".join(f"{row[f's22_{corner}_db']:6.2f}" for corner in size.CORNERS))
    write(OUT / "levers.csv", changed)
    print(f"sizing_levers: wrote {OUT / 'budget.csv'} and {OUT / 'levers.csv'}")


if __name__ == "__main__":
    main()
