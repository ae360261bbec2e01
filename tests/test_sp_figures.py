# ==============================================================================
# test_sp_figures.py  worst band figures of the sp bench
# ==============================================================================

import json
import math
from pathlib import Path

import numpy
import pytest

from duris import sp_figures

ROOT    = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "sp" / "tt"
LIMITS  = {"insertion_loss": 4.0, "isolation": 18.0}
BAND_HZ = numpy.array([71e9, 76e9, 81e9, 86e9])


def amplitude(db):
    return 10 ** (db / 20)


def state_data(il_db=3.0, iso_db=25.0, s11_db=-15.0, s22_db=-15.0, on="tx"):
    """S-parameters of one state at the band points, each figure as given."""
    count = len(BAND_HZ)
    through = numpy.broadcast_to(amplitude(-numpy.asarray(il_db, dtype=float)), (count,))
    leak = numpy.broadcast_to(amplitude(-numpy.asarray(iso_db, dtype=float)), (count,))
    data = {"frequency": BAND_HZ.copy(),
            "s_1_1": numpy.broadcast_to(amplitude(numpy.asarray(s11_db, dtype=float)),
                                        (count,)) * 1j,
            "s_2_1": through if on == "tx" else leak,
            "s_3_1": leak if on == "tx" else through,
            "s_2_2": numpy.full(count, 0.5),
            "s_3_3": numpy.full(count, 0.5)}
    # reverse and cross terms, which no figure reads
    for name in ("s_1_2", "s_1_3", "s_2_3", "s_3_2"):
        data[name] = numpy.full(count, 0.25j)
    match = "s_2_2" if on == "tx" else "s_3_3"
    data[match] = -numpy.broadcast_to(amplitude(numpy.asarray(s22_db, dtype=float)), (count,))
    return {name: numpy.asarray(values, dtype=complex if name != "frequency" else float)
            for name, values in data.items()}


def wrdata_text(data):
    lines = [" ".join(["frequency"] + [name for name in sp_figures.PORTS for _ in range(2)])]
    for index, frequency in enumerate(data["frequency"]):
        row = [f"{frequency:.10e}"]
        for name in sp_figures.PORTS:
            value = complex(data[name][index])
            row += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        lines.append(" ".join(row))
    return "\n".join(lines) + "\n"


def write_run(folder, tx, rx):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sp_tx.txt").write_text(wrdata_text(tx))
    (folder / "sp_rx.txt").write_text(wrdata_text(rx))
    return folder


def run_figures(tmp_path, tx, rx):
    return sp_figures.figures(write_run(tmp_path / "run", tx, rx), BAND_HZ, LIMITS)


# ------------------------------------------------------------------------------
# Worst point of both bands and both states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("worse", ["tx", "rx"])
def test_worst_state_in_either_order(tmp_path, worse):
    better = "rx" if worse == "tx" else "tx"
    runs = {worse: state_data(il_db=3.6, iso_db=19.0, s11_db=-11.0, s22_db=-10.5, on=worse),
            better: state_data(il_db=3.2, iso_db=23.0, s11_db=-14.0, s22_db=-13.0, on=better)}
    found = run_figures(tmp_path, runs["tx"], runs["rx"])["worst"]
    for figure, value in (("insertion_loss", 3.6), ("isolation", 19.0), ("s11", -11.0),
                          ("s22", -10.5)):
        assert found[figure]["state"] == worse
        assert found[figure]["db"] == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("index", [0, 3])
def test_worst_band_point_in_either_order(tmp_path, index):
    il = numpy.full(4, 3.0)
    iso = numpy.full(4, 25.0)
    il[index], iso[index] = 3.9, 18.5
    found = run_figures(tmp_path, state_data(il_db=il, iso_db=iso, on="tx"),
                        state_data(on="rx"))["worst"]
    assert found["insertion_loss"]["frequency_hz"] == BAND_HZ[index]
    assert found["isolation"]["frequency_hz"] == BAND_HZ[index]
    assert found["insertion_loss"]["db"] == pytest.approx(3.9)
    assert found["isolation"]["db"] == pytest.approx(18.5)


