# ==============================================================================
# make_outputs.py  ngspice outputs of the wiring bench for the reader tests
# ==============================================================================
# Run from the project root: .venv/bin/python tests/cases/wiring/make_outputs.py
# Runs the wiring bench at tt on cells/duris_unit.spice and on a cell that
# nothing defines, and writes their outputs, then three edited copies of the
# good one.

import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from duris import wiring  # noqa: E402

HERE = Path(__file__).parent
HEADER = "* Written by tests/cases/wiring/make_outputs.py from a run on {}; do not edit.\n"


def run(cell, includes):
    tt = wiring.read_config("signoff/spdt.toml").corners["tt"]
    deck = wiring.bench(cell, includes, tt, f"{cell} wiring, schematic, tt")
    with tempfile.TemporaryDirectory() as folder:
        try:
            wiring.simulate(deck, folder, reader=lambda output, code: None)
        except wiring.WiringError:
            pass
        output = (Path(folder) / "bench.out").read_text()
    for include in includes:
        output = output.replace(str(Path(include).resolve()), str(include))
    return HEADER.format(cell) + output


def edit(text, pattern, replacement):
    edited, count = re.subn(pattern, replacement, text, count=1)
    if count != 1:
        raise SystemExit(f"make_outputs: {pattern!r} not found")
    return edited


def main():
    good = run("duris_unit", [Path("cells/duris_unit.spice")])
    (HERE / "ngspice_good.txt").write_text(good)
    (HERE / "ngspice_error.txt").write_text(run("unknown_cell", [HERE / "unknown_cell.spice"]))
    (HERE / "ngspice_garbled.txt").write_text(edit(good, r"(?m)^(coff_f = \d\.\d)0?", r"\1O"))
    (HERE / "ngspice_negative.txt").write_text(edit(good, r"(?m)^coff_f = ", "coff_f = -"))
    (HERE / "ngspice_no_marker.txt").write_text(edit(good, r"(?m)^rser_off_ohm = .*\n", ""))


if __name__ == "__main__":
    sys.exit(main())
