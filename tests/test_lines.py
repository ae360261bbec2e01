# ==============================================================================
# test_lines.py  line model, SPICE ladder and branch feeds
# ==============================================================================

import cmath
import dataclasses
import math
import re

import numpy
import pytest
from scipy import integrate

from duris import buses, characterise, lines, wiring

CENTRE_HZ  = 78e9
HIGHEST_HZ = 86e9
CASES      = "tests/cases/lines"


@pytest.fixture(scope="module")
def stack():
    return lines.read_stack()


@pytest.fixture(scope="module")
def width(stack):
    return lines.width_for(stack, "TopMetal2", 50.0)


@pytest.fixture(scope="module")
def line(stack, width):
    return lines.strip(stack, "TopMetal2", width)


@pytest.fixture(scope="module")
def quarter_um(line):
    return line.wavelength_um(CENTRE_HZ) / 4


# the rail figures are stated for nine units, whatever the sizing chose
UNITS = 9


@pytest.fixture(scope="module")
def row_plan(design):
    return buses.draw_plan(buses.sized(design, UNITS), UNITS)


# The tile of nine units is drawn with the 4-finger unit and its 1.5 kOhm gate
# resistor, on which it is 3 by 3, because the tall 2-finger unit gives 6 by 2.
@pytest.fixture(scope="module")
def tile_plan(design):
    tiled = characterise._changed(design, {"buses.plan": "tile", "unit.fingers": 4,
                                           "gate_resistor.ohms": 1500})
    return buses.draw_plan(buses.sized(tiled, UNITS), UNITS)


# the sized count, at which the tile is 6 columns by 3 rows
SIZED_UNITS = 17


@pytest.fixture(scope="module")
def sized_tile(design):
    # the hand calculations below were made on the unit with its 6 kOhm rppd,
    # whose height sets the rows' pitch
    tiled = characterise._changed(design, {"buses.plan": "tile", "gate_resistor.ohms": 6000})
    return buses.draw_plan(buses.sized(tiled, SIZED_UNITS), SIZED_UNITS)


@pytest.fixture(scope="module")
def even_tile(design):
    tiled = characterise._changed(design, {"buses.plan": "tile", "gate_resistor.ohms": 6000})
    return buses.draw_plan(buses.sized(tiled, 15), 15)


def _mline(line, frequency_hz, plane_metal=True, disp="none", tand=None):
    from skrf import Frequency
    from skrf.media import MLine
    frequency = Frequency.from_f(numpy.atleast_1d(frequency_hz), unit="Hz")
    metal = line.metal
    return MLine(frequency=frequency, w=line.width_um * 1e-6, h=line.height_um * 1e-6,
                 t=metal.thickness_um * 1e-6, ep_r=line.permittivity,
                 rho=metal.sheet_ohm * metal.thickness_um * 1e-6,
                 tand=line.loss_tangent if tand is None else tand, rough=0,
                 model="hammerstadjensen", disp=disp, diel="frequencyinvariant")


# ------------------------------------------------------------------------------
# Stack from the ITF
# ------------------------------------------------------------------------------

def test_height_and_permittivity_from_the_itf(line):
    # TopMetal2 at 11.63 um over the 1.90 um top of Metal1, all oxide of ER 4.1
    assert line.height_um == pytest.approx(11.63 - (1.48 + 0.42), abs=1e-9)
    assert line.permittivity == pytest.approx(4.1, rel=1e-12, abs=0)
    assert (line.metal.name, line.plane.name) == ("TopMetal2", "Metal1")


def test_minimum_widths_are_the_itf_wmin():
    text = buses.itf_path().read_text()
    found = {}
    for raw in text.splitlines():
        match = buses.ITF_LINE.match(raw.split("$", 1)[0].strip())
        if match and match.group(1) == "CONDUCTOR":
            values = dict(buses.ITF_VALUE.findall(match.group(3)))
            found[match.group(2)] = float(values["WMIN"])
    for metal, least in lines.MINIMUM_WIDTH_UM.items():
        assert found[metal] == least, metal


def test_garbled_itf_fails(root):
    with pytest.raises(lines.LineError, match="unread line"):
        lines.read_stack(root / CASES / "garbled.itf")


def test_missing_itf_fails(tmp_path):
    with pytest.raises(lines.LineError, match="no ITF file"):
        lines.read_stack(tmp_path / "none.itf")


def test_itf_without_topmetal2_fails(root):
    stack = lines.read_stack(root / CASES / "no_topmetal2.itf")
    with pytest.raises(lines.LineError, match="'TopMetal2' is not a conductor"):
        lines.strip(stack, "TopMetal2", 17.0)


@pytest.mark.parametrize("metal, plane", [("Metal9", "Metal1"), ("TopMetal2", "Metal0")])
def test_metal_not_in_the_itf_fails(stack, metal, plane):
    with pytest.raises(lines.LineError, match="is not a conductor of the ITF"):
        lines.strip(stack, metal, 17.0, plane=plane)


def test_plane_above_the_strip_fails(stack):
    with pytest.raises(lines.LineError, match="is not above the top of the TopMetal2 plane"):
        lines.strip(stack, "Metal1", 17.0, plane="TopMetal2")


@pytest.mark.parametrize("width_um", [0.0, -1.0, math.nan, math.inf, "wide"])
def test_bad_strip_width_fails(stack, width_um):
    with pytest.raises(lines.LineError, match="strip width"):
        lines.strip(stack, "TopMetal2", width_um)


@pytest.mark.parametrize("tangent", [-1e-4, 1.0, math.nan])
def test_bad_loss_tangent_fails(stack, tangent):
    with pytest.raises(lines.LineError, match="loss tangent"):
        lines.strip(stack, "TopMetal2", 17.0, loss_tangent=tangent)


