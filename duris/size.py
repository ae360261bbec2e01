# ==============================================================================
# size.py  unit count, stub and lines of the SPDT
# ==============================================================================

import argparse
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field, replace
from types import SimpleNamespace
from pathlib import Path

# one BLAS thread, so the figures do not change with the number of cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

from .threeport import (FREQUENCY_HZ, STATES, ArrayModel, Branch, Line, ModelError,  # noqa: E402
                        s_figures, stub_admittance, switch_figures, switch_network, switch_s)

LIGHT_M_S = 299792458.0
GENERATOR = "duris size"

# sizing corner, wiring corner of the bus model and unit table
CORNERS = {"tt": "tt", "ss": "ss_high", "ff": "ff_low"}
CHECKED = {"isolation": ("ss",), "s11": ("tt", "ss", "ff"), "s22": ("tt", "ss", "ff"),
           "insertion_loss": ("tt", "ss", "ff")}
# held first, with their margins; insertion loss is then made as low as it goes
HELD    = ("isolation", "s11", "s22")

# The held designs are ranked on insertion loss at tt, the worse of the
# control at vdd and at the Monte Carlo row's level; that second point takes
# the tt wiring, lines and capacitors.
RANKED_ROW  = "mc_yield"
RANKED_FROM = "tt"


class SizeError(ModelError):
    pass


# ------------------------------------------------------------------------------
# Stub and line equations
# ------------------------------------------------------------------------------

def stub_inductance_h(coff_f, frequency_hz):
    """Shunt inductance that resonates coff_f at frequency_hz."""
    if coff_f <= 0 or frequency_hz <= 0:
        raise ValueError(f"no stub resonates {coff_f:g} F at {frequency_hz:g} Hz")
    omega = 2 * math.pi * frequency_hz
    return 1 / (omega ** 2 * coff_f)


def stub_length_m(inductance_h, x_end_ohm, z_ohm, frequency_hz, eps_eff):
    """Shorted stub of impedance z_ohm whose end reactance x_end_ohm is taken off
    the reactance of inductance_h: l = lambda / (2 pi) atan((omega L - X) / Z)."""
    if z_ohm <= 0 or frequency_hz <= 0 or eps_eff < 1:
        raise ValueError(f"no stub of {z_ohm:g} Ohm at {frequency_hz:g} Hz, eps_eff {eps_eff:g}")
    omega = 2 * math.pi * frequency_hz
    reactance = omega * inductance_h - x_end_ohm
    if reactance <= 0:
        raise ValueError(f"the stub end's {x_end_ohm:.3g} Ohm exceeds the stub's "
                         f"{omega * inductance_h:.3g} Ohm at {frequency_hz / 1e9:g} GHz")
    wavelength = LIGHT_M_S / (frequency_hz * math.sqrt(eps_eff))
    return wavelength / (2 * math.pi) * math.atan(reactance / z_ohm)


def line_impedance_ohm(load_ohm, source_ohm):
    """Quarter-wave transformer between two real impedances."""
    if load_ohm <= 0 or source_ohm <= 0:
        raise ValueError(f"no quarter-wave line between {load_ohm:g} and {source_ohm:g} Ohm")
    return math.sqrt(load_ohm * source_ohm)


def quarter_wave_m(frequency_hz, eps_eff):
    if frequency_hz <= 0 or eps_eff < 1:
        raise ValueError(f"no quarter wave at {frequency_hz:g} Hz, eps_eff {eps_eff:g}")
    return LIGHT_M_S / (4 * frequency_hz * math.sqrt(eps_eff))


# ------------------------------------------------------------------------------
# Frequencies
# ------------------------------------------------------------------------------

def _steps(low, high, step):
    if step <= 0 or high < low:
        raise SizeError(f"no steps of {step:g} from {low:g} to {high:g}")
    count = round((high - low) / step)
    if abs(low + count * step - high) > 1e-6 * step:
        raise SizeError(f"{low:g} to {high:g} is not a whole number of {step:g} steps")
    return [low + index * step for index in range(count + 1)]


def band_frequencies(design):
    """Every band point in Hz, the bands given as pairs of edges."""
    edges = design["switch.bands_ghz"]
    if len(edges) % 2 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise SizeError(f"switch.bands_ghz {edges} is not a rising list of low and high edges")
    points = []
    for low, high in zip(edges[0::2], edges[1::2]):
        points += _steps(low, high, design["switch.band_step_ghz"])
    return numpy.array(points) * 1e9


def tuning_frequencies(design):
    low, high = _pair(design, "switch.tuning_ghz")
    return numpy.array(_steps(low, high, design["switch.tuning_step_ghz"])) * 1e9


def _pair(design, key):
    value = design[key]
    if len(value) != 2 or value[1] < value[0]:
        raise SizeError(f"{key} {value} is not a low and a high value")
    return value


# ------------------------------------------------------------------------------
# Worst figures and the check
# ------------------------------------------------------------------------------

# the worst of a figure is its greatest for "max" limits and least for "min"
SENSES = {"insertion_loss": "max", "isolation": "min", "s11": "max", "s22": "max"}


def worst_point(values, frequencies_hz, sense):
    """Index, value and frequency of the worst band point."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or values.shape != numpy.shape(frequencies_hz):
        raise SizeError("no band points to judge")
    if not numpy.all(numpy.isfinite(values)):
        raise SizeError("a figure is not finite")
    index = int(numpy.argmax(values) if sense == "max" else numpy.argmin(values))
    return values[index], float(frequencies_hz[index])


def worst_figures(by_state, frequencies_hz):
    """Worst point of each figure over both states: {figure: (value, Hz, state)}."""
    found = {}
    for figure, sense in SENSES.items():
        best = None
        for state in STATES:
            value, frequency = worst_point(by_state[state][figure], frequencies_hz, sense)
            worse = best is None or (value > best[0] if sense == "max" else value < best[0])
            if worse:
                best = (float(value), frequency, state)
        found[figure] = best
    return found


@dataclass(frozen=True)
class Targets:
    """Limits from the specification, and the design file's margins."""
    insertion_loss: float
    isolation: float
    s11: float
    s22: float
    isolation_margin: float
    match_margin: float

    def target(self, figure):
        if figure == "isolation":
            return self.isolation + self.isolation_margin
        if figure in ("s11", "s22"):
            return getattr(self, figure) - self.match_margin
        return self.insertion_loss

    def margin(self, figure, value, bare=False):
        """How far value is inside its target, or its limit where bare, in dB;
        negative where it misses."""
        target = getattr(self, figure) if bare else self.target(figure)
        if SENSES[figure] == "min":
            return value - target
        return target - value

    def held_at_limits(self, worst_by_corner):
        """Least margin of the held figures against the limits alone."""
        return min(self.margin(figure, worst_by_corner[corner][figure][0], bare=True)
                   for figure in HELD for corner in CHECKED[figure])


def read_targets(limits_path, design):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise SizeError(f"{limits_path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{limits_path}: {error}") from None
    found = {}
    for spec in limits.get("spec", []):
        name = spec.get("name")
        if name in SENSES:
            bound = spec.get(SENSES[name])
            if isinstance(bound, bool) or not isinstance(bound, (int, float)):
                raise SizeError(f"{limits_path}: spec {name} has no {SENSES[name]} limit")
            found[name] = float(bound)
    missing = sorted(set(SENSES) - set(found))
    if missing:
        raise SizeError(f"{limits_path}: no spec row for {', '.join(missing)}")
    return Targets(found["insertion_loss"], found["isolation"], found["s11"], found["s22"],
                   design["switch.isolation_margin_db"], design["switch.match_margin_db"])


