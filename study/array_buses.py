# ==============================================================================
# array_buses.py  extracted bus variants of the RX array
# ==============================================================================
# Run from the project root with the venv after make size:
# .venv/bin/python study/array_buses.py [--sizing PATH] [PATTERN ...]
# Writes build/study/array_buses/table.csv, or table_PATTERN.csv for a selection such as
# 'r2_*', and prints the same table.

import argparse
import csv
import fnmatch
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import design as design_file  # noqa: E402
from duris import array_cell, canvas, netlist, unit_cell, wiring  # noqa: E402
from switch_bench import measure, parallel_units  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "array_buses"
CELL = "duris_array_rx"
WORKERS = 3

CONFIG = """\
kind = "analog"
kit  = "ihp-sg13g2"
[library]
cells     = ["duris_unit", "{cell}"]
layout    = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
[[cell]]
name       = "duris_unit"
ports      = "d ctrl gnd"
parasitics = "rc"
[[cell]]
name       = "{cell}"
ports      = "d ctrl gnd"
parasitics = "rc"
"""

# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

# the first array compiler's buses, which every variant starts from
FIRST = dict(rail_metals=("Metal3",), rail_below=0.0, rail_height=0.0, landing=0.0,
             landing_width=0.0, landing_below=0.0, pad_grow=0.0, pad_below=0.0,
             spine_metals=("Metal4",), spine_width=2.0, hub=(0.0, 0.0), feed="row",
             feed_metal="", ctrl_metal="Metal3", ctrl_spine=1.0, ctrl_height=0.0,
             ctrl_clear=0.3, mirror="", grid_columns=0, ring_copy="", band_metals=(),
             band_half=0.44,
             column_metals=(), column_width=2.0, column_outside=False, column_landing=0.0,
             bar_height=0.0, bar_metals=("Metal1",), gnd_label="corner")
STACK = ("Metal3", "Metal4", "Metal5")
UPPER = ("Metal4", "Metal5")
TOP = ("TopMetal1",)
METALS_1_3 = ("Metal1", "Metal2", "Metal3")
METALS_1_5 = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def vary(base, **changes):
    return dict(base, **changes)


VARIANTS = {}


def stage(start, **variants):
    for name, changes in variants.items():
        VARIANTS[name] = array_cell.Buses(**vary(start, **changes))


# drain levers, ground as the units draw it
WIDE = vary(FIRST, rail_below=0.3, rail_height=1.4, landing=1.0)
stage(FIRST, base={}, rail_m3_1u0=dict(rail_below=0.3, rail_height=1.0))
stage(WIDE, landing={}, rail_m34=dict(rail_metals=("Metal3", "Metal4")),
      rail_m345=dict(rail_metals=STACK, spine_metals=UPPER),
      spine_3u=dict(rail_metals=STACK, spine_metals=UPPER, spine_width=3.0),
      spine_3u_middle=dict(rail_metals=STACK, spine_metals=UPPER, spine_width=3.0,
                           gnd_label="middle"))

# ground levers on spine_3u, and the gnd label experiment
SPINE = vary(WIDE, rail_metals=STACK, spine_metals=UPPER, spine_width=3.0)
GROUND = vary(SPINE, ring_copy="all", band_metals=("Metal2", "Metal3"), band_half=0.5,
              column_metals=("Metal4", "Metal5", "TopMetal1"), column_width=3.0,
              bar_height=2.0, bar_metals=METALS_1_3, gnd_label="points")
stage(SPINE, ring_copy=dict(ring_copy="all", gnd_label="middle"),
      bands=dict(band_metals=("Metal2", "Metal3"), band_half=0.5, gnd_label="middle"),
      columns=dict(band_metals=("Metal1",), band_half=0.22, bar_height=2.0,
                   column_metals=("Metal4", "Metal5", "TopMetal1"), column_width=3.0,
                   bar_metals=METALS_1_3, gnd_label="middle"))
stage(GROUND, ground={}, label_corner=dict(gnd_label="corner"),
      label_middle=dict(gnd_label="middle"), label_box=dict(gnd_label="box"),
      label_box_left=dict(gnd_label="box_left"),
      label_corner_middle=dict(gnd_label="corner_middle"))