# ------------------------------------------------------------------------------
# Quasi-static line against scikit-rf's MLine
# ------------------------------------------------------------------------------

# Z0 and eps_eff within 0.1 %, loss within 2 %, each loss term on its own so that
# a factor of 2 on the small dielectric term is caught as well.

def test_quasi_static_against_mline(line):
    z0, eps_eff = line.quasi_static()
    reference = _mline(line, CENTRE_HZ)
    assert z0 == pytest.approx(50.0, rel=1e-9, abs=0)
    assert z0 == pytest.approx(reference.z0_characteristic.real[0], rel=1e-3, abs=0)
    assert eps_eff == pytest.approx(reference.ep_reff_f.real[0], rel=1e-3, abs=0)


def test_conductor_loss_against_mline(line):
    alone = dataclasses.replace(line, plane=line.metal, loss_tangent=0.0)
    alpha = alone.gamma(CENTRE_HZ).real[0]
    reference = _mline(line, CENTRE_HZ, tand=0.0)
    assert reference.alpha_dielectric[0] == 0
    assert alpha == pytest.approx(reference.alpha_conductor[0], rel=0.02, abs=0)


def test_dielectric_loss_against_mline(line):
    resistance, _, conductance, _ = line.rlgc(CENTRE_HZ)
    z0, _ = line.quasi_static()
    reference = _mline(line, CENTRE_HZ)
    assert conductance[0] * z0 / 2 == pytest.approx(reference.alpha_dielectric[0], rel=0.02, abs=0)


def test_total_loss_against_mline(line):
    alone = dataclasses.replace(line, plane=line.metal)
    reference = _mline(line, CENTRE_HZ)
    assert alone.gamma(CENTRE_HZ).real[0] == pytest.approx(reference.gamma.real[0], rel=0.02, abs=0)
    assert alone.gamma(CENTRE_HZ).imag[0] == pytest.approx(reference.gamma.imag[0], rel=1e-3, abs=0)


def test_metal1_plane_adds_its_own_loss(line):
    alone = dataclasses.replace(line, plane=line.metal)
    z0, _ = line.quasi_static()
    crowding = math.exp(-1.2 * (z0 / lines.ETA0_OHM) ** 0.7)
    surface = lines.surface_ohm(line.metal, CENTRE_HZ)[0] + lines.surface_ohm(line.plane,
                                                                              CENTRE_HZ)[0]
    assert line.rlgc(CENTRE_HZ)[0][0] == pytest.approx(surface * crowding / (line.width_um * 1e-6))
    assert line.rlgc(CENTRE_HZ)[0][0] > 1.3 * alone.rlgc(CENTRE_HZ)[0][0]


def test_surface_resistance_of_thin_and_thick_metal(line):
    # Metal1 at 1 kHz is its sheet resistance, TopMetal2 at 78 GHz is rho over the skin depth
    assert lines.surface_ohm(line.plane, 1e3)[0] == pytest.approx(0.110, rel=1e-3, abs=0)
    rho = 0.011 * 3.0e-6
    depth = math.sqrt(rho / (math.pi * CENTRE_HZ * lines.MU0_H_M))
    assert lines.surface_ohm(line.metal, CENTRE_HZ)[0] == pytest.approx(rho / depth, rel=1e-3, abs=0)


def test_dispersion_left_out_is_small_at_86_ghz(line):
    flat = _mline(line, HIGHEST_HZ, disp="none")
    dispersed = _mline(line, HIGHEST_HZ, disp="kirschningjansen")
    eps_change = dispersed.ep_reff_f.real[0] / flat.ep_reff_f.real[0] - 1
    z0_change = dispersed.z0_characteristic.real[0] / flat.z0_characteristic.real[0] - 1
    assert 0 < eps_change < 0.003
    assert -0.0005 < z0_change < 0


def test_rlgc_is_consistent_with_z0_and_eps_eff(line):
    frequencies = numpy.array([71e9, 78e9, 86e9])
    resistance, inductance, conductance, capacitance = line.rlgc(frequencies)
    z0, eps_eff = line.quasi_static()
    assert numpy.sqrt(inductance / capacitance) == pytest.approx(z0, rel=1e-12, abs=0)
    assert 1 / numpy.sqrt(inductance * capacitance) == pytest.approx(
        lines.LIGHT_M_S / math.sqrt(eps_eff), rel=1e-12, abs=0)
    assert numpy.all(numpy.diff(resistance) > 0) and numpy.all(numpy.diff(conductance) > 0)
    assert line.impedance(frequencies).real == pytest.approx(z0, rel=0.01, abs=0)


@pytest.mark.parametrize("frequency_hz", [0.0, -78e9, math.nan, [78e9, math.inf], []])
def test_bad_frequency_fails(line, frequency_hz):
    with pytest.raises(lines.LineError, match="frequency"):
        line.rlgc(frequency_hz)


# ------------------------------------------------------------------------------
# Width for an impedance
# ------------------------------------------------------------------------------

def test_width_for_50_ohm(line, width):
    assert line.quasi_static()[0] == pytest.approx(50.0, rel=1e-9, abs=0)
    assert 15.0 < width < 20.0


def _z0(stack, width_um):
    return lines.strip(stack, "TopMetal2", width_um).quasi_static()[0]


def test_width_for_just_above_the_minimum_width(stack):
    found = lines.width_for(stack, "TopMetal2", _z0(stack, 2.0) * (1 - 1e-6))
    assert 2.0 < found < 2.001