def judge(worst_by_corner, targets):
    """Least margin of the held figures, the misses of every checked figure, and
    the worst insertion loss over its corners."""
    least = None
    misses = []
    loss = None
    for figure, corners in CHECKED.items():
        for corner in corners:
            if corner not in worst_by_corner:
                raise SizeError(f"no figures at {corner} to check {figure}")
            value, frequency, state = worst_by_corner[corner][figure]
            margin = targets.margin(figure, value)
            point = (margin, figure, corner, value, frequency, state)
            if figure in HELD and (least is None or margin < least[0]):
                least = point
            if figure == "insertion_loss" and (loss is None or value > loss[3]):
                loss = point
            if margin < 0:
                misses.append(point)
    return least, misses, loss


def ranked_loss(worst):
    """Worst insertion loss over the tt points that rank the held designs."""
    points = [corner for corner in worst if corner == RANKED_FROM or corner.startswith(
        RANKED_FROM + "_")]
    if RANKED_FROM not in points or len(points) < 2:
        raise SizeError(f"no insertion loss at {RANKED_FROM} and at the Monte Carlo row's "
                        "level to rank on")
    return max(worst[corner]["insertion_loss"][0] for corner in points)


def rank(least, loss, tt_loss):
    """Sort key of a design, greater being better: a design that holds isolation,
    S11 and S22 with their margins beats every one that does not, and among those
    that hold them the lower insertion loss at tt wins (ss, where the row is out
    of reach, would rank the held designs on the wrong corner); among those that
    do not, the greater least margin wins, then the lower worst loss."""
    if least[0] >= 0:
        return (1, -tt_loss, -loss[3])
    return (0, least[0], -loss[3])


def holds_tt_margin(tt_loss, targets, margin_db):
    return tt_loss <= targets.insertion_loss - margin_db + 1e-9


def ranked_condition(limits_path):
    """Name of the unit table's condition of the Monte Carlo row, as characterise
    writes it, and its control level."""
    from . import characterise
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{limits_path}: {error}") from None
    rows = [spec for spec in limits.get("spec", []) if spec.get("name") == RANKED_ROW]
    if len(rows) != 1:
        raise SizeError(f"{limits_path}: {len(rows)} spec rows named {RANKED_ROW}, not one")
    vdd = (rows[0].get("at") or {}).get("vdd")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) \
            or rows[0].get("corners") != [RANKED_FROM]:
        raise SizeError(f"{limits_path}: {RANKED_ROW} is not stated at {RANKED_FROM} with "
                        "one control level")
    return f"{RANKED_FROM}_{characterise.volts_name(float(vdd))}", float(vdd)


PENDING_PREFIX = "duris:size:"


def read_pending(path):
    """Figures that signoff/pending lists as missed by the sizing."""
    from . import wiring
    try:
        keys = wiring.read_pending(path, PENDING_PREFIX)
    except wiring.WiringError as error:
        raise SizeError(str(error)) from None
    unknown = keys - set(CHECKED)
    if unknown:
        raise SizeError(f"{path}: unknown sizing items {', '.join(sorted(unknown))}")
    return keys


def verdicts(misses, pending):
    """Each checked figure met, open (missed and listed), failed or stale (met and
    still listed)."""
    missed = {miss[1] for miss in misses}
    found = {}
    for figure in CHECKED:
        listed = figure in pending
        met = figure not in missed
        found[figure] = ("stale" if met and listed else "met" if met
                         else "open" if listed else "failed")
    return found


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def node_capacitance_f(branch, frequency_hz):
    """Capacitance at the branch node: the off array through its feed, and the
    node's and port's wiring, the DC block being a small series impedance."""
    omega = 2 * math.pi * frequency_hz
    impedance = (branch.feed_r_ohm + 1j * omega * branch.feed_l_h
                 + 1 / complex(branch.array.admittance(frequency_hz, False)))
    susceptance = (1 / impedance).imag
    if susceptance <= 0:
        raise SizeError(f"the off array behind its feed is not capacitive at "
                        f"{frequency_hz / 1e9:g} GHz")
    return susceptance / omega + branch.node_c_f + branch.port_c_f


@dataclass(frozen=True)
class Stub:
    tuning_hz: float
    coff_f: float
    inductance_h: float
    x_end_ohm: float
    length_m: float


def tune(branch, tuning_hz, x_end_ohm, stub_ohm, stub_eps_eff):
    coff = node_capacitance_f(branch, tuning_hz)
    inductance = stub_inductance_h(coff, tuning_hz)
    length = stub_length_m(inductance, x_end_ohm, stub_ohm, tuning_hz, stub_eps_eff)
    return Stub(tuning_hz, coff, inductance, x_end_ohm, length)


def with_stub(branch, length_m):
    return replace(branch, stub=replace(branch.stub, length_m=length_m))


# ------------------------------------------------------------------------------
# Parts from the design, the unit table and the models
# ------------------------------------------------------------------------------

def sweep_frequencies(band_hz, tuning_hz, design):
    """One evenly spaced sweep holding every band point and tuning frequency,
    so that each capacitor is simulated once per corner."""
    step = min(design["switch.band_step_ghz"], design["switch.tuning_step_ghz"]) * 1e9
    low = min(band_hz.min(), tuning_hz.min())
    high = max(band_hz.max(), tuning_hz.max())
    sweep = numpy.array(_steps(low / 1e9, high / 1e9, step / 1e9)) * 1e9
    for point in numpy.concatenate([band_hz, tuning_hz]):
        if not numpy.any(numpy.isclose(sweep, point, rtol=0, atol=1e-3 * step)):
            raise SizeError(f"{point / 1e9:g} GHz is not on the {step / 1e9:g} GHz sweep "
                            "of the capacitors")
    return sweep


def pick(sweep_hz, values, frequencies_hz):
    """values of the sweep at frequencies_hz, each of which must be a sweep point."""
    indices = []
    for frequency in numpy.atleast_1d(frequencies_hz):
        found = numpy.flatnonzero(numpy.isclose(sweep_hz, frequency, rtol=1e-9, atol=1.0))
        if found.size != 1:
            raise SizeError(f"{frequency / 1e9:g} GHz is not a point of the sweep")
        indices.append(found[0])
    return numpy.asarray(values)[indices]


def corner_stack(stack, wiring_at):
    """The ITF stack with the sheet resistances of one wiring corner."""
    from . import buses
    conductors = {}
    for name, conductor in stack.conductors.items():
        sheet = wiring_at.sheet.get(name, conductor.sheet_ohm)
        conductors[name] = replace(conductor, sheet_ohm=sheet)
    return buses.Stack(conductors, stack.vias, stack.dielectrics)


# where the stub-end plate's own series resonance is looked for
RESONANCE_SWEEP_HZ = numpy.arange(30, 151) * 1e9


@dataclass(frozen=True)
class StubReturn:
    """How the stub's far end reaches the plane: a via stack, or a cap_rfcmim of
    one plate side and feed width, as an impedance at each corner's band points
    and as a reactance at each tuning frequency at tt."""
    kind: str
    plate_um: float
    feed_um: float
    z_end: dict
    x_end_tt: numpy.ndarray
    resonance_hz: float
    r_ohm: float = 0.0
    l_h: float = 0.0
    wiring: tuple = ()
    stub_f: float = 0.0

    @property
    def name(self):
        if self.kind == "via":
            return "via stack"
        return f"cap_rfcmim {self.plate_um:g} um, {self.feed_um:g} um feed"

    @property
    def antenna_block(self):
        """A via stack joins ANT to gnd in DC, so ANT then has a DC block of its own."""
        return self.kind == "via"


@dataclass
class Fixed:
    """Everything of the sizing that does not depend on the unit count."""
    band_hz: numpy.ndarray
    tuning_hz: numpy.ndarray
    port_ohm: float
    targets: Targets
    line: dict
    stub: dict
    stacks: dict
    wirings: dict
    block: dict
    returns: list
    landing: dict
    metal: str = "TopMetal2"
    plane: str = "Metal1"
    line_width_um: float = 0.0
    out: Path = None
    loads: dict = field(default_factory=dict)
    ranked: str = None


