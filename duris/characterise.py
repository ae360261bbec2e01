# ==============================================================================
# characterise.py  switch unit Ron and Coff at every process corner
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_file
from . import canvas, kit, magic, netlist, unit_cell, wiring

UNIT         = "duris_unit"
FREQUENCY_HZ = 78e9
PRIMARY      = ("ron_ohm", "coff_ff", "goff_us")
ONSTATE      = ("ron_rf_ohm", "xon_ohm")
DERIVED      = ("q_off", "ron_coff_fs")
FIGURES      = PRIMARY + ONSTATE + DERIVED
SIGNED       = ("xon_ohm",)
GENERATOR    = "duris characterise"
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")

# device models and forms of the table; the sizer takes the RF model on the
# extracted unit, which Magic gives as one device a finger
MODELS       = tuple(design_file.DEVICE_MODELS)
FORMS        = design_file.DEVICE_FORMS
SIZED_MODEL  = "rf"
EXTRACTED_FORM = "fingers"

# The lone unit's body returns to its one gnd label through the ring, while in
# an array the rings abut and the ground bars hold them. Under the RF model that
# moves Coff by about 4 %, so the unit is also run with every finger's body on
# the gnd port, and the bus model takes the change.
TIED = "tied"

# The deck prints Q and Ron times Coff beside the figures they come from, and
# each must agree with them to its printed precision.
CONSISTENCY = 1e-5
TIMEOUT_S   = 600

# wiring variant taken with each sign-off corner's conditions, beside nominal
WIRING_AT = {device_corner: variant for _, device_corner, variant in wiring.CORNERS
             if variant != "nominal"}


# a WiringError, so that wiring.simulate names the run folder of a failed read
class CharacteriseError(wiring.WiringError):
    pass


# ------------------------------------------------------------------------------
# Corners and conditions
# ------------------------------------------------------------------------------

def kit_processes(kit_name=kit.KIT):
    """Process corners of the kit's cornerMOSlv.lib, in the file's order."""
    path = kit.kit_root(kit_name) / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise CharacteriseError(f"no corner library {path}")
    found = re.findall(r"(?im)^\s*\.lib\s+mos_([a-z]+)\s*$", path.read_text())
    if not found:
        raise CharacteriseError(f"{path} holds no mos_ corner")
    return tuple(dict.fromkeys(name.lower() for name in found))


def check_processes(names, available):
    if not names:
        raise CharacteriseError("no process corner was asked for")
    for name in names:
        if name not in available:
            raise CharacteriseError(f"corner {name!r} is not in cornerMOSlv.lib, "
                                    f"which has {', '.join(available)}")
    if len(set(names)) != len(names):
        raise CharacteriseError(f"a corner is named twice in {', '.join(names)}")


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    temp: float
    vdd: float
    resistors: str
    signoff: bool


def volts_name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def conditions(config_path):
    """Temperature, control level and resistor corner of each sign-off corner, and
    of each extra point that a specification row names with `at`."""
    config = wiring.read_config(config_path)
    limits = wiring.read_limits(config_path)
    found = {name: Condition(name, corner.process, corner.temp, corner.vdd, corner.resistors, True)
             for name, corner in config.corners.items()}

    for spec in limits.get("spec", []):
        at = spec.get("at") or {}
        unknown = set(at) - {"vdd", "temp"}
        if unknown:
            raise CharacteriseError(f"spec {spec.get('name')}: at holds {', '.join(sorted(unknown))}, "
                                    "which the unit bench does not sweep")
        if not at:
            continue
        for corner_name in spec.get("corners", list(config.corners)):
            corner = config.corners.get(corner_name)
            if corner is None:
                raise CharacteriseError(f"spec {spec.get('name')} names corner {corner_name!r}, "
                                        "which the limits do not define")
            volts = at.get("vdd", corner.vdd)
            temps = at.get("temp", corner.temp)
            for vdd in volts if isinstance(volts, list) else [volts]:
                for temp in temps if isinstance(temps, list) else [temps]:
                    name = corner.name
                    if "vdd" in at:
                        name += f"_{volts_name(float(vdd))}"
                    if "temp" in at:
                        name += f"_{float(temp):g}c"
                    found.setdefault(name, Condition(name, corner.process, float(temp), float(vdd),
                                                     corner.resistors, False))
    return list(found.values())