def test_width_for_just_below_the_minimum_width_fails(stack):
    with pytest.raises(lines.LineError, match="below its 2 um minimum width"):
        lines.width_for(stack, "TopMetal2", _z0(stack, 2.0) * (1 + 1e-6))


def test_width_for_just_below_200_um(stack):
    found = lines.width_for(stack, "TopMetal2", _z0(stack, 200.0) * (1 + 1e-6))
    assert 199.99 < found < 200.0


def test_width_for_above_200_um_fails(stack):
    with pytest.raises(lines.LineError, match="wider than 200 um"):
        lines.width_for(stack, "TopMetal2", _z0(stack, 200.0) * (1 - 1e-6))


def test_width_for_a_metal_without_a_minimum_width_fails(stack):
    with pytest.raises(lines.LineError, match="no minimum width"):
        lines.width_for(stack, "GatPoly", 50.0, plane="Activ")


# ------------------------------------------------------------------------------
# Section count
# ------------------------------------------------------------------------------

def test_sections_of_a_quarter_wave(line, quarter_um):
    assert lines.sections(quarter_um, line, CENTRE_HZ, HIGHEST_HZ) == 16
    assert lines.sections(quarter_um * 1.001, line, CENTRE_HZ, HIGHEST_HZ) == 17
    assert lines.sections(2 * quarter_um, line, CENTRE_HZ, HIGHEST_HZ) == 32


def test_sections_floor_of_16(line):
    assert lines.sections(1.0, line, CENTRE_HZ, HIGHEST_HZ) == 16
    assert lines.sections(1.0, line, 10e9, HIGHEST_HZ) == 16


def test_sections_by_the_twentieth_of_a_wavelength(line):
    # at 10 GHz the quarter-wave rule asks for a section in 0.39 wavelengths at
    # 86 GHz, so the twentieth governs
    twentieth = line.wavelength_um(HIGHEST_HZ) / 20
    assert lines.sections(30 * twentieth * (1 - 1e-9), line, 10e9, HIGHEST_HZ) == 30
    assert lines.sections(30 * twentieth * (1 + 1e-9), line, 10e9, HIGHEST_HZ) == 31
    # the quarter-wave rule governs at the design's own band
    assert lines.sections(30 * twentieth, line, CENTRE_HZ, HIGHEST_HZ) == math.ceil(
        16 * 30 * twentieth / (line.wavelength_um(CENTRE_HZ) / 4))


def test_sections_with_the_band_upside_down_fails(line):
    with pytest.raises(lines.LineError, match="below the centre"):
        lines.sections(100.0, line, HIGHEST_HZ, CENTRE_HZ)


@pytest.mark.parametrize("length_um", [0.0, -560.0, math.nan, math.inf])
def test_bad_length_fails(line, length_um):
    with pytest.raises(lines.LineError, match="line length"):
        lines.sections(length_um, line, CENTRE_HZ, HIGHEST_HZ)
    with pytest.raises(lines.LineError, match="line length"):
        lines.ladder("qline", line, length_um, CENTRE_HZ, HIGHEST_HZ)
    with pytest.raises(lines.LineError, match="line length"):
        lines.abcd(line, length_um, CENTRE_HZ)
    with pytest.raises(lines.LineError, match="line length"):
        lines.strip_feed(line, length_um, CENTRE_HZ)


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def test_ladder_elements_add_up_to_the_line(line, quarter_um):
    text = lines.ladder("qline", line, quarter_um, CENTRE_HZ, HIGHEST_HZ)
    body = text.splitlines()
    assert body[0].startswith("* generated by duris.lines")
    assert "R is taken at 78 GHz" in body[1]
    assert body[2] == ".subckt qline a b ref" and body[-1] == ".ends qline"
    elements = [entry.split() for entry in body[3:-1]]
    assert {element[0][0] for element in elements} == {"R", "L", "C"}
    assert all(len(element) == 4 for element in elements)
    resistance, inductance, conductance, capacitance = (value[0] * quarter_um * 1e-6 for value
                                                        in line.rlgc(CENTRE_HZ))
    series = [float(e[3]) for e in elements if e[0].startswith("R") and not e[0].endswith("g")]
    shunt = [1 / float(e[3]) for e in elements if e[0].endswith("g")]
    assert len(series) == 32 and len(shunt) == 16
    assert sum(series) == pytest.approx(resistance, rel=1e-10, abs=0)
    assert sum(float(e[3]) for e in elements if e[0][0] == "L") == pytest.approx(inductance,
                                                                                 rel=1e-10, abs=0)
    assert sum(float(e[3]) for e in elements if e[0][0] == "C") == pytest.approx(capacitance,
                                                                                 rel=1e-10, abs=0)
    assert sum(shunt) == pytest.approx(conductance, rel=1e-10, abs=0)
    assert all(re.fullmatch(r"[0-9.e+-]+", e[3]) for e in elements)


def test_ladder_without_loss_tangent_has_no_shunt_resistor(line, quarter_um):
    lossless = dataclasses.replace(line, loss_tangent=0.0)
    text = lines.ladder("qline", lossless, quarter_um, CENTRE_HZ, HIGHEST_HZ)
    assert not re.search(r"(?m)^R\d+g ", text)


@pytest.mark.parametrize("name", ["", "q line"])
def test_ladder_with_a_bad_name_fails(line, name):
    with pytest.raises(lines.LineError, match="subcircuit name"):
        lines.ladder(name, line, 100.0, CENTRE_HZ, HIGHEST_HZ)