# drain rails and spine on TopMetal1, a via stack on every unit
TM1 = vary(FIRST, rail_metals=TOP, rail_below=0.4, rail_height=2.5, landing=1.4, pad_grow=0.8,
           spine_metals=TOP, spine_width=3.0, gnd_label="middle")
stage(TM1, tm1={}, tm1_narrow_pad=dict(pad_grow=0.3),
      tm1_columns=dict(band_metals=("Metal1",), band_half=0.22, bar_height=2.0,
                       column_metals=UPPER, column_width=3.0, bar_metals=METALS_1_3))

# ground columns at both edges and a bar along the south side
EDGE = vary(FIRST, band_metals=("Metal1",), band_half=0.22, bar_height=2.0,
            column_metals=UPPER, column_width=3.0, bar_metals=METALS_1_3, gnd_label="middle")
stage(vary(EDGE, rail_below=0.3, rail_height=1.4, landing=1.0),
      edge_m3={}, edge_m34=dict(rail_metals=("Metal3", "Metal4")),
      edge_m34_s3=dict(rail_metals=("Metal3", "Metal4"), spine_width=3.0),
      edge_m345_s2=dict(rail_metals=STACK, spine_metals=UPPER))
EDGE_TM1 = vary(EDGE, rail_metals=TOP, landing=1.4, spine_metals=TOP, spine_width=2.0)
stage(EDGE_TM1,
      edge_tm1_small=dict(rail_below=0.42, rail_height=2.03, landing=0.9, pad_grow=0.3),
      edge_tm1_s2=dict(rail_below=0.4, rail_height=2.5, pad_grow=0.8),
      edge_tm1_feedmid=dict(rail_below=0.4, rail_height=2.5, pad_grow=0.8, feed="centre"),
      edge_tm1_rail2u1=dict(rail_below=0.22, rail_height=2.1, pad_grow=0.8),
      edge_tm1_pad0u5=dict(rail_below=0.22, rail_height=2.1, pad_grow=0.5),
      edge_tm1_ctrl0u3=dict(rail_below=0.22, rail_height=2.1, pad_grow=0.8, ctrl_height=0.3),
      edge_tm1_final=dict(rail_below=0.22, rail_height=2.1, pad_grow=0.5, ctrl_height=0.3),
      edge_tm1_pad0u4=dict(rail_below=0.22, rail_height=2.1, pad_grow=0.4, ctrl_height=0.3),
      edge_tm1_col2u0=dict(rail_below=0.22, rail_height=2.1, pad_grow=0.5, ctrl_height=0.3,
                           column_width=2.0))

# trims of edge_tm1_final
FINAL = vary(EDGE_TM1, rail_below=0.22, rail_height=2.15, pad_grow=0.5, ctrl_height=0.3)
stage(FINAL, final={}, final_clear1u0=dict(ctrl_clear=1.0),
      final_spine1u64=dict(spine_width=1.64), final_col_out=dict(column_outside=True),
      final_pad0=dict(pad_grow=0.0), final_sides=dict(ring_copy="sides"),
      final_rail2u2=dict(rail_height=2.2), final_rail2u3=dict(rail_below=0.3, rail_height=2.3))
COMBO = vary(FINAL, ring_copy="sides", column_outside=True, ctrl_clear=1.0)
stage(COMBO, combo={}, combo_pad_wide=dict(pad_grow=0.8),
      combo_pad_low=dict(pad_below=0.7, rail_below=0.92, rail_height=2.85))

# drain rails and spine on Metal3, the control rail hopping over the spine
M3 = vary(COMBO, rail_metals=("Metal3",), spine_metals=("Metal3",))
stage(vary(M3, rail_below=0.3, rail_height=1.4, landing=1.0),
      m3_spine3=dict(spine_width=3.0), m3_spine4=dict(spine_width=4.0),
      m34_spine3=dict(rail_metals=("Metal3", "Metal4"), spine_metals=("Metal3", "Metal4"),
                      spine_width=3.0))
M3_TOP = vary(M3, rail_below=0.0, rail_height=1.675, landing=1.4, spine_width=4.0)
stage(M3_TOP, m3_top_s4={}, m3_top_s3=dict(spine_width=3.0), m3_top_s5=dict(spine_width=5.0),
      m3_tall_s4=dict(rail_below=0.3, rail_height=1.975),
      m3_mid_s4=dict(rail_height=1.3, landing=1.0))
