# ==============================================================================
# branch_node.py  extracted branch node and stub pin against the sizer
# ==============================================================================
# Run from the project root with the venv after make compile:
# .venv/bin/python study/branch_node.py writes build/study/node/node.json.

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from duris import mim, node, netlist, size, threeport, wiring  # noqa: E402
from duris import design as design_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "study" / "node"
CELL = "duris_branch_tx"
CORNER = "tt"

# The stub pin is read where the stub end's reactance matters most, at the
# upper band's lower edge.
STUB_HZ = 81e9

# The node is driven with the drain open, the port in 50 Ohm and the stub pin
# shorted in AC; the stub pin is then driven with every other pin shorted.
DECK = """\
* {cell} node and stub pin, extracted, tt
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib {resistors}
.lib cornerCAP.lib {capacitors}
.include {netlist}
.temp {temp:g}

X1 {pins} {cell}
Vctrl  ctrl  0 dc 0
Vnode  node  0 dc 0 ac 1
Rport  port  0 {port_ohm:g}
Vstub  stub  0 dc 0 ac 0
.control
set num_threads=1
set numdgt=12
ac lin 1 {node_hz:.12g} {node_hz:.12g}
let y_node = -i(vnode)
let g_node_s = real(y_node)
let b_node_s = imag(y_node)
print g_node_s b_node_s
alter vnode ac = 0
alter vstub ac = 1
alter rport = 1e-3
ac lin 1 {stub_hz:.12g} {stub_hz:.12g}
let z_end = 1 / (-i(vstub))
let r_end_ohm = real(z_end)
let x_end_ohm = imag(z_end)
print r_end_ohm x_end_ohm
.endc
.end
"""

FIGURES = ("g_node_s", "b_node_s", "r_end_ohm", "x_end_ohm")


def measured(config, capacitors, sizing):
    netlists = wiring.signoff_extract(config.path, [CELL], OUT / "signoff", root=ROOT)
    pins = netlist.subckt_ports(netlists[CELL].read_text())
    if "stub" not in pins:
        raise SystemExit(f"{CELL} has no stub pin; this study reads a capacitor return")
    corner = config.corners[CORNER]
    text = DECK.format(cell=CELL, process=corner.process, resistors=corner.resistors,
                       capacitors=capacitors[CORNER].capacitors, temp=corner.temp,
                       netlist=netlists[CELL].resolve(),
                       pins=" ".join(pin if pin != "gnd" else "0" for pin in pins),
                       port_ohm=50.0, node_hz=sizing["tuning_hz"], stub_hz=STUB_HZ)
    return wiring.simulate(text, OUT / "run", lambda output, code:
                           wiring.read_printed(output, FIGURES, code))


def modelled(design, capacitors, sizing):
    """The sizer's parts at tt, as the sizing report and the kit's capacitors give them."""
    tuning = sizing["tuning_hz"]
    library, temp = capacitors[CORNER].capacitors, capacitors[CORNER].temp_c
    block = size.facing(mim.run(design["mim.block_um"], library, temp, [tuning],
                                OUT / "mim" / "block", wfeed_um=design["mim.feed_um"]).y,
                        design["branch.block_plus"])[0]
    figures = sizing["arrays"]["tx"]["array"][CORNER]
    array = threeport.ArrayModel.from_figures(figures["ron_ohm"], figures["xon_ohm"],
                                              figures["coff_f"], figures["rser_off_ohm"])
    link = sizing["feed"][CORNER]["block_link"]
    loads = sizing["node_load"]
    ret = sizing["stub_return"]
    end = mim.run(ret["plate_um"], library, temp, [STUB_HZ], OUT / "mim" / "stub",
                  wfeed_um=ret["feed_um"]).z_end[0]
    return {
        "frequency_hz": tuning, "stub_hz": STUB_HZ, "port_ohm": 50.0,
        "load_ff": {"node": loads["node_ff"], "node_drain": loads["node_drain_ff"],
                    "bridge": loads["bridge_ff"], "port": loads["port_ff"],
                    "stub": ret["pad_ff"]},
        "block_y": [[[value.real, value.imag] for value in row] for row in block],
        "array_off_y": [complex(array.admittance(tuning, False)).real,
                        complex(array.admittance(tuning, False)).imag],
        # the extraction holds no inductance, and the sp bench places the link's
        # from build/lines.spice, so the link is compared by its resistance
        "link_ohm": [link["r_ohm"], 0.0],
        "link_l_h": link["l_h"],
        "capacitor_z": [end.real, end.imag],
        "wiring_ohm": sum(part["r_ohm"] for part in ret["wiring_tt"]),
    }


def main():
    config = wiring.read_config(ROOT / "signoff" / "spdt.toml")
    capacitors = mim.corner_capacitors(ROOT / "signoff" / "spdt.limits.toml")
    sizing = json.loads((ROOT / "build" / "size" / "spdt.json").read_text())
    design = design_file.load(ROOT / sizing["source"])
    if sizing["stub_return"]["kind"] != "cap":
        raise SystemExit("the sizing has no capacitor stub return")

    found = {"cell": CELL, "corner": CORNER, "model": modelled(design, capacitors, sizing)}
    found["extracted"] = measured(config, capacitors, sizing)
    found["compared"] = node.compare(found)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "node.json").write_text(json.dumps(found, indent=2) + "\n")

    compared = found["compared"]
    print(f"{CELL} at tt, node at {sizing['tuning_hz'] / 1e9:.2f} GHz, stub pin at "
          f"{STUB_HZ / 1e9:g} GHz")
    print(f"{'figure':<28}{'model':>10}{'extracted':>11}{'error %':>9}")
    for name, row in compared.items():
        print(f"{name:<28}{row['model']:>10.3f}{row['extracted']:>11.3f}{row['error_pct']:>9.1f}")
    return 0 if all(abs(row["error_pct"]) <= node.AGREEMENT_PCT
                    for name, row in compared.items() if row["judged"]) else 1


if __name__ == "__main__":
    sys.exit(main())
