# ==============================================================================
# test_line_netlist.py  lines, stubs and feeds written as SPICE
# ==============================================================================

import json
import re
from pathlib import Path

import pytest

from duris import line_netlist, lines

ROOT   = Path(__file__).resolve().parents[1]
SIZING = ROOT / "tests" / "cases" / "lines" / "sizing.json"
DESIGN = ROOT / "designs" / "spdt_78g.toml"


def render(path=SIZING):
    return line_netlist.render(path, "TopMetal2", "Metal1", 78e9, 110e9)


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends {name}$", text, re.S | re.M)
    assert found, f"no subcircuit {name}"
    return found.group(1).split(), found.group(2).splitlines()


def value(body, element):
    for line in body:
        words = line.split()
        if words and words[0] == element:
            return float(words[-1])
    raise AssertionError(f"no element {element}")


def edited(tmp_path, change):
    sizing = json.loads(SIZING.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


# ------------------------------------------------------------------------------
# Written parts
# ------------------------------------------------------------------------------

def test_every_part_of_both_branches():
    text = render()
    for side in ("tx", "rx"):
        for role in ("line", "stub"):
            ports, _ = subcircuit(text, f"duris_{role}_{side}")
            assert ports == ["a", "b", "ref"]
        assert subcircuit(text, f"duris_feed_{side}")[0] == ["node", "drain"]
        assert subcircuit(text, f"duris_link_{side}")[0] == ["port", "out"]
    assert "sizing" in " ".join(text.splitlines()[:5])


def test_feed_and_link_values():
    sizing = json.loads(SIZING.read_text())["feed"]["tt"]
    text = render()
    _, feed = subcircuit(text, "duris_feed_tx")
    assert value(feed, "R1") == pytest.approx(sizing["r_ohm"], rel=1e-9)
    assert value(feed, "L1") == pytest.approx(sizing["l_h"], rel=1e-9)
    _, link = subcircuit(text, "duris_link_rx")
    assert value(link, "L1") == pytest.approx(sizing["block_link"]["l_h"], rel=1e-9)
    assert not any(line.split()[0].startswith("R") for line in link)


# The ladder's total inductance and capacitance are those of the line model
# over the sized length.
def test_line_ladder_totals():
    sizing = json.loads(SIZING.read_text())["line"]
    _, body = subcircuit(render(), "duris_line_tx")
    inductance = sum(float(line.split()[-1]) for line in body if line.startswith("L"))
    capacitance = sum(float(line.split()[-1]) for line in body if line.startswith("C"))
    strip = lines.strip(lines.read_stack(), "TopMetal2", sizing["width_um"], plane="Metal1")
    _, per_l, _, per_c = strip.rlgc(78e9)
    length_m = sizing["length_um"] * 1e-6
    assert inductance == pytest.approx(float(per_l[0]) * length_m, rel=1e-9)
    assert capacitance == pytest.approx(float(per_c[0]) * length_m, rel=1e-9)


def test_stub_is_shorter_than_line():
    _, line = subcircuit(render(), "duris_line_tx")
    _, stub = subcircuit(render(), "duris_stub_tx")
    total = lambda body: sum(float(row.split()[-1]) for row in body  # noqa: E731
                             if row.startswith("C"))
    assert total(stub) == pytest.approx(total(line) * 56.108474957096405 / 559.9914876778955,
                                        rel=1e-9)


# ------------------------------------------------------------------------------
# Sizings that can't be written
# ------------------------------------------------------------------------------

def test_via_stack_return_stops(tmp_path):
    path = edited(tmp_path, lambda sizing: sizing["stub_return"].update(kind="via",
                                                                        name="via stack"))
    with pytest.raises(line_netlist.LineNetlistError, match="via stack"):
        render(path)


def test_missing_sizing_stops(tmp_path):
    with pytest.raises(line_netlist.LineNetlistError, match="make size"):
        render(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [
    lambda sizing: sizing.pop("feed"),
    lambda sizing: sizing["stub"].pop("length_um"),
    lambda sizing: sizing["feed"]["tt"]["block_link"].update(l_h="short"),
])
def test_garbled_sizing_stops(tmp_path, change):
    with pytest.raises(line_netlist.LineNetlistError, match="garbled"):
        render(edited(tmp_path, change))


def test_negative_feed_stops(tmp_path):
    path = edited(tmp_path, lambda sizing: sizing["feed"]["tt"].update(r_ohm=-0.1))
    with pytest.raises(line_netlist.LineNetlistError, match="negative"):
        render(path)


def test_unparsable_sizing_stops(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{ not json")
    with pytest.raises(line_netlist.LineNetlistError):
        render(path)


def test_command_writes_file(tmp_path):
    out = tmp_path / "lines.spice"
    assert line_netlist.main([str(DESIGN), "--sizing", str(SIZING), "--out", str(out)]) == 0
    assert ".subckt duris_feed_rx node drain" in out.read_text()


def test_command_fails_on_missing_sizing(tmp_path, capsys):
    assert line_netlist.main([str(DESIGN), "--sizing", str(tmp_path / "absent.json"),
                              "--out", str(tmp_path / "lines.spice")]) == 1
    assert "make size" in capsys.readouterr().err
    assert not (tmp_path / "lines.spice").exists()
