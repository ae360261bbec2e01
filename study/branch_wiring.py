# ==============================================================================
# branch_wiring.py  extracted branch capacitors against their schematic
# ==============================================================================
# Run from the project root with the venv after make compile:
# .venv/bin/python study/branch_wiring.py writes build/study/branch/branch_wiring.csv.

import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import mim, netlist, wiring  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "branch"
CELLS = ("duris_branch_tx", "duris_branch_rx")
CORNERS = ("tt", "ss", "ff")

# Each pin of the branch is held by a source. With only the driven one at 1 V,
# the others are shorted to ground in AC, so each run gives one column of Y.
DECK = """\
* {cell} capacitors, {view}, {corner}
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib {resistors}
.lib cornerCAP.lib {capacitors}
{includes}
.temp {temp:g}

X1 {pins} {cell}
Vctrl  ctrl  0 dc 0
Vdrain drain 0 dc 0 ac 0
Vnode  node  0 dc 0 ac 1
Vport  port  0 dc 0 ac 0
{stub_source}
.control
set num_threads=1
set numdgt=12
ac lin 1 {frequency:.12g} {frequency:.12g}
let z_block = -1 / (-i(vport))
let r_block_ohm = real(z_block)
let x_block_ohm = imag(z_block)
print r_block_ohm x_block_ohm
{stub_end}.endc
.end
"""

STUB_SOURCE = "Vstub  stub  0 dc 0 ac 0\n"
STUB_END = """\
alter vnode ac = 0
alter vstub ac = 1
ac lin 1 {frequency:.12g} {frequency:.12g}
let z_end = 1 / (-i(vstub))
let r_end_ohm = real(z_end)
let x_end_ohm = imag(z_end)
print r_end_ohm x_end_ohm
"""

BLOCK_FIGURES = ("r_block_ohm", "x_block_ohm")
END_FIGURES = ("r_end_ohm", "x_end_ohm")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    resistors: str
    capacitors: str
    temp: float


def deck(cell, pins, view, corner, includes, frequency):
    stub = "stub" in pins
    return DECK.format(cell=cell, pins=" ".join(pin if pin != "gnd" else "0" for pin in pins),
                       view=view, corner=corner.name, process=corner.process,
                       resistors=corner.resistors, capacitors=corner.capacitors,
                       includes="\n".join(f".include {Path(path).resolve()}" for path in includes),
                       temp=corner.temp, frequency=frequency,
                       stub_source=STUB_SOURCE if stub else "",
                       stub_end=STUB_END.format(frequency=frequency) if stub else "")


def _shown(value):
    return "-" if math.isnan(value) else f"{value:.3f}"


def main():
    config = wiring.read_config(ROOT / "signoff" / "spdt.toml")
    capacitors = mim.corner_capacitors(ROOT / "signoff" / "spdt.limits.toml")
    sizing = json.loads((ROOT / "build" / "size" / "spdt.json").read_text())
    frequency = sizing["tuning_hz"]

    netlists = wiring.signoff_extract(config.path, list(CELLS), OUT / "signoff", root=ROOT)
    rows = []
    for cell in CELLS:
        side = cell.rsplit("_", 1)[1]
        schematic = [ROOT / "cells" / name for name in
                     ("duris_unit.spice", f"duris_array_{side}.spice", f"{cell}.spice")]
        pins = netlist.subckt_ports(schematic[-1].read_text())
        figures = BLOCK_FIGURES + (END_FIGURES if "stub" in pins else ())
        for name in CORNERS:
            found_corner = config.corners[name]
            corner = Corner(name, found_corner.process, found_corner.resistors,
                            capacitors[name].capacitors, found_corner.temp)
            found = {}
            for view, includes in (("schematic", schematic), ("extracted", [netlists[cell]])):
                text = deck(cell, pins, view, corner, includes, frequency)
                found[view] = wiring.simulate(text, OUT / "runs" / f"{cell}_{view}_{name}",
                                              lambda output, code, wanted=figures:
                                              wiring.read_printed(output, wanted, code))
            row = {"cell": cell, "corner": name, "frequency_ghz": frequency / 1e9}
            for figure in BLOCK_FIGURES + END_FIGURES:
                for view in ("schematic", "extracted"):
                    row[f"{figure}_{view}"] = found[view].get(figure, math.nan)
            rows.append(row)

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "branch_wiring.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    print(f"branch capacitors at {frequency / 1e9:.2f} GHz, schematic against extracted")
    print(f"{'cell':<17}{'corner':<7}{'block R':>16}{'block X':>18}{'stub end R':>18}"
          f"{'stub end X':>18}")
    for row in rows:
        pairs = "".join(f"{_shown(row[f'{figure}_schematic']):>8}"
                        f"{_shown(row[f'{figure}_extracted']):>9} "
                        for figure in BLOCK_FIGURES + END_FIGURES)
        print(f"{row['cell']:<17}{row['corner']:<7}{pairs}")
    if not all(math.isfinite(row[f"{figure}_{view}"]) for row in rows
               for figure in BLOCK_FIGURES for view in ("schematic", "extracted")):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
