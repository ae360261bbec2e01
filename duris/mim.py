# ==============================================================================
# mim.py  cap_rfcmim stub end and DC block from ngspice
# ==============================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, wiring

CAPACITOR_LIBRARIES = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
SIGNOFF_CORNERS     = ("tt", "ss", "ff")
SIDE_RANGE_UM       = (7.0, 75.0)
WFEED_UM            = 2.0
FEED_MARGIN_UM      = 1.2
EVEN_SPACING        = 1e-9
FREQUENCY_MATCH     = 1e-9

# printed vector, matrix entry (None for the stub end)
PRINTED = (
    ("z",   None),
    ("y11", (0, 0)),
    ("y21", (1, 0)),
    ("y12", (0, 1)),
    ("y22", (1, 1)),
)


class MimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CapacitorCorner:
    name: str
    capacitors: str
    temp_c: float


def corner_capacitors(limits_path):
    """Capacitor library and temperature of each sign-off corner of the limits file."""
    path = Path(limits_path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MimError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise MimError(f"{path}: {error}") from None

    corners = {}
    for entry in limits.get("corner", []):
        try:
            name = entry["name"]
            temp_c = float(entry["temp"])
        except (KeyError, TypeError, ValueError) as error:
            raise MimError(f"{path}: corner without a readable {error}") from None
        cap = entry.get("cap")
        if cap not in CAPACITOR_LIBRARIES:
            raise MimError(f"{path}: corner {name} has cap = {cap!r}")
        if not math.isfinite(temp_c):
            raise MimError(f"{path}: corner {name} has temp = {temp_c}")
        corners[name] = CapacitorCorner(name, CAPACITOR_LIBRARIES[cap], temp_c)

    missing = [name for name in SIGNOFF_CORNERS if name not in corners]
    if missing:
        raise MimError(f"{path}: no corner {', '.join(missing)}")
    return corners


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DECK = """\
* {title}
.lib cornerCAP.lib {capacitors}
.temp {temp:g}

* stub end, PLUS to ground
Xend    end   0     0  cap_rfcmim {size}
Vend    end   0     dc 0 ac 1

* DC block, Y column of PLUS
Xplus   plus1 minus1 0 cap_rfcmim {size}
Vplus1  plus1 0     dc 0 ac 1
Vminus1 minus1 0    dc 0

* DC block, Y column of MINUS
Xminus  plus2 minus2 0 cap_rfcmim {size}
Vplus2  plus2 0     dc 0
Vminus2 minus2 0    dc 0 ac 1

.control
set num_threads=1
set numdgt=12
{analyses}
.endc
.end
"""

# Each quantity goes to its own two-column print, so no table is wider than
# ngspice's 80 columns and split across several.
RESULTS = """\
let z_re   = real(-1 / i(vend))
let z_im   = imag(-1 / i(vend))
let y11_re = real(-i(vplus1))
let y11_im = imag(-i(vplus1))
let y21_re = real(-i(vminus1))
let y21_im = imag(-i(vminus1))
let y12_re = real(-i(vplus2))
let y12_im = imag(-i(vplus2))
let y22_re = real(-i(vminus2))
let y22_im = imag(-i(vminus2))
print col z_re z_im
print col y11_re y11_im
print col y21_re y21_im
print col y12_re y12_im
print col y22_re y22_im"""


def _frequencies(frequencies_hz):
    try:
        frequencies = np.array(frequencies_hz, dtype=float).reshape(-1)
    except (TypeError, ValueError):
        raise MimError(f"{frequencies_hz!r} is not a list of frequencies") from None
    if frequencies.size == 0:
        raise MimError("no frequency was asked for")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MimError(f"frequencies must be positive and finite, not {frequencies.tolist()}")
    if np.any(np.diff(frequencies) <= 0):
        raise MimError("frequencies must rise strictly")
    return frequencies


def evenly_spaced(frequencies):
    if len(frequencies) < 3:
        return True
    step = (frequencies[-1] - frequencies[0]) / (len(frequencies) - 1)
    return bool(np.all(np.abs(np.diff(frequencies) - step) <= EVEN_SPACING * step))


def analyses(frequencies):
    """One ac lin sweep for evenly spaced frequencies, otherwise one ac run a frequency."""
    if evenly_spaced(frequencies):
        sweeps = [(len(frequencies), frequencies[0], frequencies[-1])]
    else:
        sweeps = [(1, frequency, frequency) for frequency in frequencies]
    return "\n".join(f"ac lin {count} {start:.15g} {stop:.15g}\n{RESULTS}"
                     for count, start, stop in sweeps)


def deck(side_um, capacitors, temp_c, frequencies_hz, title, wfeed_um=WFEED_UM):
    """Stub end and DC block of a square cap_rfcmim of side_um, over frequencies_hz."""
    low, high = SIDE_RANGE_UM
    if not low <= side_um <= high:
        raise MimError(f"a {side_um:g} um plate is outside the model's {low:g} to {high:g} um")
    if not 1.0 <= wfeed_um <= side_um - FEED_MARGIN_UM:
        raise MimError(f"a {wfeed_um:g} um feed does not fit a {side_um:g} um plate")
    if capacitors not in CAPACITOR_LIBRARIES.values():
        raise MimError(f"{capacitors!r} is not a capacitor library of cornerCAP.lib")
    if not math.isfinite(temp_c):
        raise MimError(f"temperature {temp_c!r} is not finite")
    if "\n" in title:
        raise MimError("the title must be one line")

    frequencies = _frequencies(frequencies_hz)
    size = f"w={side_um:g}u l={side_um:g}u wfeed={wfeed_um:g}u"
    return DECK.format(title=title, capacitors=capacitors, temp=temp_c, size=size,
                       analyses=analyses(frequencies))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class MimResult:
    frequency_hz: np.ndarray
    z_end: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        count = len(self.frequency_hz)
        if self.z_end.shape != (count,) or self.y.shape != (count, 2, 2):
            raise MimError(f"{count} frequencies with z_end {self.z_end.shape} and y {self.y.shape}")


HEADER = re.compile(r"^Index\s+frequency\s+(\S+(?:\s+\S+)*)\s*$")
ROW    = re.compile(r"^\d+\t")
RULE   = re.compile(r"^-+\s*$")
NUMBER = re.compile(r"^[+-]?\d+(?:\.\d*)?(?:e[+-]?\d+)?$", re.IGNORECASE)


def _tables(text):
    """Rows of every printed table, by vector name, in the order printed."""
    columns = {}
    names = None
    for line in text.splitlines():
        header = HEADER.match(line)
        if header:
            names = header.group(1).split()
            continue
        if names is None or RULE.match(line):
            continue
        if not ROW.match(line):
            names = None
            continue
        fields = line.split()
        if len(fields) != len(names) + 2:
            raise MimError(f"ngspice printed a row of {len(fields)} fields under "
                           f"{' '.join(names)}: {line.strip()!r}")
        # float() alone would take nan, inf and 1_0
        if not all(map(NUMBER.match, fields[1:])):
            raise MimError(f"ngspice printed a garbled row: {line.strip()!r}")
        values = [float(field) for field in fields[1:]]
        if not all(map(math.isfinite, values)):
            raise MimError(f"ngspice printed a row that is not finite: {line.strip()!r}")
        for name, value in zip(names, values[1:]):
            columns.setdefault(name, []).append((values[0], value))
    return columns


def read_output(text, frequencies_hz):
    """Stub end impedance and DC block Y from the printed tables of one run."""
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise MimError(f"ngspice reported an error: {errors[0]}")
    frequencies = _frequencies(frequencies_hz)
    columns = _tables(text)

    values = {}
    for name, _ in PRINTED:
        parts = []
        for part in ("re", "im"):
            key = f"{name}_{part}"
            rows = columns.get(key)
            if not rows:
                raise MimError(f"ngspice printed no table of {key}")
            if len(rows) != len(frequencies):
                raise MimError(f"ngspice printed {len(rows)} rows of {key} "
                               f"for {len(frequencies)} frequencies")
            printed = np.array([frequency for frequency, _ in rows])
            off = np.abs(printed - frequencies) > FREQUENCY_MATCH * frequencies
            if np.any(off):
                index = int(np.argmax(off))
                raise MimError(f"ngspice printed {key} at {printed[index]:.12g} Hz "
                               f"where {frequencies[index]:.12g} Hz was asked")
            parts.append(np.array([value for _, value in rows]))
        values[name] = parts[0] + 1j * parts[1]

    y = np.zeros((len(frequencies), 2, 2), dtype=complex)
    for name, entry in PRINTED:
        if entry is not None:
            y[:, entry[0], entry[1]] = values[name]
    return MimResult(frequencies, values["z"], y)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(side_um, capacitors, temp_c, frequencies_hz, folder, wfeed_um=WFEED_UM):
    """Write and run the deck in folder, which must be the run's own."""
    text = deck(side_um, capacitors, temp_c, frequencies_hz,
                f"cap_rfcmim {side_um:g} um, {capacitors}, {temp_c:g} C", wfeed_um)

    def reader(output, returncode):
        if returncode != 0:
            raise MimError(f"ngspice exited {returncode}")
        return read_output(output, frequencies_hz)

    try:
        return wiring.simulate(text, folder, reader=reader)
    except (wiring.WiringError, kit.KitError) as error:
        raise MimError(str(error)) from None
    except MimError as error:
        raise MimError(f"{folder}: {error}") from None


# ------------------------------------------------------------------------------
# Reactance of the stub end
# ------------------------------------------------------------------------------

# Between two points omega X is taken as linear in omega squared, which is exact
# for a series LC and far closer than linear X over a sweep of tens of GHz.
def _omega_reactance(result):
    omega = 2 * math.pi * result.frequency_hz
    return omega ** 2, omega * result.z_end.imag


def reactance_at(result, frequency_hz):
    """Reactance of the stub end at frequency_hz, inside the sweep."""
    first, last = result.frequency_hz[0], result.frequency_hz[-1]
    if not first <= frequency_hz <= last:
        raise MimError(f"{frequency_hz / 1e9:g} GHz is outside the sweep of "
                       f"{first / 1e9:g} to {last / 1e9:g} GHz")
    squares, products = _omega_reactance(result)
    omega = 2 * math.pi * frequency_hz
    return float(np.interp(omega ** 2, squares, products)) / omega


def series_resonance_hz(result):
    """First frequency of the sweep where the stub end's reactance rises through zero."""
    squares, products = _omega_reactance(result)
    if products[0] == 0:
        return float(result.frequency_hz[0])
    for index in range(len(products) - 1):
        below, above = products[index], products[index + 1]
        if below < 0 <= above:
            share = -below / (above - below)
            square = squares[index] + share * (squares[index + 1] - squares[index])
            return math.sqrt(square) / (2 * math.pi)
    first, last = result.frequency_hz[0], result.frequency_hz[-1]
    raise MimError(f"the stub end's reactance does not rise through zero between "
                   f"{first / 1e9:g} and {last / 1e9:g} GHz")
