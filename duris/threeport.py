# ==============================================================================
# threeport.py  3-port model of the SPDT and its power budget
# ==============================================================================

import math
from dataclasses import dataclass

import numpy

FREQUENCY_HZ = 78e9
STATES       = ("tx", "rx")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parts of one branch at one corner
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ArrayModel:
    """Shunt array fitted at one frequency: on as a conductance with a parallel
    capacitance, off as a series resistance and capacitance."""
    g_on_s: float
    c_on_f: float
    r_off_ohm: float
    c_off_f: float

    @classmethod
    def from_figures(cls, ron_ohm, xon_ohm, coff_f, rser_off_ohm, frequency_hz=FREQUENCY_HZ):
        omega = 2 * math.pi * frequency_hz
        if ron_ohm <= 0 or coff_f <= 0 or rser_off_ohm < 0:
            raise ModelError(f"array figures Ron {ron_ohm:.4g} Ohm, Coff {coff_f:.4g} F and "
                             f"series {rser_off_ohm:.4g} Ohm are not a shunt array")
        on = 1 / complex(ron_ohm, xon_ohm)
        susceptance = omega * coff_f
        root = 1 - 4 * (susceptance * rser_off_ohm) ** 2
        if root <= 0:
            raise ModelError(f"Coff {coff_f:.4g} F with series {rser_off_ohm:.4g} Ohm "
                             "describes no series RC")
        reactance = (-1 - math.sqrt(root)) / (2 * susceptance)
        return cls(on.real, on.imag / omega, rser_off_ohm, -1 / (omega * reactance))

    def admittance(self, frequency_hz, on):
        omega = 2 * math.pi * numpy.asarray(frequency_hz)
        if on:
            return self.g_on_s + 1j * omega * self.c_on_f
        return 1 / (self.r_off_ohm + 1 / (1j * omega * self.c_off_f))


@dataclass(frozen=True)
class Line:
    """A line's characteristic impedance and propagation constant at each band point."""
    impedance: numpy.ndarray
    gamma: numpy.ndarray
    length_m: float


@dataclass(frozen=True)
class Branch:
    """One branch at one corner, every array on a band-point axis."""
    line: Line
    stub: Line
    stub_end: numpy.ndarray
    block: numpy.ndarray
    feed_r_ohm: float
    feed_l_h: float
    array: ArrayModel
    link_r_ohm: float = 0.0
    link_l_h: float = 0.0
    node_c_f: float = 0.0
    node_drain_c_f: float = 0.0
    bridge_c_f: float = 0.0
    port_c_f: float = 0.0


def feed_impedance(branch, frequency_hz):
    """The feed from node to array drain, with the node's capacitance to the
    drain across it."""
    omega = 2 * math.pi * numpy.asarray(frequency_hz)
    impedance = branch.feed_r_ohm + 1j * omega * branch.feed_l_h
    if branch.node_drain_c_f:
        impedance = 1 / (1 / impedance + 1j * omega * branch.node_drain_c_f)
    return impedance


def block_y(branch, frequency_hz):
    """Y matrix of the DC block with the wiring across it and on its port side."""
    omega = 2 * math.pi * numpy.asarray(frequency_hz)
    y = numpy.array(branch.block, dtype=complex)
    bridge = 1j * omega * branch.bridge_c_f
    y[:, 0, 0] += bridge
    y[:, 1, 1] += bridge + 1j * omega * branch.port_c_f
    y[:, 0, 1] -= bridge
    y[:, 1, 0] -= bridge
    return y


def node_admittance(branch, frequency_hz):
    return 1j * 2 * math.pi * numpy.asarray(frequency_hz) * branch.node_c_f


# ------------------------------------------------------------------------------
# 3-port model
# ------------------------------------------------------------------------------

def _skrf():
    import skrf
    return skrf


def _media(frequency, port_ohm, line=None):
    skrf = _skrf()
    if line is None:
        return skrf.media.DefinedGammaZ0(frequency, z0_port=port_ohm, z0=port_ohm)
    return skrf.media.DefinedGammaZ0(frequency, z0_port=port_ohm, z0=line.impedance,
                                     gamma=line.gamma)


def _one_port(frequency, impedance, port_ohm):
    skrf = _skrf()
    impedance = numpy.asarray(impedance, dtype=complex)
    s = ((impedance - port_ohm) / (impedance + port_ohm)).reshape(-1, 1, 1)
    return skrf.Network(frequency=frequency, s=s, z0=port_ohm)


