# ==============================================================================
# bus_ron_share.py  sized switch on the extracted array Ron
# ==============================================================================
# Run from the project root with the venv after make size and make compare:
# .venv/bin/python study/bus_ron_share.py writes build/study/bus_ron_share.csv.

import dataclasses
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import buses, characterise, size, threeport, wiring  # noqa: E402
from duris import design as design_file  # noqa: E402
from study.sizing_levers import write  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study"
TABLES = (ROOT / "build" / "buses" / "compare.csv", ROOT / "views" / "bus_model.csv")
FIGURES = ("insertion_loss", "isolation", "s11", "s22")
SHORT = {"insertion_loss": "il", "isolation": "iso", "s11": "s11", "s22": "s22"}


# ------------------------------------------------------------------------------
# Sized design
# ------------------------------------------------------------------------------

def sized_design():
    design = design_file.load(ROOT / "designs" / "spdt_78g.toml")
    config = wiring.read_config(ROOT / "signoff" / "spdt.toml")
    unit_table = characterise.read_csv(ROOT / "build" / "unit" / "unit_table.csv")
    sizing = json.loads((ROOT / "build" / "size" / "spdt.json").read_text())
    found = size.sized_parts(design, config, unit_table, sizing,
                             ROOT / "signoff" / "spdt.limits.toml", OUT / "bus_ron_share" / "parts")
    fixed, shapes, stub_return, units, figures, parts = found
    return sizing, fixed, shapes, stub_return, units, figures, parts


# ------------------------------------------------------------------------------
# Extracted arrays at the sized count
# ------------------------------------------------------------------------------

def extracted_figures(units, figures):
    """Ron and off-state series resistance of each sizing corner's array, from the
    comparison table where it holds that wiring corner, else scaled by tt's ratio."""
    path = next(path for path in TABLES if path.exists())
    rows = {row["corner"]: row for row in buses.read_csv(path) if row["units"] == units}
    if "tt" not in rows:
        raise SystemExit(f"bus_ron_share: {path} holds no tt row at {units} units")
    found = {}
    for corner, wiring_name in size.CORNERS.items():
        modelled = figures[wiring_name]
        row = rows.get(wiring_name)
        if row is not None:
            ron, rser_off = row["ron_extracted_ohm"], row["rser_off_extracted_ohm"]
            source = wiring_name
        else:
            tt = rows["tt"]
            ron = modelled["ron_ohm"] * tt["ron_extracted_ohm"] / tt["ron_model_ohm"]
            rser_off = (modelled["rser_off_ohm"] * tt["rser_off_extracted_ohm"]
                        / tt["rser_off_model_ohm"])
            source = "tt ratio"
        found[corner] = {"ron_ohm": ron, "rser_off_ohm": rser_off, "source": source}
    return path, found


def with_extracted(parts, figures, extracted, series=True):
    """The sizer's branches with each array's Ron, and unless told otherwise its
    off-state series resistance, from the extraction; Xon and Coff are kept."""
    changed = {}
    for corner, part in parts.items():
        if corner in size.CORNERS:
            modelled, found = figures[size.CORNERS[corner]], extracted[corner]
        else:
            # the ranked tt point at 1.08 V takes tt's ratio, having no extracted array
            modelled, tt = figures[corner], figures[size.CORNERS["tt"]]
            found = {key: extracted["tt"][key] * modelled[key] / tt[key]
                     for key in ("ron_ohm", "rser_off_ohm")}
        rser_off = found["rser_off_ohm"] if series else modelled["rser_off_ohm"]
        array = threeport.ArrayModel.from_figures(found["ron_ohm"], modelled["xon_ohm"],
                                                  modelled["coff_f"], rser_off)
        changed[corner] = dataclasses.replace(part, array=array)
    return changed


# ------------------------------------------------------------------------------
# Worst figures, sized stub and retuned
# ------------------------------------------------------------------------------

def run(tuning_hz, length_m, worst, targets):
    least = size.judge(worst, targets)[0]
    return {"tuning_hz": tuning_hz, "length_m": length_m, "worst": worst,
            "held_db": least[0], "held_at": f"{least[1]} {least[2]}"}


