# ==============================================================================
# wiring.py  extracted wiring of the unit and arrays at 78 GHz
# ==============================================================================

import argparse
import csv
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_file
from . import kit, magic

CELLS        = ("duris_unit", "duris_array_tx", "duris_array_rx")
UNIT         = "duris_unit"
ARRAYS       = ("duris_array_tx", "duris_array_rx")
FREQUENCY_HZ = 78e9
FIGURES      = ("ron_ohm", "coff_f", "rser_off_ohm")
REACTANCE    = ("xon_ohm",)
TIMEOUT_S    = 600
GENERATOR    = "duris wiring"

# name, sign-off corner of the devices, wiring variant
CORNERS = (
    ("tt",      "tt", "nominal"),
    ("ss",      "ss", "nominal"),
    ("ff",      "ff", "nominal"),
    ("ss_high", "ss", "high"),
    ("ff_low",  "ff", "low"),
)

RESISTOR_LIBRARIES = {None: "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}


class WiringError(Exception):
    pass


# ------------------------------------------------------------------------------
# SPICE values
# ------------------------------------------------------------------------------

SCALES = {
    "meg": 1e6,
    "mil": 25.4e-6,
    "t":   1e12,
    "g":   1e9,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

# A trailing farad unit is accepted (2.5fF, 1e-16F) but no other letters, so
# a garbled value fails instead of being read the lenient SPICE way.
VALUE = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?$",
    re.IGNORECASE,
)


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE value")
    number, scale, _unit = match.groups()
    value = float(number) * (SCALES[scale.lower()] if scale else 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


# ------------------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    resistors: str


@dataclass(frozen=True)
class Config:
    path: Path
    schematic: str
    layout: str
    corners: dict

    def schematic_of(self, cell):
        return Path(os.path.expandvars(self.schematic.replace("{cell}", cell)))

    def layout_of(self, cell):
        return Path(os.path.expandvars(self.layout.replace("{cell}", cell)))


def _toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise WiringError(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"{path}: {error}") from None


def _corner(path, entry):
    try:
        name = entry["name"]
        process = entry["process"]
        vdd = float(entry["vdd"])
        temp = float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise WiringError(f"{path}: corner without a readable {error}") from None
    res = entry.get("res")
    if res not in RESISTOR_LIBRARIES:
        raise WiringError(f"{path}: corner {name} has res = {res!r}")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise WiringError(f"{path}: corner {name} has process {process!r}")
    return Corner(name, process, vdd, temp, RESISTOR_LIBRARIES[res])


def read_limits(path):
    """The limits file that the sign-off configuration includes."""
    settings = _toml(path, "sign-off configuration")
    include = settings.get("include")
    if not isinstance(include, str):
        raise WiringError(f"{path}: no readable include")
    return _toml(include, "limits file")


def read_config(path):
    """Schematic and layout paths from the sign-off configuration, corners from its limits."""
    path = Path(path)
    settings = _toml(path, "sign-off configuration")
    try:
        schematic = settings["library"]["schematic"]
        layout = settings["library"]["layout"]
        include = settings["include"]
    except (KeyError, TypeError) as error:
        raise WiringError(f"{path}: no readable {error}") from None
    limits = _toml(include, "limits file")
    corners = {}
    for entry in limits.get("corner", []):
        corner = _corner(include, entry)
        corners[corner.name] = corner
    for _, device_corner, _ in CORNERS:
        if device_corner not in corners:
            raise WiringError(f"{include}: no corner {device_corner}")
    return Config(path, schematic, layout, corners)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

BENCH_HEAD = """\
* {title}
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib {resistors}
{includes}
.temp {temp:g}
"""

BENCH = """
X1 d ctrl 0 {cell}
Vctrl ctrl 0 dc {vdd:g}
Vd    d    0 dc 0 ac 1

.control
set num_threads=1
* twelve digits, so that a last-digit change from the extractor's element order
* stays far below the four digits of the tables
set numdgt=12
ac lin 1 {frequency:g} {frequency:g}
let ron_ohm = real(1 / (-i(vd)))
let xon_ohm = imag(1 / (-i(vd)))
print ron_ohm xon_ohm
alter vctrl dc = 0
ac lin 1 {frequency:g} {frequency:g}
let y_off = -i(vd)
let coff_f = imag(y_off) / (2 * pi * real(frequency))
let rser_off_ohm = real(1 / y_off)
print coff_f rser_off_ohm
.endc
.end
"""


def _include_lines(includes):
    lines = []
    for include in includes:
        include = Path(include)
        if not include.is_file():
            raise WiringError(f"{include}: netlist is missing")
        lines.append(f".include {include.resolve()}")
    return "\n".join(lines)


def bench(cell, includes, corner, title):
    head = BENCH_HEAD.format(title=title, process=corner.process, resistors=corner.resistors,
                             includes=_include_lines(includes), temp=corner.temp)
    return head + BENCH.format(cell=cell, vdd=corner.vdd, frequency=FREQUENCY_HZ)


def bench_under(header, cell, includes, vdd, title):
    """The same bench under a sign-off header, which holds the corner's models,
    temperature and supply."""
    head = f"* {title}\n{_include_lines([header])}\n{_include_lines(includes)}\n"
    return head + BENCH.format(cell=cell, vdd=vdd, frequency=FREQUENCY_HZ)


def read_printed(output, names, returncode=0):
    """Each of names from one 'name = value' line of an ngspice run, which must be clean."""
    errors = [line.strip() for line in output.splitlines() if "error" in line.lower()]
    if errors:
        raise WiringError(f"ngspice reported an error: {errors[0]}")
    if returncode != 0:
        raise WiringError(f"ngspice exited {returncode}")

    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{name}\s*=\s*(.*?)\s*$")
        found = [match.group(1) for match in map(pattern.match, output.splitlines()) if match]
        if not found:
            raise WiringError(f"ngspice output has no '{name} =' line")
        if len(found) > 1:
            raise WiringError(f"ngspice output has {len(found)} '{name} =' lines")
        try:
            value = float(found[0])
        except ValueError:
            raise WiringError(f"ngspice printed a garbled {name}: {found[0]!r}") from None
        if not math.isfinite(value):
            raise WiringError(f"{name} of {found[0]} is not finite")
        figures[name] = value
    return figures


def read_figures(output, returncode=0):
    printed = read_printed(output, FIGURES + REACTANCE, returncode)
    for name in FIGURES:
        if printed[name] <= 0:
            raise WiringError(f"{name} of {printed[name]!r} is not positive")
    return printed


def simulate(deck, folder, reader=read_figures):
    tool = shutil.which("ngspice")
    if tool is None:
        raise WiringError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "bench.cir").write_text(deck)

    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([tool, "-b", "bench.cir"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT_S,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise WiringError(f"ngspice timed out after {TIMEOUT_S} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "bench.out").write_text(output)
    try:
        return reader(output, done.returncode)
    except WiringError as error:
        raise WiringError(f"{folder}: {error}") from None


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

def local_config(cells):
    """Sign-off configuration for cells drawn into gds/ and cells/ of one folder."""
    listed = ", ".join(f'"{cell}"' for cell in cells)
    text = ('kind = "analog"\nkit  = "ihp-sg13g2"\n\n[library]\n'
            f'cells      = [{listed}]\nlayout     = "gds/{{cell}}.gds"\n'
            'schematic  = "cells/{cell}.spice"\nparasitics = "rc"\n')
    for cell in cells:
        text += f'\n[[cell]]\nname  = "{cell}"\nports = "d ctrl gnd"\n'
    return text


def signoff_extract(config, cells, folder, jobs=1, root=None):
    """Netlists of cells under folder/netlists; root is the project root the config names."""
    tool = shutil.which("signoff")
    if tool is None:
        raise WiringError("signoff is not on PATH")
    folder = Path(folder).resolve()
    netlists = {cell: folder / "netlists" / f"{cell}.spice" for cell in cells}
    for netlist in netlists.values():
        netlist.unlink(missing_ok=True)

    command = [tool, "extract", str(config), *cells, "-j", str(jobs),
               "--out", str(folder / "log"), "--to", str(folder / "netlists")]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise WiringError(f"signoff extract timed out after {TIMEOUT_S} s") from None
    if done.returncode != 0:
        message = (done.stdout + done.stderr).strip()
        raise WiringError(f"signoff extract exited {done.returncode}: {message}")
    for netlist in netlists.values():
        if not netlist.is_file():
            raise WiringError(f"signoff extract wrote no {netlist}")
    return netlists


RFMODE = re.compile(r"(?i)^rfmode=")


def set_rfmode(text, value, require=None):
    """The netlist with rfmode=value on every sg13_lv_nmos line. With require,
    every such line must already carry rfmode=require."""
    lines, fingers = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x" and "sg13_lv_nmos" in (w.lower() for w in words):
            fingers += 1
            given = [w.split("=", 1)[1] for w in words if RFMODE.match(w)]
            if require is not None and given != [str(require)]:
                raise WiringError(f"a finger without rfmode={require}: {line.strip()}")
            line = " ".join([w for w in words if not RFMODE.match(w)] + [f"rfmode={value}"])
        lines.append(line)
    if not fingers:
        raise WiringError("a netlist without sg13_lv_nmos")
    return "\n".join(lines) + "\n"


def without_names(source, target, ports=magic.PORTS):
    """A copy of a layout whose top cell keeps only its port labels."""
    import klayout.db as db

    try:
        layout = magic.read_layout(source)
    except magic.MagicError as error:
        raise WiringError(str(error)) from None
    top = layout.top_cell()
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for text in list(shapes.each(db.Shapes.STexts)):
            if text.text.string not in ports:
                shapes.erase(text)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return target


# signoff's rc extraction spreads the first extraction's capacitance over the
# pieces of each net in the order of the pieces' names, which Magic numbers
# afresh in each run. With the arrays' gate labels that gives one of two
# netlists from run to run, so the own measurements extract a copy without
# them, which is repeatable, and write rfmode=1 on every finger themselves.
def repeatable_extract(config, cells, folder, jobs=1):
    """Netlists of cells on the RF model, extracted by signoff from copies of
    their layouts that keep only the port labels."""
    folder = Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    for cell in cells:
        without_names(config.layout_of(cell), folder / "gds" / f"{cell}.gds")
        schematic = config.schematic_of(cell)
        if not schematic.is_file():
            raise WiringError(f"{schematic}: schematic is missing")
        (folder / "cells").mkdir(parents=True, exist_ok=True)
        shutil.copy(schematic, folder / "cells" / f"{cell}.spice")
    (folder / "local.toml").write_text(local_config(cells))
    raw = signoff_extract("local.toml", cells, folder / "raw", jobs=jobs, root=folder)
    netlists = {}
    for cell, path in raw.items():
        try:
            text = set_rfmode(path.read_text(), 1)
        except WiringError as error:
            raise WiringError(f"{path}: {error}") from None
        netlists[cell] = folder / "netlists" / f"{cell}.spice"
        netlists[cell].parent.mkdir(parents=True, exist_ok=True)
        netlists[cell].write_text(text)
    return netlists


def magic_extract(config, flat, cell, variant, temp, folder):
    """Own Magic netlist in a wiring variant, with its resistors at temp (None: as extracted)."""
    scale = 1.0 if temp is None else kit.wiring_scale(temp)
    try:
        raw = magic.extract(flat, cell, variant, folder)
        resistor = magic.gate_resistor(config.schematic_of(UNIT))
        text = magic.simulable(raw.read_text(), cell, resistor, scale)
    except magic.MagicError as error:
        raise WiringError(str(error)) from None
    netlist = Path(folder) / f"{cell}.spice"
    netlist.write_text(text)
    return netlist


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def schematic_includes(config, cell):
    includes = [config.schematic_of(UNIT)]
    if cell != UNIT:
        includes.append(config.schematic_of(cell))
    return includes


def measure(config, out, cells=CELLS, jobs=None):
    """Figures of every run, keyed by (cell, view, device corner)."""
    out = Path(out)
    jobs = jobs or len(os.sched_getaffinity(0))
    corners = config.corners

    netlists = repeatable_extract(config, cells, out / "signoff", jobs=min(jobs, len(cells)))

    # own Magic runs, one nominal and one a variant, at that variant's temperature
    flat = {}
    for cell in cells:
        try:
            flat[cell] = magic.flatten(config.layout_of(cell), cell, out / "magic" / "flat" / f"{cell}.gds")
        except magic.MagicError as error:
            raise WiringError(str(error)) from None
    tasks = [(cell, "nominal", None) for cell in cells]
    for cell in cells:
        for _, device_corner, variant in CORNERS:
            if variant != "nominal":
                tasks.append((cell, variant, corners[device_corner].temp))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        built = pool.map(lambda task: magic_extract(
            config, flat[task[0]], task[0], task[1], task[2], out / "magic" / task[1] / task[0]),
            tasks)
        own = {(cell, variant): netlist for (cell, variant, _), netlist in zip(tasks, built)}

    runs = []
    for cell in cells:
        for name, device_corner, variant in CORNERS:
            corner = corners[device_corner]
            if variant == "nominal":
                runs.append((cell, "schematic", corner, schematic_includes(config, cell)))
                runs.append((cell, "signoff", corner, [netlists[cell]]))
            else:
                runs.append((cell, "magic_nominal", corner, [own[(cell, "nominal")]]))
                runs.append((cell, f"magic_{variant}", corner, [own[(cell, variant)]]))

    def run(job):
        cell, view, corner, includes = job
        deck = bench(cell, includes, corner, f"{cell} wiring, {view}, {corner.name}")
        return simulate(deck, out / "runs" / f"{cell}_{view}_{corner.name}")

    total = len(runs)
    figures = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for count, (job, result) in enumerate(zip(runs, pool.map(run, runs)), start=1):
            cell, view, corner, _ = job
            figures[(cell, view, corner.name)] = result
            print(f"wiring: {count}/{total} {cell} {view} {corner.name}", flush=True)
    return figures


def rows(figures, cells=CELLS):
    """One row a cell and wiring corner, with schematic, extracted and their ratio.

    A corner in the high or low wiring variant is sign-off's nominal extraction
    plus the change that the variant makes in the own Magic extraction, so the
    two extractions' other differences do not enter it.
    """
    table = []
    for cell in cells:
        for name, device_corner, variant in CORNERS:
            schematic = figures[(cell, "schematic", device_corner)]
            extracted = dict(figures[(cell, "signoff", device_corner)])
            if variant != "nominal":
                base = figures[(cell, "magic_nominal", device_corner)]
                changed = figures[(cell, f"magic_{variant}", device_corner)]
                for key in FIGURES + REACTANCE:
                    extracted[key] += changed[key] - base[key]
            row = {"cell": cell, "corner": name, "devices": device_corner, "wiring": variant}
            for key in FIGURES:
                if extracted[key] <= 0:
                    raise WiringError(f"{cell} {name}: {key} is not positive")
                row[f"{key}_schematic"] = schematic[key]
                row[f"{key}_extracted"] = extracted[key]
                row[f"{key}_ratio"] = extracted[key] / schematic[key]
            for key in REACTANCE:
                row[f"{key}_schematic"] = schematic[key]
                row[f"{key}_extracted"] = extracted[key]
            table.append(row)
    return table


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

def over_pct(row, key):
    return 100 * (row[f"{key}_ratio"] - 1)


def worst(table, cells, corner, key):
    """Row of the largest extracted-over-schematic ratio of key among cells at corner."""
    chosen = [row for row in table if row["cell"] in cells and row["corner"] == corner]
    if not chosen:
        raise WiringError(f"no row of {', '.join(cells)} at {corner}")
    return max(chosen, key=lambda row: row[f"{key}_ratio"])


BUDGETS = (
    # key in the design file, pending item, cells, figure, gate
    ("array_coff_pct", "array_coff", ARRAYS,  "coff_f",  True),
    ("array_ron_pct",  "array_ron",  ARRAYS,  "ron_ohm", False),
    ("unit_coff_pct",  "unit_coff",  (UNIT,), "coff_f",  False),
    ("unit_ron_pct",   "unit_ron",   (UNIT,), "ron_ohm", False),
)
PENDING_PREFIX = "duris:wiring:"


def read_pending(path, prefix=PENDING_PREFIX):
    """Items of signoff/pending whose key starts with prefix, the prefix cut off."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no pending list") from None
    keys = set()
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            if key.startswith(prefix):
                if not reason.strip():
                    raise WiringError(f"{path}: {key} has no reason")
                keys.add(key[len(prefix):])
    return keys


def judge(table, budget, pending=frozenset()):
    """Each budget at tt on its worst cell: met, open (missed and listed) or failed.

    A budget that is met while signoff/pending still lists it fails too, so the
    list never holds a stale row.
    """
    known = {item for _, item, _, _, _ in BUDGETS}
    unknown = set(pending) - known
    if unknown:
        raise WiringError(f"signoff/pending lists unknown wiring items: {', '.join(sorted(unknown))}")
    verdicts = []
    for key, item, cells, figure, gate in BUDGETS:
        row = worst(table, cells, "tt", figure)
        over = over_pct(row, figure)
        limit = budget[key]
        met = over <= limit
        listed = item in pending
        state = "stale" if met and listed else "met" if met else "open" if listed else "failed"
        verdicts.append({"budget": item, "cell": row["cell"], "over_pct": over,
                         "limit_pct": limit, "gate": gate, "state": state})
    return {"pass": all(v["state"] in ("met", "open") for v in verdicts), "budgets": verdicts}


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

COLUMNS = [
    ("cell",              "cell",                 None),
    ("corner",            "corner",               None),
    ("devices",           "devices",              None),
    ("wiring",            "wiring",               None),
    ("ron_sch_ohm",       "ron_ohm_schematic",    1),
    ("ron_ext_ohm",       "ron_ohm_extracted",    1),
    ("ron_ratio",         "ron_ohm_ratio",        1),
    ("coff_sch_ff",       "coff_f_schematic",     1e15),
    ("coff_ext_ff",       "coff_f_extracted",     1e15),
    ("coff_ratio",        "coff_f_ratio",         1),
    ("rser_off_sch_ohm",  "rser_off_ohm_schematic", 1),
    ("rser_off_ext_ohm",  "rser_off_ohm_extracted", 1),
    ("rser_off_ratio",    "rser_off_ohm_ratio",   1),
]


def typed_csv(table, columns, header):
    """A generated table under its header line, floats to 4 significant figures."""
    stream = io.StringIO()
    stream.write(f"# {header}; do not edit.\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow([name for name, _ in columns])
    for row in table:
        writer.writerow([f"{float(f'{row[name]:.4g}'):g}" if kind is float else row[name]
                         for name, kind in columns])
    return stream.getvalue()


def read_typed_csv(path, columns, generator, what, error):
    """Rows of a table that typed_csv wrote, each field of its column's type."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: no {what}") from None
    if not lines or not lines[0].startswith(f"# Generated by {generator}"):
        raise error(f"{path}: not a {what} of {generator}")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != [name for name, _ in columns]:
        raise error(f"{path}: columns are {header}")
    table = []
    for number, fields in enumerate(reader, start=3):
        where = f"{path}:{number}"
        if len(fields) != len(columns):
            raise error(f"{where}: {len(fields)} fields, not {len(columns)}")
        row = {"where": where}
        for (name, kind), field in zip(columns, fields):
            try:
                row[name] = kind(field)
            except ValueError:
                raise error(f"{where}: {name} of {field!r} is not a number") from None
            if kind is float and not math.isfinite(row[name]):
                raise error(f"{where}: {name} of {field!r} is not finite")
        table.append(row)
    if not table:
        raise error(f"{path}: no rows")
    return table


def csv_text(table, source):
    stream = io.StringIO()
    stream.write(f"# Generated by {GENERATOR} from {source}; do not edit.\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow([column for column, _, _ in COLUMNS])
    for row in table:
        writer.writerow([row[key] if scale is None else f"{row[key] * scale:.4g}"
                         for _, key, scale in COLUMNS])
    return stream.getvalue()


def text_table(table, verdict):
    lines = [f"wiring at {FREQUENCY_HZ / 1e9:g} GHz, extracted over schematic",
             f"  {'cell':<16}{'corner':<9}{'Ron ohm':>16}{'Coff fF':>18}{'Rs off ohm':>16}"]
    for row in table:
        lines.append(
            f"  {row['cell']:<16}{row['corner']:<9}"
            f"{row['ron_ohm_extracted']:>8.3f}{over_pct(row, 'ron_ohm'):>+7.1f} %"
            f"{row['coff_f_extracted'] * 1e15:>10.2f}{over_pct(row, 'coff_f'):>+7.1f} %"
            f"{row['rser_off_ohm_extracted']:>8.3f}{over_pct(row, 'rser_off_ohm'):>+7.1f} %")
    words = {"met": "met", "open": "OPEN, on signoff/pending",
             "failed": "FAILED, not on signoff/pending", "stale": "FAILED, met but still pending"}
    for check in verdict["budgets"]:
        kind = "gate" if check["gate"] else "target"
        lines.append(f"  {check['budget']:<11}{kind:<8}tt, worst {check['cell']:<15}"
                     f"{check['over_pct']:+6.2f} % against {check['limit_pct']:g} %  "
                     f"{words[check['state']]}")
    lines.append("  PASS" if verdict["pass"] else "  FAIL")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris wiring")
    parser.add_argument("design")
    parser.add_argument("--signoff", default="signoff/spdt.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/wiring")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    out = Path(args.out)
    report = out / "wiring.json"
    table_csv = out / "wiring.csv"
    out.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    table_csv.unlink(missing_ok=True)

    try:
        design = design_file.load(args.design)
        budget = design.values["budget"]
        config = read_config(args.signoff)
        pending = read_pending(args.pending)
        figures = measure(config, out, jobs=args.jobs)
        table = rows(figures)
        verdict = judge(table, budget, pending)
    except (WiringError, design_file.DesignError, kit.KitError) as error:
        report.write_text(json.dumps({"pass": False, "error": str(error)}, indent=2) + "\n")
        print(f"wiring: {error}", file=sys.stderr)
        return 2

    runs = [{"cell": cell, "view": view, "corner": corner, **values}
            for (cell, view, corner), values in figures.items()]
    report.write_text(json.dumps({"design": design.name, "frequency_hz": FREQUENCY_HZ,
                                  "rows": table, **verdict, "runs": runs}, indent=2) + "\n")
    table_csv.write_text(csv_text(table, args.design))
    print(text_table(table, verdict))
    return 0 if verdict["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
