# ==============================================================================
# sp_figures.py  worst band figures of the sp bench
# ==============================================================================

import argparse
import json
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy

from . import design as design_file
from . import size

STATES  = size.STATES
PORTS   = tuple(f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3))
FILES   = {state: f"sp_{state}.txt" for state in STATES}
PRINTED = {"insertion_loss": "il_db", "isolation": "iso_db", "s11": "s11_db", "s22": "s22_db"}
RESULT  = "sp_figures.json"

# a band point matches a simulated frequency within 1 Hz
MATCH_HZ = 1.0


class SpError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, vectors=PORTS):
    """Frequencies and complex vectors of one wrdata file with vector names, as
    {name: array}; the file must hold exactly the vectors given, in order."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise SpError(f"no sp output {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpError(f"{path}: {error}") from None
    if not rows:
        raise SpError(f"{path}: empty")

    header = rows[0]
    expected = ["frequency"] + [name for name in vectors for _ in range(2)]
    if header != expected:
        raise SpError(f"{path}: header {' '.join(header)!r} is not "
                      f"{' '.join(expected)!r}")
    if len(rows) < 2:
        raise SpError(f"{path}: no frequency points")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(expected):
            raise SpError(f"{path}:{number}: {len(row)} columns, not {len(expected)}")
        try:
            parsed = [float(word) for word in row]
        except ValueError:
            raise SpError(f"{path}:{number}: {' '.join(row)!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in parsed):
            raise SpError(f"{path}:{number}: a value is not finite")
        values.append(parsed)
    table = numpy.array(values)
    found = {"frequency": table[:, 0]}
    for index, name in enumerate(vectors):
        found[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return found


def point_index(frequencies_hz, point_hz, what):
    """Index of the one frequency at a band point."""
    found = numpy.flatnonzero(numpy.abs(numpy.asarray(frequencies_hz) - point_hz) <= MATCH_HZ)
    if found.size != 1:
        raise SpError(f"{what}: {found.size} rows at the band point {point_hz / 1e9:g} GHz, "
                      "not one")
    return int(found[0])


def at_band(data, band_hz, path="sp output"):
    """The rows of data at each band point, in band order; every point must be there."""
    indices = [point_index(data["frequency"], point, path) for point in band_hz]
    return {name: values[indices] for name, values in data.items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def s_matrix(data):
    """The 3-port S matrix at each point of a wrdata file's vectors."""
    s = numpy.zeros((len(data["frequency"]), 3, 3), dtype=complex)
    for name in PORTS:
        row, column = (int(index) - 1 for index in name.split("_")[1:])
        s[:, row, column] = data[name]
    return s


def state_figures(data, state):
    """Figures in dB at each point, ANT port 1, TX port 2 and RX port 3, read as
    the sizer reads its own S matrix."""
    return matrix_figures(s_matrix(data), state)


def matrix_figures(s, state):
    """Figures in dB at each point of an S matrix."""
    with numpy.errstate(divide="ignore"):
        figures = size.s_figures(s, state)
    for name, values in figures.items():
        if not numpy.all(numpy.isfinite(values)):
            raise SpError(f"{name} in the {state} state is not finite")
    return figures


def worst(by_state, band_hz):
    """Worst point of each figure over both states: {figure: (dB, Hz, state)}."""
    if set(by_state) != set(STATES):
        raise SpError(f"states {sorted(by_state)} are not {list(STATES)}")
    try:
        return size.worst_figures(by_state, numpy.asarray(band_hz))
    except size.SizeError as error:
        raise SpError(str(error)) from None


