# ==============================================================================
# node.py  node, port and stub-end load of the drawn branch
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import magic

# nets of the branch cell that the sizer's model carries
NETS = ("node", "drain", "port", "stub", "ctrl", "gnd")

# the control bus sits at AC ground behind its driver
GROUNDED = ("gnd", "ctrl")

# cap_rfcmim feeds inside the PCell, from the plate's edge to the ring's outer edge
PCELL_FEED_UM = {"plus": 3.6 + 0.36, "minus": 5.6 - 0.6}


class NodeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class NodeLoad:
    """Wiring capacitances of one drawn branch, in F: node and port to ground,
    node to drain across the feed, node to port across the DC block, and the
    stub pin to ground where the return is a capacitor."""
    node_f: float
    node_drain_f: float
    bridge_f: float
    port_f: float
    stub_f: float = 0.0

    def without_port_side(self):
        return NodeLoad(self.node_f, self.node_drain_f, 0.0, 0.0, self.stub_f)


NO_LOAD = NodeLoad(0.0, 0.0, 0.0, 0.0, 0.0)


def load_from(capacitances):
    """NodeLoad from Magic's capacitances between named nets."""
    def between(first, seconds):
        return sum(value for (a, b), value in capacitances.items()
                   if (a == first and b in seconds) or (b == first and a in seconds))
    found = NodeLoad(between("node", GROUNDED), between("node", ("drain",)),
                     between("node", ("port",)), between("port", GROUNDED),
                     between("stub", GROUNDED))
    if found.node_f <= 0 or found.port_f <= 0:
        raise NodeError("the extraction gives no capacitance from node or port to gnd")
    return found


# ------------------------------------------------------------------------------
# Drawing and extraction
# ------------------------------------------------------------------------------

def draw(design):
    """The TX branch of a sized design, in a layout of its own."""
    from .array_cell import Buses, draw_array
    from .branch_cell import BranchPlan, draw_branch
    from .canvas import new_layout
    from .unit_cell import draw_unit

    layout = new_layout()
    unit = draw_unit(layout, design)
    array = draw_array(layout, unit, design["array.tx.units"], "duris_array_tx",
                       Buses.from_design(design))
    branch = draw_branch(layout, array, BranchPlan.from_design(design), "duris_branch_tx")
    return layout, branch


def flat_copy(layout, cell, target):
    """The cell flattened into target, with only its own net labels kept."""
    import pya

    work = pya.Layout()
    work.dbu = layout.dbu
    top = work.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    for index in work.layer_indexes():
        shapes = top.shapes(index)
        for text in list(shapes.each(pya.Shapes.STexts)):
            if text.text.string not in NETS:
                shapes.erase(text)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    work.write(str(target), options)
    return target


# Magic's own script without the resistance network
SCRIPT = "".join(line for line in magic.SCRIPT.splitlines(keepends=True)
                 if not line.startswith(("extresist", "ext2spice extresist")))


def extract(gds, cell, folder):
    """Magic's capacitances between nets of a flat layout, in F, without resistance."""
    try:
        netlist = magic.extract(gds, cell, "nominal", folder, script=SCRIPT)
    except magic.MagicError as error:
        raise NodeError(str(error)) from None
    return read_capacitances(netlist.read_text())


SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)[fF]?$")