def test_s22_is_the_on_port(tmp_path):
    tx = state_data(s22_db=-12.0, on="tx")
    tx["s_3_3"][:] = -0.99
    found = run_figures(tmp_path, tx, state_data(s22_db=-13.0, on="rx"))["worst"]
    assert found["s22"]["db"] == pytest.approx(-12.0)
    assert found["s22"]["state"] == "tx"


# ------------------------------------------------------------------------------
# Pass against the limits, one band point just inside and just past each
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("il_db, iso_db, expected", [
    (3.9999, 18.0001, 1),
    (4.0001, 18.0001, 0),
    (3.9999, 17.9999, 0),
    (3.0,    25.0,    1),
])
def test_pass_at_and_past_each_limit(tmp_path, il_db, iso_db, expected):
    il = numpy.array([3.0, il_db, 3.0, 3.0])
    iso = numpy.array([25.0, 25.0, iso_db, 25.0])
    result = run_figures(tmp_path, state_data(on="tx"),
                         state_data(il_db=il, iso_db=iso, on="rx"))
    assert result["pass"] == expected


def test_match_does_not_enter_pass(tmp_path):
    result = run_figures(tmp_path, state_data(s11_db=-3.0, s22_db=-3.0, on="tx"),
                         state_data(on="rx"))
    assert result["pass"] == 1


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_band_point_fails(tmp_path):
    tx = state_data(on="tx")
    tx = {name: values[[0, 1, 3]] for name, values in tx.items()}
    with pytest.raises(sp_figures.SpError, match="81 GHz"):
        run_figures(tmp_path, tx, state_data(on="rx"))


def test_repeated_band_point_fails(tmp_path):
    tx = state_data(on="tx")
    tx = {name: values[[0, 1, 2, 2, 3]] for name, values in tx.items()}
    with pytest.raises(sp_figures.SpError, match="2 rows"):
        run_figures(tmp_path, tx, state_data(on="rx"))


def test_missing_state_file_fails(tmp_path):
    folder = write_run(tmp_path / "run", state_data(on="tx"), state_data(on="rx"))
    (folder / "sp_rx.txt").unlink()
    with pytest.raises(sp_figures.SpError, match="no sp output"):
        sp_figures.figures(folder, BAND_HZ, LIMITS)


