"""scripts/results_table.py: the README's results table from a sign-off run's values.csv."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import results_table as rt  # noqa: E402

SPECS = [{"name": "gain_lo", "min": 1.8, "max": 2.2, "unit": "V/V"},
         {"name": "bw_lo", "min": 1000, "unit": "MHz"},
         {"name": "thd_lo", "max": -40, "unit": "dBc"},
         {"name": "model_gain", "max": 3, "unit": "%"}]
HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, body):
    p = tmp_path / "values.csv"
    p.write_text(HEAD + body)
    return str(p)


def test_known_table(tmp_path):
    vals, units = rt.read_values(write(tmp_path, "gain_lo,tt,2.0,V/V,schematic\ngain_lo,ff_cold,2.5,V/V,schematic\n"
                                                 "bw_lo,tt,1200,MHz,schematic\nthd_lo,\"sf_hot temp=27 vdd=1.2\",-45,dBc,x\n"))
    lines = rt.table(vals, units, SPECS).splitlines()
    assert lines[2] == "| gain_lo | >= 1.8 .. <= 2.2 | V/V | 2 |  |  |  | 2.5 | missed at ff_cold |"
    assert lines[3] == "| bw_lo | >= 1000 | MHz | 1200 |  |  |  |  | met |"
    assert lines[4] == "| thd_lo | <= -40 | dBc |  |  |  | -45 |  | met |"
    assert lines[5].endswith("| not measured |")


@pytest.mark.parametrize("a,b", [(2.0, 4.0), (4.0, 2.0), (1.0, 2.0), (2.0, 1.0)])
def test_window_in_both_orders_catches_a_factor_of_two(a, b):
    v = {"tt": a, "ss_cold": b}
    bad = [c for c, x in v.items() if x != 2.0]
    assert rt.verdict(v, 1.8, 2.2) == "missed at " + bad[0]


def test_max_limit_sign():
    assert rt.verdict({"tt": -45.0}, None, -40) == "met"
    assert rt.verdict({"tt": 45.0}, None, -40) == "missed at tt"


def test_missing_file_fails(tmp_path):
    with pytest.raises(rt.TableError):
        rt.read_values(str(tmp_path / "none.csv"))


@pytest.mark.parametrize("body", ["gain_lo,tt,two,V/V,x\n", "gain_lo,tt\n", "gain_lo,nokit_hot,2.0,V/V,x\n",
                                  "gain_lo,tt,nan,V/V,x\n"])
def test_garbled_lines_fail(tmp_path, body):
    with pytest.raises(rt.TableError):
        rt.read_values(write(tmp_path, body))


def test_wrong_header_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("a,b,c,d\ngain_lo,tt,2.0,V/V\n")
    with pytest.raises(rt.TableError):
        rt.read_values(str(p))


@pytest.mark.parametrize("order", [("2.3", "1.9"), ("1.9", "2.3")])
def test_several_figures_at_a_corner_give_their_span_and_each_is_judged(tmp_path, order):
    body = "".join(f"gain_lo,\"tt temp={t} vdd=1.2\",{x},V/V,x\n" for t, x in zip((-40, 85), order))
    vals, units = rt.read_values(write(tmp_path, body))
    line = rt.table(vals, units, SPECS[:1]).splitlines()[2]
    assert line == "| gain_lo | >= 1.8 .. <= 2.2 | V/V | 1.9..2.3 |  |  |  |  | missed at tt |"
    vals, units = rt.read_values(write(tmp_path, "gain_lo,tt temp=-40,1.9,V/V,x\ngain_lo,tt temp=85,2.1,V/V,x\n"))
    assert rt.table(vals, units, SPECS[:1]).splitlines()[2].endswith("| 1.9..2.1 |  |  |  |  | met |")


def test_project_rows_read_from_the_configuration(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text('[[spec]]\nname = "gain_lo_span"\nfigure = "gain.gain_lo_vv"\nmin = 1.8\nmax = 2.2\n')
    assert [r["name"] for r in rt.read_project_rows(str(p))] == ["gain_lo_span"]
    p.write_text('name = "x"\n')
    assert rt.read_project_rows(str(p)) == []