def stub_feeds_um(design, plate_um, stub_width_um=math.inf):
    """The design file's feed widths that fit the plate and the stub pad's TopVia2
    patch, and the widest that does."""
    from . import canvas, mim
    widest = min(plate_um - mim.FEED_MARGIN_UM,
                 canvas.snap(stub_width_um - 2 * canvas.CUTS["TopVia2"][2]) - canvas.GRID)
    feeds = sorted({feed for feed in design["mim.stub_feeds_um"] if feed <= widest} | {widest})
    return feeds


def fixed_parts(design, config, limits_path, out, log=print):
    """Lines, capacitors, stub returns and targets at every sizing corner."""
    from . import buses, lines, mim, node

    band = band_frequencies(design)
    tunings = tuning_frequencies(design)
    sweep = sweep_frequencies(band, tunings, design)
    port = design["switch.port_ohms"]
    targets = read_targets(limits_path, design)
    metal, plane = design["lines.metal"], design["lines.plane"]
    centre = design["switch.centre_ghz"] * 1e9

    stack = buses.read_itf(buses.itf_path())
    wirings = {corner: buses.wiring_corners(config, stack)[name][1]
               for corner, name in CORNERS.items()}
    stacks = {corner: corner_stack(stack, wirings[corner]) for corner in CORNERS}

    # line and stub widths from the nominal stack
    line_ohm = line_impedance_ohm(design["switch.antenna_ohms"], port)
    shapes = {}
    for role, ohms in (("line", line_ohm), ("stub", design["lines.stub_ohms"])):
        width = lines.width_for(stack, metal, ohms, plane=plane)
        z0, eps_eff = lines.strip(stack, metal, width, plane=plane).quasi_static()
        shapes[role] = {"ohms": ohms, "width_um": width, "z0_ohm": z0, "eps_eff": eps_eff}
    shapes["line"]["length_um"] = quarter_wave_m(centre, shapes["line"]["eps_eff"]) * 1e6
    shapes["line"]["sections"] = lines.sections(shapes["line"]["length_um"],
                                                lines.strip(stack, metal, shapes["line"]["width_um"],
                                                            plane=plane),
                                                centre, design["lines.highest_ghz"] * 1e9)

    line, stub = {}, {}
    for corner in CORNERS:
        for role, found in (("line", line), ("stub", stub)):
            strip = lines.strip(stacks[corner], metal, shapes[role]["width_um"], plane=plane)
            length = shapes[role].get("length_um", 0.0) * 1e-6
            found[corner] = Line(strip.impedance(band), strip.gamma(band), length)

    # DC blocks, one ngspice run a corner
    capacitors = mim.corner_capacitors(limits_path)
    block = {}
    for corner in CORNERS:
        library, temp = _corner_capacitor(capacitors, corner)
        through = mim.run(design["mim.block_um"], library, temp, sweep,
                          Path(out) / "mim" / f"block_{corner}", wfeed_um=design["mim.feed_um"])
        block[corner] = facing(pick(sweep, through.y, band), design["branch.block_plus"])

    # stub returns: the via stack, then every capacitor plate and feed
    returns = []
    omega_band, omega_tuning = 2 * math.pi * band, 2 * math.pi * tunings
    ends = {corner: lines.stub_via_return(stacks[corner], shapes["stub"]["width_um"],
                                          lower_metal=plane, upper_metal=metal)
            for corner in CORNERS}
    returns.append(StubReturn("via", 0.0, 0.0,
                              {corner: part.r_ohm + 1j * omega_band * part.l_h
                               for corner, part in ends.items()},
                              omega_tuning * ends["tt"].l_h, math.inf,
                              ends["tt"].r_ohm, ends["tt"].l_h))
    for plate in design["mim.stub_plates_um"]:
        for feed in stub_feeds_um(design, plate, shapes["stub"]["width_um"]):
            z_end, x_end = {}, None
            tag = f"stub_{plate:g}_{feed:g}"
            stub_f = stub_pad_load(design, shapes, plate, feed, Path(out) / "node" / tag)
            wiring = {corner: stub_wiring(design, stacks[corner], plate, feed,
                                          shapes["stub"]["width_um"])
                      for corner in CORNERS}
            for corner in CORNERS:
                library, temp = _corner_capacitor(capacitors, corner)
                end = mim.run(plate, library, temp, sweep, Path(out) / "mim" / f"{tag}_{corner}",
                              wfeed_um=feed)
                ohms = sum(part.r_ohm for part in wiring[corner])
                z_end[corner] = node.stub_end_impedance(pick(sweep, end.z_end, band), ohms,
                                                        stub_f, band)
                if corner == "tt":
                    x_end = node.stub_end_impedance(pick(sweep, end.z_end, tunings), ohms,
                                                    stub_f, tunings).imag
                    wide = mim.run(plate, library, temp, RESONANCE_SWEEP_HZ,
                                   Path(out) / "mim" / f"{tag}_resonance", wfeed_um=feed)
                    try:
                        resonance = mim.series_resonance_hz(wide)
                    except mim.MimError:
                        resonance = math.nan
            returns.append(StubReturn("cap", plate, feed, z_end, x_end, resonance,
                                      wiring=tuple(wiring["tt"]), stub_f=stub_f))
    log(f"size: {len(returns)} stub returns, the via stack and "
        f"{len(returns) - 1} capacitor plates and feeds")

    # a line that ends over the hub has no landing
    landing = {}
    for corner in CORNERS:
        strip = lines.strip(stacks[corner], metal, design["feed.landing_width_um"], plane=plane)
        if design["feed.longest_um"] > 0:
            landing[corner] = [lines.strip_feed(strip, design["feed.longest_um"], centre)]
        else:
            landing[corner] = []

    fixed = Fixed(band, tunings, port, targets, line, stub, stacks, wirings, block, returns,
                  landing, metal, plane, shapes["line"]["width_um"], Path(out),
                  ranked=ranked_condition(limits_path)[0])
    return fixed, shapes


# ------------------------------------------------------------------------------
# Drawn branch: node, port and stub-end wiring
# ------------------------------------------------------------------------------

# The stub pad's capacitance is taken once a stub return, from a branch of this
# many units on the design file's plan, with the stub end this far from the
# node, because the stub end's surroundings do not depend on the array.
STAND_IN_UNITS  = 12
STAND_IN_STUB_UM = 100.0


def drawn_design(design, units, shapes, stub_return, stub_length_um):
    """The design with the branch geometry that the compiler would draw."""
    from . import design as design_file
    geometry = {"line_width_um": shapes["line"]["width_um"],
                "stub_width_um": shapes["stub"]["width_um"],
                "stub_length_um": stub_length_um,
                "block_plate_um": design["mim.block_um"], "mim_feed_um": design["mim.feed_um"],
                "stub_return": stub_return[0], "antenna_block": stub_return[0] == "via"}
    if stub_return[0] == "cap":
        geometry.update(stub_plate_um=stub_return[1], stub_feed_um=stub_return[2])
    return design_file.with_geometry(design_file.with_units(design, units, units), geometry)


def stub_pad_load(design, shapes, plate_um, feed_um, folder):
    """Capacitance from the stub pin to ground of a drawn capacitor stub end."""
    from . import node
    drawn = drawn_design(design, STAND_IN_UNITS, shapes, ("cap", plate_um, feed_um),
                         STAND_IN_STUB_UM)
    try:
        return node.branch_load(drawn, folder).stub_f
    except (node.NodeError, ValueError) as error:
        raise SizeError(f"stub end {plate_um:g} um on a {feed_um:g} um feed: {error}") from None


def stub_wiring(design, stack, plate_um, feed_um, stub_width_um):
    from . import branch_cell, canvas, node
    try:
        return node.stub_end_wiring(stack, design["branch.stub_pad_um"],
                                    canvas.snap(stub_width_um), design["branch.clear_um"],
                                    feed_um, plate_um + 2 * branch_cell.RING_OUTER,
                                    design["branch.ground_stack_um"])
    except node.NodeError as error:
        raise SizeError(f"stub end {plate_um:g} um on a {feed_um:g} um feed: {error}") from None