def read_capacitances(text):
    """Summed capacitance of every pair of nets, the pair sorted by name."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][:1].lower() != "c":
            continue
        if len(words) < 4:
            raise NodeError(f"line {number}: capacitor line is not 'name net net value'")
        match = VALUE.match(words[3])
        if match is None:
            raise NodeError(f"line {number}: capacitance {words[3]!r} is not a number")
        pair = tuple(sorted(words[1:3]))
        found[pair] = found.get(pair, 0.0) + float(match.group(1)) * SCALE[match.group(2)]
    if not found:
        raise NodeError("the netlist holds no capacitor")
    return found


def branch_load(design, folder):
    """Wiring capacitances of the TX branch that the compiler draws for a design."""
    layout, branch = draw(design)
    gds = flat_copy(layout, branch.cell, Path(folder) / "branch.gds")
    return load_from(extract(gds, branch.cell.name, folder))


# ------------------------------------------------------------------------------
# Stub end wiring
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class WiringPart:
    name: str
    r_ohm: float


def stub_end_wiring(stack, stub_pad_um, stub_width_um, clear_um, feed_um, ground_um,
                    ground_stack_um):
    """Series resistance from the stub pin to the plane, by squares and cuts: the
    pad's TopVia2 cuts, the TopMetal1 feed to the PCell, both PCell feeds
    (which Magic extracts beside the kit model's own feed term), and the
    Metal5 to Metal1 stack under the ground bar."""
    from . import lines
    from .branch_cell import RING_INNER, RING_OUTER

    if min(stub_pad_um, stub_width_um, feed_um, ground_um, ground_stack_um) <= 0:
        raise NodeError("a stub end of no width")
    try:
        pad_cuts = lines.cut_count("TopVia2", stub_width_um, stub_pad_um)
        stack_cuts = {via: lines.cut_count(via, ground_um, ground_stack_um)
                      for via in ("Via1", "Via2", "Via3", "Via4")}
    except lines.LineError as error:
        raise NodeError(str(error)) from None

    def sheet(metal):
        return stack.metal(metal).sheet_ohm

    def cut(lower, upper):
        return stack.vias[(lower, upper)][1]

    feed_um_long = stub_pad_um / 2 + clear_um + RING_OUTER - RING_INNER
    parts = [
        WiringPart("pad cuts", cut("TopMetal1", "TopMetal2") / pad_cuts),
        WiringPart("feed", sheet("TopMetal1") * feed_um_long / feed_um),
        WiringPart("PCell PLUS feed", sheet("TopMetal1") * PCELL_FEED_UM["plus"] / feed_um),
        WiringPart("PCell MINUS feed", sheet("Metal5") * PCELL_FEED_UM["minus"] / feed_um),
    ]
    levels = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
    stack_ohm = sum(cut(lower, upper) / stack_cuts[stack.vias[(lower, upper)][0]]
                    for lower, upper in zip(levels, levels[1:]))
    parts.append(WiringPart("ground stack", stack_ohm))
    return parts


def stub_end_impedance(z_capacitor, wiring_ohm, stub_f, frequency_hz):
    """The kit's capacitor behind the stub end's wiring, with the pad's
    capacitance across the stub pin."""
    import numpy
    omega = 2 * math.pi * numpy.asarray(frequency_hz)
    inner = numpy.asarray(z_capacitor) + wiring_ohm
    return 1 / (1 / inner + 1j * omega * stub_f)


# ------------------------------------------------------------------------------
# The node in circuit
# ------------------------------------------------------------------------------

def node_in_circuit(load, block_y, array_off_y, link_ohm, port_ohm, frequency_hz):
    """Admittance into the node with the drain open and the port in port_ohm:
    the node's wiring, its capacitance to the drain in series with the off
    array, and the link, DC block and port side up to the loaded port."""
    import numpy
    omega = 2 * math.pi * frequency_hz
    block = numpy.array(block_y, dtype=complex)
    bridge = 1j * omega * load.bridge_f
    y11, y12 = block[0, 0] + bridge, block[0, 1] - bridge
    y21, y22 = block[1, 0] - bridge, block[1, 1] + bridge + 1j * omega * load.port_f
    through = y11 - y12 * y21 / (y22 + 1 / port_ohm)
    through = 1 / (link_ohm + 1 / through)
    drain = 0j
    if load.node_drain_f:
        drain = 1 / (1 / (1j * omega * load.node_drain_f) + 1 / array_off_y)
    return 1j * omega * load.node_f + drain + through


def capacitance_f(admittance, frequency_hz):
    return admittance.imag / (2 * math.pi * frequency_hz)


# ------------------------------------------------------------------------------
# Model against the extracted branch
# ------------------------------------------------------------------------------

# node capacitance in circuit, and stub-pin resistance and reactance
AGREEMENT_PCT = 10.0


def _complex(pair, what):
    if not (isinstance(pair, list) and len(pair) == 2
            and all(isinstance(value, (int, float)) and math.isfinite(value) for value in pair)):
        raise NodeError(f"{what} {pair!r} is not a real and an imaginary part")
    return complex(pair[0], pair[1])


def compare(found):
    """The sizer's node and stub end against the extracted branch's, from the
    study's record: {figure: {model, extracted, error_pct, judged}}."""
    try:
        model, extracted = found["model"], found["extracted"]
        frequency, stub_hz = float(model["frequency_hz"]), float(model["stub_hz"])
        loads = {name: float(model["load_ff"][name]) * 1e-15
                 for name in ("node", "node_drain", "bridge", "port", "stub")}
        block = [[_complex(value, "block_y") for value in row] for row in model["block_y"]]
        array_off = _complex(model["array_off_y"], "array_off_y")
        link = _complex(model["link_ohm"], "link_ohm")
        capacitor = _complex(model["capacitor_z"], "capacitor_z")
        wiring_ohm, port_ohm = float(model["wiring_ohm"]), float(model["port_ohm"])
        node_b, end_r, end_x = (float(extracted[name])
                                for name in ("b_node_s", "r_end_ohm", "x_end_ohm"))
    except (KeyError, TypeError, ValueError) as error:
        raise NodeError(f"the record is not a node study ({error})") from None
    if len(block) != 2 or any(len(row) != 2 for row in block):
        raise NodeError("block_y is not a 2 by 2 matrix")
    if min(frequency, stub_hz, port_ohm) <= 0 or min(loads.values()) < 0:
        raise NodeError("a frequency, port or capacitance of the record is not positive")

    load = NodeLoad(loads["node"], loads["node_drain"], loads["bridge"], loads["port"],
                    loads["stub"])
    whole = node_in_circuit(load, block, array_off, link, port_ohm, frequency)
    bare = node_in_circuit(load.without_port_side(), block, array_off, link, port_ohm,
                           frequency)
    end = complex(stub_end_impedance(capacitor, wiring_ohm, load.stub_f, stub_hz))
    measured_c = node_b / (2 * math.pi * frequency) * 1e15

    def row(value, reference, judged=True):
        if reference == 0:
            raise NodeError("an extracted figure of zero")
        return {"model": value, "extracted": reference,
                "error_pct": (value - reference) / abs(reference) * 100, "judged": judged}

    return {
        "node_c_ff": row(capacitance_f(whole, frequency) * 1e15, measured_c),
        "node_c_without_port_side_ff": row(capacitance_f(bare, frequency) * 1e15, measured_c,
                                           judged=False),
        "stub_r_ohm": row(end.real, end_r),
        "stub_x_ohm": row(end.imag, end_x),
    }
