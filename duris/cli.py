# ==============================================================================
# cli.py  duris command line
# ==============================================================================

import argparse
import sys

from . import design as design_file
from . import kit


def _compile(args):
    from . import compiler, netlist

    if args.unit_only:
        design = design_file.load(args.design)
    else:
        design = design_file.load_sized(args.design, args.sizing)
    cells = netlist.render(design, source=args.design, unit_only=args.unit_only)
    if not args.unit_only:
        netlist.check_ports(cells, args.signoff)
    layout_cells = None
    if args.gds:
        layout_cells = compiler.build_in_memory(design, unit_only=args.unit_only)
    netlist.write(cells, args.cells)
    if layout_cells:
        compiler.write_all(layout_cells, args.gds)
    for name in cells:
        print(f"compiled {name}")


def _delegate(command, argv):
    status = command(argv)
    if status:
        raise SystemExit(status)


def _wiring(args):
    from . import wiring
    argv = [args.design, "--signoff", args.signoff, "--pending", args.pending, "--out", args.out]
    if args.jobs:
        argv += ["--jobs", str(args.jobs)]
    _delegate(wiring.main, argv)


def _characterise(args):
    from . import characterise
    argv = [args.design, "--signoff", args.signoff, "--bench", args.bench, "--out", args.out]
    if args.corners:
        argv += ["--corners", args.corners]
    if args.jobs:
        argv += ["--jobs", str(args.jobs)]
    _delegate(characterise.main, argv)


def _buses(args):
    from . import buses
    argv = [args.design, "--signoff", args.signoff, "--unit-table", args.unit_table,
            "--sizing", args.sizing, "--out", args.out]
    if args.units is not None:
        argv += ["--units", str(args.units)]
    if args.compare:
        argv += ["--compare"]
    if args.sizes:
        argv += ["--sizes", args.sizes]
    if args.jobs:
        argv += ["--jobs", str(args.jobs)]
    _delegate(buses.main, argv)


def _size(args):
    from . import size
    _delegate(size.main, [args.design, "--signoff", args.signoff, "--unit-table",
                          args.unit_table, "--pending", args.pending, "--out", args.out]
              + (["--judge"] if args.judge else []))


def _proof(args):
    from . import proof
    _delegate(proof.main, [args.design, "--sizing", args.sizing, "--cells", args.cells])


def _floor(args):
    from . import floor
    _delegate(floor.main, [args.design, "--signoff", args.signoff, "--unit-table",
                           args.unit_table, "--sizing", args.sizing, "--out", args.out])


def _rfmode(args):
    from . import rfmode
    argv = [args.config, "--out", args.out]
    for netlist in args.netlist:
        argv += ["--netlist", netlist]
    _delegate(rfmode.main, argv)


def _lines(args):
    from . import line_netlist
    _delegate(line_netlist.main, [args.design, "--sizing", args.sizing, "--out", args.out])


def _sp_compare(args):
    from . import sp_figures
    _delegate(sp_figures.compare_main, ["--run", args.folder, "--sizing", args.sizing,
                                        "--out", args.out])


def _acsk(args):
    from . import acsk
    _delegate(acsk.main, [args.design, "--deck", args.deck, "--limits", args.limits])