# ------------------------------------------------------------------------------
# Unit variants of the sweeps
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    name: str
    design: design_file.Design

    @property
    def gate_resistor_ohm(self):
        return self.design["gate_resistor.ohms"]

    @property
    def finger_width_um(self):
        return self.design["unit.finger_width_um"]

    @property
    def fingers(self):
        return self.design["unit.fingers"]


def _changed(design, changes):
    values = {table: dict(keys) for table, keys in design.values.items()}
    for dotted, value in changes.items():
        table, key = dotted.rsplit(".", 1)
        values[table][key] = value
    return design_file.Design(design.name, values)


def widened(design, width):
    """The unit with another finger width and the same gate width, its fingers
    counted again and its contact rows scaled with the width."""
    gate = design["unit.finger_width_um"] * design["unit.fingers"]
    fingers = gate / width
    if abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
        raise CharacteriseError(f"a {gate:g} um gate does not split into fingers of {width:g} um")
    scale = width / design["unit.finger_width_um"]
    rows = unit_cell.contact_rows(width)
    changes = {"unit.finger_width_um": width, "unit.fingers": round(fingers)}
    for key in ("unit.drain_contacts", "unit.source_contacts"):
        changes[key] = min(rows, max(1, round(design[key] * scale)))
    return _changed(design, changes)


def resized(design, ohms):
    """The unit with another gate resistor, folded fewer times where its segments
    would fall under the PCell's least length."""
    for bends in range(design["gate_resistor.bends"], -1, -1):
        try:
            kit.rppd_length_um(ohms, design["gate_resistor.width_um"], bends)
        except kit.KitError:
            continue
        return _changed(design, {"gate_resistor.ohms": ohms, "gate_resistor.bends": bends})
    raise CharacteriseError(f"no rppd of {ohms:g} Ohm can be drawn")


def regrouped(design, fingers):
    """The unit with another finger count and the gate resistor scaled to keep its
    product with the gate width, so the off-state Q stays."""
    ohms = design["gate_resistor.ohms"] * design["unit.fingers"] / fingers
    return resized(_changed(design, {"unit.fingers": fingers}), ohms)


def with_model(design, model, form):
    return _changed(design, {"unit.model": model, "unit.netlist_form": form})


def number_name(value):
    return f"{value:g}".replace(".", "p")


def variants(design):
    """The design's own unit first, then one variant for each other swept value."""
    found = [Variant("base", design)]
    for ohms in design["characterise.gate_resistor_ohms"]:
        if ohms != design["gate_resistor.ohms"]:
            found.append(Variant(f"gate_{number_name(ohms)}", resized(design, ohms)))
    for width in design["characterise.finger_widths_um"]:
        if width != design["unit.finger_width_um"]:
            found.append(Variant(f"width_{number_name(width)}", widened(design, width)))
    for fingers in design["characterise.finger_counts"]:
        if fingers != design["unit.fingers"]:
            found.append(Variant(f"fingers_{fingers}", regrouped(design, fingers)))
    names = [variant.name for variant in found]
    if len(set(names)) != len(names):
        raise CharacteriseError(f"a swept value is named twice: {', '.join(names)}")
    return found


# ------------------------------------------------------------------------------
# Points and the runs that make them
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    process: str
    condition: Condition
    view: str
    wiring: str
    variant: Variant
    model: str = SIZED_MODEL
    form: str = EXTRACTED_FORM

    def run(self, source):
        return (self.process, self.condition.name, self.variant.name, self.model, source)

    def sources(self):
        if self.view == "device":
            return [f"device_{self.form}"]
        if self.wiring in ("nominal", TIED):
            return ["signoff" if self.wiring == "nominal" else "signoff_tied"]
        return ["signoff", "magic_nominal", f"magic_{self.wiring}"]


