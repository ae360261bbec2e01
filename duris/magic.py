# ==============================================================================
# magic.py  Magic rc extraction in the kit's wiring variants
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

from . import kit

# Magic extract styles of the kit, by wiring variant
STYLES = {
    "nominal": "ngspice()",
    "high":    "ngspice(hrhc)",
    "low":     "ngspice(lrlc)",
}

PORTS = ("d", "ctrl", "gnd")
TIMEOUT_S = 600


class MagicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flat copy of the layout
# ------------------------------------------------------------------------------

# Magic joins every label of one name into one ideal node, so the units' own
# d, ctrl and gnd labels are dropped before the array is flattened, and so are
# the top cell's gate-net names, which only sign-off's extraction reads.
def read_layout(source):
    import klayout.db as db

    source = Path(source)
    if not source.is_file():
        raise MagicError(f"{source}: layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise MagicError(f"{source}: {error}") from None
    return layout


def flatten(source, cell, target):
    import klayout.db as db

    layout = read_layout(source)
    top = layout.cell(cell)
    if top is None:
        raise MagicError(f"{source}: no cell {cell}")
    for child in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = child.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                if child.cell_index() != top.cell_index() or text.text.string not in PORTS:
                    shapes.erase(text)
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(top.cell_index())
    options.select_all_layers()
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target), options)
    return target


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract style {style}
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {netlist}
quit -noprompt
"""


def extract(flat, cell, variant, folder, script=None):
    """Raw Magic netlist of cell with resistance, in the kit's wiring variant, or
    as another script of the same fields gives it.

    flat is a layout written by flatten(), which must not run in several
    threads at once because klayout.db is not thread-safe.
    """
    if variant not in STYLES:
        raise MagicError(f"no wiring variant {variant!r}")
    tool = shutil.which("magic")
    if tool is None:
        raise MagicError("magic is not on PATH")
    flat = Path(flat)
    if not flat.is_file():
        raise MagicError(f"{flat}: flat layout is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.raw.spice"
    netlist.unlink(missing_ok=True)
    script_path = folder / "extract.tcl"
    script_path.write_text((script or SCRIPT).format(gds=flat.resolve(), cell=cell,
                                                     style=STYLES[variant],
                                                     netlist=netlist.name))

    command = [tool, "-dnull", "-noconsole", "-rcfile", str(kit.magic_rcfile()), script_path.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic timed out after {TIMEOUT_S} s on {cell}") from None
    (folder / "extract.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MagicError(f"magic exited {done.returncode} on {cell}")
    if not netlist.is_file():
        raise MagicError(f"magic wrote no netlist for {cell} (see {folder / 'extract.out'})")
    return netlist


# ------------------------------------------------------------------------------
# Netlist for simulation
# ------------------------------------------------------------------------------

def gate_resistor(schematic):
    """w, l and b of the unit's rppd, as the schematic gives them."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise MagicError(f"{schematic}: unit schematic is missing")
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x" and "rppd" in (w.lower() for w in words):
            values = dict(w.split("=", 1) for w in words if "=" in w)
            try:
                return {key: values[key] for key in ("w", "l", "b")}
            except KeyError as error:
                raise MagicError(f"{schematic}: rppd without {error}") from None
    raise MagicError(f"{schematic}: no rppd instance")


def simulable(text, cell, resistor, resistance_scale=1.0):
    """Magic's netlist made ready for ngspice.

    Devices get pre_layout=0, as extracted devices must, and rfmode=1, the
    kit's RF model that every switch finger is simulated on. The folded rppd
    gets the schematic's segment length and bend count, because Magic gives
    its whole length. Wiring resistors are scaled by resistance_scale.
    """
    lines = text.splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise MagicError(f"{cell}: Magic netlist holds {len(heads)} subcircuits, not one")
    name, *ports = heads[0][1:]
    if name != cell:
        raise MagicError(f"Magic netlist is of {name}, not {cell}")
    if sorted(ports) != sorted(PORTS):
        raise MagicError(f"{cell}: Magic ports are {' '.join(ports) or 'none'}, "
                         f"not {' '.join(PORTS)}")

    written = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        kind = words[0][:1].lower() if words else ""
        if kind == ".":
            if words[0].lower() == ".subckt":
                line = " ".join([".subckt", cell, *PORTS])
        elif kind == "r":
            if len(words) < 4:
                raise MagicError(f"{cell}:{number}: resistor line is not 'name node node value'")
            try:
                ohms = float(words[3])
            except ValueError:
                raise MagicError(f"{cell}:{number}: resistor value {words[3]!r} "
                                 "is not a number") from None
            words[3] = f"{ohms * resistance_scale:.6g}"
            line = " ".join(words)
        elif kind == "x" and "sg13_lv_nmos" in words:
            words = [w for w in words if not w.lower().startswith("rfmode=")]
            if not any(w.startswith("pre_layout=") for w in words):
                words.append("pre_layout=0")
            line = " ".join(words + ["rfmode=1"])
        elif kind == "x" and "rppd" in words:
            model = words.index("rppd")
            kept = [w for w in words[model + 1:] if w.split("=")[0] not in ("w", "l", "b")]
            given = [f"{key}={value}" for key, value in resistor.items()]
            line = " ".join(words[:model + 1] + given + kept + ["postsim=1"])
        written.append(line)

    if not any(re.match(r"(?i)x\S*\s.*\bsg13_lv_nmos\b", line) for line in written):
        raise MagicError(f"{cell}: Magic netlist holds no sg13_lv_nmos")

    # A net that only capacitors touch, such as the rppd body, leaves the
    # operating point singular, so it is tied to gnd through 1 POhm.
    floating = _capacitor_only_nets(written, ports)
    ends = [index for index, line in enumerate(written) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise MagicError(f"{cell}: Magic netlist has {len(ends)} .ends lines, not one")
    ties = [f"Rfloat{index} {net} gnd 1e15" for index, net in enumerate(floating)]
    written[ends[0]:ends[0]] = ties
    return "\n".join(written) + "\n"


def _capacitor_only_nets(lines, ports):
    held = set(ports)
    capacitors = []
    for line in lines:
        words = line.split()
        kind = words[0][:1].lower() if words else ""
        if kind == "c":
            capacitors.extend(words[1:3])
        elif kind == "r":
            held.update(words[1:3])
        elif kind == "x":
            model = max(index for index, word in enumerate(words) if "=" not in word)
            held.update(words[1:model])
    return sorted(set(capacitors) - held)