M3_BARE = vary(M3_TOP, ring_copy="")
stage(M3_BARE, m3_top_s4_bare={}, m3_bare_s3=dict(spine_width=3.0),
      m3_bare_ctrl_m4=dict(ctrl_metal="Metal4"), m3_bare_ctrl_m5=dict(ctrl_metal="Metal5"))
M3C5 = vary(M3_BARE, ctrl_metal="Metal5")
stage(M3C5, m3c5_land1u2=dict(rail_height=1.49, landing=1.2), m3c5_s5=dict(spine_width=5.0),
      m3c5_no_edge=dict(column_metals=(), bar_height=0.0, band_metals=()),
      m3c5_landing1=dict(column_landing=1.0), m3c5_landing2=dict(column_landing=2.0))
M3C5_L2 = vary(M3C5, column_landing=2.0)
stage(M3C5_L2, m3c5_bar3=dict(bar_height=3.0), m3c5_bar_m5=dict(bar_metals=METALS_1_5),
      m3c5_col4=dict(column_width=4.0),
      m3c5_b3_l12=dict(rail_height=1.49, landing=1.2, bar_height=3.0, bar_metals=METALS_1_5),
      m3c5_b4_s3=dict(spine_width=3.0, bar_height=4.0, bar_metals=METALS_1_5))
M3C5_B4 = vary(M3C5_L2, rail_height=1.49, landing=1.2, spine_width=3.0, bar_height=4.0,
               bar_metals=METALS_1_5)
stage(M3C5_B4, m3c5_b4_l12_s3={}, m3c5_ctrl0u4=dict(ctrl_spine=0.4),
      m3c5_s2u5=dict(spine_width=2.5), m3c5_bar5=dict(bar_height=5.0),
      m3c5_feed_tm1=dict(ctrl_spine=0.4, feed_metal="TopMetal1"),
      m3c5_feed_tm1_l=dict(ctrl_spine=0.4, feed_metal="TopMetal1", feed_size=(10.0, 4.0)))

# TopMetal1 plan again, with the ground and control lessons of the Metal3 plan
GROUND_2 = vary(COMBO, bar_height=4.0, bar_metals=METALS_1_5, column_landing=2.0,
                ctrl_spine=0.4)
stage(GROUND_2, tm1_ground={}, tm1_ground_c5=dict(ctrl_metal="Metal5"),
      tm1_ground_bare=dict(ring_copy=""))
BARE = vary(GROUND_2, ring_copy="")
LOW = dict(landing=1.2, rail_below=0.305, rail_height=2.1)
stage(BARE, tm1_bare_pad0u3=dict(pad_grow=0.3), tm1_bare_pad0u8=dict(pad_grow=0.8),
      tm1_bare_land1u2=LOW, tm1_bare_clear2=dict(ctrl_clear=2.0),
      tm1_bare_flip=dict(mirror="first"), tm1_bare_l12_flip=dict(LOW, mirror="first"),
      tm1_bare_left=dict(mirror="left"), tm1_bare_l12_left=dict(LOW, mirror="left"),
      tm1_left_pad0u3=dict(mirror="left", pad_grow=0.3),
      tm1_left_l12_p04=dict(LOW, mirror="left", pad_grow=0.4),
      tm1_left_l12_c02=dict(LOW, mirror="left", ctrl_height=0.2))
VARIANTS["recommended"] = array_cell.Buses.from_design(
    design_file.load(ROOT / "designs" / "spdt_78g.toml"))

# ------------------------------------------------------------------------------
# Second round, on the unit with one centred 0.62 um drain bar
# ------------------------------------------------------------------------------

# The first round's plan again, as r2_base. The tall landing fills the drain column
# between the two source groups (3.05 to 5.09 um in the unit), where no ground Metal1
# lies under it.
ROUND_1 = vary(BARE, mirror="left", ctrl_height=0.2, gnd_label="box", **LOW)
TALL = dict(landing=0.75, landing_below=1.0, pad_below=1.0, rail_below=1.04, rail_height=2.12)
SHORT = dict(landing_below=0.95, pad_below=0.95, rail_below=0.99, rail_height=2.07)
METALS_1_6 = METALS_1_5 + TOP

