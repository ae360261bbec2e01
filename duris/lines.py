# ==============================================================================
# lines.py  TopMetal2 lines, their SPICE ladders and branch feeds
# ==============================================================================

import math
from dataclasses import dataclass

import numpy

from . import buses, kit

LIGHT_M_S            = 299792458.0
MU0_H_M              = 1.25663706212e-6
ETA0_OHM             = MU0_H_M * LIGHT_M_S
WIDEST_UM            = 200.0
SECTIONS_PER_QUARTER = 16
SECTIONS_PER_WAVE    = 20
FEWEST_SECTIONS      = 16
BISECTIONS           = 60
QUADRATURE           = 16

# The ITF gives no loss tangent. 0.001 is taken for the back-end oxide.
LOSS_TANGENT = 0.001

# WMIN of each metal in the kit's ITF, which read_itf does not keep
MINIMUM_WIDTH_UM = {
    "Metal1":    0.16,
    "Metal2":    0.20,
    "Metal3":    0.20,
    "Metal4":    0.20,
    "Metal5":    0.20,
    "TopMetal1": 1.50,
    "TopMetal2": 2.00,
}


class LineError(Exception):
    pass


def read_stack(path=None):
    """The kit's ITF stack, or the one at path."""
    try:
        return buses.read_itf(path or buses.itf_path())
    except (buses.BusError, kit.KitError) as error:
        raise LineError(str(error)) from None


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LineError(f"{what} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise LineError(f"{what} {value!r} is not a positive finite number")
    return number


def _frequencies(frequency_hz):
    try:
        found = numpy.atleast_1d(numpy.asarray(frequency_hz, dtype=float))
    except (TypeError, ValueError):
        raise LineError(f"frequency {frequency_hz!r} is not a number") from None
    if found.ndim != 1 or not found.size or not numpy.all(numpy.isfinite(found) & (found > 0)):
        raise LineError(f"frequency {frequency_hz!r} is not one or more positive finite values")
    return found


def _conductor(stack, name):
    if name not in stack.conductors:
        known = ", ".join(stack.conductors)
        raise LineError(f"{name!r} is not a conductor of the ITF ({known})")
    return stack.conductors[name]


# ------------------------------------------------------------------------------
# Microstrip
# ------------------------------------------------------------------------------

def _homogeneous_ohm(u):
    shape = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    return ETA0_OHM / (2 * math.pi) * math.log(shape / u + math.sqrt(1 + (2 / u) ** 2))


def _filled(u, permittivity):
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 \
        + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    return (permittivity + 1) / 2 + (permittivity - 1) / 2 * (1 + 10 / u) ** (-a * b)


def surface_ohm(conductor, frequency_hz):
    """Surface resistance of a conductor of finite thickness, per square."""
    frequency = _frequencies(frequency_hz)
    thickness = conductor.thickness_um * 1e-6
    resistivity = conductor.sheet_ohm * thickness
    depth = numpy.sqrt(resistivity / (math.pi * frequency * MU0_H_M))
    return resistivity / (depth * (1 - numpy.exp(-thickness / depth)))


@dataclass(frozen=True)
class Strip:
    """A strip of one metal over a ground plane of another, air above the strip."""
    metal: buses.Conductor
    plane: buses.Conductor
    width_um: float
    height_um: float
    permittivity: float
    loss_tangent: float

    def quasi_static(self):
        """Z0 and effective permittivity with the strip's thickness, from the closed
        forms of Hammerstad and Jensen, "Accurate Models for Microstrip
        Computer-Aided Design" (1980).

        Dispersion is left out. At 86 GHz scikit-rf's Kirschning and Jansen
        correction raises eps_eff of the 50 Ohm TopMetal2 line by 0.2 % and
        lowers its Z0 by 0.03 %.
        """
        u = self.width_um / self.height_um
        t = self.metal.thickness_um / self.height_um
        er = self.permittivity
        widened = t / math.pi * math.log(1 + 4 * math.e * math.tanh(math.sqrt(6.517 * u)) ** 2 / t)
        air_u = u + widened
        filled_u = u + widened * (1 + 1 / math.cosh(math.sqrt(er - 1))) / 2
        eps_filled = _filled(filled_u, er)
        z0 = _homogeneous_ohm(filled_u) / math.sqrt(eps_filled)
        eps_eff = eps_filled * (_homogeneous_ohm(air_u) / _homogeneous_ohm(filled_u)) ** 2
        return z0, eps_eff

    def rlgc(self, frequency_hz):
        """R, L, G and C per metre at each frequency.

        R is the skin-effect form of Hammerstad and Jensen, so it holds once the
        skin depth is well under the strip's thickness (0.33 um in TopMetal2 at
        78 GHz) and is not the DC resistance.
        """
        frequency = _frequencies(frequency_hz)
        z0, eps_eff = self.quasi_static()
        ones = numpy.ones_like(frequency)
        inductance = z0 * math.sqrt(eps_eff) / LIGHT_M_S * ones
        capacitance = math.sqrt(eps_eff) / (z0 * LIGHT_M_S) * ones

        # strip and plane return, current distribution factor
        crowding = math.exp(-1.2 * (z0 / ETA0_OHM) ** 0.7)
        surface = (surface_ohm(self.metal, frequency) + surface_ohm(self.plane, frequency)) / 2
        resistance = 2 * surface * crowding / (self.width_um * 1e-6)

        # loss tangent times the filling factor
        er = self.permittivity
        filling = er * (eps_eff - 1) / (eps_eff * (er - 1))
        conductance = 2 * math.pi * frequency * capacitance * self.loss_tangent * filling
        return resistance, inductance, conductance, capacitance

    def impedance(self, frequency_hz):
        resistance, inductance, conductance, capacitance = self.rlgc(frequency_hz)
        omega = 2 * math.pi * _frequencies(frequency_hz)
        return numpy.sqrt((resistance + 1j * omega * inductance)
                          / (conductance + 1j * omega * capacitance))

    def gamma(self, frequency_hz):
        resistance, inductance, conductance, capacitance = self.rlgc(frequency_hz)
        omega = 2 * math.pi * _frequencies(frequency_hz)
        return numpy.sqrt((resistance + 1j * omega * inductance)
                          * (conductance + 1j * omega * capacitance))

    def wavelength_um(self, frequency_hz):
        _, eps_eff = self.quasi_static()
        return LIGHT_M_S / (_positive(frequency_hz, "frequency") * math.sqrt(eps_eff)) * 1e6


def strip(stack, metal, width_um, plane="Metal1", loss_tangent=LOSS_TANGENT):
    """The strip of metal over plane, from the ITF.

    The oxide and nitride above the strip are left out, so the line is a
    microstrip with air above. This puts eps_eff and C a little low.
    """
    upper = _conductor(stack, metal)
    lower = _conductor(stack, plane)
    width = _positive(width_um, "strip width")
    try:
        tangent = float(loss_tangent)
    except (TypeError, ValueError):
        raise LineError(f"loss tangent {loss_tangent!r} is not a number") from None
    if not (math.isfinite(tangent) and 0 <= tangent < 1):
        raise LineError(f"loss tangent {loss_tangent!r} is not between 0 and 1")

    plane_top = lower.bottom_um + lower.thickness_um
    height = upper.bottom_um - plane_top
    if height <= 0:
        raise LineError(f"{metal} at {upper.bottom_um:g} um is not above the top of the "
                        f"{plane} plane at {plane_top:g} um")

    # series permittivity of the dielectrics between plane and strip
    permittivity = height / (stack.oxide_um(upper.bottom_um) - stack.oxide_um(plane_top))
    if not permittivity > 1:
        raise LineError(f"the dielectric between {plane} and {metal} has a permittivity of "
                        f"{permittivity:g}, not above 1")
    return Strip(upper, lower, width, height, permittivity, tangent)


def width_for(stack, metal, z0_ohm, plane="Metal1", loss_tangent=LOSS_TANGENT):
    """Width in um of the strip whose quasi-static Z0 is z0_ohm."""
    target = _positive(z0_ohm, "impedance")
    if metal not in MINIMUM_WIDTH_UM:
        raise LineError(f"no minimum width is known for {metal!r}")
    narrow = MINIMUM_WIDTH_UM[metal]
    wide = WIDEST_UM

    def z0(width):
        return strip(stack, metal, width, plane, loss_tangent).quasi_static()[0]

    if target > z0(narrow):
        raise LineError(f"{target:g} Ohm needs a {metal} strip below its {narrow:g} um "
                        f"minimum width ({z0(narrow):.2f} Ohm there)")
    if target < z0(wide):
        raise LineError(f"{target:g} Ohm needs a {metal} strip wider than {wide:g} um "
                        f"({z0(wide):.2f} Ohm there)")
    for _ in range(BISECTIONS):
        middle = (narrow + wide) / 2
        if z0(middle) > target:
            narrow = middle
        else:
            wide = middle
    return (narrow + wide) / 2


# ------------------------------------------------------------------------------
# SPICE ladder
# ------------------------------------------------------------------------------

def _length_m(length_um):
    return _positive(length_um, "line length") * 1e-6


def sections(length_um, strip, centre_hz, highest_hz):
    """Sections of a ladder for a line of length_um."""
    length = _positive(length_um, "line length")
    centre = _positive(centre_hz, "centre frequency")
    highest = _positive(highest_hz, "highest frequency")
    if highest < centre:
        raise LineError(f"highest frequency {highest:g} Hz is below the centre {centre:g} Hz")

    # An exact quarter wave must not gain a section from round-off, so the
    # ceiling is taken just under the quotient.
    quarter = strip.wavelength_um(centre) / 4
    by_quarter = math.ceil(SECTIONS_PER_QUARTER * length / quarter * (1 - 1e-12))
    by_wavelength = math.floor(SECTIONS_PER_WAVE * length / strip.wavelength_um(highest)) + 1
    return max(FEWEST_SECTIONS, by_quarter, by_wavelength)


def ladder(name, strip, length_um, centre_hz, highest_hz):
    """A SPICE subcircuit NAME a b ref of symmetric RLGC sections."""
    if not name or any(character.isspace() for character in name):
        raise LineError(f"subcircuit name {name!r} is empty or holds a space")
    count = sections(length_um, strip, centre_hz, highest_hz)
    step = _length_m(length_um) / count
    resistance, inductance, conductance, capacitance = (float(value[0]) * step for value in
                                                        strip.rlgc(centre_hz))
    z0, eps_eff = strip.quasi_static()

    # Each section is R/2 and L/2, shunt C and G, then L/2 and R/2.
    body = [f"* generated by duris.lines: {z0:.2f} Ohm {strip.metal.name} line over "
            f"{strip.plane.name}, {length_um:g} um, eps_eff {eps_eff:.4f}, {count} sections",
            f"* R is taken at {centre_hz / 1e9:g} GHz for every frequency, because a SPICE "
            "resistor does not follow the skin effect",
            f".subckt {name} a b ref"]
    for index in range(1, count + 1):
        first = "a" if index == 1 else f"p{index - 1}"
        last = "b" if index == count else f"p{index}"
        body += [f"R{index}a {first} r{index} {resistance / 2:.12g}",
                 f"L{index}a r{index} m{index} {inductance / 2:.12g}",
                 f"C{index} m{index} ref {capacitance:.12g}"]
        if conductance > 0:
            body.append(f"R{index}g m{index} ref {1 / conductance:.12g}")
        body += [f"L{index}b m{index} q{index} {inductance / 2:.12g}",
                 f"R{index}b q{index} {last} {resistance / 2:.12g}"]
    body.append(f".ends {name}")
    return "\n".join(body) + "\n"


def abcd(strip, length_um, frequency_hz):
    """ABCD matrices of the distributed line, one a frequency."""
    length = _length_m(length_um)
    impedance = strip.impedance(frequency_hz)
    angle = strip.gamma(frequency_hz) * length
    matrices = numpy.empty((angle.size, 2, 2), dtype=complex)
    matrices[:, 0, 0] = numpy.cosh(angle)
    matrices[:, 0, 1] = impedance * numpy.sinh(angle)
    matrices[:, 1, 0] = numpy.sinh(angle) / impedance
    matrices[:, 1, 1] = numpy.cosh(angle)
    return matrices


# ------------------------------------------------------------------------------
# Branch feed
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class FeedPart:
    kind: str
    name: str
    r_ohm: float
    l_h: float


def strip_feed(strip, length_um, frequency_hz, name="landing"):
    """A length of strip over its plane."""
    length = _length_m(length_um)
    frequency = _positive(frequency_hz, "frequency")
    resistance, inductance, _, _ = strip.rlgc(frequency)
    return FeedPart("strip", name, float(resistance[0]) * length, float(inductance[0]) * length)


def bar_inductance_h(length_um, width_um, thickness_um):
    """Partial self-inductance of a straight rectangular bar, Rosa's formula."""
    length = _positive(length_um, "bar length") * 1e-6
    across = (_positive(width_um, "bar width") + _positive(thickness_um, "bar thickness")) * 1e-6
    return MU0_H_M * length / (2 * math.pi) * (math.log(2 * length / across) + 0.5
                                               + 0.2235 * across / length)


def via_stack(stack, lower_metal, upper_metal, side_um, cuts, name="stack"):
    """A square stack of vias from lower_metal up to upper_metal.

    Its height runs from the top of the lower metal to the bottom of the upper
    one, where the current of a line at 78 GHz flows. Rosa's formula is the
    long-bar form. Against the integral over the cross-section it is within
    1 % for a stack as tall as it is wide, and 29 % high for the 2.8 um
    TopVia2 stack under a 6 um square.
    """
    lower = _conductor(stack, lower_metal)
    upper = _conductor(stack, upper_metal)
    side = _positive(side_um, "stack side")
    if upper.bottom_um <= lower.bottom_um:
        raise LineError(f"{upper_metal} is not above {lower_metal}")

    # via levels from the lower metal up
    above = {low: (high, via, ohms) for (low, high), (via, ohms) in stack.vias.items()}
    levels = []
    metal = lower_metal
    while metal != upper_metal:
        if metal not in above or len(levels) > len(stack.vias):
            raise LineError(f"the ITF has no via path from {lower_metal} up to {upper_metal}")
        metal, via, ohms = above[metal]
        levels.append((via, ohms))

    try:
        counts = dict(cuts)
    except (TypeError, ValueError):
        raise LineError(f"{name}: cut counts {cuts!r} are not a table of via names") from None
    unused = set(counts) - {via for via, _ in levels}
    if unused:
        raise LineError(f"{name}: cut counts for {', '.join(sorted(unused))}, which are not "
                        f"between {lower_metal} and {upper_metal}")
    resistance = 0.0
    for via, ohms in levels:
        if via not in counts:
            raise LineError(f"{name}: no cut count for {via}")
        count = counts[via]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LineError(f"{name}: {count!r} {via} cuts is not a positive whole number")
        resistance += ohms / count

    height = upper.bottom_um - (lower.bottom_um + lower.thickness_um)
    return FeedPart("via", name, resistance, bar_inductance_h(height, side, side))


def stub_via_return(stack, width_um, length_um=None, lower_metal="Metal1",
                    upper_metal="TopMetal2", name="stub return"):
    """The via stack that returns a stub's far end to the plane.

    Every level is drawn over the stub end, width_um across and length_um
    along the stub (a square when length_um is not given), with as many cuts
    as canvas.stack places there.
    """
    from . import canvas

    width = _positive(width_um, "stub width")
    length = width if length_um is None else _positive(length_um, "stub end length")
    cuts = {}
    metal = lower_metal
    above = {low: (high, via) for (low, high), (via, _) in stack.vias.items()}
    while metal != upper_metal and metal in above and len(cuts) <= len(stack.vias):
        metal, via = above[metal]
        if via not in canvas.CUTS:
            raise LineError(f"{name}: no drawing rules for {via}")
        columns, rows, _ = canvas.via_grid(via, width, length)
        cuts[via] = columns * rows
    part = via_stack(stack, lower_metal, upper_metal, math.sqrt(width * length), cuts, name)
    lower = _conductor(stack, lower_metal)
    upper = _conductor(stack, upper_metal)
    height = upper.bottom_um - (lower.bottom_um + lower.thickness_um)
    return FeedPart(part.kind, name, part.r_ohm, bar_inductance_h(height, width, length))


# ------------------------------------------------------------------------------
# Drain rails of the array
# ------------------------------------------------------------------------------

def gmd_self_um(width_um, height_um):
    """Geometric mean distance of a rectangle from itself."""
    a, b = width_um, height_um
    return math.exp(math.log(math.hypot(a, b))
                    - (a / b) ** 2 * math.log(1 + (b / a) ** 2) / 12
                    - (b / a) ** 2 * math.log(1 + (a / b) ** 2) / 12
                    + 2 / 3 * (a / b) * math.atan(b / a)
                    + 2 / 3 * (b / a) * math.atan(a / b)
                    - 25 / 12)


def gmd_um(first, second):
    """Geometric mean distance of two cross-sections (x1, z1, x2, z2), by
    Gauss-Legendre quadrature when they are apart."""
    if first == second:
        return gmd_self_um(first[2] - first[0], first[3] - first[1])
    apart_x = min(first[2], second[2]) - max(first[0], second[0])
    apart_z = min(first[3], second[3]) - max(first[1], second[1])
    if apart_x > 0 and apart_z > 0:
        raise LineError(f"cross-sections {first} and {second} overlap")
    points, weights = numpy.polynomial.legendre.leggauss(QUADRATURE)

    def spread(low, high):
        return (low + high) / 2 + (high - low) / 2 * points

    x1, z1, x2, z2 = (spread(first[0], first[2]), spread(first[1], first[3]),
                      spread(second[0], second[2]), spread(second[1], second[3]))
    dx = x1[:, None, None, None] - x2[None, None, :, None]
    dz = z1[None, :, None, None] - z2[None, None, None, :]
    weight = (weights[:, None, None, None] * weights[None, :, None, None]
              * weights[None, None, :, None] * weights[None, None, None, :]) / 16
    return math.exp(float(numpy.sum(weight * numpy.log(numpy.hypot(dx, dz)))))


def _log_gmd(first, second):
    """Mean log distance of two groups of cross-sections, each carrying its
    current in equal shares."""
    return sum(math.log(gmd_um(one, other)) for one in first for other in second) \
        / (len(first) * len(second))


def loop_matrix_h_m(conductors, ground):
    """Inductance per metre of conductors, each returning along the ground group."""
    size = len(conductors)
    matrix = numpy.empty((size, size))
    earth = _log_gmd(ground, ground)
    for row, first in enumerate(conductors):
        for column, second in enumerate(conductors):
            matrix[row, column] = MU0_H_M / (2 * math.pi) * (
                _log_gmd([first], ground) + _log_gmd([second], ground)
                - _log_gmd([first], [second]) - earth)
    return matrix


def _height_span(stack, metals):
    found = [_conductor(stack, metal) for metal in metals]
    if not found:
        raise LineError("a bus of the plan is on no metal")
    return (min(conductor.bottom_um for conductor in found),
            max(conductor.bottom_um + conductor.thickness_um for conductor in found))


def rail_feed(plan, stack, name="rail"):
    """Loop inductance of the drain rails and spine, as the array's current
    spreads from the feed to its units.

    Each unit takes an equal share of the current, and each segment counts
    with the square of the share it carries. The rails return along the
    ground bar and the spine along the two edge columns. The Metal1 rings
    nearer the rails are left out and the hub's length counts as rail, so
    the loop is overstated. Only the inductance is given, because the bus
    resistance is in the bus model.
    """
    try:
        units = plan["units"]
        rails = plan["rails"]
        spine = plan["spine"]
        feed_y = plan["d"][1]
        bar = plan["ground"]["bar"]
        bar_metals = plan["ground"]["bar_metals"]
        columns = plan["ground"].get("columns") or []
        column_metals = plan["ground"].get("column_metals", ())
        rail_z = _height_span(stack, plan["rail_metals"])
        spine_z = _height_span(stack, plan["spine_metals"])
        drains = [(record["row"], record["drain"][0]) for record in units]
        boxes = {rail["row"]: rail["box"] for rail in rails}
    except (KeyError, TypeError, IndexError, AttributeError) as error:
        raise LineError(f"{name}: the plan has no readable {error}") from None
    if not units or not rails:
        raise LineError(f"{name}: the plan has no units or no rails")
    if len(boxes) != len(rails):
        raise LineError(f"{name}: the plan has two rails on one row")
    missing = sorted({row for row, _ in drains} - set(boxes))
    if missing:
        raise LineError(f"{name}: units on row {missing[0]} have no rail")
    if not bar:
        raise LineError(f"{name}: the plan has no ground bar for the rails' return")
    count = len(units)
    centre_x = (spine[0] + spine[2]) / 2
    if not spine[0] <= plan["d"][0] <= spine[2]:
        raise LineError(f"{name}: the feed at x = {plan['d'][0]:g} um is not on the spine")
    for row, x in drains:
        if not boxes[row][0] <= x <= boxes[row][2]:
            raise LineError(f"{name}: a drain at x = {x:g} um is off the row {row} rail")

    # rails over the bar, coupled through it
    rows = sorted(boxes)
    bar_z = _height_span(stack, bar_metals)
    crossings = [(boxes[row][1], rail_z[0], boxes[row][3], rail_z[1]) for row in rows]
    matrix = loop_matrix_h_m(crossings, [(bar[1], bar_z[0], bar[3], bar_z[1])])
    stops = sorted({x for _, x in drains} | {centre_x})
    energy = 0.0
    for low, high in zip(stops, stops[1:]):
        shares = numpy.zeros(len(rows))
        for index, row in enumerate(rows):
            xs = [x for drain_row, x in drains if drain_row == row]
            if low >= centre_x:
                shares[index] = sum(x >= high for x in xs) / count
            else:
                shares[index] = -sum(x <= low for x in xs) / count
        energy += (high - low) * 1e-6 * float(shares @ matrix @ shares)

    # spine from the feed to each rail's hub
    middles = {row: (boxes[row][1] + boxes[row][3]) / 2 for row in rows}
    points = sorted(set(middles.values()) | {feed_y})
    carried = []
    for low, high in zip(points, points[1:]):
        if high - low < 1e-6:
            continue
        if high <= feed_y:
            beyond = [row for row in rows if middles[row] <= low]
        else:
            beyond = [row for row in rows if middles[row] >= high]
        share = sum(drain_row in beyond for drain_row, _ in drains) / count
        carried.append((high - low, share))
    if carried:
        if len(columns) != 2:
            raise LineError(f"{name}: the spine has no pair of ground columns for its return")
        column_z = _height_span(stack, column_metals)
        loop = loop_matrix_h_m([(spine[0], spine_z[0], spine[2], spine_z[1])],
                               [(box[0], column_z[0], box[2], column_z[1]) for box in columns])
        energy += sum(length * 1e-6 * share ** 2 for length, share in carried) * loop[0, 0]
    return FeedPart("rail", name, 0.0, float(energy))


# ------------------------------------------------------------------------------
# Feed from the line's end down to the units
# ------------------------------------------------------------------------------

def cut_count(via, width_um, height_um):
    """Cuts of one via level that fit a rectangle."""
    from . import canvas
    if via not in canvas.CUTS:
        raise LineError(f"no layout rules for {via}")
    size, space, enclosure = canvas.CUTS[via]
    across = [math.floor((side - 2 * enclosure + space) / (size + space))
              for side in (width_um, height_um)]
    if min(across) < 1:
        raise LineError(f"no {via} fits a {width_um:g} by {height_um:g} um rectangle")
    return across[0] * across[1]


def _row_shares(plan):
    count = len(plan["units"])
    shares = {}
    for record in plan["units"]:
        shares[record["row"]] = shares.get(record["row"], 0.0) + 1 / count
    return shares


def array_feed(plan, stack, top_metal):
    """Feed parts from the line's end on top_metal down to the array's units.

    The line's end lands over plan["d"], on the TopMetal1 under it, and the
    whole current flows down the top stack there. Each row's hub stack from
    its rail up to the spine carries that row's share, and counts with the
    square of its share, as the rails do. The hub under the top stack adds
    their mutual inductance at its share, so a single row landing on its hub
    gets Rosa's formula over the whole height. Under a landing pad wider than
    the hub the mutual term is still taken at the hub's section, which
    approximates the step in width. Rosa's long-bar form overstates a stack that is
    shorter than it is wide (tests/misses.txt). Resistance is given for the
    top cuts only, because the bus model holds the array from the spine down.
    """
    try:
        landing = plan["feed"]
        x1, y1, x2, y2 = landing["box"]
        landing_metal = landing["metal"]
        rails = plan["rails"]
    except (KeyError, TypeError, ValueError) as error:
        raise LineError(f"the plan has no readable feed landing ({error})") from None
    if not rails:
        raise LineError("the plan has no rails")
    if not (x1 <= plan["d"][0] <= x2 and y1 <= plan["d"][1] <= y2):
        raise LineError(f"the feed point {plan['d']} is off its landing {landing['box']}")
    lower = _conductor(stack, landing_metal)
    upper = _conductor(stack, top_metal)
    if upper.bottom_um <= lower.bottom_um + lower.thickness_um:
        raise LineError(f"{top_metal} is not above {landing_metal}")

    # top stack, landing metal included, over the landing
    landing_side = math.sqrt((x2 - x1) * (y2 - y1))
    top_cuts = {via: cut_count(via, x2 - x1, y2 - y1)
                for via in _via_path(stack, landing_metal, top_metal)}
    top = via_stack(stack, landing_metal, top_metal, landing_side, top_cuts, name="top stack")
    top_height = upper.bottom_um - lower.bottom_um
    top_l = bar_inductance_h(top_height, landing_side, landing_side)

    # hub stacks, one a row, each at its row's share
    shares = _row_shares(plan)
    energy = 0.0
    for rail in rails:
        metals = rail["hub_metals"]
        if landing_metal not in metals or metals[0] == landing_metal:
            continue
        hx1, hy1, hx2, hy2 = rail["hub"]
        side = math.sqrt((hx2 - hx1) * (hy2 - hy1))
        base = _conductor(stack, metals[0])
        height = lower.bottom_um - (base.bottom_um + base.thickness_um)
        share = shares.get(rail["row"], 0.0)
        own = bar_inductance_h(height, side, side)
        energy += share ** 2 * own
        if rail["row"] == landing.get("row"):
            # collinear bars of one section, L(a + b) = L(a) + L(b) + 2 M
            whole = bar_inductance_h(height + top_height, side, side)
            energy += share * (whole - own - bar_inductance_h(top_height, side, side))
    parts = [FeedPart("via", "top stack", top.r_ohm, top_l)]
    if energy:
        parts.append(FeedPart("via", "hub stacks", 0.0, float(energy)))
    parts.append(rail_feed(plan, stack))
    return parts


def _via_path(stack, lower_metal, upper_metal):
    above = {low: (high, via) for (low, high), (via, _) in stack.vias.items()}
    path = []
    metal = lower_metal
    while metal != upper_metal:
        if metal not in above or len(path) > len(stack.vias):
            raise LineError(f"the ITF has no via path from {lower_metal} up to {upper_metal}")
        metal, via = above[metal]
        path.append(via)
    return path


def feed(parts):
    """Series R and L of a branch feed."""
    parts = list(parts)
    if not parts:
        raise LineError("a feed needs at least one part")
    for part in parts:
        if not isinstance(part, FeedPart):
            raise LineError(f"{part!r} is not a feed part")
    return sum(part.r_ohm for part in parts), sum(part.l_h for part in parts)