def test_abcd_of_a_reciprocal_line(line, quarter_um):
    frequencies = numpy.array([71e9, 78e9, 86e9])
    matrices = lines.abcd(line, quarter_um, frequencies)
    assert matrices.shape == (3, 2, 2)
    assert numpy.linalg.det(matrices) == pytest.approx(numpy.ones(3), abs=1e-9)
    # A of a quarter wave is j sinh of its loss in nepers
    loss = line.gamma(CENTRE_HZ).real[0] * quarter_um * 1e-6
    assert abs(matrices[1, 0, 0]) == pytest.approx(math.sinh(loss), rel=0.01, abs=0)


DECK = """\
* quarter-wave ladder against the distributed line
{ladder}
V1 src 0 dc 0 ac 1
R1 src a 50
X1 a b 0 qline
R2 b 0 50

.control
set num_threads=1
set numdgt=12
ac lin 1 {frequency:g} {frequency:g}
let s21_re = real(2 * v(b))
let s21_im = imag(2 * v(b))
print s21_re s21_im
.endc
.end
"""


def test_ladder_s21_against_the_distributed_line(line, quarter_um, tmp_path):
    deck = DECK.format(ladder=lines.ladder("qline", line, quarter_um, CENTRE_HZ, HIGHEST_HZ),
                       frequency=CENTRE_HZ)
    names = ("s21_re", "s21_im")
    printed = wiring.simulate(deck, tmp_path,
                              reader=lambda output, code: wiring.read_printed(output, names, code))
    ladder = complex(printed["s21_re"], printed["s21_im"])
    a, b, c, d = lines.abcd(line, quarter_um, CENTRE_HZ)[0].ravel()
    distributed = 2 / (a + b / 50 + c * 50 + d)
    # 16 sections put the ladder 0.001 dB and 0.04 degrees from the line
    assert 20 * math.log10(abs(ladder) / abs(distributed)) == pytest.approx(0, abs=0.01)
    assert math.degrees(cmath.phase(ladder / distributed)) == pytest.approx(0, abs=0.1)
    assert 20 * math.log10(abs(distributed)) < -0.3


# ------------------------------------------------------------------------------
# Feed parts against hand calculations
# ------------------------------------------------------------------------------

def test_landing_feed_by_hand(line, width):
    # Hammerstad and Jensen at the 50 Ohm width, h 9.73 um, t 3.0 um, er 4.1
    u = width / 9.73                                                   # 17.338 um, 1.78190
    t = 3.0 / 9.73                                                     # 0.30832
    du1 = t / math.pi * math.log(1 + 4 * math.e * math.tanh(math.sqrt(6.517 * u)) ** 2 / t)
    dur = du1 * (1 + 1 / math.cosh(math.sqrt(4.1 - 1))) / 2            # 0.35200, 0.23478
    ur = u + dur                                                       # 2.01668
    eta = 376.7303137

    def z_air(x):
        shape = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / x) ** 0.7528)
        return eta / (2 * math.pi) * math.log(shape / x + math.sqrt(1 + (2 / x) ** 2))

    a = 1 + math.log((ur ** 4 + (ur / 52) ** 2) / (ur ** 4 + 0.432)) / 49 \
        + math.log(1 + (ur / 18.1) ** 3) / 18.7                        # 0.99955
    b = 0.564 * ((4.1 - 0.9) / (4.1 + 3)) ** 0.053                     # 0.54067
    eps_r = (4.1 + 1) / 2 + (4.1 - 1) / 2 * (1 + 10 / ur) ** (-a * b)  # 3.14077
    z0 = z_air(ur) / math.sqrt(eps_r)                                  # 88.611 / 1.77222
    eps_eff = eps_r * (z_air(u + du1) / z_air(ur)) ** 2                # x (85.794 / 88.611)^2
    assert (z_air(ur), z_air(u + du1)) == pytest.approx((88.611, 85.794), rel=1e-5, abs=0)
    assert z0 == pytest.approx(50.0, rel=1e-6, abs=0)
    assert eps_eff == pytest.approx(2.94421, rel=1e-5, abs=0)
    # L' = 50 x sqrt(2.94421) / c = 286.18 nH/m, so 20 um give 5.7235 pH
    per_metre = z0 * math.sqrt(eps_eff) / 299792458.0
    assert per_metre == pytest.approx(286.18e-9, rel=1e-4, abs=0)
    landing = lines.strip_feed(line, 20.0, CENTRE_HZ)
    assert (landing.kind, landing.name) == ("strip", "landing")
    assert landing.l_h == pytest.approx(5.7235e-12, rel=1e-4, abs=0)
    assert landing.r_ohm == pytest.approx(line.rlgc(CENTRE_HZ)[0][0] * 20e-6, rel=1e-12, abs=0)


def test_via_stack_by_hand(stack):
    # TopMetal1 top at 6.83 + 2.0 um, TopMetal2 bottom at 11.63 um, so 2.80 um of TopVia2
    # Rosa: 2e-7 H/m x 2.8e-6 m x (ln(5.6 / 12) + 0.5 + 0.2235 x 12 / 2.8)
    #     = 5.6e-13 H x (-0.76214 + 0.5 + 0.95786) = 5.6e-13 H x 0.69572 = 0.38960 pH
    # 20 TopVia2 cuts at 1.1 Ohm each give 0.055 Ohm
    part = lines.via_stack(stack, "TopMetal1", "TopMetal2", 6.0, {"TopVia2": 20})
    assert part.l_h == pytest.approx(0.38960e-12, rel=1e-4, abs=0)
    assert part.r_ohm == pytest.approx(0.055, rel=1e-12, abs=0)


