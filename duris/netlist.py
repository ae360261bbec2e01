# ==============================================================================
# netlist.py  SPICE schematics of the unit, arrays and branches
# ==============================================================================

from pathlib import Path

import jinja2

from . import kit

GENERATOR = "duris netlist"

_templates = jinja2.Environment(
    loader=jinja2.PackageLoader("duris", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(design, source, unit_only=False, branches=True):
    res_w = design["gate_resistor.width_um"]
    common = {"generator": GENERATOR, "source": source}
    cells = {}
    cells["duris_unit"] = _templates.get_template("duris_unit.spice.j2").render(
        banner="duris_unit.spice  shunt switch unit, nmos and gate resistor",
        width=design["unit.fingers"] * design["unit.finger_width_um"],
        length=design["unit.length_um"],
        fingers=design["unit.fingers"],
        res_w=res_w,
        res_l=kit.rppd_length_um(design["gate_resistor.ohms"], res_w, design["gate_resistor.bends"]),
        bends=design["gate_resistor.bends"],
        **common)
    if unit_only:
        return cells
    for side in ("tx", "rx"):
        name = f"duris_array_{side}"
        units = design[f"array.{side}.units"]
        if units < 1:
            raise ValueError(f"array.{side}.units: {units} is below 1")
        cells[name] = _templates.get_template("duris_array.spice.j2").render(
            banner=f"{name}.spice  {side.upper()} shunt array",
            name=name, units=units, **common)
    if not branches:
        return cells
    for side in ("tx", "rx"):
        name = f"duris_branch_{side}"
        cells[name] = _templates.get_template("duris_branch.spice.j2").render(
            banner=f"{name}.spice  {side.upper()} branch, array, DC block and stub end",
            name=name, array=f"duris_array_{side}",
            block_plate=f"{design['sized.block_plate_um']:g}",
            stub_plate=f"{design['sized.stub_plate_um']:g}",
            feed=f"{design['sized.mim_feed_um']:g}", **common)
    return cells


def write(cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cells.items():
        (folder / f"{name}.spice").write_text(text)