def _views(process, condition, variant, models, wiring_at=None):
    points = []
    for model in models:
        for form in FORMS:
            points.append(Point(process, condition, "device", "none", variant, model, form))
        points.append(Point(process, condition, "unit", "nominal", variant, model))
        if variant.name == "base":
            points.append(Point(process, condition, "unit", TIED, variant, model))
        if wiring_at:
            points.append(Point(process, condition, "unit", wiring_at, variant, model))
    return points


def plan(processes, found_conditions, found_variants):
    """Every process at every sign-off condition and the extra points of its own
    process, under both models and in both device forms; the sweeps at each
    sign-off corner's own process, under the RF model only."""
    base, *swept = found_variants
    points = []
    for condition in found_conditions:
        for process in processes:
            if not condition.signoff and process != condition.process:
                continue
            wiring_at = WIRING_AT.get(condition.name) if condition.signoff else None
            points += _views(process, condition, base, MODELS, wiring_at)
    for variant in swept:
        for condition in found_conditions:
            if condition.signoff and condition.process in processes:
                points += _views(condition.process, condition, variant, (SIZED_MODEL,))
    return points


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def read_bench(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no unit bench") from None
    if "{vdd}" not in text:
        raise CharacteriseError(f"{path}: the bench takes no {{vdd}}")
    if not text.startswith("*"):
        raise CharacteriseError(f"{path}: the bench has no title line")
    return text


def deck(bench_text, includes, process, condition, title):
    """The sign-off bench with the models, netlists, temperature and control level
    that sign-off would supply."""
    lines = [f"* {title}",
             f".lib cornerMOSlv.lib mos_{process}",
             f".lib cornerRES.lib {condition.resistors}"]
    for include in includes:
        include = Path(include)
        if not include.is_file():
            raise CharacteriseError(f"{include}: netlist is missing")
        lines.append(f".include {include.resolve()}")
    lines.append(f".temp {condition.temp:g}")
    body = bench_text.split("\n", 1)[1] if "\n" in bench_text else ""
    return "\n".join(lines) + "\n" + body.replace("{vdd}", f"{condition.vdd:g}")


def derived(ron_ohm, coff_ff, goff_us):
    return {"q_off": 2 * math.pi * FREQUENCY_HZ * coff_ff * 1e-15 / (goff_us * 1e-6),
            "ron_coff_fs": ron_ohm * coff_ff}


def read_figures(output, returncode=0):
    """Figures of one run of the unit bench."""
    try:
        printed = wiring.read_printed(output, FIGURES, returncode)
    except wiring.WiringError as error:
        raise CharacteriseError(str(error)) from None
    for name in FIGURES:
        if printed[name] <= 0 and name not in SIGNED:
            raise CharacteriseError(f"{name} of {printed[name]:g} is not positive")
    expected = derived(*(printed[name] for name in PRIMARY))
    for name, value in expected.items():
        if abs(printed[name] / value - 1) > CONSISTENCY:
            raise CharacteriseError(f"{name} of {printed[name]:g} disagrees with the figures "
                                    f"it comes from ({value:g})")
    return printed


def simulate(deck_text, folder):
    try:
        return wiring.simulate(deck_text, folder, reader=read_figures)
    except wiring.WiringError as error:
        raise CharacteriseError(str(error)) from None


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def model_copy(path, model, folder):
    """The extracted netlist at path under the given model, checked to carry the
    RF model on every finger as extracted."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    try:
        text = wiring.set_rfmode(text, design_file.DEVICE_MODELS[model], require=1)
    except wiring.WiringError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    target = Path(folder) / f"{path.stem}_{model}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def body_tied(path, folder):
    """A copy of the extracted unit with every finger's body on the gnd port."""
    path = Path(path)
    lines, fingers = [], 0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x" and "sg13_lv_nmos" in (w.lower() for w in words):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 5:
                raise CharacteriseError(f"{path}: a finger without four nodes: {line.strip()}")
            words[4] = "gnd"
            fingers += 1
            line = " ".join(words)
        lines.append(line)
    if not fingers:
        raise CharacteriseError(f"{path}: a netlist without sg13_lv_nmos")
    target = Path(folder) / path.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def draw_variant(variant, folder, source):
    """Schematic, layout and extraction set-up of a swept unit under folder."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "cells").mkdir(parents=True)
    (folder / "gds").mkdir()
    (folder / "unit.toml").write_text(wiring.local_config([UNIT]))
    schematic = folder / "cells" / f"{UNIT}.spice"
    schematic.write_text(netlist.render(variant.design, source, unit_only=True)[UNIT])
    layout = canvas.new_layout()
    unit = unit_cell.draw_unit(layout, variant.design)
    canvas.write_cell(layout, unit.cell, folder / "gds" / f"{UNIT}.gds")
    return schematic


def device_netlists(found_variants, out, source):
    """Schematic of each variant under each model and in each device form."""
    found = {}
    for variant in found_variants:
        models = MODELS if variant.name == "base" else (SIZED_MODEL,)
        for model in models:
            for form in FORMS:
                text = netlist.render(with_model(variant.design, model, form), source,
                                      unit_only=True)[UNIT]
                path = Path(out) / "device" / f"{variant.name}_{model}_{form}.spice"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
                found[(variant.name, model, form)] = path
    return found


# ------------------------------------------------------------------------------
# Checks of a swept unit before its figures count
# ------------------------------------------------------------------------------

def check_variant(folder, design_path):
    """Tap rule, drc and lvs of a drawn variant: {check: (passed, words)}."""
    folder = Path(folder).resolve()
    gds = folder / "gds" / f"{UNIT}.gds"
    results = {}
    rule = Path(__file__).resolve().parent.parent / "rules" / "taps.py"
    try:
        command = [sys.executable, str(rule), "--design", str(Path(design_path).resolve()),
                   str(gds)]
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S,
                              stdin=subprocess.DEVNULL)
        words = (done.stdout + done.stderr).strip().splitlines()
        results["taps"] = (done.returncode == 0 and "taps: PASS" in words,
                           words[-1] if words else "no output")
    except subprocess.TimeoutExpired:
        results["taps"] = (False, f"timed out after {TIMEOUT_S} s")

    tool = shutil.which("signoff")
    if tool is None:
        raise CharacteriseError("signoff is not on PATH")
    report = folder / "build" / "signoff" / "unit" / "report.json"
    report.unlink(missing_ok=True)
    try:
        subprocess.run([tool, "run", "unit.toml", "--only", "drc,lvs"], cwd=folder,
                       capture_output=True, text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pass
    try:
        checks = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError, TypeError):
        checks = {}
    for name in ("drc", "lvs"):
        entry = checks.get(name) if isinstance(checks, dict) else None
        if not isinstance(entry, dict):
            results[name] = (False, f"no {name} result in {report}")
            continue
        items = entry.get("items") or []
        words = "; ".join(str(item.get("text", "")) for item in items if isinstance(item, dict))
        results[name] = (entry.get("status") == "pass", words or entry.get("status", ""))
    return results


def netlists(config, found_variants, points, out, jobs, source, design_path):
    """Device netlists of each variant, sign-off extractions of the base unit and
    of each swept unit that passes its checks, and the own Magic netlists of the
    base unit in each wiring variant; each extraction is copied once a model.

    Returns the netlists, the variants kept and the verdict on each swept one.
    """
    out = Path(out)
    devices = device_netlists(found_variants, out, source)

    # the kit's PCells load badly from several threads, so drawing is serial
    drawn, verdicts = [found_variants[0]], {}
    for variant in found_variants[1:]:
        try:
            draw_variant(variant, out / "variants" / variant.name, source)
        except (ValueError, kit.KitError, RuntimeError) as error:
            verdicts[variant.name] = {"drawn": (False, str(error))}
            continue
        drawn.append(variant)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        checked = pool.map(lambda variant: check_variant(out / "variants" / variant.name,
                                                         design_path), drawn[1:])
        for variant, result in zip(drawn[1:], checked):
            verdicts[variant.name] = {"drawn": (True, ""), **result}
    kept = [variant for variant in drawn
            if variant.name == "base" or all(ok for ok, _ in verdicts[variant.name].values())]

    def extract(variant):
        if variant.name == "base":
            return wiring.signoff_extract(config.path, [UNIT], out / "signoff")[UNIT]
        folder = out / "variants" / variant.name
        return wiring.signoff_extract("unit.toml", [UNIT], folder / "extract", root=folder)[UNIT]

    wanted = sorted({(point.wiring, point.condition.temp) for point in points
                     if point.wiring not in ("none", "nominal", TIED)})
    tasks = [("nominal", None)] + wanted if wanted else []
    if tasks:
        try:
            flat = magic.flatten(config.layout_of(UNIT), UNIT, out / "magic" / "flat.gds")
        except magic.MagicError as error:
            raise CharacteriseError(str(error)) from None

    def own_netlist(task):
        variant, temp = task
        folder = out / "magic" / (variant if temp is None else f"{variant}_{temp:g}c")
        return wiring.magic_extract(config, flat, UNIT, variant, temp, folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        extracted = pool.map(extract, kept)
        own_built = pool.map(own_netlist, tasks)
        extracted = {variant.name: path for variant, path in zip(kept, extracted)}
        own = {("nominal" if temp is None else f"{variant}_{temp:g}"): path
               for (variant, temp), path in zip(tasks, own_built)}

    copies = out / "models"
    models = {}
    for variant in kept:
        for model in (MODELS if variant.name == "base" else (SIZED_MODEL,)):
            models[("signoff", variant.name, model)] = model_copy(
                extracted[variant.name], model, copies / "signoff" / variant.name)
    for model in MODELS:
        models[("tied", "base", model)] = body_tied(models[("signoff", "base", model)],
                                                    copies / "tied")
    for key, path in own.items():
        for model in MODELS:
            models[("own", key, model)] = model_copy(path, model, copies / "own" / key)
    return devices, models, kept, verdicts


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(points, bench_text, devices, models, out, jobs):
    """Figures of every run, keyed by (process, condition, variant, model, source)."""
    runs = {}
    for point in points:
        for source in point.sources():
            key = point.run(source)
            if key in runs:
                continue
            if source.startswith("device_"):
                includes = [devices[(point.variant.name, point.model, point.form)]]
            elif source == "signoff":
                includes = [models[("signoff", point.variant.name, point.model)]]
            elif source == "signoff_tied":
                includes = [models[("tied", point.variant.name, point.model)]]
            elif source == "magic_nominal":
                includes = [models[("own", "nominal", point.model)]]
            else:
                includes = [models[("own", f"{point.wiring}_{point.condition.temp:g}",
                                    point.model)]]
            runs[key] = (point, includes)

    def run(item):
        (process, condition, variant, model, source), (point, includes) = item
        title = f"{UNIT} {variant}, {model} model, {source}, mos_{process} at {condition}"
        text = deck(bench_text, includes, process, point.condition, title)
        return simulate(text, Path(out) / "runs" /
                        f"{process}_{condition}_{variant}_{model}_{source}")

    items = list(runs.items())
    figures = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for count, (item, result) in enumerate(zip(items, pool.map(run, items)), start=1):
            figures[item[0]] = result
            print(f"characterise: {count}/{len(items)} {' '.join(item[0])}", flush=True)
    return figures


def rows(points, figures):
    """One row a point; a high or low wiring row is the sign-off extraction plus the
    change that the variant makes in the own Magic extraction."""
    table = []
    for point in points:
        values = dict(figures[point.run(point.sources()[0])])
        if point.wiring not in ("none", "nominal", TIED):
            base = figures[point.run("magic_nominal")]
            changed = figures[point.run(f"magic_{point.wiring}")]
            for name in PRIMARY + ONSTATE:
                values[name] += changed[name] - base[name]
        for name in PRIMARY + ("ron_rf_ohm",):
            if values[name] <= 0:
                raise CharacteriseError(f"{point.variant.name} {point.model} {point.view} "
                                        f"{point.wiring}, "
                                        f"mos_{point.process} at {point.condition.name}: "
                                        f"{name} is not positive")
        values.update(derived(*(values[name] for name in PRIMARY)))
        table.append({
            "process": point.process, "condition": point.condition.name,
            "temp_c": point.condition.temp, "vdd_v": point.condition.vdd,
            "resistors": point.condition.resistors, "view": point.view, "wiring": point.wiring,
            "model": point.model, "form": point.form,
            "variant": point.variant.name, "gate_resistor_ohm": point.variant.gate_resistor_ohm,
            "finger_width_um": point.variant.finger_width_um, "fingers": point.variant.fingers,
            **{name: values[name] for name in FIGURES}})
    return table


# ------------------------------------------------------------------------------
# Picks over the table
# ------------------------------------------------------------------------------

SENSES = {"ron_ohm": max, "coff_ff": max, "goff_us": max, "q_off": min, "ron_coff_fs": max}


def worst(table, figure, **match):
    """Row of the worst figure among the rows that match every given column."""
    if figure not in SENSES:
        raise CharacteriseError(f"no worst sense for {figure!r}")
    chosen = [row for row in table if all(row[key] == value for key, value in match.items())]
    if not chosen:
        raise CharacteriseError(f"no row with {match}")
    return SENSES[figure](chosen, key=lambda row: row[figure])


BEST = {"ron_ohm": min, "coff_ff": min, "q_off": max, "ron_coff_fs": min}


def best_unit(table, figure, condition):
    """Row of the best unit, of every variant, on the RF model as extracted at the
    condition's own process; a gain of the device alone is no gain."""
    if figure not in BEST:
        raise CharacteriseError(f"no best sense for {figure!r}")
    chosen = [row for row in table if row["condition"] == condition
              and row["process"] == row["condition"] and row["view"] == "unit"
              and row["wiring"] == "nominal" and row["model"] == SIZED_MODEL]
    if not chosen:
        raise CharacteriseError(f"no extracted row at {condition}")
    return BEST[figure](chosen, key=lambda row: row[figure])


def worst_rows(table):
    """Worst process for each figure, view, wiring, model, form and condition of
    the base unit."""
    base = [row for row in table if row["variant"] == "base"]
    groups = dict.fromkeys((row["condition"], row["view"], row["wiring"], row["model"],
                            row["form"]) for row in base)
    found = []
    for condition, view, wiring_name, model, form in groups:
        for figure in SENSES:
            row = worst(base, figure, condition=condition, view=view, wiring=wiring_name,
                        model=model, form=form)
            found.append({"condition": condition, "view": view, "wiring": wiring_name,
                          "model": model, "form": form, "figure": figure,
                          "pick": SENSES[figure].__name__, "process": row["process"],
                          "value": row[figure]})
    return found


def wiring_share(table, process="tt", condition="tt", model=SIZED_MODEL):
    """Extracted unit over the device in the extracted form with no wiring, in per cent."""
    def pick(view, wiring_name):
        return [row for row in table if (row["process"], row["condition"], row["variant"],
                                         row["view"], row["wiring"], row["model"], row["form"])
                == (process, condition, "base", view, wiring_name, model, EXTRACTED_FORM)]
    device, unit = pick("device", "none"), pick("unit", "nominal")
    if len(device) != 1 or len(unit) != 1:
        raise CharacteriseError(f"no single device and unit row at {process}, {condition}")
    return {name: 100 * (unit[0][name] / device[0][name] - 1) for name in ("ron_ohm", "coff_ff")}


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

COLUMNS = [
    ("process", str), ("condition", str), ("temp_c", float), ("vdd_v", float),
    ("resistors", str), ("view", str), ("wiring", str), ("model", str), ("form", str),
    ("variant", str),
    ("gate_resistor_ohm", float), ("finger_width_um", float), ("fingers", int),
    ("ron_ohm", float), ("ron_rf_ohm", float), ("xon_ohm", float), ("coff_ff", float),
    ("goff_us", float), ("q_off", float), ("ron_coff_fs", float),
]
VIEWS = {"device": ("none",), "unit": ("nominal", "high", "low", TIED)}


def csv_text(table, source):
    return wiring.typed_csv(table, COLUMNS, f"Generated by {GENERATOR} from {source}")


def check_row(row, where):
    for name, kind in COLUMNS:
        if name not in row:
            raise CharacteriseError(f"{where}: no {name}")
        value = row[name]
        if kind is str and not isinstance(value, str):
            raise CharacteriseError(f"{where}: {name} is not a word")
        if kind is not str:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise CharacteriseError(f"{where}: {name} of {value!r} is not a number")
    if row["wiring"] not in VIEWS.get(row["view"], ()):
        raise CharacteriseError(f"{where}: view {row['view']!r} with wiring {row['wiring']!r}")
    if row["model"] not in MODELS:
        raise CharacteriseError(f"{where}: model {row['model']!r} is not one of {', '.join(MODELS)}")
    if row["form"] not in FORMS or row["view"] == "unit" and row["form"] != EXTRACTED_FORM:
        raise CharacteriseError(f"{where}: view {row['view']!r} in form {row['form']!r}")
    for name in FIGURES:
        if row[name] <= 0 and name not in SIGNED:
            raise CharacteriseError(f"{where}: {name} of {row[name]:g} is not positive")
    return row


def read_csv(path):
    """Rows of a unit table as written by csv_text."""
    rows = wiring.read_typed_csv(path, COLUMNS, GENERATOR, "unit table", CharacteriseError)
    return [check_row(row, row.pop("where")) for row in rows]


def read_corner(path):
    """Header and rows of one build/unit/CORNER.json."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no corner table") from None
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if not isinstance(found, dict) or not isinstance(found.get("rows"), list) or not found["rows"]:
        raise CharacteriseError(f"{path}: no rows")
    for index, row in enumerate(found["rows"]):
        if not isinstance(row, dict):
            raise CharacteriseError(f"{path}: row {index} is not a table")
        check_row(row, f"{path}: row {index}")
        if row["process"] != found.get("process"):
            raise CharacteriseError(f"{path}: row {index} is of corner {row['process']}")
    return found


def write(table, found_worst, processes, design, source, out, verdicts=None):
    out = Path(out)
    if verdicts is not None:
        (out / "variants.json").write_text(json.dumps(
            {name: {check: {"pass": ok, "words": words} for check, (ok, words) in checks.items()}
             for name, checks in verdicts.items()}, indent=2) + "\n")
    for process in processes:
        chosen = [row for row in table if row["process"] == process]
        report = {"generator": GENERATOR, "design": design.name, "process": process,
                  "library": f"cornerMOSlv.lib mos_{process}", "frequency_hz": FREQUENCY_HZ,
                  "rows": chosen}
        (out / f"{process}.json").write_text(json.dumps(report, indent=2) + "\n")
    (out / "worst.json").write_text(json.dumps(found_worst, indent=2) + "\n")
    (out / "unit_table.csv").write_text(csv_text(table, source))


def text_table(table):
    lines = [f"unit at {FREQUENCY_HZ / 1e9:g} GHz, Ron from DC, Coff and Q off behind the gate resistor",
             f"  {'corner':<16}{'model':<9}{'view':<16}{'Ron ohm':>9}{'Coff fF':>9}{'Q off':>8}"
             f"{'RonCoff fs':>12}"]
    for row in table:
        if row["variant"] != "base":
            continue
        view = f"device {row['form']}" if row["view"] == "device" else f"unit {row['wiring']}"
        lines.append(f"  {row['process'] + ' @ ' + row['condition']:<16}{row['model']:<9}{view:<16}"
                     f"{row['ron_ohm']:>9.2f}{row['coff_ff']:>9.3f}{row['q_off']:>8.1f}"
                     f"{row['ron_coff_fs']:>12.1f}")
    return "\n".join(lines)


def text_sweeps(table, conditions=("tt", "ss", "ff")):
    lines = ["swept units on the RF model, device in both forms and the extracted unit",
             f"  {'unit':<12}{'corner':<8}{'Q multi':>8}{'Q fingers':>10}{'Q unit':>8}"
             f"{'Ron ohm':>9}{'Coff fF':>9}{'RonCoff fs':>12}"]
    names = list(dict.fromkeys(row["variant"] for row in table))
    for name in names:
        for condition in conditions:
            found = {(row["view"], row["form"]): row for row in table
                     if row["variant"] == name and row["condition"] == condition
                     and row["process"] == condition and row["model"] == SIZED_MODEL
                     and row["wiring"] in ("none", "nominal")}
            if len(found) != 3:
                continue
            unit = found[("unit", EXTRACTED_FORM)]
            lines.append(f"  {name:<12}{condition:<8}{found[('device', 'multi')]['q_off']:>8.2f}"
                         f"{found[('device', 'fingers')]['q_off']:>10.2f}{unit['q_off']:>8.2f}"
                         f"{unit['ron_ohm']:>9.2f}{unit['coff_ff']:>9.3f}{unit['ron_coff_fs']:>12.1f}")
    for condition in conditions:
        picks = [f"{figure} {best_unit(table, figure, condition)['variant']}" for figure in BEST]
        lines.append(f"  best extracted at {condition}: {', '.join(picks)}")
    return "\n".join(lines)


def text_variants(verdicts):
    lines = ["swept units, drawn and checked before their figures count"]
    for name, checks in verdicts.items():
        failed = [f"{check}: {words}" for check, (ok, words) in checks.items() if not ok]
        lines.append(f"  {name:<14}{'kept' if not failed else 'left out, ' + '; '.join(failed)}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris characterise")
    parser.add_argument("design")
    parser.add_argument("--signoff", default="signoff/spdt.toml")
    parser.add_argument("--bench", default="benches/unit.sp")
    parser.add_argument("--out", default="build/unit")
    parser.add_argument("--corners", default=None,
                        help="process corners of cornerMOSlv.lib, comma-separated (default: all)")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in [*out.glob("*.json"), out / "unit_table.csv"]:
        stale.unlink(missing_ok=True)
    jobs = args.jobs or len(os.sched_getaffinity(0))

    try:
        available = kit_processes()
        processes = list(available) if args.corners is None else \
            [name.strip() for name in args.corners.split(",") if name.strip()]
        check_processes(processes, available)
        design = design_file.load(args.design)
        bench_text = read_bench(args.bench)
        config = wiring.read_config(args.signoff)
        found_conditions = conditions(args.signoff)
        found_variants = variants(design)
        points = plan(processes, found_conditions, found_variants)
        devices, models, kept, verdicts = netlists(config, found_variants, points, out, jobs,
                                                   args.design, args.design)
        names = {variant.name for variant in kept}
        points = [point for point in points if point.variant.name in names]
        figures = measure(points, bench_text, devices, models, out, jobs)
        table = rows(points, figures)
        found_worst = worst_rows(table)
    except (wiring.WiringError, design_file.DesignError, kit.KitError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2

    write(table, found_worst, processes, design, args.design, out, verdicts)
    print(text_table(table))
    print(text_sweeps(table))
    print(text_variants(verdicts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