def runs(sizing, fixed, shapes, stub_return, parts):
    """Worst figures and tuning with the sized stub and with the stub retuned."""
    block = fixed.block if stub_return.antenna_block else None
    frequency = size.frequency_axis(fixed.band_hz)
    length = sizing["stub"]["length_um"] * 1e-6
    cut = {corner: size.with_stub(part, length) for corner, part in parts.items()}
    worst = size.evaluate(cut, list(size.CORNERS), frequency, fixed.port_ohm, antenna_block=block)
    found = {"sized": run(sizing["tuning_hz"], length, worst, fixed.targets)}

    best = size.best_tuning(fixed, parts, shapes["stub"]["ohms"], shapes["stub"]["eps_eff"],
                            stub_return)
    worst = size.evaluate(best["branches"], list(size.CORNERS), frequency, fixed.port_ohm,
                          antenna_block=block)
    found["retuned"] = run(best["stub"].tuning_hz, best["stub"].length_m, worst, fixed.targets)
    return found


def main():
    sizing, fixed, shapes, stub_return, units, figures, parts = sized_design()
    path, extracted = extracted_figures(units, figures)
    print(f"bus_ron_share: {units} units, {sizing['plan']}, {stub_return.name}, "
          f"array Ron and Rs off from {path.relative_to(ROOT)}")

    # arrays, sizer against extraction
    print(f"{'corner':<8}{'wiring':<10}{'Ron sizer':>11}{'extracted':>11}{'Rs off sizer':>14}"
          f"{'extracted':>11}  source")
    for corner, wiring_name in size.CORNERS.items():
        modelled, found = figures[wiring_name], extracted[corner]
        print(f"{corner:<8}{wiring_name:<10}{modelled['ron_ohm']:>11.4f}{found['ron_ohm']:>11.4f}"
              f"{modelled['rser_off_ohm']:>14.4f}{found['rser_off_ohm']:>11.4f}  {found['source']}")
        if found["source"] == "tt ratio":
            print(f"  {wiring_name} is not in the comparison table, so {corner} takes the sizer's "
                  "figures times the extracted over model ratio at tt")

    shares = {"sizer":                 parts,
              "extracted Ron":         with_extracted(parts, figures, extracted, series=False),
              "extracted Ron, Rs off": with_extracted(parts, figures, extracted)}
    by_share = {share: runs(sizing, fixed, shapes, stub_return, branches)
                for share, branches in shares.items()}

    # the sizer's own figures come back with its share
    for corner in size.CORNERS:
        for figure in FIGURES:
            again = by_share["sizer"]["sized"]["worst"][corner][figure][0]
            reported = sizing["figures"][corner][figure]["db"]
            if abs(again - reported) > size.AGREE_DB:
                raise SystemExit(f"bus_ron_share: {figure} at {corner} is {again:.6f} dB, "
                                 f"build/size/spdt.json gives {reported:.6f} dB")

    # worst figures by stub and share
    rows = []
    for stub in ("sized", "retuned"):
        print(f"\nstub {stub}")
        print(f"{'corner':<8}{'share':<24}{'tuning':>10}{'stub':>9}"
              + "".join(f"{SHORT[figure]:>9}{'change':>8}" for figure in FIGURES))
        for corner, wiring_name in size.CORNERS.items():
            for share, found in by_share.items():
                found = found[stub]
                row = {"stub": stub, "share": share, "corner": corner, "wiring": wiring_name,
                       "source": "sizer" if share == "sizer" else extracted[corner]["source"],
                       "ron_ohm": (figures[wiring_name]["ron_ohm"] if share == "sizer"
                                   else extracted[corner]["ron_ohm"]),
                       "rser_off_ohm": shares[share][corner].array.r_off_ohm,
                       "tuning_ghz": found["tuning_hz"] / 1e9, "stub_um": found["length_m"] * 1e6}
                text = (f"{corner:<8}{share:<24}{row['tuning_ghz']:>6.2f} GHz"
                        f"{row['stub_um']:>6.2f} um")
                for figure in FIGURES:
                    value = found["worst"][corner][figure][0]
                    change = value - by_share["sizer"][stub]["worst"][corner][figure][0]
                    row[f"{SHORT[figure]}_db"] = value
                    row[f"{SHORT[figure]}_change_db"] = change
                    text += f"{value:>9.3f}{change:>+8.3f}"
                row["held_margin_db"], row["held_at"] = found["held_db"], found["held_at"]
                print(text)
                rows.append(row)
        for share, found in by_share.items():
            print(f"{share:<24} least held margin {found[stub]['held_db']:+.3f} dB "
                  f"({found[stub]['held_at']})")

    OUT.mkdir(parents=True, exist_ok=True)
    write(OUT / "bus_ron_share.csv", rows)
    print(f"bus_ron_share: wrote {OUT / 'bus_ron_share.csv'}")


if __name__ == "__main__":
    main()
