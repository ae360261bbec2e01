# ==============================================================================
# make_outputs.py  ngspice outputs of the cap_rfcmim deck for the reader tests
# ==============================================================================
# Run from the project root: .venv/bin/python tests/cases/mim/make_outputs.py
# Runs the deck for a 15 um plate at tt on 1, 78 and 86 GHz and on a capacitor
# library that cornerCAP.lib does not hold, and writes their outputs, then
# edited copies of the good one.

import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from duris import mim, wiring  # noqa: E402

HERE        = Path(__file__).parent
FREQUENCIES = [1e9, 78e9, 86e9]
HEADER      = "* Written by tests/cases/mim/make_outputs.py from a run on {}; do not edit.\n"


def run(library):
    text = mim.deck(15, "cap_typ", 27, FREQUENCIES, f"cap_rfcmim 15 um, {library}")
    text = text.replace(".lib cornerCAP.lib cap_typ", f".lib cornerCAP.lib {library}")
    with tempfile.TemporaryDirectory() as folder:
        try:
            wiring.simulate(text, folder, reader=lambda output, code: None)
        except wiring.WiringError:
            pass
        output = (Path(folder) / "bench.out").read_text()
    # the date on every table changes from run to run
    output = re.sub(r"(?m)^(\s+AC Analysis)\s+.*$", r"\1", output)
    return HEADER.format(library) + output


def find_row(lines, name, frequency):
    """Line number of the row of name's table at frequency."""
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Index"):
            names = line.split()
        elif re.match(r"^\d+\t", line) and name in names and line.split()[1] == frequency:
            return number
    raise SystemExit(f"make_outputs: no row of {name} at {frequency}")


def main():
    good = run("cap_typ")
    (HERE / "ngspice_good.txt").write_text(good)
    (HERE / "ngspice_error.txt").write_text(run("cap_nokit"))
    lines = good.splitlines(keepends=True)

    # 78 GHz stub end reactance with a letter O in place of a digit
    garbled = list(lines)
    number = find_row(garbled, "z_im", "7.800000000000e+10")
    fields = garbled[number].split("\t")
    fields[3] = fields[3][:2] + "O" + fields[3][3:]
    garbled[number] = "\t".join(fields)
    (HERE / "ngspice_garbled.txt").write_text("".join(garbled))

    # 78 GHz stub end resistance as nan, which float() would take, and as an overflow
    for name, text in (("ngspice_nan.txt", "nan"), ("ngspice_overflow.txt", "1.0e+999")):
        edited = list(lines)
        number = find_row(edited, "z_re", "7.800000000000e+10")
        fields = edited[number].split("\t")
        fields[2] = text
        edited[number] = "\t".join(fields)
        (HERE / name).write_text("".join(edited))

    # 1 GHz row of y21 without its imaginary part
    short_row = list(lines)
    number = find_row(short_row, "y21_im", "1.000000000000e+09")
    short_row[number] = "\t".join(short_row[number].split("\t")[:3]) + "\t\n"
    (HERE / "ngspice_short_row.txt").write_text("".join(short_row))

    # cut off before the 86 GHz y12 table
    number = find_row(lines, "y12_re", "8.600000000000e+10")
    (HERE / "ngspice_short.txt").write_text("".join(lines[:number - 5]))

    # every y22 table taken out, with its title, date and rules
    no_table = list(lines)
    for frequency in ("8.600000000000e+10", "7.800000000000e+10", "1.000000000000e+09"):
        number = find_row(no_table, "y22_re", frequency)
        del no_table[number - 5:number + 1]
    (HERE / "ngspice_no_table.txt").write_text("".join(no_table))

    # 86 GHz stub end printed at 85 GHz
    moved = list(lines)
    number = find_row(moved, "z_re", "8.600000000000e+10")
    moved[number] = moved[number].replace("8.600000000000e+10", "8.500000000000e+10")
    (HERE / "ngspice_frequency.txt").write_text("".join(moved))


if __name__ == "__main__":
    sys.exit(main())