def _touchstone(args):
    from . import touchstone
    argv = [args.design, "--views", args.views, "--run-root", args.run_root,
            "--limits", args.limits]
    if args.collect:
        argv += ["--collect", args.collect]
    _delegate(touchstone.main, argv)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="duris")
    commands = parser.add_subparsers(dest="command", required=True)

    compile_ = commands.add_parser("compile", help="netlists and layouts of the cells")
    compile_.add_argument("design")
    compile_.add_argument("--cells", default="build/cells")
    compile_.add_argument("--gds", default="build/gds")
    compile_.add_argument("--sizing", default=design_file.SIZING,
                          help="unit counts of the arrays, from duris size")
    compile_.add_argument("--unit-only", action="store_true",
                          help="duris_unit alone, which needs no sizing")
    compile_.add_argument("--signoff", default="signoff/spdt.toml",
                          help="sign-off file whose cell ports the netlists must have")
    compile_.set_defaults(run=_compile)

    characterise_ = commands.add_parser("characterise", help="unit Ron and Coff at every corner")
    characterise_.add_argument("design")
    characterise_.add_argument("--signoff", default="signoff/spdt.toml")
    characterise_.add_argument("--bench", default="benches/unit.sp")
    characterise_.add_argument("--out", default="build/unit")
    characterise_.add_argument("--corners", default=None)
    characterise_.add_argument("--jobs", type=int, default=None)
    characterise_.set_defaults(run=_characterise)

    wiring_ = commands.add_parser("wiring", help="extracted against schematic Ron and Coff")
    wiring_.add_argument("design")
    wiring_.add_argument("--signoff", default="signoff/spdt.toml")
    wiring_.add_argument("--pending", default="signoff/pending")
    wiring_.add_argument("--out", default="build/wiring")
    wiring_.add_argument("--jobs", type=int, default=None)
    wiring_.set_defaults(run=_wiring)

    buses_ = commands.add_parser("buses", help="array Ron and Coff from units and a bus model")
    buses_.add_argument("design")
    buses_.add_argument("--units", type=int, default=None)
    buses_.add_argument("--sizing", default=design_file.SIZING)
    buses_.add_argument("--signoff", default="signoff/spdt.toml")
    buses_.add_argument("--unit-table", default="build/unit/unit_table.csv")
    buses_.add_argument("--compare", action="store_true",
                        help="against extracted arrays of half, one and twice the unit count")
    buses_.add_argument("--sizes", default=None)
    buses_.add_argument("--out", default="build/buses")
    buses_.add_argument("--jobs", type=int, default=None)
    buses_.set_defaults(run=_buses)

    size_ = commands.add_parser("size", help="unit count, stub and lines of the switch")
    size_.add_argument("design")
    size_.add_argument("--signoff", default="signoff/spdt.toml")
    size_.add_argument("--unit-table", default="build/unit/unit_table.csv")
    size_.add_argument("--pending", default="signoff/pending")
    size_.add_argument("--out", default="build/size")
    size_.add_argument("--judge", action="store_true",
                       help="judge the written sizing against signoff/pending, without sizing")
    size_.set_defaults(run=_size)

    floor_ = commands.add_parser("floor", help="least array Coff of each floorplan")
    floor_.add_argument("design")
    floor_.add_argument("--signoff", default="signoff/spdt.toml")
    floor_.add_argument("--unit-table", default="build/unit/unit_table.csv")
    floor_.add_argument("--sizing", default=design_file.SIZING)
    floor_.add_argument("--out", default="build/floor")
    floor_.set_defaults(run=_floor)

    proof_ = commands.add_parser("proof", help="sizer, compiled and extracted arrays, "
                                               "as a signoff command bench")
    proof_.add_argument("design")
    proof_.add_argument("--sizing", default=design_file.SIZING)
    proof_.add_argument("--cells", default="cells")
    proof_.set_defaults(run=_proof)

    rfmode_ = commands.add_parser("rfmode", help="rfmode=1 on every finger that signoff or "
                                                 "a bench simulates")
    rfmode_.add_argument("config")
    rfmode_.add_argument("--netlist", action="append", default=[],
                         help="own Magic netlist, besides the extracted cells and schematics")
    rfmode_.add_argument("--out", default="build/rfmode")
    rfmode_.set_defaults(run=_rfmode)

    lines_ = commands.add_parser("lines", help="lines, stubs and feeds as SPICE for the RF "
                                               "benches")
    lines_.add_argument("design")
    lines_.add_argument("--sizing", default=design_file.SIZING)
    lines_.add_argument("--out", default="build/lines.spice")
    lines_.set_defaults(run=_lines)

    compare_ = commands.add_parser("sp-compare", help="sp bench at tt against the sizer's "
                                                      "3-port model")
    compare_.add_argument("--run", dest="folder", default="build/signoff/spdt.sim.sp/spec/sp/tt")
    compare_.add_argument("--sizing", default=design_file.SIZING)
    compare_.add_argument("--out", default="build/sp/compare.csv")
    compare_.set_defaults(run=_sp_compare)

    acsk_ = commands.add_parser("acsk", help="S matrix from .ac runs against the .sp run, "
                                             "as a signoff command bench")
    acsk_.add_argument("design")
    acsk_.add_argument("--deck", default="benches/sp.sp")
    acsk_.add_argument("--limits", default="signoff/spdt.limits.toml")
    acsk_.set_defaults(run=_acsk)

    touchstone_ = commands.add_parser("touchstone", help="Touchstone view: collect the tt "
                                                         "files, or check them after signoff")
    touchstone_.add_argument("design")
    touchstone_.add_argument("--collect", metavar="RUN", default=None)
    touchstone_.add_argument("--views", default="views")
    touchstone_.add_argument("--run-root", default="build/signoff/spdt")
    touchstone_.add_argument("--limits", default="signoff/spdt.limits.toml")
    touchstone_.set_defaults(run=_touchstone)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design_file.DesignError, kit.KitError, ValueError) as error:
        print(f"duris: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
