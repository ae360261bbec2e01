# ==============================================================================
# wiring.py  drain wiring of the unit against its Coff
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import design as design_file
from . import kit

CELL          = "duris_unit"
DRAIN         = "d"
GROUND        = ("gnd", "0")
FREQUENCY_HZ  = 78e9
CORNER        = "tt"
MARKER        = "coff_f"
TIMEOUT_S     = 300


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
# Extracted netlist
# ------------------------------------------------------------------------------

@dataclass
class DrainLoad:
    path: Path
    by_net: dict = field(default_factory=dict)

    @property
    def ground_f(self):
        return sum(value for net, value in self.by_net.items() if net in GROUND)

    @property
    def other_f(self):
        return sum(value for net, value in self.by_net.items() if net not in GROUND)

    @property
    def total_f(self):
        return sum(self.by_net.values())


def _logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def drain_load(path, cell=CELL, drain=DRAIN):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: extracted netlist is missing")
    text = path.read_text()
    if not text.strip():
        raise WiringError(f"{path}: extracted netlist is empty")
    lines = _logical_lines(text)

    # cell body, or the whole file when it holds no subcircuit
    defined = {line.split()[1].lower() for _, line in lines
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if defined and cell.lower() not in defined:
        raise WiringError(f"{path}: no .subckt {cell}")
    inside = not defined
    body = []
    for number, line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head == ".ends":
            inside = not defined
        elif inside and words:
            body.append((number, words))

    # Instances of subcircuits from this file would hide capacitors in
    # another body, so only a flat cell is accepted.
    for number, words in body:
        if words[0][:1].lower() == "x":
            model = next((w for w in reversed(words) if "=" not in w), "")
            if model.lower() in defined:
                raise WiringError(f"{path}:{number}: {cell} is not flat, it places {model}")

    load = DrainLoad(path=path)
    drain = drain.lower()
    for number, words in body:
        if words[0][:1].lower() != "c":
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: capacitor line is not 'name node node value'")
        name, first, second, value = words
        try:
            farads = parse_value(value)
        except ValueError as error:
            raise WiringError(f"{path}:{number}: {name}: {error}") from None
        if farads < 0:
            raise WiringError(f"{path}:{number}: {name} is negative ({value})")
        first, second = first.lower(), second.lower()
        if first == second or drain not in (first, second):
            continue
        other = second if first == drain else first
        load.by_net[other] = load.by_net.get(other, 0.0) + farads

    if not load.by_net:
        raise WiringError(f"{path}: no capacitor on net {drain}")
    return load


def extract(config, out_dir, cell=CELL):
    tool = shutil.which("signoff")
    if tool is None:
        raise WiringError("signoff is not on PATH")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}.spice"
    netlist.unlink(missing_ok=True)

    command = [tool, "extract", str(config), cell, "--to", str(out_dir)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WiringError(f"signoff extract timed out after {TIMEOUT_S} s") from None
    if done.returncode != 0:
        message = (done.stdout + done.stderr).strip()
        raise WiringError(f"signoff extract exited {done.returncode}: {message}")
    if not netlist.is_file():
        raise WiringError(f"signoff extract wrote no {netlist}")
    return netlist


# ------------------------------------------------------------------------------
# Coff bench
# ------------------------------------------------------------------------------

BENCH = """\
* {title}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ

{body}

Vctrl ctrl 0 dc 0
Vd    d    0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let {marker} = imag(-i(vd)) / (2 * pi * real(frequency))
print {marker}
.endc
.end
"""


# Take the schematic from the sign-off configuration, so the bench simulates
# the same netlist the extraction is compared against.
def schematic_path(config, cell=CELL):
    try:
        settings = tomllib.loads(Path(config).read_text())
        pattern = settings["library"]["schematic"]
    except FileNotFoundError:
        raise WiringError(f"{config}: no such sign-off configuration") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise WiringError(f"{config}: no readable library.schematic ({error})") from None
    return Path(os.path.expandvars(pattern.replace("{cell}", cell)))


def unit_body(schematic, cell=CELL):
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise WiringError(f"{schematic}: schematic netlist is missing, compile the design first")
    return f".include {schematic}\nX1 d ctrl 0 {cell}"


def bench(body, title=f"{CELL} Coff at 78 GHz"):
    return BENCH.format(title=title, body=body.strip(), frequency=FREQUENCY_HZ, marker=MARKER)


def read_coff(output, returncode=0):
    errors = [line.strip() for line in output.splitlines() if "error" in line.lower()]
    if errors:
        raise WiringError(f"ngspice reported an error: {errors[0]}")
    if returncode != 0:
        raise WiringError(f"ngspice exited {returncode}")

    pattern = re.compile(rf"^\s*{MARKER}\s*=\s*(.*?)\s*$")
    found = [match.group(1) for match in map(pattern.match, output.splitlines()) if match]
    if not found:
        raise WiringError(f"ngspice output has no '{MARKER} =' line")
    if len(found) > 1:
        raise WiringError(f"ngspice output has {len(found)} '{MARKER} =' lines")
    try:
        coff = float(found[0])
    except ValueError:
        raise WiringError(f"ngspice printed a garbled {MARKER}: {found[0]!r}") from None
    if not math.isfinite(coff) or coff <= 0:
        raise WiringError(f"Coff of {found[0]} F is not positive")
    return coff


def measure_coff(body, run_dir):
    tool = shutil.which("ngspice")
    if tool is None:
        raise WiringError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")
    deck = run_dir / "coff.cir"
    deck.write_text(bench(body))

    environment = dict(os.environ, PDK=kit.KIT)
    try:
        done = subprocess.run([tool, "-b", deck.name], cwd=run_dir, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WiringError(f"ngspice timed out after {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    (run_dir / "coff.out").write_text(output)
    return read_coff(output, done.returncode)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def judge(total_f, ground_f, coff_f, budget_pct):
    if not math.isfinite(coff_f) or coff_f <= 0:
        raise WiringError(f"Coff of {coff_f} F is not positive")
    share_pct = 100 * total_f / coff_f
    return {
        "c_d_gnd_f":      ground_f,
        "c_d_total_f":    total_f,
        "coff_f":         coff_f,
        "share_pct":      share_pct,
        "share_gnd_pct":  100 * ground_f / coff_f,
        "budget_pct":     budget_pct,
        "pass":           share_pct <= budget_pct,
    }


def table(result):
    femto = 1e15
    rows = [
        ("C(d,gnd)",   f"{result['c_d_gnd_f'] * femto:8.3f} fF", f"{result['share_gnd_pct']:7.2f} %"),
        ("C(d,other)", f"{result['c_d_other_f'] * femto:8.3f} fF", ""),
        ("C(d) total", f"{result['c_d_total_f'] * femto:8.3f} fF", f"{result['share_pct']:7.2f} %"),
        ("Coff",       f"{result['coff_f'] * femto:8.3f} fF", ""),
        ("budget",     "",                                    f"{result['budget_pct']:7.2f} %"),
    ]
    lines = [f"{result['cell']} drain wiring, {result['corner']}, {FREQUENCY_HZ / 1e9:g} GHz"]
    lines += [f"  {name:<12}{value:>12}{share:>11}".rstrip() for name, value, share in rows]
    lines.append("  PASS" if result["pass"] else "  FAIL  wiring share is over budget")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris wiring")
    parser.add_argument("design")
    parser.add_argument("--signoff", default="signoff/spdt.toml")
    parser.add_argument("--out", default="build/unit")
    args = parser.parse_args(argv)

    out = Path(args.out)
    report = out / "wiring.json"
    run_dir = out / "wiring"
    out.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    try:
        design = design_file.load(args.design)
        budget_pct = design["budget.unit_wiring_pct"]
        netlist = extract(args.signoff, run_dir / "extracted")
        load = drain_load(netlist)
        coff = measure_coff(unit_body(schematic_path(args.signoff)), run_dir / "coff")
        result = {
            "design":       design.name,
            "cell":         CELL,
            "corner":       CORNER,
            "frequency_hz": FREQUENCY_HZ,
            "extracted":    str(netlist),
            "c_d_by_net_f": load.by_net,
            "c_d_other_f":  load.other_f,
            **judge(load.total_f, load.ground_f, coff, budget_pct),
        }
    except (WiringError, design_file.DesignError, kit.KitError) as error:
        report.write_text(json.dumps({"cell": CELL, "pass": False, "error": str(error)}, indent=2) + "\n")
        print(f"wiring: {error}", file=sys.stderr)
        return 2

    report.write_text(json.dumps(result, indent=2) + "\n")
    print(table(result))
    return 0 if result["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