def node_load(fixed, design, units, shapes, tag):
    """Wiring capacitances of the node and port of a branch of units, drawn with a
    via-stack return so that no stub end enters the drawing."""
    from . import node
    if tag not in fixed.loads:
        drawn = drawn_design(design, units, shapes, ("via",), STAND_IN_STUB_UM)
        folder = (fixed.out or Path("build/size")) / "node" / tag
        fixed.loads[tag] = node.branch_load(drawn, folder)
    return fixed.loads[tag]


def facing(y, block_plus):
    """The DC block's Y matrix with the node first: the kit's PLUS comes first,
    so a block turned to put MINUS at the node has its pins swapped."""
    y = numpy.asarray(y)
    if block_plus == "node":
        return y
    if block_plus == "port":
        return y[..., ::-1, ::-1].copy()
    raise SizeError(f"branch.block_plus {block_plus!r} is not node or port")


def _corner_capacitor(capacitors, corner):
    entry = capacitors.get(corner)
    if entry is None:
        raise SizeError(f"the limits file gives no capacitor corner for {corner}")
    return entry.capacitors, entry.temp_c


# ------------------------------------------------------------------------------
# Arrays of each plan and unit
# ------------------------------------------------------------------------------

def with_plan(design, plan):
    from . import design as design_file
    return design_file.with_plan(design, plan)


@dataclass(frozen=True)
class UnitChoice:
    """A unit of the characterised sweeps: its design, and its unit-table rows at
    each wiring corner with the ring tie."""
    name: str
    design: object
    rows: dict
    ties: dict
    gate_um: float


def unit_choices(design, config, unit_table, ranked=None):
    """The design's own unit, then each swept unit that the unit table holds.

    Only the design's unit is characterised with the high- and low-resistance
    wiring and with its bodies tied, so a swept unit takes the design unit's
    ratio of each figure between those views and its nominal view.
    """
    from . import buses, characterise
    corners = buses.wiring_corners(config)
    base_rows = buses.unit_rows(unit_table, corners)
    base_ties = buses.ring_ties(unit_table, corners)

    def nominal(variant, device_corner):
        chosen = [row for row in unit_table if row["variant"] == variant
                  and row["view"] == "unit" and row["process"] == device_corner
                  and row["condition"] == device_corner and row["wiring"] == "nominal"
                  and row["model"] == characterise.SIZED_MODEL]
        if len(chosen) > 1:
            raise SizeError(f"the unit table holds {len(chosen)} nominal rows of "
                            f"{variant} at {device_corner}")
        return chosen[0] if chosen else None

    found = [UnitChoice("base", design, base_rows, base_ties,
                        design["unit.finger_width_um"] * design["unit.fingers"])]
    for variant in characterise.variants(design)[1:]:
        rows, ties = {}, {}
        for name, (device_corner, _) in corners.items():
            chosen = nominal(variant.name, device_corner)
            if chosen is None:
                break
            base = nominal("base", device_corner)
            if base is None:
                raise SizeError(f"the unit table holds no nominal row of the unit at "
                                f"{device_corner}")
            row = dict(chosen)
            for key in buses.TIE_FIGURES:
                row[key] = row[key] * base_rows[name][key] / base[key]
            rows[name] = row
            ties[name] = {key: base_ties[name][key] * row[key] / base_rows[name][key]
                          for key in buses.TIE_FIGURES}
        else:
            gate = variant.design["unit.finger_width_um"] * variant.design["unit.fingers"]
            found.append(UnitChoice(variant.name, variant.design, rows, ties, gate))
    if ranked is not None:
        found = [with_ranked(choice, unit_table, ranked) for choice in found]
    return found


def with_ranked(choice, unit_table, ranked):
    """The unit choice with rows at the ranked tt point: the design unit's own
    rows there, and a swept unit's tt rows scaled by the design unit's ratio."""
    from . import buses, characterise

    def row(wiring_name):
        chosen = [entry for entry in unit_table if entry["variant"] == "base"
                  and entry["view"] == "unit" and entry["process"] == RANKED_FROM
                  and entry["condition"] == ranked and entry["wiring"] == wiring_name
                  and entry["model"] == characterise.SIZED_MODEL]
        if len(chosen) != 1:
            raise SizeError(f"the unit table holds {len(chosen)} {wiring_name} rows of the unit "
                            f"at {ranked}, not one")
        return chosen[0]

    nominal, tied = row("nominal"), row("tied")
    tie = {key: tied[key] - nominal[key] for key in buses.TIE_FIGURES}
    rows, ties = dict(choice.rows), dict(choice.ties)
    if choice.name == "base":
        rows[ranked], ties[ranked] = nominal, tie
    else:
        swept = choice.rows[RANKED_FROM]
        scaled = dict(swept)
        for key in buses.TIE_FIGURES:
            scaled[key] = swept[key] * nominal[key] / _base_row(unit_table, RANKED_FROM)[key]
        rows[ranked] = scaled
        ties[ranked] = {key: tie[key] * scaled[key] / nominal[key] for key in buses.TIE_FIGURES}
    return replace(choice, rows=rows, ties=ties)


def _base_row(unit_table, condition):
    from . import characterise
    chosen = [entry for entry in unit_table if entry["variant"] == "base"
              and entry["view"] == "unit" and entry["process"] == RANKED_FROM
              and entry["condition"] == condition and entry["wiring"] == "nominal"
              and entry["model"] == characterise.SIZED_MODEL]
    if len(chosen) != 1:
        raise SizeError(f"the unit table holds {len(chosen)} nominal rows of the unit at "
                        f"{condition}, not one")
    return chosen[0]


def array_models(design, config, unit_table, units, corners=None, choice=None):
    """Bus-model figures at the wiring corners (every one unless named), and the
    drawn plan."""
    from . import buses
    wiring_corners = buses.wiring_corners(config)
    if choice is None:
        choice = UnitChoice("base", design, buses.unit_rows(unit_table, wiring_corners),
                            buses.ring_ties(unit_table, wiring_corners), 0.0)
    plan = buses.draw_plan(buses.sized(choice.design, units), units)
    figures = {}
    for name, (_, wiring_at) in wiring_corners.items():
        if corners is not None and name not in corners:
            continue
        unit = buses.unit_from_table(choice.rows[name])
        found = buses.array_figures(plan, wiring_at, unit, buses.ring_tie(unit, choice.ties[name]))
        figures[name] = {key: found[key] for key in ("ron_ohm", "xon_ohm", "coff_f",
                                                     "rser_off_ohm")}
    # the ranked tt point, on the tt wiring
    for name in set(choice.rows) - set(wiring_corners):
        if corners is not None and name not in corners:
            continue
        unit = buses.unit_from_table(choice.rows[name])
        found = buses.array_figures(plan, wiring_corners[RANKED_FROM][1], unit,
                                    buses.ring_tie(unit, choice.ties[name]))
        figures[name] = {key: found[key] for key in ("ron_ohm", "xon_ohm", "coff_f",
                                                     "rser_off_ohm")}
    return figures, plan


def feed_parts(fixed, plan, corner):
    """Series parts from the line's end to the array's units, at one corner.

    The line's end lands over plan["d"], after the design file's landing
    strip, which is none where the line ends right over that point. The bus
    model holds the array's resistance from TopMetal1 down, so only the top
    cuts add resistance here.
    """
    from . import lines
    try:
        parts = lines.array_feed(plan, fixed.stacks[corner], fixed.metal)
    except lines.LineError as error:
        raise SizeError(f"feed at {corner}: {error}") from None
    return fixed.landing[corner] + parts


def cut_count(via, width_um, height_um):
    """Cuts of one via level that fit a rectangle."""
    from . import lines
    try:
        return lines.cut_count(via, width_um, height_um)
    except lines.LineError as error:
        raise SizeError(str(error)) from None