# landing and pad size, TopMetal1 rails
stage(ROUND_1, r2_base={}, r2_tall=TALL,
      r2_tall_w0u72=dict(TALL, landing_width=0.72),
      r2_tall_w1u2=dict(TALL, landing_width=1.2),
      r2_tall_w1u2_p0u2=dict(TALL, landing_width=1.2, pad_grow=0.2),
      r2_tall_w1u2_p0u56=dict(TALL, landing_width=1.2, pad_grow=0.56))
stage(vary(ROUND_1, **TALL),
      **{f"r2_w{w:.2f}_p{g:.2f}".replace(".", "u"): dict(landing_width=w, pad_grow=g)
         for w in (0.72, 0.93, 1.2, 1.47) for g in (0.0, 0.1, 0.2, 0.3)})

# ground, grid and rail metal on the wide tall landing
WIDE_LAND = vary(ROUND_1, landing_width=1.2, **TALL)
stage(WIDE_LAND,
      r2x_no_ground=dict(bar_height=0.0, column_metals=()),
      r2x_no_columns=dict(column_metals=()),
      r2x_bar_m1=dict(bar_metals=("Metal1",)),
      r2x_rail_m5=dict(rail_metals=("Metal5",)),
      r2x_rail_m45=dict(rail_metals=("Metal4", "Metal5")),
      r2x_grid6=dict(grid_columns=6),
      r2x_grid9=dict(grid_columns=9),
      r2x_grid4=dict(grid_columns=4),
      r2x_mirror_none=dict(mirror=""),
      r2x_spine1u0=dict(spine_width=1.0),
      r2x_ctrl_m4=dict(ctrl_metal="Metal4"),
      r2x_feed_centre=dict(feed="centre"))

# rails below TopMetal1, joined to the spine through one hub a row
LOW_RAIL = WIDE_LAND
stage(LOW_RAIL,
      r2_m3_hub2=dict(rail_metals=("Metal3",)),
      r2_m3_hub4=dict(rail_metals=("Metal3",), hub=(4.0, 4.0)),
      r2_m3_hub6=dict(rail_metals=("Metal3",), hub=(6.0, 5.0)),
      r2_m3_hub6_w1u47=dict(rail_metals=("Metal3",), hub=(6.0, 5.0), landing_width=1.47),
      r2_m34_hub4=dict(rail_metals=("Metal3", "Metal4"), hub=(4.0, 4.0)),
      r2_m4_hub4=dict(rail_metals=("Metal4",), hub=(4.0, 4.0)),
      r2_m4_hub6=dict(rail_metals=("Metal4",), hub=(6.0, 5.0)),
      r2_m5_hub4=dict(rail_metals=("Metal5",), hub=(4.0, 4.0)),
      r2_m5_hub6=dict(rail_metals=("Metal5",), hub=(6.0, 5.0)),
      r2_m3_hub6_r1u5=dict(rail_metals=("Metal3",), hub=(6.0, 5.0), rail_height=1.5,
                           rail_below=0.72))
stage(LOW_RAIL,
      **{f"r2_{metal[-1]}_h{hub[0]:.0f}_w{w:.2f}_p{g:.1f}".replace(".", "u"):
         dict(rail_metals=(metal,), hub=hub, landing_width=w, pad_grow=g)
         for metal in ("Metal4", "Metal5") for hub in ((4.0, 4.0), (6.0, 5.0))
         for w in (1.2, 1.47) for g in (0.0, 0.2)})

# Metal4 rails, hub size and landing trims
M4_HUB = vary(LOW_RAIL, rail_metals=("Metal4",), hub=(6.0, 5.0), pad_grow=0.0)
stage(M4_HUB, r2_m4h={}, r2_m4h_s3=dict(spine_width=3.0),
      r2_m4h_8x5=dict(hub=(8.0, 5.0)), r2_m4h_6x6=dict(hub=(6.0, 6.0)),
      r2_m4h_5x6=dict(hub=(5.0, 6.0)), r2_m4h_8x6=dict(hub=(8.0, 6.0)),
      r2_m4h_5x5=dict(hub=(5.0, 5.0)),
      r2_m4h_r2u5=dict(rail_height=2.5, rail_below=1.23),
      r2_m4h_r3u0=dict(rail_height=3.0, rail_below=1.48),
      r2_m3h=dict(rail_metals=("Metal3",)),
      r2_m3h_8x6=dict(rail_metals=("Metal3",), hub=(8.0, 6.0)),
      r2_m4h_centre=dict(feed="centre"), r2_m4h_grid6=dict(grid_columns=6),
      r2_m4h_w0u93=dict(landing_width=0.93),
      r2_m4h_w1u125=dict(landing_width=1.125),
      r2_m4h_w1u125_7x5=dict(landing_width=1.125, hub=(7.0, 5.0)),
      r2_m4h_7x5=dict(hub=(7.0, 5.0)), r2_m4h_6x4=dict(hub=(6.0, 4.0)),
      r2_m4h_7x4=dict(hub=(7.0, 4.0)), r2_m4h_short=SHORT,
      r2_m4h_s3_7x5=dict(spine_width=3.0, hub=(7.0, 5.0)),
      r2_m4h_ctrl0u4=dict(ctrl_spine=0.4, ctrl_height=0.3))
