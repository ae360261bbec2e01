# ==============================================================================
# rfmode.py  rfmode=1 on every simulated switch finger
# ==============================================================================

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, wiring

DEVICE = "sg13_lv_nmos"
SHOWN  = 5
MODELS = Path("libs.tech") / "ngspice" / "models"

# Past any of these, ngspice reads the rest of the line as a comment, so an
# rfmode=1 written there does not reach the device.
INLINE_COMMENT = re.compile(r"(;|(?:^|\s)\$|(?:^|\s)//).*$")
SUBCKT         = re.compile(r"(?i)^\.subckt\s+(\S+)")
DEFINITION     = re.compile(r"(?i)^\s*\.subckt\s+(\S+)", re.MULTILINE)


class RfmodeError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name:   str
    model:  str
    rfmode: tuple
    line:   int


@dataclass
class Netlist:
    path:    Path
    view:    str
    subckts: dict    # lower-case name: instances, in line order
    top:     list    # instances outside every subcircuit


@dataclass(frozen=True)
class Finger:
    name:   str
    reason: str      # empty when the finger carries rfmode=1


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

def _statements(path):
    """Numbered statements of a netlist, continuation lines joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RfmodeError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RfmodeError(f"{path}: cannot be read ({error})") from None

    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise RfmodeError(f"{path}:{number}: continuation line with no statement "
                                  "before it")
            first, joined = statements[-1]
            statements[-1] = (first, f"{joined} {line[1:].strip()}")
        else:
            statements.append((number, line))
    return statements


def _instance(path, number, statement):
    words = re.sub(r"\s*=\s*", "=", statement).split()
    given = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, parameters = words[:given], words[given:]
    if len(positional) < 3:
        raise RfmodeError(f"{path}:{number}: instance {words[0]} has no nodes and model")
    stray = [word for word in parameters if "=" not in word]
    if stray:
        raise RfmodeError(f"{path}:{number}: instance {words[0]} has {stray[0]!r} "
                          "among its parameters")
    values = []
    for word in parameters:
        key, _, value = word.partition("=")
        if not key or not value:
            raise RfmodeError(f"{path}:{number}: instance {words[0]} has a parameter "
                              f"{word!r}")
        if key.lower() == "rfmode":
            values.append(value)
    model = positional[-1].lower()
    if model == DEVICE and len(positional) != 6:
        raise RfmodeError(f"{path}:{number}: {DEVICE} {words[0]} has "
                          f"{len(positional) - 2} nodes, not 4")
    return Instance(words[0], model, tuple(values), number)


def read_netlist(path, view="given"):
    path = Path(path)
    subckts = {}
    top = []
    current = None
    for number, statement in _statements(path):
        head = statement.split()[0].lower()
        if head == ".subckt":
            match = SUBCKT.match(statement)
            if not match:
                raise RfmodeError(f"{path}:{number}: .subckt without a name")
            if current is not None:
                raise RfmodeError(f"{path}:{number}: .subckt inside {current}")
            current = match.group(1).lower()
            if current in subckts:
                raise RfmodeError(f"{path}:{number}: {current} is defined twice")
            subckts[current] = []
        elif head == ".ends":
            if current is None:
                raise RfmodeError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif head == ".end":
            break
        elif head in (".include", ".inc", ".lib"):
            raise RfmodeError(f"{path}:{number}: {head} names a netlist that this check "
                              "does not read")
        elif head.startswith("x"):
            instance = _instance(path, number, statement)
            (top if current is None else subckts[current]).append(instance)
        elif not head.startswith(".") and re.search(rf"(?i)\b{DEVICE}\b", statement):
            raise RfmodeError(f"{path}:{number}: {DEVICE} on a {head[:1].upper()} line, "
                              "not an X line")
    if current is not None:
        raise RfmodeError(f"{path}: {current} has no .ends")
    return Netlist(path, view, subckts, top)


def kit_devices():
    """Lower-case names of the kit's ngspice subcircuits."""
    folder = kit.kit_root() / MODELS
    names = set()
    for library in sorted(folder.glob("*.lib")):
        try:
            text = library.read_text(errors="replace")
        except OSError as error:
            raise RfmodeError(f"{library}: cannot be read ({error})") from None
        names.update(name.lower() for name in DEFINITION.findall(text))
    if DEVICE not in names:
        raise RfmodeError(f"{folder}: the kit's models define no {DEVICE}")
    return names


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def carried(instance):
    """Empty when the instance carries rfmode=1, else what it carries."""
    if not instance.rfmode:
        return "no rfmode"
    numbers = set()
    for value in instance.rfmode:
        try:
            numbers.add(wiring.parse_value(value))
        except ValueError:
            return f"rfmode={value}"
    if len(numbers) > 1:
        return " ".join(f"rfmode={value}" for value in instance.rfmode)
    if numbers != {1.0}:
        return f"rfmode={instance.rfmode[0]}"
    return ""