def test_hub_stack_by_via_count(stack):
    # 112 Via4 at 9 Ohm and 24 TopVia1 at 2.2 Ohm, as buses counts the hub
    part = lines.via_stack(stack, "Metal4", "TopMetal1", 6.0, {"Via4": 112, "TopVia1": 24},
                           name="hub")
    assert part.r_ohm == pytest.approx(9 / 112 + 2.2 / 24, rel=1e-12, abs=0)
    height = 6.83 - (4.46 + 0.49)
    assert part.l_h == pytest.approx(lines.bar_inductance_h(height, 6.0, 6.0), rel=1e-12, abs=0)


def test_stub_via_return_by_hand(stack):
    # A 17.34 um square from Metal1 to TopMetal2, cuts as canvas.via_array lays
    # them: (17.34 - 2 x enclosure - 0.005 - size) // pitch + 1 across.
    #   Via1 to Via4: (17.34 - 0.1 - 0.005 - 0.19) // 0.41 + 1 = 42 columns, and
    #                 rows at the wide-array pitch 0.48: 17.045 // 0.48 + 1 = 36
    #   TopVia1:      (17.34 - 0.84 - 0.005 - 0.42) // 0.84 + 1 = 20 a side
    #   TopVia2:      (17.34 - 1.0 - 0.005 - 0.9) // 1.96 + 1 = 8 a side
    # ITF RPV: 9 Ohm for Via1 to Via4, 2.2 Ohm for TopVia1, 1.1 Ohm for TopVia2
    #   R = 4 x 9 / 1512 + 2.2 / 400 + 1.1 / 64 = 0.023810 + 0.0055 + 0.017188 = 0.046497 Ohm
    # Height from the top of Metal1 (1.48 + 0.42) to the bottom of TopMetal2 (11.63) is 9.73 um.
    # Rosa: 2e-7 H/m x 9.73e-6 m x (ln(19.46 / 34.68) + 0.5 + 0.2235 x 34.68 / 9.73)
    #     = 1.946e-12 H x (-0.57780 + 0.5 + 0.79660) = 1.946e-12 H x 0.71880 = 1.39879 pH
    part = lines.stub_via_return(stack, 17.34)
    assert (part.kind, part.name) == ("via", "stub return")
    assert part.r_ohm == pytest.approx(0.046497, rel=1e-4, abs=0)
    assert part.l_h == pytest.approx(1.39879e-12, rel=1e-4, abs=0)


def test_stub_via_return_of_a_longer_end(stack):
    # 17.34 um across and 6 um along the stub: TopVia2 8 by (6 - 1.905) // 1.96 + 1 = 3
    part = lines.stub_via_return(stack, 17.34, 6.0)
    square = lines.stub_via_return(stack, 17.34)
    assert part.r_ohm > square.r_ohm
    assert part.l_h == pytest.approx(lines.bar_inductance_h(9.73, 17.34, 6.0), rel=1e-9, abs=0)


def test_stub_via_return_follows_the_corner_stack(stack):
    high = dataclasses.replace(stack, vias={key: (via, 2 * ohms)
                                            for key, (via, ohms) in stack.vias.items()})
    assert lines.stub_via_return(high, 17.34).r_ohm == pytest.approx(
        2 * lines.stub_via_return(stack, 17.34).r_ohm, rel=1e-12, abs=0)


@pytest.mark.parametrize("width", [0.0, -3.0, "wide"])
def test_stub_via_return_of_a_bad_width_fails(stack, width):
    with pytest.raises(lines.LineError, match="stub width"):
        lines.stub_via_return(stack, width)


def _bar_integral_h(side_um, length_um):
    """Partial self-inductance of a square bar, the filament formula averaged over
    pairs of points of its cross-section."""
    side = side_um * 1e-6
    length = length_um * 1e-6

    def pair(v, u):
        r = math.hypot(u, v)
        return (length * math.asinh(length / r) - math.sqrt(length ** 2 + r ** 2) + r) \
            * (side - u) * (side - v)

    value, _ = integrate.dblquad(pair, 0, side, 0, side, epsabs=0, epsrel=1e-9)
    return lines.MU0_H_M / (2 * math.pi) * 4 * value / side ** 4


def test_rosa_against_the_integral_for_a_tall_stack():
    assert lines.bar_inductance_h(6.0, 6.0, 6.0) == pytest.approx(_bar_integral_h(6.0, 6.0),
                                                                  rel=0.01, abs=0)
    assert lines.bar_inductance_h(10.0, 1.0, 1.0) == pytest.approx(_bar_integral_h(1.0, 10.0),
                                                                   rel=0.01, abs=0)


def test_rosa_against_the_integral_for_the_topvia2_stack():
    assert lines.bar_inductance_h(2.8, 6.0, 6.0) == pytest.approx(_bar_integral_h(6.0, 2.8),
                                                                  rel=0.05, abs=0)


def test_rosa_against_the_integral_for_the_stub_return(stack):
    part = lines.stub_via_return(stack, 17.34)
    assert part.l_h == pytest.approx(_bar_integral_h(17.34, 9.73), rel=0.05, abs=0)


def test_via_stack_without_a_count_fails(stack):
    with pytest.raises(lines.LineError, match="no cut count for TopVia1"):
        lines.via_stack(stack, "Metal4", "TopMetal1", 6.0, {"Via4": 112})


def test_via_stack_with_a_count_off_its_path_fails(stack):
    with pytest.raises(lines.LineError, match="Via3, which are not between"):
        lines.via_stack(stack, "Metal4", "TopMetal1", 6.0, {"Via3": 4, "Via4": 112,
                                                            "TopVia1": 24})


@pytest.mark.parametrize("count", [0, -3, 2.5, True])
def test_via_stack_with_a_bad_count_fails(stack, count):
    with pytest.raises(lines.LineError, match="not a positive whole number"):
        lines.via_stack(stack, "TopMetal1", "TopMetal2", 6.0, {"TopVia2": count})


