# ==============================================================================
# kit.py  IHP SG13G2 paths, layers and device constants
# ==============================================================================

import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported, only {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed under {root}")
    return path


LAYER_FILE = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"


def layer_file_layers(names, kit=KIT):
    """GDS layer and datatype of each of names (Metal1.pin) from the kit's layer file."""
    import xml.etree.ElementTree as ElementTree

    layer_file = kit_root(kit) / LAYER_FILE
    try:
        tree = ElementTree.parse(layer_file)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read the kit layer file {layer_file}: {error}") from None

    found = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if name in names:
            layer, _, datatype = source.partition("/")
            try:
                found[name] = (int(layer), int(datatype.split("@")[0]))
            except ValueError:
                raise KitError(f"{layer_file} gives {name} the source {source!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"{layer_file} defines no layer {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":         (1, 0),
    "GatPoly":       (5, 0),
    "GatPolypin":    (5, 2),
    "Cont":          (6, 0),
    "nSD":           (7, 0),
    "Metal1":        (8, 0),
    "Metal1pin":     (8, 2),
    "Metal1txt":     (8, 25),
    "pSD":           (14, 0),
    "Via1":          (19, 0),
    "Metal2":        (10, 0),
    "Metal2pin":     (10, 2),
    "Metal2txt":     (10, 25),
    "Via2":          (29, 0),
    "Metal3":        (30, 0),
    "Metal3pin":     (30, 2),
    "Metal3txt":     (30, 25),
    "Via3":          (49, 0),
    "Metal4":        (50, 0),
    "Metal4pin":     (50, 2),
    "Metal4txt":     (50, 25),
    "Via4":          (66, 0),
    "Metal5":        (67, 0),
    "Metal5pin":     (67, 2),
    "Metal5txt":     (67, 25),
    "TopVia1":       (125, 0),
    "TopMetal1":     (126, 0),
    "TopMetal1pin":  (126, 2),
    "TopMetal1txt":  (126, 25),
    "TopVia2":       (133, 0),
    "TopMetal2":     (134, 0),
    "TopMetal2pin":  (134, 2),
    "TopMetal2txt":  (134, 25),
    "NWell":         (31, 0),
    "Substrate":     (40, 0),
}

# ------------------------------------------------------------------------------
# rppd, from the kit's resistor model
# ------------------------------------------------------------------------------

RPPD_SHEET_OHMS = 260.0
RPPD_HEAD_OHM_M = 35e-6
RPPD_WIDTH_BIAS_M = 0.006e-6
RPPD_BEND_KAPPA = 1.85
RPPD_SEGMENT_SPACE_M = 0.18e-6
RPPD_MIN_LENGTH_UM = 0.5


def rppd_length_um(ohms, width_um, bends=0):
    """Length of each straight segment that gives `ohms` at nominal sheet resistance."""
    width = width_um * 1e-6
    body = ohms - 2 * RPPD_HEAD_OHM_M / width
    if body <= 0:
        raise KitError(f"rppd of {ohms} Ohm is below its two heads at w={width_um} um")
    weff = width + RPPD_WIDTH_BIAS_M
    total = body * weff / RPPD_SHEET_OHMS
    corners = (2 / RPPD_BEND_KAPPA * weff + RPPD_SEGMENT_SPACE_M) * bends
    length = (total - corners) / (bends + 1)
    length_um = round(length * 1e6 / 0.01) * 0.01
    if length_um < RPPD_MIN_LENGTH_UM:
        raise KitError(f"rppd of {ohms} Ohm is too short for {bends} bends "
                       f"({length_um:.2f} um a segment, the PCell's least is {RPPD_MIN_LENGTH_UM} um)")
    return length_um


# ------------------------------------------------------------------------------
# Wiring resistance against temperature
# ------------------------------------------------------------------------------

# The kit's ITF and Magic rules give no temperature coefficient for metals,
# contacts or vias, so one figure of about 0.35 %/K is taken for all of them.
WIRING_TC_PER_K = 0.0035
WIRING_REFERENCE_C = 27.0


def wiring_scale(temp_c):
    """Factor on nominal wiring resistance at temp_c."""
    scale = 1 + WIRING_TC_PER_K * (temp_c - WIRING_REFERENCE_C)
    if scale <= 0:
        raise KitError(f"wiring resistance is not positive at {temp_c} C")
    return scale


def magic_rcfile(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise KitError(f"no Magic start-up file {path}")
    return path


def spiceinit(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"no ngspice start-up file {path}")
    return path


# ------------------------------------------------------------------------------
# SG13_dev PCell library
# ------------------------------------------------------------------------------

_pcells = None


def pcell_library(kit=KIT):
    global _pcells
    if _pcells is not None:
        return _pcells
    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    _pcells = pya.Library.library_by_name("SG13_dev")
    if _pcells is None:
        raise KitError("the SG13_dev PCell library did not load")
    return _pcells