def fingers(netlist, devices, library=None):
    """Every sg13_lv_nmos that the netlist's top cells place, each named by its
    instance path. Subcircuits are looked up in the netlist, then in library."""
    library = library or {}
    found = []

    def body_of(instance, owner):
        if instance.model in owner.subckts:
            return instance.model, owner
        if instance.model in library:
            return instance.model, library[instance.model]
        if instance.model in devices:
            return None, None
        raise RfmodeError(f"{owner.path}:{instance.line}: {instance.name} places "
                          f"{instance.model!r}, which is no subcircuit of the netlist, "
                          "the schematics or the kit")

    def walk(instances, owner, prefix, seen):
        for instance in instances:
            if instance.model == DEVICE:
                found.append(Finger(prefix + instance.name, carried(instance)))
                continue
            name, home = body_of(instance, owner)
            if name is None:
                continue
            if name in seen:
                raise RfmodeError(f"{home.path}: {name} places itself")
            walk(home.subckts[name], home, f"{prefix}{instance.name}/", seen | {name})

    # top cells are the subcircuits that no other one of the netlist places
    used = {instance.model for body in netlist.subckts.values() for instance in body}
    walk(netlist.top, netlist, "", frozenset())
    for name, body in netlist.subckts.items():
        if name not in used:
            walk(body, netlist, "", frozenset({name}))
    return found


def library_of(netlists):
    """Subcircuit name to the netlist that defines it, over a set of netlists."""
    library = {}
    for netlist in netlists:
        for name in netlist.subckts:
            if name in library:
                raise RfmodeError(f"{name} is defined in both {library[name].path} and "
                                  f"{netlist.path}")
            library[name] = netlist
    return library


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def _shown(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def count(netlists, devices, library=None):
    """Rows of the check, one a netlist, in the order given."""
    rows = []
    for netlist in netlists:
        found = fingers(netlist, devices, library if netlist.view == "schematic" else None)
        if not found:
            raise RfmodeError(f"{netlist.path}: holds no {DEVICE}")
        rows.append({
            "netlist": _shown(netlist.path),
            "view":    netlist.view,
            "fingers": len(found),
            "rfmode":  sum(1 for finger in found if not finger.reason),
            "missing": [{"instance": finger.name, "carries": finger.reason}
                        for finger in found if finger.reason],
        })
    return rows


def verdict(rows):
    total = sum(row["fingers"] for row in rows)
    good = sum(row["rfmode"] for row in rows)
    summary = f"{good} of {total} fingers in {len(rows)} netlists"
    if good == total:
        return "PASS", f"rfmode: PASS, {summary}"
    misses = [f"{row['netlist']} {miss['instance']} ({miss['carries']})"
              for row in rows for miss in row["missing"]]
    named = ", ".join(misses[:SHOWN])
    if len(misses) > SHOWN:
        named += f" and {len(misses) - SHOWN} more"
    return "FAIL", f"rfmode: FAIL, {summary} carry rfmode=1, missing on {named}"


def _write(out, record):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "rfmode.json").write_text(json.dumps(record, indent=2) + "\n")


def judge(netlists, out, config=None):
    """Print a row a netlist and the verdict, and write OUT/rfmode.json; the exit
    status. netlists holds (path, view) pairs, and the schematic ones also
    serve as the library of the others' subcircuits."""
    try:
        devices = kit_devices()
        read = [read_netlist(path, view) for path, view in netlists]
        library = library_of([netlist for netlist in read if netlist.view == "schematic"])
        rows = count(read, devices, library)
    except (RfmodeError, kit.KitError) as error:
        return _cannot_run(out, config, error)

    status, line = verdict(rows)
    width = max(len(row["netlist"]) for row in rows)
    for row in rows:
        print(f"{row['netlist']:<{width}}  {row['fingers']:>4} fingers  "
              f"{row['rfmode']:>4} rfmode=1")
    print(line)
    try:
        _write(out, {"config": config, "verdict": status,
                     "fingers": sum(row["fingers"] for row in rows),
                     "rfmode": sum(row["rfmode"] for row in rows), "netlists": rows})
    except OSError as error:
        return _cannot_run(None, config, f"{out}: {error}")
    return 0 if status == "PASS" else 1


def _cannot_run(out, config, error):
    print(f"rfmode: ERROR, {error}")
    if out is not None:
        try:
            _write(out, {"config": config, "verdict": "ERROR", "error": str(error)})
        except OSError:
            pass
    return 2


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def library_cells(config):
    """Cells and schematic paths of the sign-off configuration's [library]."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except FileNotFoundError:
        raise RfmodeError(f"{config}: no such sign-off configuration") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RfmodeError(f"{config}: {error}") from None
    library = settings.get("library")
    if not isinstance(library, dict):
        raise RfmodeError(f"{config}: no [library] table")
    cells = library.get("cells")
    schematic = library.get("schematic")
    if not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise RfmodeError(f"{config}: [library] cells is not a list of cell names")
    if not cells:
        raise RfmodeError(f"{config}: [library] lists no cells")
    if len(set(cells)) != len(cells):
        raise RfmodeError(f"{config}: [library] lists a cell twice")
    if not isinstance(schematic, str) or "{cell}" not in schematic:
        raise RfmodeError(f"{config}: [library] schematic is not a path with {{cell}}")
    return cells, [Path(schematic.replace("{cell}", cell)) for cell in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris rfmode")
    parser.add_argument("config")
    parser.add_argument("--netlist", action="append", default=[])
    parser.add_argument("--out", default="build/rfmode")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        cells, schematics = library_cells(args.config)
        extracted = wiring.signoff_extract(args.config, cells, out / "signoff", jobs=1)
    except (RfmodeError, wiring.WiringError) as error:
        return _cannot_run(out, args.config, error)

    netlists = [(extracted[cell], "extracted") for cell in cells]
    netlists += [(path, "schematic") for path in schematics]
    netlists += [(path, "given") for path in args.netlist]
    return judge(netlists, out, config=args.config)


if __name__ == "__main__":
    sys.exit(main())