def _line(frequency, line, port_ohm):
    return _media(frequency, port_ohm, line).line(line.length_m, unit="m")


def stub_network(frequency, branch, port_ohm):
    """The shorted stub as a one-port, its line ending in the stub-end capacitor."""
    end = _one_port(frequency, branch.stub_end, port_ohm)
    return _line(frequency, branch.stub, port_ohm) ** end


def array_network(frequency, branch, on, port_ohm):
    """The array behind its feed as a one-port."""
    impedance = feed_impedance(branch, frequency.f) + 1 / branch.array.admittance(frequency.f, on)
    return _one_port(frequency, impedance, port_ohm)


def branch_network(frequency, branch, on, port_ohm, stub=True):
    """Line, branch node with array and stub, DC block: port 0 at ANT, port 1 at the port."""
    skrf = _skrf()
    lumped = _media(frequency, port_ohm)
    network = _line(frequency, branch.line, port_ohm)
    network = network ** lumped.shunt(array_network(frequency, branch, on, port_ohm))
    if branch.node_c_f:
        node = _one_port(frequency, 1 / node_admittance(branch, frequency.f), port_ohm)
        network = network ** lumped.shunt(node)
    if stub:
        network = network ** lumped.shunt(stub_network(frequency, branch, port_ohm))
    if branch.link_r_ohm or branch.link_l_h:
        link = branch.link_r_ohm + 2j * math.pi * frequency.f * branch.link_l_h
        series = numpy.zeros((len(frequency.f), 2, 2), dtype=complex)
        series[:, 0, 0] = series[:, 1, 1] = link / (link + 2 * port_ohm)
        series[:, 0, 1] = series[:, 1, 0] = 2 * port_ohm / (link + 2 * port_ohm)
        network = network ** skrf.Network(frequency=frequency, s=series, z0=port_ohm)
    block = skrf.Network(frequency=frequency, s=skrf.network.y2s(block_y(branch, frequency.f),
                                                                 port_ohm), z0=port_ohm)
    return network ** block


def switch_network(frequency, tx, rx, state, port_ohm, antenna_stub=None, antenna_block=None):
    """ANT, TX and RX as ports 1 to 3, with the path of state conducting.

    The conducting path's array is off. antenna_stub is a branch whose stub
    alone is placed at ANT, and then neither branch has its own stub.
    antenna_block is the Y matrix of a DC block in series with ANT.
    """
    skrf = _skrf()
    lumped = _media(frequency, port_ohm)
    own = antenna_stub is None
    tx_network = branch_network(frequency, tx, state != "tx", port_ohm, stub=own)
    rx_network = branch_network(frequency, rx, state != "rx", port_ohm, stub=own)
    # connect() leaves a joined 2-port's far side at the joined index
    tee = lumped.splitter(3)
    network = skrf.network.connect(tee, 1, tx_network, 0)
    network = skrf.network.connect(network, 2, rx_network, 0)
    if not own:
        shunt = lumped.shunt(stub_network(frequency, antenna_stub, port_ohm))
        network = skrf.network.connect(shunt, 1, network, 0)
    if antenna_block is not None:
        block = skrf.Network(frequency=frequency, s=skrf.network.y2s(antenna_block, port_ohm),
                             z0=port_ohm)
        network = skrf.network.connect(block, 1, network, 0)
    return network


def switch_figures(network, state):
    """Figures in dB at each band point for one switch state."""
    s = network.s
    on, off = (1, 2) if state == "tx" else (2, 1)
    decibels = lambda value: 20 * numpy.log10(numpy.abs(value))  # noqa: E731
    return {
        "insertion_loss": -decibels(s[:, on, 0]),
        "isolation": -decibels(s[:, off, 0]),
        "s11": decibels(s[:, 0, 0]),
        "s22": decibels(s[:, on, on]),
    }


# ------------------------------------------------------------------------------
# 3-port model by nodal analysis, for the search
# ------------------------------------------------------------------------------

# The search runs the same parts as switch_network through plain ABCD and Y
# matrices, over every tuning at once, because scikit-rf's cascades take about
# 25 ms a switch state; tests/test_size.py holds the two together.