@pytest.mark.parametrize("garble, message", [
    (lambda text: "",                                          "empty"),
    (lambda text: text.splitlines()[0] + "\n",                 "no frequency points"),
    (lambda text: text.replace("s_3_1", "s_3_2"),              "header"),
    (lambda text: text.replace("e-01", "e-0x", 1),             "not a row of numbers"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n",               "columns"),
    (lambda text: text.replace("7.1000000000e+10", "nan", 1),  "not finite"),
    (lambda text: "Error: no such vector s_2_1\n",             "header"),
])
def test_garbled_output_fails(tmp_path, garble, message):
    folder = write_run(tmp_path / "run", state_data(on="tx"), state_data(on="rx"))
    path = folder / "sp_tx.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(sp_figures.SpError, match=message):
        sp_figures.figures(folder, BAND_HZ, LIMITS)


def test_zero_transmission_fails(tmp_path):
    tx = state_data(on="tx")
    tx["s_3_1"][:] = 0
    with pytest.raises(sp_figures.SpError, match="not finite"):
        run_figures(tmp_path, tx, state_data(on="rx"))


def test_limits_without_isolation_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "insertion_loss"\nfigure = "sp.il_db"\nmax = 4.0\n')
    with pytest.raises(sp_figures.SpError, match="no insertion_loss or isolation"):
        sp_figures.read_limits(path)


def test_limits_of_the_project():
    assert sp_figures.read_limits(ROOT / "signoff" / "spdt.limits.toml") == LIMITS


def test_main_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sp_figures.main([str(ROOT / "designs" / "spdt_78g.toml")]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Recorded run of the bench
# ------------------------------------------------------------------------------

# The figures printed for the recorded tt run of the extracted branches, and
# the post's own output written next to them.
def test_recorded_tt_run(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "tt"
    folder.mkdir()
    for name in sp_figures.FILES.values():
        (folder / name).write_text((FIXTURE / name).read_text())
    monkeypatch.chdir(ROOT)
    assert sp_figures.main(["designs/spdt_78g.toml", "--dir", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    recorded = json.loads((FIXTURE / "figures.json").read_text())
    for name, value in recorded.items():
        assert math.isclose(float(printed[name]), value, abs_tol=1e-4), name
    assert (folder / sp_figures.RESULT).is_file()


# ------------------------------------------------------------------------------
# Against the sizer's 3-port model
# ------------------------------------------------------------------------------

def model_points(value_db=3.0):
    frequencies = [71e9, 73.5e9, 76e9, 81e9, 86e9]
    state = {figure: [value_db] * len(frequencies) for figure in sp_figures.PRINTED}
    return {"band_points": {"frequency_hz": frequencies, "tt": {"tx": state, "rx": state}}}


def bench_result(value_db=3.5):
    frequencies = [71e9, 76e9, 81e9, 86e9]
    state = {figure: [value_db] * len(frequencies) for figure in sp_figures.PRINTED}
    return {"frequency_hz": frequencies, "points": {"tx": state, "rx": state}}


def test_compare_rows():
    rows = sp_figures.compare(model_points(3.0), bench_result(3.5))
    assert len(rows) == len(sp_figures.COMPARED_GHZ) * 2 * 4
    assert all(row["difference_db"] == pytest.approx(0.5) for row in rows)


@pytest.mark.parametrize("first, second", [(0.2, -0.7), (-0.7, 0.2), (0.7, -0.2), (-0.2, 0.7)])
def test_largest_difference_either_sign_and_order(first, second):
    rows = [{"difference_db": first, "figure": "a"}, {"difference_db": second, "figure": "b"}]
    assert abs(sp_figures.largest(rows)["difference_db"]) == 0.7


def test_compare_missing_point_fails():
    result = bench_result()
    result["frequency_hz"] = [71e9, 81e9, 86e9, 90e9]
    with pytest.raises(sp_figures.SpError, match="76 GHz"):
        sp_figures.compare(model_points(), result)


def test_compare_without_band_points_fails():
    with pytest.raises(sp_figures.SpError, match="no band points"):
        sp_figures.compare({"figures": {}}, bench_result())


def test_compare_garbled_value_fails():
    result = bench_result()
    result["points"]["rx"]["s22"] = ["x"] * 4
    with pytest.raises(sp_figures.SpError, match="s22"):
        sp_figures.compare(model_points(), result)


# The committed comparison of the tt run with the sizer's model, at the three
# compared band points of both states
AGREEMENT_DB = {"insertion_loss": 0.3, "isolation": 0.3, "s11": 1.5, "s22": 1.5}


def committed_comparison():
    import csv
    with open(ROOT / "views" / "sp_compare.csv") as handle:
        return [{**row, "difference_db": float(row["difference_db"])}
                for row in csv.DictReader(handle)]


def test_committed_comparison_shape():
    rows = committed_comparison()
    assert len(rows) == len(sp_figures.COMPARED_GHZ) * 2 * 4
    assert {row["figure"] for row in rows} == set(AGREEMENT_DB)


@pytest.mark.parametrize("figure", sorted(AGREEMENT_DB))
def test_committed_comparison_within_agreement(figure):
    rows = [row for row in committed_comparison() if row["figure"] == figure]
    worst = max(rows, key=lambda row: abs(row["difference_db"]))
    assert abs(worst["difference_db"]) <= AGREEMENT_DB[figure], worst