def test_via_stack_upside_down_fails(stack):
    with pytest.raises(lines.LineError, match="TopMetal1 is not above TopMetal2"):
        lines.via_stack(stack, "TopMetal2", "TopMetal1", 6.0, {"TopVia2": 20})


def test_via_stack_of_a_metal_not_in_the_itf_fails(stack):
    with pytest.raises(lines.LineError, match="'TopMetal3' is not a conductor"):
        lines.via_stack(stack, "TopMetal2", "TopMetal3", 6.0, {"TopVia3": 20})


def test_via_stack_without_a_via_path_fails(stack):
    cut = dataclasses.replace(stack, vias={pair: via for pair, via in stack.vias.items()
                                           if via[0] != "TopVia1"})
    with pytest.raises(lines.LineError, match="no via path from Metal4 up to TopMetal1"):
        lines.via_stack(cut, "Metal4", "TopMetal1", 6.0, {"Via4": 112, "TopVia1": 24})


# ------------------------------------------------------------------------------
# Geometric mean distances
# ------------------------------------------------------------------------------

def test_gmd_of_a_square():
    # Maxwell's 0.44705 of the side
    assert lines.gmd_self_um(2.0, 2.0) == pytest.approx(2 * 0.447049, rel=1e-5, abs=0)


@pytest.mark.parametrize("wide, tall", [(2.0, 1.0), (1.0, 3.0)])
def test_gmd_of_the_two_halves_of_a_rectangle(wide, tall):
    # ln g of the whole is a quarter of each half's own and half of the mutual term;
    # halves that touch are the hardest case for the quadrature
    whole = math.log(lines.gmd_self_um(wide, tall))
    half = math.log(lines.gmd_self_um(wide / 2, tall))
    expected = math.exp(2 * whole - half)
    found = lines.gmd_um((0.0, 0.0, wide / 2, tall), (wide / 2, 0.0, wide, tall))
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


def test_gmd_of_distant_sections_is_their_spacing():
    assert lines.gmd_um((0.0, 0.0, 1.0, 1.0), (100.0, 0.0, 101.0, 1.0)) == \
        pytest.approx(100.0, rel=1e-6, abs=0)


def test_gmd_of_overlapping_sections_fails():
    with pytest.raises(lines.LineError, match="overlap"):
        lines.gmd_um((0.0, 0.0, 2.0, 2.0), (1.0, 1.0, 3.0, 3.0))


def test_loop_matrix_by_hand():
    # 1 um squares at (0, 20) and (10, 20) over a 2 um square ground at (0, 0), centres
    # 20, 22.3607 and 10 um apart; own GMD 0.44705 and 0.89410 um
    # self   2e-7 x (2 ln 20 - ln 0.44705 - ln 0.89410)           = 2e-7 x 6.9085
    # mutual 2e-7 x (ln 20 + ln 22.3607 - ln 10 - ln 0.89410)     = 2e-7 x 3.9124
    one = (-0.5, 19.5, 0.5, 20.5)
    other = (9.5, 19.5, 10.5, 20.5)
    ground = [(-1.0, -1.0, 1.0, 1.0)]
    matrix = lines.loop_matrix_h_m([one, other], ground)
    assert matrix[0, 0] * 1e7 == pytest.approx(2 * 6.9085, rel=1e-3, abs=0)
    assert matrix[0, 1] * 1e7 == pytest.approx(2 * 3.9124, rel=1e-3, abs=0)
    assert matrix[1, 0] == matrix[0, 1]
    assert matrix[1, 1] > matrix[0, 0]


# ------------------------------------------------------------------------------
# Drain rails
# ------------------------------------------------------------------------------

def _plan(drains, spine_x=0.0):
    """A one-row plan: a 0.49 um square Metal4 rail over a 4.5 um square ground bar."""
    return {
        "units": [{"row": 0, "drain": (x, 3.245)} for x in drains],
        "rails": [{"row": 0, "box": (-30.0, 3.0, 30.0, 3.49)}],
        "spine": (spine_x - 1.0, 3.0, spine_x + 1.0, 3.49),
        "d": (spine_x, 3.245),
        "rail_metals": ("Metal4",),
        "spine_metals": ("TopMetal1",),
        "ground": {"bar": (-35.0, -4.5, 35.0, 0.0),
                   "bar_metals": ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"),
                   "columns": [], "column_metals": ()},
    }


def test_rail_by_hand(stack):
    # rail centre (3.245, 4.705) um, bar centre (-2.25, 3.73) um, 5.581 um apart
    # GMD of a square: 0.44705 x 0.49 = 0.21905 um and 0.44705 x 4.5 = 2.01172 um
    # L' = 2e-7 x (2 ln 5.581 - ln 0.21905 - ln 2.01172) = 2e-7 x 4.2587 = 851.7 nH/m
    # two units 10 um either side of the hub, each half carrying half the current:
    # L = 2 x 851.7 nH/m x 10 um x (1/2)^2 = 4.259 pH
    part = lines.rail_feed(_plan([-10.0, 10.0]), stack)
    assert (part.kind, part.r_ohm) == ("rail", 0.0)
    assert part.l_h == pytest.approx(4.259e-12, rel=0.005, abs=0)


def test_rail_shares_are_squared(stack):
    # one unit at the hub and one 10 um off carry half the current over 10 um
    assert lines.rail_feed(_plan([0.0, 10.0]), stack).l_h == pytest.approx(
        lines.rail_feed(_plan([-10.0, 10.0]), stack).l_h / 2, rel=1e-9, abs=0)
    # a lone unit 10 um off carries it all
    assert lines.rail_feed(_plan([10.0]), stack).l_h == pytest.approx(
        lines.rail_feed(_plan([-10.0, 10.0]), stack).l_h * 2, rel=1e-9, abs=0)