NARROW_HUB = vary(M4_HUB, landing_width=1.125)
stage(NARROW_HUB, r2_n_7x4=dict(hub=(7.0, 4.0)), r2_n_8x4=dict(hub=(8.0, 4.0)),
      r2_n_7x4u5=dict(hub=(7.0, 4.5)), r2_n_6x4u5=dict(hub=(6.0, 4.5)),
      r2_n_8x3u5=dict(hub=(8.0, 3.5)), r2_n_short=SHORT)

# ground levers
FINAL_2 = vary(NARROW_HUB, hub=(7.0, 4.0), **SHORT)
stage(FINAL_2, r2_f={}, r2_f_8x4=dict(hub=(8.0, 4.0)), r2_f_7x4u5=dict(hub=(7.0, 4.5)),
      r2_f_band12=dict(band_metals=("Metal1", "Metal2")),
      r2_f_band123=dict(band_metals=METALS_1_3),
      r2_f_sides=dict(ring_copy="sides"), r2_f_bar6=dict(bar_height=6.0),
      r2_f_col_m15=dict(column_metals=METALS_1_5))
stage(vary(FINAL_2, column_metals=METALS_1_5),
      r2_g_bar6=dict(bar_height=6.0), r2_g_w4=dict(column_width=4.0),
      r2_g_w5=dict(column_width=5.0), r2_g_tm1=dict(column_metals=METALS_1_6),
      r2_g_land3=dict(column_landing=3.0), r2_g_land7=dict(column_landing=7.0),
      r2_g_bar_tm1=dict(bar_metals=METALS_1_6, column_metals=METALS_1_6))

# trims with the stronger ground; r2_h_6x4 is the recommended plan
GROUND_3 = vary(FINAL_2, column_metals=METALS_1_5, bar_height=6.0)
stage(GROUND_3, r2_h={}, r2_h_6x4=dict(hub=(6.0, 4.0)), r2_h_5x4=dict(hub=(5.0, 4.0)),
      r2_h_6x3u5=dict(hub=(6.0, 3.5)), r2_h_w0u72=dict(landing_width=0.72),
      r2_h_w0u93=dict(landing_width=0.93), r2_h_bar5=dict(bar_height=5.0),
      r2_h_w0u72_8x4=dict(landing_width=0.72, hub=(8.0, 4.0)))

# grid of the recommended plan
PLAN_2 = vary(GROUND_3, hub=(6.0, 4.0))
stage(PLAN_2, r2_p_grid6=dict(grid_columns=6),
      r2_p_grid6_8x4=dict(grid_columns=6, hub=(8.0, 4.0)),
      r2_p_grid6_8x5=dict(grid_columns=6, hub=(8.0, 5.0)),
      r2_p_grid4=dict(grid_columns=4), r2_p_grid4_5x4=dict(grid_columns=4, hub=(5.0, 4.0)),
      r2_p_grid3=dict(grid_columns=3))


# ------------------------------------------------------------------------------
# One variant
# ------------------------------------------------------------------------------

def capacitances(netlist):
    """Extracted capacitance between the ports and other nets, in fF, by pair."""
    found = Counter()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].startswith("C"):
            continue
        nets = [node.split("__")[0] for node in fields[1:3]]
        pair = sorted(net if net in ("d", "ctrl", "gnd") else "other" for net in nets)
        found["-".join(pair)] += float(fields[3]) * 1e15
    return found