def feeds(fixed, plan):
    """Series R and L of the feed at each sizing corner."""
    from . import lines
    return {corner: lines.feed(feed_parts(fixed, plan, corner)) for corner in CORNERS}


def block_link(fixed, plan, design, corner):
    """The TopMetal2 link from the node pad over the array's feed point to the DC
    block's via patch, the shorter way the branch cell can draw it."""
    from . import branch_cell, lines
    width = fixed.line_width_um
    x, y = plan["d"]
    node = (x - width / 2, y - width / 2, x + width / 2, y + width / 2)
    geometry = SimpleNamespace(via_patch=design["branch.via_patch_um"],
                               clear=design["branch.clear_um"],
                               block_plate=design["mim.block_um"],
                               block_plus=design["branch.block_plus"])
    length = min(link.length_um for link in branch_cell.block_links(node, plan["box"],
                                                                     geometry).values())
    strip = lines.strip(fixed.stacks[corner], fixed.metal, design["branch.via_patch_um"],
                        plane=fixed.plane)
    return lines.strip_feed(strip, max(length, 1e-3), FREQUENCY_HZ, name="block link")


def links(fixed, plan, design):
    return {corner: block_link(fixed, plan, design, corner) for corner in CORNERS}


def branches(fixed, figures, plan, stub_return, feed_by_corner=None, link_by_corner=None,
             load=None):
    """One branch per sizing corner, the stub not yet cut to length."""
    feed_by_corner = feed_by_corner or feeds(fixed, plan)
    found = {}
    corners = dict(CORNERS)
    if fixed.ranked in figures:
        corners[fixed.ranked] = fixed.ranked
    for corner, wiring_name in corners.items():
        array = figures[wiring_name]
        parts = RANKED_FROM if corner == fixed.ranked else corner
        resistance, inductance = feed_by_corner[parts]
        link = None if link_by_corner is None else link_by_corner[parts]
        found[corner] = Branch(fixed.line[parts], fixed.stub[parts], stub_return.z_end[parts],
                               fixed.block[parts], resistance, inductance,
                               ArrayModel.from_figures(array["ron_ohm"], array["xon_ohm"],
                                                       array["coff_f"], array["rser_off_ohm"]),
                               link.r_ohm if link else 0.0, link.l_h if link else 0.0,
                               *(() if load is None else (load.node_f, load.node_drain_f,
                                                          load.bridge_f, load.port_f)))
    return found


def sized_parts(design, config, unit_table, sizing, limits_path, out):
    """The parts of a written sizing as the search built them, for the studies:
    fixed parts, stub return, unit count, the arrays at every wiring corner and
    one branch a sizing corner with the drawn node, the stub not yet cut."""
    fixed, shapes = fixed_parts(design, config, limits_path, out, log=lambda text: None)
    stub_return = next((item for item in fixed.returns
                        if item.name == sizing["stub_return"]["name"]), None)
    if stub_return is None:
        raise SizeError(f"the sizing's stub return {sizing['stub_return']['name']!r} is not "
                        "one of the design file's")
    units, plan = sizing["arrays"]["rx"]["units"], sizing["plan"]
    planned = with_plan(design, plan)
    base = next(choice for choice in unit_choices(planned, config, unit_table, fixed.ranked)
                if choice.name == "base")
    figures, drawn = array_models(planned, config, unit_table, units, choice=base)
    load = node_load(fixed, planned, units, shapes, f"base_{plan}_{units}")
    parts = branches(fixed, figures, drawn, stub_return, feeds(fixed, drawn),
                     links(fixed, drawn, design), load)
    return fixed, shapes, stub_return, units, figures, parts


def frequency_axis(band_hz):
    import skrf
    return skrf.Frequency.from_f(band_hz, unit="hz")


def evaluate(branch_by_corner, corners, frequency, port_ohm, antenna_stub=False,
             antenna_block=None):
    """Worst figures at each corner, over both states, of the switch built of
    two equal branches, by scikit-rf; antenna_block holds the ANT block's Y
    matrix at each corner."""
    worst = {}
    for corner in corners:
        branch = branch_by_corner[corner]
        stub = branch if antenna_stub else None
        block = None if antenna_block is None else antenna_block[corner]
        by_state = {state: switch_figures(switch_network(frequency, branch, branch, state,
                                                         port_ohm, antenna_stub=stub,
                                                         antenna_block=block), state)
                    for state in STATES}
        worst[corner] = worst_figures(by_state, frequency.f)
    return worst


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def _worst_rows(by_state, frequencies_hz):
    """Worst point of each figure over band points and both states, for each
    stub row: {figure: (values, Hz, states)} as arrays over the rows."""
    found = {}
    for figure, sense in SENSES.items():
        stacked = numpy.stack([by_state[state][figure] for state in STATES])
        if not numpy.all(numpy.isfinite(stacked)):
            raise SizeError(f"a {figure} figure is not finite")
        rows = stacked.shape[1]
        flat = stacked.transpose(1, 0, 2).reshape(rows, -1)
        index = numpy.argmax(flat, axis=1) if sense == "max" else numpy.argmin(flat, axis=1)
        state_index, point = numpy.divmod(index, stacked.shape[2])
        found[figure] = (flat[numpy.arange(rows), index], frequencies_hz[point], state_index)
    return found


def tunings(fixed, branch_by_corner, stub_return, stub_ohm, stub_eps_eff):
    """Every tuning frequency of the range that gives a stub, with the worst figures
    of each at every corner: a list of (Stub, {corner: worst figures})."""
    stubs = []
    for tuning, x_end in zip(fixed.tuning_hz, stub_return.x_end_tt):
        try:
            stubs.append(tune(branch_by_corner["tt"], tuning, x_end, stub_ohm, stub_eps_eff))
        except (ModelError, ValueError):
            # past the feed's series resonance, or a stub end above the stub
            continue
    if not stubs:
        return []
    lengths = numpy.array([stub.length_m for stub in stubs])
    worst = [dict() for _ in stubs]
    for corner, branch in branch_by_corner.items():
        stub_y = stub_admittance(branch, lengths)
        parts = RANKED_FROM if corner == fixed.ranked else corner
        block = fixed.block[parts] if stub_return.antenna_block else None
        by_state = {state: s_figures(switch_s(branch, branch, state, fixed.port_ohm,
                                              fixed.band_hz, stub_y, stub_y, block), state)
                    for state in STATES}
        rows = _worst_rows(by_state, fixed.band_hz)
        for index in range(len(stubs)):
            worst[index][corner] = {figure: (float(values[index]), float(points[index]),
                                             STATES[int(states[index])])
                                    for figure, (values, points, states) in rows.items()}
    return list(zip(stubs, worst))


def best_tuning(fixed, branch_by_corner, stub_ohm, stub_eps_eff, stub_return=None):
    """The tuning frequency of best rank, for one unit count."""
    stub_return = stub_return or fixed.returns[0]
    best = None
    for stub, worst in tunings(fixed, branch_by_corner, stub_return, stub_ohm, stub_eps_eff):
        least, misses, loss = judge(worst, fixed.targets)
        tt_loss = ranked_loss(worst)
        key = rank(least, loss, tt_loss)
        if best is None or key > best["rank"]:
            best = {"stub": stub, "least": least, "misses": misses, "loss": loss, "rank": key,
                    "tt_loss": tt_loss,
                    "worst": worst, "limit_margin": fixed.targets.held_at_limits(worst)}
    if best is None:
        raise SizeError("no tuning frequency gives a stub for this array and feed")
    best["branches"] = {corner: with_stub(branch, best["stub"].length_m)
                        for corner, branch in branch_by_corner.items()}
    best["return"] = stub_return
    return best


def held_met(found):
    return found["least"][0] >= 0


