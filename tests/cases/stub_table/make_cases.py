# ==============================================================================
# make_cases.py  broken copies of the stub table fixture
# ==============================================================================
# Run from the project root: python tests/cases/stub_table/make_cases.py
# Edits tests/fixtures/stub_table.txt, so no figure of the thesis is retyped.

import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[3]
HERE    = Path(__file__).parent
FIXTURE = ROOT / "tests" / "fixtures" / "stub_table.txt"
HEADER  = "# Written by tests/cases/stub_table/make_cases.py from tests/fixtures/stub_table.txt, {}; do not edit.\n"


def write(name, about, lines):
    (HERE / name).write_text(HEADER.format(about) + "".join(line + "\n" for line in lines),
                             encoding="utf-8")


def main():
    lines = FIXTURE.read_text(encoding="utf-8").splitlines()[1:]
    header, rows = lines[0], lines[1:]
    if not rows:
        raise SystemExit(f"make_cases: {FIXTURE} holds no rows")

    # second row's Coff with a letter O in place of its last digit
    garbled = list(rows)
    fields = garbled[1].split()
    fields[2] = fields[2][:-1] + "O"
    garbled[1] = " ".join(fields)
    write("garbled.txt", "one Coff garbled", [header] + garbled)

    # the L column left out of the header and every row
    column = header.index(" L(pH)")
    missing = [header[:column] + header[column + len(" L(pH)"):]]
    for row in rows:
        fields = row.split()
        missing.append(" ".join(fields[:4] + fields[5:]))
    write("missing_column.txt", "the L column left out", missing)

    # a row without its last figure
    short = list(rows)
    short[2] = " ".join(short[2].split()[:-1])
    write("short_row.txt", "one row without its length", [header] + short)

    write("empty.txt", "the header without rows", [header])
    write("no_header.txt", "the rows without the header", rows)


if __name__ == "__main__":
    sys.exit(main())