def draw(name, buses, design, schematics):
    folder = OUT / name
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(exist_ok=True)
    for cell, text in schematics.items():
        (folder / "cells" / f"{cell}.spice").write_text(text)
    (folder / "signoff" / "study.toml").write_text(CONFIG.format(cell=CELL))
    layout = canvas.new_layout()
    unit = unit_cell.draw_unit(layout, design)
    array = array_cell.draw_array(layout, unit, design["array.rx.units"], CELL, buses)
    canvas.write_cell(layout, unit.cell, folder / "build" / "gds" / "duris_unit.gds")
    canvas.write_cell(layout, array.cell, folder / "build" / "gds" / f"{CELL}.gds")
    return array.anchors["size"]


def extract(folder, cell):
    netlists = wiring.signoff_extract("signoff/study.toml", [cell], folder / "build" / "extract",
                                      root=folder)
    return netlists[cell]


def run(name):
    folder = OUT / name
    extracted = extract(folder, CELL)
    result = measure(folder / "bench", CELL, [extracted])
    caps = capacitances(extracted)
    return result, caps


def main(argv):
    parser = argparse.ArgumentParser(prog="study/array_buses.py")
    parser.add_argument("names", nargs="*", metavar="PATTERN")
    parser.add_argument("--sizing", default=str(ROOT / design_file.SIZING))
    args = parser.parse_args(argv)
    names = args.names

    try:
        design = design_file.load_sized(ROOT / "designs" / "spdt_78g.toml", args.sizing,
                                           geometry=False)
    except design_file.DesignError as error:
        print(f"array_buses: {error}", file=sys.stderr)
        return 2
    schematics = netlist.render(design, "study/array_buses.py", branches=False)
    schematics = {"duris_unit": schematics["duris_unit"], CELL: schematics[CELL]}

    # references: schematic array and extracted units in parallel
    reference = OUT / "reference"
    draw("reference", array_cell.Buses.from_design(design), design, schematics)
    unit = extract(reference, "duris_unit")
    cells = reference / "cells"
    schematic = measure(reference / "schematic", CELL,
                        [cells / "duris_unit.spice", cells / f"{CELL}.spice"])
    units = parallel_units(reference / "parallel_units.spice", "duris_unit",
                           design["array.rx.units"])
    parallel = measure(reference / "units", units, [unit, reference / "parallel_units.spice"])

    # the kit's PCells are not thread safe, so every layout is drawn first
    chosen = [name for name in VARIANTS
              if not names or any(fnmatch.fnmatchcase(name, pattern) for pattern in names)]
    sizes = {name: draw(name, VARIANTS[name], design, schematics) for name in chosen}
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run, name) for name in chosen}
    rows = []
    for name in chosen:
        result, caps = futures[name].result()
        width, height = sizes[name]
        bus_r = result["ron"] - parallel["ron"]
        bus_c = result["coff_ff"] - parallel["coff_ff"]
        bus_off = result["r_off"] - parallel["r_off"]
        rows.append({
            "variant": name,
            "ron": round(result["ron"], 3),
            "coff_fF": round(result["coff_ff"], 2),
            "r_off": round(result["r_off"], 3),
            "bus_ron": round(bus_r, 3),
            "bus_ron_pct": round(100 * bus_r / schematic["ron"], 2),
            "bus_coff_fF": round(bus_c, 2),
            "bus_coff_pct": round(100 * bus_c / schematic["coff_ff"], 2),
            "bus_r_off": round(bus_off, 3),
            "bus_r_off_pct": round(100 * bus_off / schematic["r_off"], 1),
            "c_d_gnd_fF": round(caps["d-gnd"], 2),
            "c_ctrl_d_fF": round(caps["ctrl-d"], 2),
            "c_d_other_fF": round(caps["d-other"], 2),
            "size_um": f"{width:.2f}x{height:.2f}",
        })
        print(", ".join(f"{key}={value}" for key, value in rows[-1].items()), flush=True)

    print(f"schematic: Ron {schematic['ron']:.3f} Coff {schematic['coff_ff']:.2f} "
          f"R off {schematic['r_off']:.3f}")
    print(f"units:     Ron {parallel['ron']:.3f} Coff {parallel['coff_ff']:.2f} "
          f"R off {parallel['r_off']:.3f}")
    label = "_".join(name.replace("*", "").strip("_") for name in names)
    table = OUT / ("table.csv" if not names else f"table_{label}.csv"[:120])
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
