# ==============================================================================
# make_outputs.py  ngspice outputs of the unit bench for the reader tests
# ==============================================================================
# Run from the project root: .venv/bin/python tests/cases/characterise/make_outputs.py
# Runs benches/unit.sp at tt on two netlists of this folder and writes their
# outputs, then two edited copies of the good one.

import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from duris import characterise, wiring  # noqa: E402

HERE = Path(__file__).parent
HEADER = "* Written by tests/cases/characterise/make_outputs.py from a run on {}; do not edit.\n"


def run(netlist):
    tt = {c.name: c for c in characterise.conditions("signoff/spdt.toml")}["tt"]
    bench = characterise.read_bench("benches/unit.sp")
    deck = characterise.deck(bench, [HERE / netlist], "tt", tt, f"unit bench on {netlist}")
    with tempfile.TemporaryDirectory() as folder:
        try:
            wiring.simulate(deck, folder, reader=lambda output, code: None)
        except wiring.WiringError:
            pass
        output = (Path(folder) / "bench.out").read_text()
    return HEADER.format(netlist) + output.replace(str(HERE.resolve()), "tests/cases/characterise")


def edit(text, pattern, replacement):
    edited, count = re.subn(pattern, replacement, text, count=1)
    if count != 1:
        raise SystemExit(f"make_outputs: {pattern!r} not found")
    return edited


def main():
    good = run("standin_parallel.spice")
    (HERE / "ngspice_good.txt").write_text(good)
    (HERE / "ngspice_error.txt").write_text(run("no_unit.spice"))
    (HERE / "ngspice_garbled.txt").write_text(
        edit(good, r"(?m)^(coff_ff = )\S+", r"\g<1>1.000000e+0l"))
    (HERE / "ngspice_inconsistent.txt").write_text(
        edit(good, r"(?m)^(q_off = )\S+", r"\g<1>2.460000e-01"))


if __name__ == "__main__":
    sys.exit(main())
