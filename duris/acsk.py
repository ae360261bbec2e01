# ==============================================================================
# acsk.py  S matrix from .ac runs, against the .sp run
# ==============================================================================

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
import skrf

from . import design as design_file
from . import kit
from . import size
from . import sp_figures
from . import wiring

STATES    = size.STATES
TX_ON     = {"tx": 1, "rx": 0}
ENVIRON   = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
SP_DECK   = "benches/sp.sp"
RESULT    = "acsk.json"

# prefix of the nodes and sources that the .ac deck adds around each port
OWN       = "acsk_"

# Touchstone numbers are written with ten significant digits, and a file read
# back must give the matrix written within this much in each S-parameter
TOUCHSTONE_FORMAT = "{:.9e}"
READ_BACK_TOLERANCE = 1e-8


class AcskError(Exception):
    pass


def parameter_name(row, column):
    return f"S{row + 1}{column + 1}"


# ------------------------------------------------------------------------------
# The sp deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Port:
    number: int
    node: str
    z0: float


@dataclass(frozen=True)
class Sweep:
    points: int
    start_hz: float
    stop_hz: float

    def frequencies(self):
        return numpy.linspace(self.start_hz, self.stop_hz, self.points)


@dataclass(frozen=True)
class SpDeck:
    body: tuple
    ports: tuple
    sweep: Sweep


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise AcskError(f"{what} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise AcskError(f"{what} {word!r} is not finite")
    return value


def _port(line):
    words = line.lower().split()
    try:
        number = int(words[words.index("portnum") + 1])
        z0 = _number(words[words.index("z0") + 1], "port impedance")
    except (ValueError, IndexError):
        raise AcskError(f"port line {line!r} has no portnum and z0") from None
    if words[2] != "0":
        raise AcskError(f"port line {line!r} is not referred to ground")
    if z0 <= 0:
        raise AcskError(f"port line {line!r} has an impedance of {z0:g} Ohm")
    return Port(number, words[1], z0)


def _sweep(control):
    found = set()
    for line in control:
        words = line.lower().split()
        if words and words[0] == "sp":
            if len(words) != 5 or words[1] != "lin":
                raise AcskError(f"sweep {line!r} is not 'sp lin POINTS START STOP'")
            points = _number(words[2], "sweep points")
            if points != int(points) or points < 1:
                raise AcskError(f"sweep {line!r} has {words[2]} points")
            found.add(Sweep(int(points), _number(words[3], "sweep start"),
                            _number(words[4], "sweep stop")))
    if len(found) != 1:
        raise AcskError(f"the sp deck has {len(found)} different sp sweeps, not one")
    return found.pop()


def read_sp_deck(text):
    """The circuit of the sp deck without its ports, its ports by number and its sweep."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise AcskError("the sp deck has no title line")

    body, control, ports = [], [], []
    in_control = ended = False
    for line in lines[1:]:
        word = line.strip().lower()
        if ended and word and not word.startswith("*"):
            raise AcskError(f"the sp deck goes on after .end: {line!r}")
        if word == ".control":
            if in_control or control:
                raise AcskError("the sp deck has more than one .control block")
            in_control = True
        elif word == ".endc":
            if not in_control:
                raise AcskError("the sp deck has .endc without .control")
            in_control = False
        elif in_control:
            control.append(line)
        elif word == ".end":
            ended = True
        elif "portnum" in word.split() and not word.startswith("*"):
            ports.append(_port(line))
        else:
            body.append(line)
    if in_control or not control:
        raise AcskError("the sp deck has no closed .control block")
    if not ended:
        raise AcskError("the sp deck has no .end")

    ports.sort(key=lambda port: port.number)
    if [port.number for port in ports] != [1, 2, 3]:
        raise AcskError(f"the sp deck's ports are {[port.number for port in ports]}, "
                        "not 1, 2 and 3")
    if len({port.node for port in ports}) != 3:
        raise AcskError("two ports of the sp deck share a node")
    if not any(re.fullmatch(r"\.param\s+tx_on\s*=\s*1", line.strip().lower()) for line in body):
        raise AcskError("the sp deck has no '.param tx_on = 1' line")
    if any(OWN in line.lower() for line in body):
        raise AcskError(f"the sp deck uses names that start with {OWN}")
    return SpDeck(tuple(body), tuple(ports), _sweep(control))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _head(title, header, netlist):
    return [f"* {title}", f".include \"{header}\"", f".include \"{netlist}\""]


def sp_run_deck(text, title, header, netlist):
    """The sp deck as it stands, under the sign-off header and netlist."""
    read_sp_deck(text)
    return "\n".join(_head(title, header, netlist) + text.splitlines()[1:]) + "\n"


def drive_names(ports):
    return [f"{OWN}drive{port.number}" for port in ports]


def sense_names(ports):
    return [f"v{OWN}i{port.number}" for port in ports]


def port_networks(ports):
    """Each port a source behind its impedance and a current sense; the source's
    AC level is a parameter, 1 on the driven port and 0 on the others."""
    lines = []
    for port, drive, sense in zip(ports, drive_names(ports), sense_names(ports)):
        source, inner = f"{OWN}s{port.number}", f"{OWN}t{port.number}"
        lines += [f".param {drive} = {int(port.number == 1)}",
                  f"V{OWN}d{port.number} {source} 0 dc 0 ac {{{drive}}}",
                  f"R{OWN}r{port.number} {source} {inner} {port.z0:g}",
                  f"{sense} {inner} {port.node} dc 0"]
    return lines


def ac_file(state, number):
    return f"ac_{state}_{number}.txt"


def ac_vectors(ports):
    return ([f"v({port.node})" for port in ports]
            + [f"i({sense})" for sense in sense_names(ports)])


def ac_control(ports, sweep, states=STATES):
    """Three .ac runs a state, each driving one port."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(ac_vectors(ports))
    for state in states:
        lines.append(f"alterparam tx_on = {TX_ON[state]}")
        for driven in ports:
            for port, drive in zip(ports, drive_names(ports)):
                lines.append(f"alterparam {drive} = {int(port.number == driven.number)}")
            lines += ["reset",
                      f"ac lin {sweep.points} {sweep.start_hz:g} {sweep.stop_hz:g}",
                      f"wrdata {ac_file(state, driven.number)} {vectors}"]
    return lines + [".endc"]


def ac_deck(deck, title, header, netlist):
    return "\n".join(_head(title, header, netlist) + list(deck.body) + port_networks(deck.ports)
                     + ac_control(deck.ports, deck.sweep) + [".end"]) + "\n"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def _clean(output, returncode):
    return wiring.read_printed(output, (), returncode)


def simulate(deck, folder):
    """Run one deck in its own folder under the kit's .spiceinit."""
    try:
        wiring.simulate(deck, folder, reader=_clean)
    except wiring.WiringError as error:
        raise AcskError(str(error)) from None


# ------------------------------------------------------------------------------
# S matrices
# ------------------------------------------------------------------------------

def _read(path, vectors):
    try:
        return sp_figures.read_wrdata(path, vectors)
    except sp_figures.SpError as error:
        raise AcskError(str(error)) from None


def read_ac_state(folder, ports, state):
    """Frequencies, and port voltages and currents into the circuit as
    [point, port, driven port]."""
    vectors = ac_vectors(ports)
    count = len(ports)
    frequency, voltages, currents = None, [], []
    for driven in ports:
        path = Path(folder) / ac_file(state, driven.number)
        data = _read(path, vectors)
        if frequency is None:
            frequency = data["frequency"]
        elif data["frequency"].shape != frequency.shape \
                or not numpy.allclose(data["frequency"], frequency, rtol=0, atol=1.0):
            raise AcskError(f"{path}: its frequencies are not those of the first run")
        voltages.append(numpy.stack([data[name] for name in vectors[:count]], axis=1))
        currents.append(numpy.stack([data[name] for name in vectors[count:]], axis=1))
    return frequency, numpy.stack(voltages, axis=2), numpy.stack(currents, axis=2)


def s_from_runs(voltages, currents, z0):
    """S matrix from port voltages and currents of as many runs as ports, through
    Z = V I^-1 and scikit-rf's conversion."""
    try:
        impedance = voltages @ numpy.linalg.inv(currents)
    except numpy.linalg.LinAlgError:
        raise AcskError("the port currents of the three runs are not independent") from None
    s = skrf.network.z2s(impedance, z0=numpy.asarray(z0, dtype=complex))
    if not numpy.all(numpy.isfinite(s)):
        raise AcskError("the S matrix from the .ac runs is not finite")
    return s


def read_sp_state(folder, state):
    path = Path(folder) / sp_figures.FILES[state]
    data = _read(path, sp_figures.PORTS)
    return data["frequency"], sp_figures.s_matrix(data)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def _decibels(s, what):
    magnitude = numpy.abs(s)
    if not numpy.all(numpy.isfinite(magnitude)) or numpy.any(magnitude <= 0):
        raise AcskError(f"{what} has an S-parameter of zero or no magnitude")
    return 20 * numpy.log10(magnitude)


def _paired(sp, ac, band_hz):
    """Both runs' S at the band points, state by state: {state: (sp, ac)}."""
    for name, runs in (("sp", sp), ("ac", ac)):
        if set(runs) != set(STATES):
            raise AcskError(f"the {name} runs hold the states {sorted(runs)}, "
                            f"not {list(STATES)}")
    paired = {}
    for state in STATES:
        sides = []
        for name, runs in (("sp", sp), ("ac", ac)):
            frequency, s = runs[state]
            try:
                indices = [sp_figures.point_index(frequency, point, f"{name} run, {state} on")
                           for point in band_hz]
            except sp_figures.SpError as error:
                raise AcskError(str(error)) from None
            sides.append(numpy.asarray(s)[indices])
        paired[state] = tuple(sides)
    return paired


def _largest(differences, band_hz):
    """State, point and parameter of the largest difference in size."""
    found = None
    for state, difference in differences.items():
        point, row, column = numpy.unravel_index(numpy.argmax(numpy.abs(difference)),
                                                 difference.shape)
        if found is None or abs(difference[point, row, column]) > abs(found[0]):
            found = (float(difference[point, row, column]), state, point, row, column)
    value, state, point, row, column = found
    return value, {"state": state, "parameter": parameter_name(row, column),
                   "frequency_hz": float(band_hz[point])}, (state, point, row, column)


def delta(sp, ac, band_hz):
    """Largest difference in dB between the two runs' S-parameters over every band
    point, state and parameter; sp and ac are {state: (frequencies, S)}."""
    decibels = {state: (_decibels(pair[0], f"the sp run, {state} on"),
                        _decibels(pair[1], f"the ac run, {state} on"))
                for state, pair in _paired(sp, ac, band_hz).items()}
    value, where, (state, point, row, column) = _largest(
        {state: pair[1] - pair[0] for state, pair in decibels.items()}, band_hz)
    return {"db": abs(value), "signed_db": value, **where,
            "sp_db": float(decibels[state][0][point, row, column]),
            "ac_db": float(decibels[state][1][point, row, column])}


def phase_delta(sp, ac, band_hz):
    """Largest difference in phase, in degrees, over the same points as delta;
    no row holds it, and delta_db alone would pass a run whose phases differ."""
    value, where, _ = _largest(
        {state: numpy.degrees(numpy.angle(pair[1] * numpy.conj(pair[0])))
         for state, pair in _paired(sp, ac, band_hz).items()}, band_hz)
    return {"deg": abs(value), "signed_deg": value, **where}


def read_limit(path, row="sp_skrf_agreement"):
    """The max of one row of the specification."""
    try:
        bound = sp_figures.spec_bound(sp_figures.read_limits_file(path), path, row, "max")
    except sp_figures.SpError as error:
        raise AcskError(str(error)) from None
    if bound is None:
        raise AcskError(f"{path}: no {row} row")
    return bound


def within(found, limit):
    return found["db"] <= limit


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def touchstone_name(corner, state):
    return f"spdt_{corner}_{state}"


def network(frequency_hz, s, z0, name, comments=""):
    frequency = skrf.Frequency.from_f(numpy.asarray(frequency_hz, dtype=float), unit="hz")
    result = skrf.Network(frequency=frequency, s=s, z0=z0, name=name)
    result.comments = comments
    return result


def write_touchstone(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result.write_touchstone(filename=result.name, dir=str(folder), skrf_comment=False,
                            form="ri", format_spec_A=TOUCHSTONE_FORMAT,
                            format_spec_B=TOUCHSTONE_FORMAT,
                            format_spec_freq=TOUCHSTONE_FORMAT)
    return folder / f"{result.name}.s{result.nports}p"


def read_touchstone(path, ports=3):
    path = Path(path)
    if not path.is_file():
        raise AcskError(f"no Touchstone file {path}")
    try:
        result = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a bad file
        raise AcskError(f"{path}: scikit-rf cannot read it: {error}") from None
    if result.nports != ports:
        raise AcskError(f"{path} has {result.nports} ports, not {ports}")
    if not numpy.all(numpy.isfinite(result.s)):
        raise AcskError(f"{path} holds a value that is not finite")
    return result


def matches(result, frequency_hz, s, tolerance=READ_BACK_TOLERANCE):
    """Where a network read back differs from the matrix written, or None."""
    if result.f.shape != numpy.shape(frequency_hz) \
            or not numpy.allclose(result.f, frequency_hz, rtol=1e-9, atol=0):
        return "its frequencies differ"
    error = numpy.abs(result.s - numpy.asarray(s))
    if error.max() > tolerance:
        point, row, column = numpy.unravel_index(numpy.argmax(error), error.shape)
        return (f"{parameter_name(row, column)} at {result.f[point] / 1e9:g} GHz differs "
                f"by {error.max():.3g}")
    return None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment(environ=os.environ):
    missing = [name for name in ENVIRON if not environ.get(name)]
    if missing:
        raise AcskError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: environ[name] for name in ENVIRON}


def comments(design_path, corner, state):
    on = {"tx": "TX", "rx": "RX"}[state]
    return "\n".join([
        f"{touchstone_name(corner, state)}: E-band SPDT of {design_path}, {on} path on, "
        f"corner {corner}",
        "port 1 ANT, port 2 TX, port 3 RX, each 50 Ohm",
        "three .ac runs on the extracted branch cells and build/lines.spice, "
        "converted with scikit-rf",
        "generated by duris acsk under signoff; do not edit"])


def run(design_path, deck_path, limits_path, env):
    design = design_file.load(design_path)
    band = size.band_frequencies(design)
    limit = read_limit(limits_path)
    try:
        text = Path(deck_path).read_text()
    except OSError as error:
        raise AcskError(f"cannot read {deck_path}: {error}") from None
    deck = read_sp_deck(text)
    corner, folder = env["SIGNOFF_CORNER"], Path(env["SIGNOFF_DIR"])

    sp_folder, ac_folder = folder / "sp", folder / "ac"
    simulate(sp_run_deck(text, f"acsk .sp run, {corner}", env["SIGNOFF_HEADER"],
                         env["SIGNOFF_NETLIST"]), sp_folder)
    simulate(ac_deck(deck, f"acsk .ac runs, {corner}", env["SIGNOFF_HEADER"],
                     env["SIGNOFF_NETLIST"]), ac_folder)

    z0 = [port.z0 for port in deck.ports]
    sp_runs, ac_runs, by_state, files = {}, {}, {}, {}
    for state in STATES:
        sp_runs[state] = read_sp_state(sp_folder, state)
        frequency, voltages, currents = read_ac_state(ac_folder, deck.ports, state)
        s = s_from_runs(voltages, currents, z0)
        ac_runs[state] = (frequency, s)
        at_band = [sp_figures.point_index(frequency, point, f".ac runs, {state} on")
                   for point in band]
        by_state[state] = sp_figures.matrix_figures(s[at_band], state)

        written = write_touchstone(network(frequency, s, z0, touchstone_name(corner, state),
                                           comments(design_path, corner, state)), folder)
        mismatch = matches(read_touchstone(written), frequency, s)
        if mismatch:
            raise AcskError(f"{written} read back: {mismatch}")
        files[state] = str(written)

    worst = sp_figures.worst(by_state, band)
    largest = delta(sp_runs, ac_runs, band)
    turned = phase_delta(sp_runs, ac_runs, band)
    result = {"corner": corner, "frequency_hz": [float(point) for point in band],
              "worst": {figure: {"db": value, "frequency_hz": frequency, "state": state}
                        for figure, (value, frequency, state) in worst.items()},
              "delta": largest, "phase": turned, "limit_db": limit, "touchstone": files}
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris acsk")
    parser.add_argument("design")
    parser.add_argument("--deck", default=SP_DECK)
    parser.add_argument("--limits", default="signoff/spdt.limits.toml")
    args = parser.parse_args(argv)
    try:
        result = run(args.design, args.deck, args.limits, environment())
    except (AcskError, sp_figures.SpError, size.SizeError, design_file.DesignError,
            kit.KitError) as error:
        print(f"acsk: {error}", file=sys.stderr)
        return 1

    for figure, name in sp_figures.PRINTED.items():
        point = result["worst"][figure]
        print(f"{name} = {point['db']:.4f}")
        print(f"  at {point['frequency_hz'] / 1e9:g} GHz, {point['state']} on")
    largest = result["delta"]
    print(f"delta_db = {largest['db']:.6g}")
    print(f"  largest in {largest['parameter']} at {largest['frequency_hz'] / 1e9:g} GHz, "
          f"{largest['state']} on: {largest['sp_db']:.6f} dB by .sp, "
          f"{largest['ac_db']:.6f} dB by .ac")
    verdict = "within" if within(largest, result["limit_db"]) else "past"
    print(f"  {verdict} the {result['limit_db']:g} dB of sp_skrf_agreement")
    turned = result["phase"]
    print(f"delta_deg = {turned['deg']:.6g}")
    print(f"  largest in {turned['parameter']} at {turned['frequency_hz'] / 1e9:g} GHz, "
          f"{turned['state']} on, with no row of its own")
    for state, path in result["touchstone"].items():
        print(f"  wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