def _line_abcd(line):
    angle = line.gamma * line.length_m
    cosh, sinh = numpy.cosh(angle), numpy.sinh(angle)
    return cosh, line.impedance * sinh, sinh / line.impedance, cosh


def stub_admittance(branch, lengths_m=None):
    """Admittance into the shorted stub at each band point, one row a stub length."""
    stub = branch.stub
    lengths = numpy.atleast_1d(stub.length_m if lengths_m is None else lengths_m)[:, None]
    tanh = numpy.tanh(stub.gamma * lengths)
    impedance = stub.impedance * (branch.stub_end + stub.impedance * tanh) \
        / (stub.impedance + branch.stub_end * tanh)
    return 1 / impedance


def array_admittance(branch, frequency_hz, on):
    return 1 / (feed_impedance(branch, frequency_hz) + 1 / branch.array.admittance(frequency_hz, on))


def branch_link(branch, frequency_hz):
    return branch.link_r_ohm + 2j * math.pi * numpy.asarray(frequency_hz) * branch.link_l_h


def branch_y(branch, frequency_hz, on, stub_y):
    """Y matrix entries (y11, y12, y21, y22) of line, node and DC block, ANT first."""
    a, b, c, d = _line_abcd(branch.line)
    node = array_admittance(branch, frequency_hz, on) + stub_y + node_admittance(branch, frequency_hz)
    # the shunt node after the line, then the link to the DC block
    a, b, c, d = a + b * node, b, c + d * node, d
    link = branch_link(branch, frequency_hz)
    a, b, c, d = a, a * link + b, c, c * link + d
    # the DC block from its Y matrix
    block = block_y(branch, frequency_hz)
    y11, y12, y21, y22 = block[:, 0, 0], block[:, 0, 1], block[:, 1, 0], block[:, 1, 1]
    ba, bb = -y22 / y21, -1 / y21
    bc, bd = -(y11 * y22 - y12 * y21) / y21, -y11 / y21
    a, b, c, d = a * ba + b * bc, a * bb + b * bd, c * ba + d * bc, c * bb + d * bd
    return d / b, -(a * d - b * c) / b, -1 / b, a / b


def switch_s(tx, rx, state, port_ohm, frequency_hz, tx_stub_y, rx_stub_y, antenna_block=None):
    """S matrix of ANT, TX and RX at each stub row and band point, shape (rows, points, 3, 3)."""
    t11, t12, t21, t22 = branch_y(tx, frequency_hz, state != "tx", tx_stub_y)
    r11, r12, r21, r22 = branch_y(rx, frequency_hz, state != "rx", rx_stub_y)
    t11, t12, t21, t22, r11, r12, r21, r22 = numpy.broadcast_arrays(
        t11, t12, t21, t22, r11, r12, r21, r22)
    y = numpy.zeros(t11.shape + (3, 3), dtype=complex)
    y[..., 0, 0] = t11 + r11
    y[..., 0, 1], y[..., 1, 0], y[..., 1, 1] = t12, t21, t22
    y[..., 0, 2], y[..., 2, 0], y[..., 2, 2] = r12, r21, r22
    if antenna_block is not None:
        # the tee's node is inner, behind the block
        b11, b12, b21, b22 = (antenna_block[:, 0, 0], antenna_block[:, 0, 1],
                              antenna_block[:, 1, 0], antenna_block[:, 1, 1])
        inner = y[..., 0, 0] + b22
        column = y[..., 1:, 0].copy()
        row = y[..., 0, 1:].copy()
        reduced = numpy.zeros_like(y)
        reduced[..., 0, 0] = b11 - b12 * b21 / inner
        reduced[..., 0, 1:] = -b12[..., None] * row / inner[..., None]
        reduced[..., 1:, 0] = -column * b21[..., None] / inner[..., None]
        reduced[..., 1:, 1:] = y[..., 1:, 1:] - column[..., :, None] * row[..., None, :] \
            / inner[..., None, None]
        y = reduced
    identity = numpy.eye(3)
    return numpy.linalg.solve(identity + port_ohm * y, identity - port_ohm * y)


def s_figures(s, state):
    """Figures in dB from an S matrix of any leading shape."""
    on, off = (1, 2) if state == "tx" else (2, 1)
    decibels = lambda value: 20 * numpy.log10(numpy.abs(value))  # noqa: E731
    return {
        "insertion_loss": -decibels(s[..., on, 0]),
        "isolation": -decibels(s[..., off, 0]),
        "s11": decibels(s[..., 0, 0]),
        "s22": decibels(s[..., on, on]),
    }


