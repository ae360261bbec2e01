# ==============================================================================
# netlist.py  SPICE schematics of the unit, arrays and branches
# ==============================================================================

import tomllib
from pathlib import Path

import jinja2

from . import design as design_file
from . import kit
from .branch_cell import ARRAY_INSTANCE, branch_ports

GENERATOR = "duris netlist"

_templates = jinja2.Environment(
    loader=jinja2.PackageLoader("duris", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def rfmode(design):
    """rfmode of the kit's sg13_lv_nmos for the design's device model."""
    name = design["unit.model"]
    if name not in design_file.DEVICE_MODELS:
        raise ValueError(f"unit.model: {name!r} is not one of "
                         f"{', '.join(design_file.DEVICE_MODELS)}")
    return design_file.DEVICE_MODELS[name]


# the kit model's diffusion lengths of an outer strip and of a strip shared by
# two fingers (z1 and z2 of sg13_lv_nmos), in um
OUTER_STRIP_UM = 0.34
SHARED_STRIP_UM = 0.38


def finger_diffusions(fingers, finger_width_um):
    """ad, pd, as and ps of each finger of a row of strips S D S D ..., where a
    strip between two fingers gives each of them half its area."""
    def strip(index):
        if index in (0, fingers):
            return (finger_width_um * OUTER_STRIP_UM, 2 * (finger_width_um + OUTER_STRIP_UM))
        return (finger_width_um * SHARED_STRIP_UM / 2, finger_width_um + SHARED_STRIP_UM)

    found = []
    for finger in range(1, fingers + 1):
        left, right = finger - 1, finger
        drain, source = (left, right) if left % 2 else (right, left)
        (drain_area, drain_edge), (source_area, source_edge) = strip(drain), strip(source)
        found.append({"ad": f"{drain_area:.6g}p", "pd": f"{drain_edge:.6g}u",
                      "as_": f"{source_area:.6g}p", "ps": f"{source_edge:.6g}u"})
    return found


def render(design, source, unit_only=False, branches=True):
    res_w = design["gate_resistor.width_um"]
    form = design["unit.netlist_form"]
    if form not in design_file.DEVICE_FORMS:
        raise ValueError(f"unit.netlist_form: {form!r} is not one of "
                         f"{', '.join(design_file.DEVICE_FORMS)}")
    common = {"generator": GENERATOR, "source": source}
    cells = {}
    cells["duris_unit"] = _templates.get_template("duris_unit.spice.j2").render(
        banner="duris_unit.spice  shunt switch unit, nmos and gate resistor",
        width=design["unit.fingers"] * design["unit.finger_width_um"],
        finger_width=design["unit.finger_width_um"],
        finger_list=finger_diffusions(design["unit.fingers"], design["unit.finger_width_um"]),
        form=form,
        rfmode=rfmode(design),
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
    kind = design["sized.stub_return"]
    if kind not in design_file.STUB_RETURNS:
        raise ValueError(f"sized.stub_return: {kind!r} is not one of "
                         f"{', '.join(design_file.STUB_RETURNS)}")
    cap = kind == design_file.CAP_RETURN
    ports = branch_ports(kind)
    plus = design["branch.block_plus"]
    if plus not in design_file.BLOCK_PLUS:
        raise ValueError(f"branch.block_plus: {plus!r} is not one of "
                         f"{', '.join(design_file.BLOCK_PLUS)}")
    minus = next(side for side in design_file.BLOCK_PLUS if side != plus)
    contents = "array, DC block and stub end" if cap else "array and DC block"
    for side in ("tx", "rx"):
        name = f"duris_branch_{side}"
        cells[name] = _templates.get_template("duris_branch.spice.j2").render(
            banner=f"{name}.spice  {side.upper()} branch, {contents}",
            name=name, ports=" ".join(ports), array=f"duris_array_{side}",
            instance=ARRAY_INSTANCE.upper(), plus=plus, minus=minus,
            block_plate=f"{design['sized.block_plate_um']:g}",
            feed=f"{design['sized.mim_feed_um']:g}",
            stub_plate=f"{design['sized.stub_plate_um']:g}" if cap else None,
            stub_feed=f"{design['sized.stub_feed_um']:g}" if cap else None, **common)
    return cells


def subckt_ports(text):
    """Port names of the first .subckt of a netlist."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return tuple(words[2:])
    raise ValueError("no .subckt line")


def check_ports(cells, config_path):
    """Every rendered cell that the sign-off file lists must have its ports."""
    path = Path(config_path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no such sign-off file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    for entry in config.get("cell", []):
        name = entry.get("name")
        if name not in cells or "ports" not in entry:
            continue
        configured = tuple(str(entry["ports"]).split())
        drawn = subckt_ports(cells[name])
        if configured != drawn:
            raise ValueError(f"{path}: {name} is configured with the ports "
                             f"'{' '.join(configured)}', but the sizing's cell has "
                             f"'{' '.join(drawn)}'")


def write(cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cells.items():
        (folder / f"{name}.spice").write_text(text)