def read_limits_file(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SpError(f"no limits file {path}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpError(f"{path}: {error}") from None


def spec_bound(limits, path, row, sense):
    """One row's bound in a read limits file, or None where the row is absent."""
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            bound = spec.get(sense)
            if isinstance(bound, bool) or not isinstance(bound, (int, float)):
                raise SpError(f"{path}: spec {row} has no {sense} limit")
            return float(bound)
    return None


def read_limits(path):
    """Insertion loss and isolation limits of the specification."""
    limits = read_limits_file(path)
    found = {name: spec_bound(limits, path, name, size.SENSES[name])
             for name in ("insertion_loss", "isolation")}
    if None in found.values():
        raise SpError(f"{path}: no insertion_loss or isolation row")
    return found


def passes(found, limits):
    """1 where insertion loss and isolation both hold."""
    return int(found["insertion_loss"][0] <= limits["insertion_loss"]
               and found["isolation"][0] >= limits["isolation"])


def figures(folder, band_hz, limits):
    """Band figures of each state and the worst of both, from one run folder."""
    folder = Path(folder)
    by_state, points = {}, {}
    for state, name in FILES.items():
        data = at_band(read_wrdata(folder / name), band_hz, folder / name)
        by_state[state] = state_figures(data, state)
        points[state] = {figure: values.tolist() for figure, values in by_state[state].items()}
    found = worst(by_state, band_hz)
    return {"frequency_hz": [float(point) for point in band_hz], "points": points,
            "worst": {figure: {"db": value, "frequency_hz": frequency, "state": state}
                      for figure, (value, frequency, state) in found.items()},
            "pass": passes(found, limits)}


# ------------------------------------------------------------------------------
# Against the sizer's 3-port model
# ------------------------------------------------------------------------------

COMPARED_GHZ = (71.0, 76.0, 86.0)
COLUMNS      = ("frequency_ghz", "state", "figure", "sizer_db", "bench_db", "difference_db")


def compare(sizing, result, corner="tt", points_ghz=COMPARED_GHZ):
    """Rows of the sizer's figure, the bench's and their difference at each point,
    state and figure; the bench's result is that of figures()."""
    try:
        model = sizing["band_points"]
        model_hz, model_corner = model["frequency_hz"], model[corner]
        bench_hz, bench = result["frequency_hz"], result["points"]
    except (KeyError, TypeError):
        raise SpError(f"no band points at {corner} in the sizing or the sp result") from None
    rows = []
    for point in points_ghz:
        model_index = point_index(model_hz, point * 1e9, "sizing")
        bench_index = point_index(bench_hz, point * 1e9, "sp result")
        for state in STATES:
            for figure in PRINTED:
                try:
                    sizer = float(model_corner[state][figure][model_index])
                    measured = float(bench[state][figure][bench_index])
                except (KeyError, IndexError, TypeError, ValueError):
                    raise SpError(f"no {figure} in the {state} state at {point:g} GHz") from None
                if not (math.isfinite(sizer) and math.isfinite(measured)):
                    raise SpError(f"{figure} in the {state} state at {point:g} GHz is not finite")
                rows.append({"frequency_ghz": point, "state": state, "figure": figure,
                             "sizer_db": sizer, "bench_db": measured,
                             "difference_db": measured - sizer})
    return rows


def largest(rows):
    """The row of largest difference in either sign."""
    if not rows:
        raise SpError("no compared points")
    return max(rows, key=lambda row: abs(row["difference_db"]))


def write_compare(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [",".join(COLUMNS)]
    for row in rows:
        text.append(f"{row['frequency_ghz']:g},{row['state']},{row['figure']},"
                    f"{row['sizer_db']:.3f},{row['bench_db']:.3f},{row['difference_db']:.3f}")
    path.write_text("\n".join(text) + "\n")
    return path


def compare_main(argv=None):
    parser = argparse.ArgumentParser(prog="duris sp-compare")
    parser.add_argument("--run", required=True, help="sp run folder at tt, after the post")
    parser.add_argument("--sizing", default=design_file.SIZING)
    parser.add_argument("--out", default="build/sp/compare.csv")
    args = parser.parse_args(argv)
    try:
        try:
            sizing = json.loads(Path(args.sizing).read_text())
            result = json.loads((Path(args.run) / RESULT).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise SpError(str(error)) from None
        rows = compare(sizing, result)
    except SpError as error:
        print(f"sp-compare: {error}", file=sys.stderr)
        return 1
    write_compare(rows, args.out)
    worst = largest(rows)
    print(f"sp-compare: wrote {args.out}; largest difference {worst['difference_db']:+.3f} dB "
          f"in {worst['figure']} at {worst['frequency_ghz']:g} GHz, {worst['state']} on "
          f"({worst['bench_db']:.3f} dB on the extracted branches against "
          f"{worst['sizer_db']:.3f} dB in the sizer's model)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris sp-figures")
    parser.add_argument("design")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="sp run folder, signoff's SIGNOFF_DIR by default")
    parser.add_argument("--limits", default="signoff/spdt.limits.toml")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise SpError("no run folder: SIGNOFF_DIR is not set and --dir is not given")
        design = design_file.load(args.design)
        band = size.band_frequencies(design)
        result = figures(args.dir, band, read_limits(args.limits))
    except (SpError, size.SizeError, design_file.DesignError) as error:
        print(f"sp-figures: {error}", file=sys.stderr)
        return 1

    (Path(args.dir) / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    for figure, name in PRINTED.items():
        point = result["worst"][figure]
        print(f"{name} = {point['db']:.4f}")
        print(f"  at {point['frequency_hz'] / 1e9:g} GHz, {point['state']} on")
    print(f"pass = {result['pass']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