# ------------------------------------------------------------------------------
# Power budget at one band point
# ------------------------------------------------------------------------------

BUDGET_TERMS = ("reflected", "antenna block", "line", "feed", "off array", "stub line",
                "stub return", "block link", "DC block", "on branch")


def _inverse_abcd(abcd, voltage, current):
    """Far-side voltage and current of a 2-port from its near side."""
    a, b, c, d = abcd
    determinant = a * d - b * c
    return (d * voltage - b * current) / determinant, (-c * voltage + a * current) / determinant


def _y_abcd(y):
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    return -y22 / y21, -1 / y21, -(y11 * y22 - y12 * y21) / y21, -y11 / y21


def _power(voltage, current):
    return float((voltage * numpy.conj(current)).real)


def power_budget(tx, rx, state, port_ohm, frequency_hz, index, tx_stub_y, rx_stub_y,
                 antenna_block=None):
    """Share of the power incident at ANT that each part takes at one band point,
    with the path of state conducting: the terms of BUDGET_TERMS and "delivered",
    which add up to one."""
    s = switch_s(tx, rx, state, port_ohm, frequency_hz, tx_stub_y, rx_stub_y, antenna_block)
    s = s.reshape(-1, len(frequency_hz), 3, 3)[0, index]
    root = math.sqrt(port_ohm)
    voltage, current = root * (1 + s[0, 0]), (1 - s[0, 0]) / root
    found = dict.fromkeys(BUDGET_TERMS, 0.0)
    found["reflected"] = float(abs(s[0, 0]) ** 2)
    if antenna_block is not None:
        inner = _inverse_abcd(_y_abcd(antenna_block[index]), voltage, current)
        found["antenna block"] = _power(voltage, current) - _power(*inner)
        voltage, current = inner

    on, off = (tx, rx) if state == "tx" else (rx, tx)
    count = len(frequency_hz)
    on_stubs = (tx_stub_y if state == "tx" else rx_stub_y).reshape(-1, count)[0]
    off_stubs = (rx_stub_y if state == "tx" else tx_stub_y).reshape(-1, count)[0]
    on_stub = on_stubs[index]

    # each branch's share of the tee, from its input admittance into a matched port
    def input_admittance(branch, conducting, stubs):
        y11, y12, y21, y22 = (numpy.broadcast_to(value, (count,))[index] for value in
                              branch_y(branch, frequency_hz, conducting, stubs))
        return y11 - y12 * y21 / (y22 + 1 / port_ohm)

    y_on = input_admittance(on, False, on_stubs)
    y_off = input_admittance(off, True, off_stubs)
    current_on = current * y_on / (y_on + y_off)
    found["on branch"] = _power(voltage, current - current_on)

    # along the conducting path
    line = tuple(value[index] for value in _line_abcd(on.line))
    node_v, node_i = _inverse_abcd(line, voltage, current_on)
    found["line"] = _power(voltage, current_on) - _power(node_v, node_i)
    array_y = complex(array_admittance(on, frequency_hz[index], False))
    array_i = node_v * array_y
    found["feed"] = float(abs(array_i) ** 2 * on.feed_r_ohm)
    found["off array"] = _power(node_v, array_i) - found["feed"]
    stub_i = node_v * on_stub
    a, b, c, d = (value[index] for value in _line_abcd(on.stub))
    end_i = stub_i / (c * on.stub_end[index] + d)
    found["stub return"] = float(abs(end_i) ** 2 * on.stub_end[index].real)
    found["stub line"] = _power(node_v, stub_i) - found["stub return"]
    node_c_i = node_v * complex(node_admittance(on, frequency_hz[index]))
    block_i = node_i - array_i - stub_i - node_c_i
    found["block link"] = float(abs(block_i) ** 2 * on.link_r_ohm)
    block_v = node_v - block_i * complex(branch_link(on, frequency_hz[index]))
    port_v, port_i = _inverse_abcd(_y_abcd(block_y(on, frequency_hz)[index]), block_v, block_i)
    found["DC block"] = _power(block_v, block_i) - _power(port_v, port_i)
    found["delivered"] = _power(port_v, port_i)
    found["s21"] = float(abs(s[1 if state == "tx" else 2, 0]) ** 2)
    return found