def _tried_row(units, plan, stub_return, unit, found):
    margin, figure, corner, value, frequency, state = found["least"]
    loss = found["loss"]
    return {"units": units, "plan": plan, "return": stub_return.name, "unit": unit,
            "tuning_hz": found["stub"].tuning_hz, "least_margin_db": margin, "figure": figure,
            "corner": corner, "value_db": value, "frequency_hz": frequency, "state": state,
            "held": held_met(found), "loss_db": loss[3], "loss_corner": loss[2],
            "limit_margin_db": found["limit_margin"],
            "loss_by_corner_db": {name: found["worst"][name]["insertion_loss"][0]
                                  for name in found["worst"]},
            "ranked_loss_db": found["tt_loss"]}


def search_counts(design, config, unit_table, fixed, shapes, plan, choice, counts, log):
    """Best tuning of every stub return at each unit count, for one plan and unit:
    a list of (units, figures, drawn plan, {return name: found})."""
    from . import buses, node
    planned = replace(choice, design=with_plan(choice.design, plan))
    results = []
    for units in counts:
        try:
            figures, drawn = array_models(planned.design, config, unit_table, units,
                                          corners=set(CORNERS.values()) | {fixed.ranked},
                                          choice=planned)
        except (buses.BusError, ValueError) as error:
            log(f"size: {units:>3} units, {plan}, {choice.name}: {error}")
            continue
        by_return = {}
        feed_by_corner = feeds(fixed, drawn)
        link_by_corner = links(fixed, drawn, design)
        try:
            load = node_load(fixed, planned.design, units, shapes, f"{choice.name}_{plan}_{units}")
        except (node.NodeError, ValueError) as error:
            log(f"size: {units:>3} units, {plan}, {choice.name}: no branch drawn, {error}")
            continue
        for stub_return in fixed.returns:
            try:
                found = best_tuning(fixed, branches(fixed, figures, drawn, stub_return,
                                                    feed_by_corner, link_by_corner, load),
                                    shapes["stub"]["ohms"], shapes["stub"]["eps_eff"],
                                    stub_return)
            except ModelError:
                continue
            by_return[stub_return.name] = found
        results.append((units, figures, drawn, by_return))
    return results


def search(design, config, unit_table, fixed, shapes, log=print, plans=None, choices=None):
    """The design of best rank over unit counts, tuning frequencies, stub returns,
    plans and units.

    The design's own unit is searched over every count for both plans. Each swept
    unit is then searched, on the chosen plan, at the counts of about the same
    gate width as the chosen count.
    """
    from . import array_cell
    plans = plans or array_cell.PLANS
    choices = choices if choices is not None else unit_choices(design, config, unit_table,
                                                               fixed.ranked)
    base, swept = choices[0], choices[1:]
    tried = []
    best = {}

    def consider(plan, choice, results):
        for units, figures, drawn, by_return in results:
            for name, found in by_return.items():
                tried.append(_tried_row(units, plan, found["return"], choice.name, found))
                if not choosable(design, found["return"]):
                    continue
                key = found["rank"] + (-units,)
                if choice.name not in best or key > best[choice.name][0]:
                    best[choice.name] = (key, units, plan, choice, figures, drawn, found)
            shown = [found for found in by_return.values() if choosable(design, found["return"])]
            if shown:
                top = max(shown, key=lambda found: found["rank"])
                margin, figure, corner, value, frequency, state = top["least"]
                log(f"size: {units:>3} units, {plan}, {choice.name}, {top['return'].name} "
                    f"at {top['stub'].tuning_hz / 1e9:6.2f} GHz, held margin {margin:+6.2f} dB "
                    f"({figure} at {corner}), IL {top['loss'][3]:5.2f} dB")
            else:
                log(f"size: {units:>3} units, {plan}, {choice.name}: no tuning gives a stub")

    counts = range(1, design["switch.max_units"] + 1)
    for plan in plans:
        consider(plan, base, search_counts(design, config, unit_table, fixed, shapes, plan, base,
                                           counts, log))
    if base.name not in best:
        raise SizeError(f"no unit count up to switch.max_units = {design['switch.max_units']} "
                        "gives a stub")
    chosen_plan, chosen_units = best[base.name][2], best[base.name][1]
    for choice in swept:
        middle = chosen_units * base.gate_um / choice.gate_um
        window = range(max(1, math.floor(middle) - UNIT_WINDOW),
                       min(design["switch.max_units"], math.ceil(middle) + UNIT_WINDOW) + 1)
        consider(chosen_plan, choice, search_counts(design, config, unit_table, fixed, shapes,
                                                    chosen_plan, choice, window, log))

    _, units, plan, choice, figures, drawn, found = best[base.name]
    ranked = sorted(best.values(), key=lambda item: item[0], reverse=True)
    return {"units": units, "plan": plan, "unit": choice, "figures": figures, "drawn": drawn,
            "found": found, "tried": tried,
            "units_ranked": [{"unit": item[3].name, "units": item[1], "plan": item[2],
                              "return": item[6]["return"].name,
                              "held_margin_db": item[6]["least"][0],
                              "held_figure": item[6]["least"][1],
                              "held_corner": item[6]["least"][2],
                              "loss_db": item[6]["loss"][3], "held": held_met(item[6])}
                             for item in ranked]}


def choosable(design, stub_return):
    """A via-stack return needs the DC block at ANT and the stack in duris_spdt,
    which the sp bench does not model, so the design file may keep it as a
    compared variant only."""
    return stub_return.kind != "via" or design["mim.via_return"] == "chosen"


# counts searched either side of the chosen gate width for each swept unit
UNIT_WINDOW = 3


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _figures_json(worst):
    return {corner: {figure: {"db": value, "frequency_hz": frequency, "state": state}
                     for figure, (value, frequency, state) in found.items()}
            for corner, found in worst.items()}


def _return_json(stub_return):
    found = {"kind": stub_return.kind, "name": stub_return.name}
    if stub_return.kind == "cap":
        found.update({"plate_um": stub_return.plate_um, "feed_um": stub_return.feed_um,
                      "resonance_hz": (None if math.isnan(stub_return.resonance_hz)
                                       else stub_return.resonance_hz),
                      "pad_ff": stub_return.stub_f * 1e15,
                      "wiring_tt": [{"name": part.name, "r_ohm": part.r_ohm}
                                    for part in stub_return.wiring]})
    else:
        found.update({"r_ohm": stub_return.r_ohm, "l_h": stub_return.l_h})
    return found


def better_units(ranked, tolerance_db):
    """Swept units that beat the design file's unit by more than the tolerance:
    in held margin, or, where the held margins are within it, in loss."""
    base = next((row for row in ranked if row["unit"] == "base"), None)
    if base is None:
        raise SizeError("the unit ranking holds no row of the design file's unit")
    found = []
    for row in ranked:
        if row["unit"] == "base":
            continue
        if base["held"] and not row["held"]:
            continue
        gained = row["held_margin_db"] - base["held_margin_db"]
        if base["held"] and row["held"]:
            gained = 0.0
        if gained > tolerance_db or (abs(gained) <= tolerance_db
                                     and base["loss_db"] - row["loss_db"] > tolerance_db):
            found.append(row)
    return found


def best_of(tried, **match):
    """The row of best rank among the tried rows that match."""
    rows = [row for row in tried if all(row[key] == value for key, value in match.items())]
    if not rows:
        return None
    return max(rows, key=lambda row: ((1, -row["ranked_loss_db"], -row["loss_db"]) if row["held"]
                                      else (0, row["least_margin_db"], -row["loss_db"]),
                                      -row["units"]))


def floor(tried, at_limits=False):
    """Least insertion loss at each corner of any design tried that holds
    isolation, S11 and S22 with their margins, or at their limits alone, and
    the design that gives it."""
    found = {}
    for corner in CORNERS:
        held = [row for row in tried
                if (row["limit_margin_db"] >= 0 if at_limits else row["held"])]
        if not held:
            found[corner] = None
            continue
        row = min(held, key=lambda row: (row["loss_by_corner_db"][corner], row["units"]))
        found[corner] = {"loss_db": row["loss_by_corner_db"][corner],
                         **{key: row[key] for key in ("units", "plan", "return", "unit",
                                                      "tuning_hz")}}
    return found


