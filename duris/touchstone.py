# ==============================================================================
# touchstone.py  Touchstone view of the switch, collected and checked
# ==============================================================================

import argparse
import csv
import json
import shutil
import sys
from pathlib import Path

from . import acsk
from . import design as design_file
from . import size
from . import sp_figures

VIEW_CORNER = "tt"
FIGURE      = "insertion_loss"
# acsk and sp print their figures to four decimals
TOLERANCE_DB = 1e-4


class ViewError(Exception):
    pass


def file_names(corner):
    return [f"{acsk.touchstone_name(corner, state)}.s3p" for state in acsk.STATES]


def collect(run_folder, out, corner=VIEW_CORNER):
    """Copy one corner's Touchstone files out of an acsk run folder and read the
    copies back."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    copied = []
    for name in file_names(corner):
        source = Path(run_folder) / name
        if not source.is_file():
            raise ViewError(f"no Touchstone file {source}")
        shutil.copyfile(source, out / name)
        mismatch = acsk.matches(acsk.read_touchstone(out / name), *_matrix(source))
        if mismatch:
            raise ViewError(f"{out / name} read back: {mismatch}")
        copied.append(out / name)
    return copied


def _matrix(path):
    result = acsk.read_touchstone(path)
    return result.f, result.s


# ------------------------------------------------------------------------------
# Figures from the files
# ------------------------------------------------------------------------------

def worst_figure(folder, corner, band_hz, figure=FIGURE):
    """Worst value of one figure over the band points and both states of one
    corner's Touchstone files, read with scikit-rf."""
    by_state = {}
    for state, name in zip(acsk.STATES, file_names(corner)):
        result = acsk.read_touchstone(Path(folder) / name)
        try:
            indices = [sp_figures.point_index(result.f, point, name) for point in band_hz]
        except sp_figures.SpError as error:
            raise ViewError(str(error)) from None
        by_state[state] = sp_figures.matrix_figures(result.s[indices], state)
    return sp_figures.worst(by_state, band_hz)[figure][0]


def report_figure(path, row=FIGURE):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ViewError(f"no sign-off report {path}") from None
    except (OSError, json.JSONDecodeError) as error:
        raise ViewError(f"{path}: {error}") from None
    value = report.get("figures", {}).get(f"spec.{row}") if isinstance(report, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ViewError(f"{path} has no figure spec.{row}")
    return float(value)


def table_value(path, row=FIGURE, corner=VIEW_CORNER):
    """One row's value at one corner from signoff's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            found = [line for line in csv.DictReader(handle)
                     if line.get("row") == row and line.get("where") == corner]
    except FileNotFoundError:
        raise ViewError(f"no sign-off table {path}") from None
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: {error}") from None
    if len(found) != 1:
        raise ViewError(f"{path} has {len(found)} rows of {row} at {corner}, not one")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError):
        raise ViewError(f"{path}: {row} at {corner} is {found[0]['value']!r}") from None


def read_corners(path):
    try:
        limits = sp_figures.read_limits_file(path)
    except sp_figures.SpError as error:
        raise ViewError(str(error)) from None
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise ViewError(f"{path} names no corners")
    return corners


def check(views, run_root, corners, band_hz, tolerance=TOLERANCE_DB):
    """The committed tt files against signoff's table at tt, and the worst corner
    of the run's files against the report's figure; returns the two pairs."""
    run_root = Path(run_root)
    view_db = worst_figure(views, VIEW_CORNER, band_hz)
    table_db = table_value(run_root / "spec" / "values.csv")
    by_corner = {corner: worst_figure(run_root / "spec" / "acsk" / corner, corner, band_hz)
                 for corner in corners}
    pick = max if size.SENSES[FIGURE] == "max" else min
    worst_corner = pick(by_corner, key=by_corner.get)
    report_db = report_figure(run_root / "report.json")

    failures = []
    if abs(view_db - table_db) > tolerance:
        failures.append(f"{FIGURE} at {VIEW_CORNER} reads {view_db:.4f} dB from {views} and "
                        f"{table_db:.4f} dB in signoff's table")
    if abs(by_corner[worst_corner] - report_db) > tolerance:
        failures.append(f"{FIGURE} reads {by_corner[worst_corner]:.4f} dB at {worst_corner} "
                        f"from the run's Touchstone files and {report_db:.4f} dB in "
                        "report.json")
    if failures:
        raise ViewError("; ".join(failures))
    return {"view": (view_db, table_db), "report": (worst_corner, by_corner[worst_corner],
                                                    report_db)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris touchstone")
    parser.add_argument("design")
    parser.add_argument("--collect", metavar="RUN",
                        help="copy the tt files out of this acsk run folder into --views")
    parser.add_argument("--views", default="views")
    parser.add_argument("--run-root", default="build/signoff/spdt",
                        help="folder of signoff run's report.json")
    parser.add_argument("--limits", default="signoff/spdt.limits.toml")
    args = parser.parse_args(argv)
    try:
        if args.collect:
            for path in collect(args.collect, args.views):
                print(f"touchstone: copied {path}")
            return 0
        band = size.band_frequencies(design_file.load(args.design))
        found = check(args.views, args.run_root, read_corners(args.limits), band)
    except (ViewError, acsk.AcskError, sp_figures.SpError, size.SizeError,
            design_file.DesignError) as error:
        print(f"touchstone: FAIL ({error})", file=sys.stderr)
        return 1

    view_db, table_db = found["view"]
    corner, files_db, report_db = found["report"]
    print(f"touchstone: {FIGURE} {view_db:.4f} dB at {VIEW_CORNER} from {args.views} "
          f"({table_db:.4f} dB in signoff's table), {files_db:.4f} dB at {corner} from the "
          f"run's files ({report_db:.4f} dB in report.json)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