def test_rail_with_unequal_sides_in_both_orders(stack):
    left = lines.rail_feed(_plan([-25.0, -15.0, -5.0, 10.0]), stack).l_h
    right = lines.rail_feed(_plan([-10.0, 5.0, 15.0, 25.0]), stack).l_h
    assert left == pytest.approx(right, rel=1e-9, abs=0)
    # 3/4, 2/4 and 1/4 over 5 and two 10 um lengths, 1/4 over 10 um on the other side
    weights = 5 * (3 / 4) ** 2 + 10 * (2 / 4) ** 2 + 10 * (1 / 4) ** 2 + 10 * (1 / 4) ** 2
    single = lines.rail_feed(_plan([10.0]), stack).l_h / 10
    assert left == pytest.approx(single * weights, rel=1e-9, abs=0)


def test_bar_metals_in_either_order(stack):
    plan = _plan([-10.0, 10.0])
    reversed_plan = dict(plan, ground=dict(plan["ground"],
                                           bar_metals=tuple(reversed(plan["ground"]["bar_metals"]))))
    assert lines.rail_feed(reversed_plan, stack).l_h == lines.rail_feed(plan, stack).l_h


def test_rail_of_the_drawn_row(row_plan, stack):
    part = lines.rail_feed(row_plan, stack)
    # nine units on about 47 um of rail, near L' x 47 um / 6 for an even spread
    assert 1e-12 < part.l_h < 6e-12


def test_rail_and_spine_of_the_drawn_tile(tile_plan, stack):
    assert tile_plan["grid"][1] == 3
    part = lines.rail_feed(tile_plan, stack)
    assert 1e-12 < part.l_h < 6e-12
    without_spine = dict(tile_plan, ground=dict(tile_plan["ground"], columns=[]))
    with pytest.raises(lines.LineError, match="no pair of ground columns"):
        lines.rail_feed(without_spine, stack)


def test_rail_without_a_ground_bar_fails(stack):
    plan = _plan([-10.0, 10.0])
    plan["ground"]["bar"] = None
    with pytest.raises(lines.LineError, match="no ground bar"):
        lines.rail_feed(plan, stack)


def test_rail_of_a_unit_without_its_rail_fails(stack):
    plan = _plan([-10.0, 10.0])
    plan["units"][1]["row"] = 1
    with pytest.raises(lines.LineError, match="units on row 1 have no rail"):
        lines.rail_feed(plan, stack)


def test_rail_with_a_drain_off_the_rail_fails(stack):
    with pytest.raises(lines.LineError, match="off the row 0 rail"):
        lines.rail_feed(_plan([-10.0, 40.0]), stack)


def test_rail_with_the_feed_off_the_spine_fails(stack):
    plan = _plan([-10.0, 10.0])
    plan["d"] = (5.0, 3.245)
    with pytest.raises(lines.LineError, match="not on the spine"):
        lines.rail_feed(plan, stack)


def test_rail_of_a_garbled_plan_fails(stack):
    plan = _plan([-10.0, 10.0])
    del plan["spine"]
    with pytest.raises(lines.LineError, match="no readable 'spine'"):
        lines.rail_feed(plan, stack)
    with pytest.raises(lines.LineError, match="no units or no rails"):
        lines.rail_feed(_plan([]), stack)


def test_rail_on_a_metal_not_in_the_itf_fails(stack):
    plan = dict(_plan([-10.0, 10.0]), rail_metals=("Metal9",))
    with pytest.raises(lines.LineError, match="'Metal9' is not a conductor"):
        lines.rail_feed(plan, stack)


# ------------------------------------------------------------------------------
# Whole feed
# ------------------------------------------------------------------------------

def test_feed_adds_its_parts(line, stack, row_plan):
    parts = [lines.strip_feed(line, 20.0, CENTRE_HZ),
             lines.via_stack(stack, "TopMetal1", "TopMetal2", 6.0, {"TopVia2": 20}),
             lines.rail_feed(row_plan, stack)]
    resistance, inductance = lines.feed(parts)
    assert resistance == pytest.approx(sum(part.r_ohm for part in parts), rel=1e-12, abs=0)
    assert inductance == pytest.approx(sum(part.l_h for part in parts), rel=1e-12, abs=0)


def test_empty_feed_fails():
    with pytest.raises(lines.LineError, match="at least one part"):
        lines.feed([])


def test_feed_of_something_else_fails():
    with pytest.raises(lines.LineError, match="is not a feed part"):
        lines.feed([(0.1, 1e-12)])


# ------------------------------------------------------------------------------
# Feed of the drawn arrays
# ------------------------------------------------------------------------------