def report(design, source, searched, fixed, shapes, feeds, compared, figures_all):
    found = searched["found"]
    chosen = found["branches"][RANKED_FROM]
    stub = found["stub"]
    units = searched["units"]
    margin, figure, corner, value, frequency, state = found["least"]
    loss = found["loss"]
    tried = searched["tried"]
    stub_return = found["return"]
    return {
        "generator": GENERATOR,
        "design": design.name,
        "source": str(source),
        "arrays": {side: {"units": units, "array": figures_all} for side in ("tx", "rx")},
        "plan": searched["plan"],
        "tuning_hz": stub.tuning_hz,
        "line": {key: shapes["line"][key] for key in ("ohms", "width_um", "length_um",
                                                      "z0_ohm", "eps_eff", "sections")},
        "stub": {"ohms": shapes["stub"]["ohms"], "width_um": shapes["stub"]["width_um"],
                 "eps_eff": shapes["stub"]["eps_eff"], "length_um": stub.length_m * 1e6,
                 "inductance_h": stub.inductance_h, "node_coff_f": stub.coff_f,
                 "x_end_ohm": stub.x_end_ohm},
        "stub_return": _return_json(stub_return),
        "node_load": {"node_ff": chosen.node_c_f * 1e15, "node_drain_ff": chosen.node_drain_c_f * 1e15,
                      "bridge_ff": chosen.bridge_c_f * 1e15, "port_ff": chosen.port_c_f * 1e15},
        "ranked": {"corner": fixed.ranked, "figures": _figures_json(
                       {fixed.ranked: found["worst"][fixed.ranked]})[fixed.ranked],
                   "loss_db": found["tt_loss"], "margin_db": design["switch.tt_loss_margin_db"],
                   "holds_margin": holds_tt_margin(found["tt_loss"], fixed.targets,
                                                   design["switch.tt_loss_margin_db"])},
        "mim": {"block_um": design["mim.block_um"], "feed_um": design["mim.feed_um"],
                "antenna_block": stub_return.antenna_block},
        "feed": feeds,
        "targets": {name: fixed.targets.target(name) for name in SENSES},
        "figures": found["figures"],
        "least_margin": {"db": margin, "figure": figure, "corner": corner, "value_db": value,
                         "frequency_hz": frequency, "state": state},
        "loss": {"db": loss[3], "corner": loss[2], "frequency_hz": loss[4], "state": loss[5]},
        "misses": [{"figure": miss_figure, "corner": miss_corner, "margin_db": miss_margin,
                    "value_db": miss_value, "frequency_hz": miss_frequency, "state": miss_state}
                   for miss_margin, miss_figure, miss_corner, miss_value, miss_frequency,
                   miss_state in found["misses"]],
        "returns": [{"return": item.name,
                     "best": best_of(tried, plan=searched["plan"], unit="base",
                                     **{"return": item.name})}
                    for item in fixed.returns],
        "plans": {plan: best_of(tried, plan=plan, unit="base")
                  for plan in sorted({row["plan"] for row in tried})},
        "units": searched["units_ranked"],
        "floor": floor(tried),
        "floor_at_limits": floor(tried, at_limits=True),
        "unit_tolerance_db": design["switch.unit_choice_db"],
        "antenna_stub": compared,
        "search": tried,
    }


def text_report(sizing):
    line, stub = sizing["line"], sizing["stub"]
    ret = sizing["stub_return"]
    feed_corner = sizing["feed"]["tt"]
    lines = [
        f"SPDT sizing of {sizing['design']}: {sizing['arrays']['tx']['units']} units a branch "
        f"as a {sizing['plan']}, stub tuned at {sizing['tuning_hz'] / 1e9:.2f} GHz, "
        f"returned by a {ret['name']}"
        + (", DC block at ANT" if sizing["mim"]["antenna_block"] else ""),
        f"  line   {line['ohms']:6.1f} Ohm  {line['width_um']:6.2f} um wide  "
        f"{line['length_um']:7.1f} um long  eps_eff {line['eps_eff']:.3f}  "
        f"{line['sections']} ladder sections",
        f"  stub   {stub['ohms']:6.1f} Ohm  {stub['width_um']:6.2f} um wide  "
        f"{stub['length_um']:7.1f} um long  {stub['inductance_h'] * 1e12:.1f} pH for "
        f"{stub['node_coff_f'] * 1e15:.2f} fF, end {stub['x_end_ohm']:+.2f} Ohm",
        f"  feed   " + "  ".join(f"{corner} {feed['r_ohm']:.3f} Ohm {feed['l_h'] * 1e12:.2f} pH"
                                 for corner, feed in sizing["feed"].items()),
        f"         tt: " + ", ".join(f"{part['name']} {part['l_h'] * 1e12:.2f} pH"
                                     for part in feed_corner["parts"]),
        "",
        f"  {'corner':<7}{'IL dB':>8}{'iso dB':>8}{'S11 dB':>8}{'S22 dB':>8}"
        f"   worst points (GHz, path on)",
    ]
    for corner, found in sizing["figures"].items():
        values = "".join(f"{found[figure]['db']:>8.2f}" for figure in SENSES)
        points = ", ".join(f"{figure} {found[figure]['frequency_hz'] / 1e9:g} "
                           f"{found[figure]['state']}" for figure in SENSES)
        lines.append(f"  {corner:<7}{values}   {points}")
    targets = sizing["targets"]
    lines.append(f"  {'target':<7}" + "".join(f"{targets[figure]:>8.2f}" for figure in SENSES))
    ranked = sizing["ranked"]
    lines.append(f"  ranked on insertion loss at tt, the worse of vdd and {ranked['corner']}: "
                 f"{ranked['loss_db']:.2f} dB, margin of {ranked['margin_db']:g} dB "
                 + ("held" if ranked["holds_margin"] else "not held"))
    load = sizing["node_load"]
    lines.append(f"  node wiring {load['node_ff']:.2f} fF, to drain {load['node_drain_ff']:.2f} fF, "
                 f"across the block {load['bridge_ff']:.2f} fF, port side {load['port_ff']:.2f} fF")
    least = sizing["least_margin"]
    lines.append(f"  least margin of isolation, S11 and S22 {least['db']:+.2f} dB: "
                 f"{least['figure']} at {least['corner']}, {least['frequency_hz'] / 1e9:g} GHz")
    for miss in sizing["misses"]:
        lines.append(f"  miss: {miss['figure']} at {miss['corner']} {miss['value_db']:.2f} dB at "
                     f"{miss['frequency_hz'] / 1e9:g} GHz, {miss['margin_db']:+.2f} dB from "
                     f"its target")

    def row_text(row):
        if row is None:
            return "no stub"
        return (f"{row['units']:>3} units at {row['tuning_hz'] / 1e9:6.2f} GHz, held margin "
                f"{row['least_margin_db']:+6.2f} dB ({row['figure']} at {row['corner']}), "
                f"IL {row['loss_db']:5.2f} dB")

    lines += ["", "  stub returns, on the chosen plan:"]
    for item in sizing["returns"]:
        lines.append(f"  {item['return']:<34} {row_text(item['best'])}")
    lines += ["", "  plans:"]
    for plan, row in sizing["plans"].items():
        lines.append(f"  {plan:<34} {row_text(row)}, {row['return'] if row else ''}")
    lines += ["", "  units of the characterised sweeps, on the chosen plan:"]
    for row in sizing["units"]:
        lines.append(f"  {row['unit']:<12}{row['units']:>3} units, {row['return']:<32} held "
                     f"margin {row['held_margin_db']:+6.2f} dB ({row['held_figure']} at "
                     f"{row['held_corner']}), IL {row['loss_db']:5.2f} dB")
    for key, title in (("floor", "least insertion loss of any design tried that holds "
                                 "isolation, S11 and S22:"),
                       ("floor_at_limits", "the same, holding isolation, S11 and S22 at their "
                                           "limits without the margins:")):
        lines += ["", f"  {title}"]
        for corner, row in sizing[key].items():
            if row is None:
                lines.append(f"  {corner:<7} none holds them")
                continue
            lines.append(f"  {corner:<7} {row['loss_db']:5.2f} dB, {row['units']} units, "
                         f"{row['plan']}, {row['return']}, {row['unit']}, tuned at "
                         f"{row['tuning_hz'] / 1e9:.2f} GHz")
    lines.append("")
    lines.append(f"  one stub at ANT instead of one a branch, "
                 f"{sizing['antenna_stub']['length_um']:.0f} um long:")
    for corner, found in sizing["antenna_stub"]["figures"].items():
        lines.append(f"  {corner:<7}" + "".join(f"{found[figure]['db']:>8.2f}"
                                               for figure in SENSES))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def size(design, config, limits_path, unit_table, out, source, log=print):
    fixed, shapes = fixed_parts(design, config, limits_path, out, log)
    searched = search(design, config, unit_table, fixed, shapes, log)
    found, plan = searched["found"], searched["drawn"]

    # every wiring corner of the chosen arrays, for the proof bench
    figures_all, _ = array_models(with_plan(design, searched["plan"]), config, unit_table,
                                  searched["units"])

    from . import lines
    feed_report = {}
    for corner in CORNERS:
        parts = feed_parts(fixed, plan, corner)
        resistance, inductance = lines.feed(parts)
        link = block_link(fixed, plan, design, corner)
        feed_report[corner] = {"r_ohm": resistance, "l_h": inductance,
                               "parts": [{"kind": part.kind, "name": part.name,
                                          "r_ohm": part.r_ohm, "l_h": part.l_h}
                                         for part in parts],
                               "block_link": {"r_ohm": link.r_ohm, "l_h": link.l_h}}

    # the chosen design again through scikit-rf, every band point kept for the sp bench
    frequency = frequency_axis(fixed.band_hz)
    antenna_block = fixed.block if found["return"].antenna_block else None
    band_points = {"frequency_hz": fixed.band_hz.tolist()}
    worst = {}
    for corner in CORNERS:
        branch = found["branches"][corner]
        block = None if antenna_block is None else antenna_block[corner]
        by_state = {state: switch_figures(switch_network(frequency, branch, branch, state,
                                                         fixed.port_ohm, antenna_block=block),
                                          state)
                    for state in STATES}
        worst[corner] = worst_figures(by_state, frequency.f)
        band_points[corner] = {state: {figure: values.tolist() for figure, values in
                                       figures.items()}
                               for state, figures in by_state.items()}
    for corner in CORNERS:
        for figure in SENSES:
            if abs(worst[corner][figure][0] - found["worst"][corner][figure][0]) > AGREE_DB:
                raise SizeError(f"the nodal and scikit-rf models differ in {figure} at {corner}: "
                                f"{found['worst'][corner][figure][0]:.6f} against "
                                f"{worst[corner][figure][0]:.6f} dB")
    found["figures"] = _figures_json(worst)

    length = antenna_stub_length(found["branches"]["tt"], frequency, fixed.port_ohm,
                                 shapes["stub"]["eps_eff"], design["switch.centre_ghz"] * 1e9)
    moved = {corner: with_stub(branch, length) for corner, branch in found["branches"].items()}
    compared = {"length_um": length * 1e6,
                "figures": _figures_json(evaluate(moved, list(CORNERS), frequency,
                                                  fixed.port_ohm, antenna_stub=True,
                                                  antenna_block=antenna_block))}
    sizing = report(design, source, searched, fixed, shapes, feed_report, compared, figures_all)
    sizing["band_points"] = band_points
    return sizing