def test_middle_landing_by_hand(sized_tile, stack):
    # rows of 6, 6 and 5 units; the line lands on a 10 x 12 um TopMetal1 pad
    # drawn over the middle row's 6 x 4 um hub and merged with the 6 um spine
    assert sized_tile["grid"] == (6, 3)
    landing = sized_tile["feed"]
    assert landing["drawn"] and landing["row"] == 1
    x1, y1, x2, y2 = landing["box"]
    assert (x2 - x1, y2 - y1) == pytest.approx((10.0, 12.0), abs=1e-9)
    hub = sized_tile["rails"][1]["hub"]
    assert x1 <= hub[0] and hub[2] <= x2 and y1 <= hub[1] and hub[3] <= y2
    spine = sized_tile["spine"]
    assert x1 <= spine[0] and spine[2] <= x2 and spine[1] < y1 and y2 < spine[3]
    # The top stack is a bar of side sqrt(120) = 10.954 um, 2a = 21.909 um, and
    # each hub stack one of side sqrt(24) = 4.8990 um, 2a = 9.7980 um.
    # Rosa, 2e-7 H/m x l x (ln(2l / 2a) + 0.5 + 0.2235 x 2a / l):
    # top, TopMetal1 bottom 6.83 to TopMetal2 bottom 11.63, l = 4.80 um
    #   9.60e-13 x (-0.82513 + 0.5 + 1.02013) = 0.66720 pH at the whole current
    # hub, Metal4 top 4.95 to TopMetal1 bottom 6.83, l = 1.88 um
    #   3.76e-13 x (-0.95776 + 0.5 + 1.16481) = 0.26585 pH
    # hubs at (6/17)^2, (6/17)^2, (5/17)^2: 0.26585 x 97/289 = 0.08923 pH
    # The mutual term of the middle hub and the top is taken at the hub's section:
    #   top at 2a = 9.7980 um, 9.60e-13 x (-0.02041 + 0.5 + 0.45622) = 0.89837 pH
    #   both, l = 6.68 um, 1.336e-12 x (0.31009 + 0.5 + 0.32782) = 1.52025 pH
    #   2M = 1.52025 - 0.26585 - 0.89837 = 0.35603 pH at 6/17 = 0.12566 pH
    # so the hub stacks give 0.08923 + 0.12566 = 0.21489 pH
    # TopVia2 of 0.9 um at 1.06 um space, 0.5 um inside the pad:
    #   (10 - 1.0 + 1.06) // 1.96 = 5 across and (12 - 1.0 + 1.06) // 1.96 = 6 along,
    #   30 cuts of 1.1 Ohm = 0.036667 Ohm
    top, hubs, rail = lines.array_feed(sized_tile, stack, "TopMetal2")
    assert (top.name, hubs.name, rail.name) == ("top stack", "hub stacks", "rail")
    assert top.l_h == pytest.approx(0.66720e-12, rel=2e-4, abs=0)
    assert hubs.l_h == pytest.approx(0.21489e-12, rel=2e-4, abs=0)
    assert top.r_ohm == pytest.approx(1.1 / 30, rel=1e-9, abs=0)
    assert (hubs.r_ohm, rail.r_ohm) == (0.0, 0.0)
    assert rail.l_h == lines.rail_feed(sized_tile, stack).l_h


def test_single_row_keeps_one_bar(design, stack):
    # one row carries the whole current, so top and hub add up to one bar from
    # the rail to TopMetal2; without a feed pad the line lands on the 6 x 4 um
    # hub itself, which keeps the bar's section the same all the way up
    bare = characterise._changed(design, {"buses.feed_pad_um": [0.0, 0.0]})
    plan = buses.draw_plan(buses.sized(bare, UNITS), UNITS)
    hub = plan["rails"][0]["hub"]
    assert plan["feed"]["box"] == hub and not plan["feed"]["drawn"]
    top, hubs, _ = lines.array_feed(plan, stack, "TopMetal2")
    side = math.sqrt((hub[2] - hub[0]) * (hub[3] - hub[1]))
    whole = lines.via_stack(stack, "Metal4", "TopMetal2", side, {
        **plan["rails"][0]["hub_cuts"], "TopVia2": lines.cut_count("TopVia2", 6.0, 4.0)})
    assert top.l_h + hubs.l_h == pytest.approx(whole.l_h, rel=1e-12, abs=0)


def test_landing_between_two_hubs(even_tile, stack):
    # two rows put the middle between the two hubs, 14.4 um apart, on the
    # 10 x 12 um pad, which reaches down over the lower hub and is grown the
    # last 0.165 um up to the upper one; the feed point lies over neither hub
    assert even_tile["grid"] == (8, 2)
    landing = even_tile["feed"]
    assert landing["drawn"] and landing["row"] is None
    hubs = [rail["hub"] for rail in even_tile["rails"]]
    assert landing["box"][1] <= hubs[0][3] and landing["box"][3] == hubs[1][1]
    assert landing["box"][1] < even_tile["d"][1] < landing["box"][3]
    assert hubs[0][3] < even_tile["d"][1] < hubs[1][1]
    shares = [sum(unit["row"] == row for unit in even_tile["units"]) / 15 for row in range(2)]
    _, hubs_part, _ = lines.array_feed(even_tile, stack, "TopMetal2")
    own = lines.bar_inductance_h(6.83 - 4.95, math.sqrt(24.0), math.sqrt(24.0))
    assert hubs_part.l_h == pytest.approx(own * sum(share ** 2 for share in shares),
                                          rel=1e-3, abs=0)


def test_feed_point_off_its_landing_fails(sized_tile, stack):
    moved = dict(sized_tile, d=(sized_tile["d"][0], sized_tile["d"][1] + 10.0))
    with pytest.raises(lines.LineError, match="off its landing"):
        lines.array_feed(moved, stack, "TopMetal2")


def test_feed_without_a_landing_fails(sized_tile, stack):
    bare = {key: value for key, value in sized_tile.items() if key != "feed"}
    with pytest.raises(lines.LineError, match="no readable feed landing"):
        lines.array_feed(bare, stack, "TopMetal2")


@pytest.mark.parametrize("via, width, height, count", [("TopVia2", 6.0, 4.0, 6),
                                                       ("TopVia2", 6.0, 6.0, 9),
                                                       ("TopVia1", 6.0, 4.0, 24)])
def test_cut_count(via, width, height, count):
    assert lines.cut_count(via, width, height) == count


def test_cut_count_of_a_small_box_fails():
    with pytest.raises(lines.LineError, match="no TopVia2 fits"):
        lines.cut_count("TopVia2", 1.5, 4.0)