# the search's nodal model and scikit-rf, on the chosen design
AGREE_DB = 1e-6


ANTENNA_STEP_M = 2e-6


def antenna_stub_length(branch, frequency, port_ohm, eps_eff, centre_hz):
    """Length of one stub at ANT, up to half a wave, of least worst insertion loss
    at tt; no length at ANT tunes the arrays a quarter wave away, so it is searched."""
    half = LIGHT_M_S / (2 * centre_hz * math.sqrt(eps_eff))
    best = None
    for length in numpy.arange(ANTENNA_STEP_M, half, ANTENNA_STEP_M):
        moved = with_stub(branch, float(length))
        loss = max(numpy.max(switch_figures(switch_network(frequency, moved, moved, state,
                                                           port_ohm, antenna_stub=moved),
                                            state)["insertion_loss"])
                   for state in STATES)
        if best is None or loss < best[0]:
            best = (loss, float(length))
    return best[1]


def main(argv=None):
    from . import characterise, kit, lines, mim, wiring
    from . import design as design_file

    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("design")
    parser.add_argument("--signoff", default="signoff/spdt.toml")
    parser.add_argument("--unit-table", default="build/unit/unit_table.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/size")
    parser.add_argument("--judge", action="store_true",
                        help="judge the written report against signoff/pending, without sizing")
    args = parser.parse_args(argv)

    out = Path(args.out)
    target = out / "spdt.json"
    if args.judge:
        return judge_report(target, args.pending)
    target.unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    try:
        design = design_file.load(args.design)
        config = wiring.read_config(args.signoff)
        limits_path = _limits_path(args.signoff)
        pending = read_pending(args.pending)
        unit_table = characterise.read_csv(args.unit_table)
        sizing = size(design, config, limits_path, unit_table, out, args.design)
    except (ModelError, wiring.WiringError, design_file.DesignError, kit.KitError,
            lines.LineError, mim.MimError, ValueError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    sizing["verdicts"] = verdicts([(m["margin_db"], m["figure"]) for m in sizing["misses"]],
                                  pending)
    target.write_text(json.dumps(sizing, indent=2) + "\n")
    print(text_report(sizing))
    print(f"size: wrote {target}")
    report_verdicts(sizing)
    return 0


def report_verdicts(sizing):
    """Print each verdict and return 1 where a figure or the unit choice fails."""
    status = 0
    for row in better_units(sizing["units"], sizing["unit_tolerance_db"]):
        print(f"size: FAIL, the swept unit {row['unit']} ranks above the design file's unit by "
              f"more than switch.unit_choice_db; the design file's [unit] must describe it")
        status = 1
    for figure, state in sizing["verdicts"].items():
        if state == "failed":
            print(f"size: FAIL, {figure} misses its target and signoff/pending does not list "
                  f"{PENDING_PREFIX}{figure}")
            status = 1
        elif state == "stale":
            print(f"size: FAIL, {figure} is met but signoff/pending still lists "
                  f"{PENDING_PREFIX}{figure}")
            status = 1
        elif state == "open":
            print(f"size: open, {figure} misses its target (listed in signoff/pending)")
    return status


def judge_report(path, pending_path):
    """The verdicts of a written sizing against the present pending list, which
    make check runs, so that a sizing run on a patched copy still writes its report."""
    try:
        sizing = json.loads(Path(path).read_text())
        pending = read_pending(pending_path)
        sizing["verdicts"] = verdicts([(miss["margin_db"], miss["figure"])
                                       for miss in sizing["misses"]], pending)
        status = report_verdicts(sizing)
    except FileNotFoundError:
        print(f"size: FAIL, no sizing report {path}, run make size first")
        return 1
    except (json.JSONDecodeError, KeyError, TypeError, SizeError) as error:
        print(f"size: FAIL, {path} is not a readable sizing report ({error})")
        return 1
    print("size: PASS, every miss is listed" if status == 0 else "size: FAIL")
    return status


def _limits_path(signoff_path):
    try:
        settings = tomllib.loads(Path(signoff_path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{signoff_path}: {error}") from None
    include = settings.get("include")
    if not isinstance(include, str):
        raise SizeError(f"{signoff_path}: no readable include")
    return include


if __name__ == "__main__":
    sys.exit(main())
