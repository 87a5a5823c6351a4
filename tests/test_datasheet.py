"""Tests of scripts/datasheet.py's own measurements and readers: the load's capacitance from two impedances, the
seeds' offsets, the model records, the template's markers; known answers, and bad inputs that must fail."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402


def write_ac(path, f, cols):
    """A wrdata file of complex vectors (frequency, then real and imaginary columns for each)."""
    with open(path, "w") as fh:
        fh.write("frequency " + " ".join(f"{n} {n}" for n in cols) + "\n")
        for k, fk in enumerate(f):
            fh.write(f"{fk:.10e} " + " ".join(f"{v[k].real:.10e} {v[k].imag:.10e}" for v in cols.values()) + "\n")


@pytest.mark.parametrize("c_load", [164e-15, 328e-15])
def test_load_capacitance_known(tmp_path, c_load):
    d = tmp_path / "spec" / "model" / "tt"
    d.mkdir(parents=True)
    f = np.logspace(6, 9, 31)
    s = 2j * np.pi * f
    rd, cd = 3173.0, 114e-15                      # unloaded: per side 1586 ohm, 228 fF
    zu = rd / (1 + s * rd * cd)
    zl = 1 / (1 / zu + s * c_load / 2)            # the load per side, c_load / 2 across the port
    write_ac(d / "tr_ac_hi.dat", f, {"h": zl * 1.6e-3, "zl": zl, "zu": zu})
    assert datasheet.load_capacitance(str(tmp_path)) == pytest.approx(c_load, rel=1e-3)


def test_load_capacitance_implausible_fails(tmp_path):
    d = tmp_path / "spec" / "model" / "tt"
    d.mkdir(parents=True)
    f = np.logspace(6, 9, 31)
    zu = 3173.0 * np.ones(len(f), complex)
    write_ac(d / "tr_ac_hi.dat", f, {"h": zu, "zl": zu, "zu": zu})   # no load at all
    with pytest.raises(datasheet.SheetError):
        datasheet.load_capacitance(str(tmp_path))


def seeds(tmp_path, value=lambda c, n: 0.1 * n, skip=None, garble=None):
    for c in datasheet.CORNERS:
        for n in range(1, datasheet.SAMPLES + 1):
            if (c, n) == skip:
                continue
            d = tmp_path / "spec" / "offset" / f"{c}_sample_{n}"
            d.mkdir(parents=True)
            v = "x1" if (c, n) == garble else f"{value(c, n):.6g}"
            (d / "post.log").write_text(f"gain_hi_vv = 5.2\nvos_hi_mv = {v}\n")


def test_offsets_read_every_seed(tmp_path):
    seeds(tmp_path, value=lambda c, n: (-1) ** n * (2.0 if c == "ff_cold" else 1.0))
    offs = datasheet.offsets(str(tmp_path))
    assert len(offs["tt"]) == 30
    assert np.std(offs["tt"], ddof=1) == pytest.approx(math.sqrt(30 / 29), rel=1e-9)
    assert np.std(offs["ff_cold"], ddof=1) == pytest.approx(2 * math.sqrt(30 / 29), rel=1e-9)


def test_offsets_missing_or_garbled_seed_fails(tmp_path):
    seeds(tmp_path / "a", skip=("sf_hot", 17))
    with pytest.raises(datasheet.SheetError):
        datasheet.offsets(str(tmp_path / "a"))
    seeds(tmp_path / "b", garble=("tt", 3))
    with pytest.raises(datasheet.SheetError):
        datasheet.offsets(str(tmp_path / "b"))


RECORDS = """# scripts/model_records.py build/x (model: ...); vdd 1.2 V; header: tt
# source range target_vpp out_vpp thd_dbc
model lo 0.20 0.1995 -64.12
model lo 0.40 0.3959 -52.02
model lo 0.60 0.5860 -44.80
model hi 0.20 0.1998 -75.07
model hi 0.40 0.3986 -63.23
model hi 0.60 0.5950 -55.78
transistors lo 0.30 0.3000 -57.63
transistors lo 0.60 0.5993 -44.48
transistors lo 0.90 0.8928 -35.53
transistors hi 0.30 0.3000 -68.44
transistors hi 0.60 0.5999 -55.32
transistors hi 0.90 0.8988 -45.10
"""


def test_records_read(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text(RECORDS)
    pts, head = datasheet.read_records(str(p))
    assert pts[("transistors", "hi")][1] == (0.5999, -55.32)
    assert pts[("model", "lo")][0] == (0.1995, -64.12)
    assert head.startswith("scripts/model_records.py")


def test_records_missing_range_or_garbled_fails(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text("\n".join(ln for ln in RECORDS.splitlines() if not ln.startswith("transistors hi")))
    with pytest.raises(datasheet.SheetError):
        datasheet.read_records(str(p))
    p.write_text(RECORDS.replace("-55.32", "-5x.32"))
    with pytest.raises(datasheet.SheetError):
        datasheet.read_records(str(p))
    with pytest.raises(datasheet.SheetError):
        datasheet.read_records(str(tmp_path / "none.txt"))


def test_fill_needs_every_marker_and_leaves_none(tmp_path):
    t = tmp_path / "t.md"
    t.write_text("a {{ROWS}} b {{MODEL}}\n")
    assert datasheet.fill(str(t), {"ROWS": "1", "MODEL": "2"}) == "a 1 b 2\n"
    with pytest.raises(datasheet.SheetError):
        datasheet.fill(str(t), {"ROWS": "1"})                      # {{MODEL}} left
    with pytest.raises(datasheet.SheetError):
        datasheet.fill(str(t), {"ROWS": "1", "MODEL": "2", "LOAD_FF": "3"})   # a marker the text lacks


def write_supply_run(root, idd, final):
    for c in datasheet.CORNERS:
        d = root / "spec" / "idd" / f"{c}_temp_27_vdd_1.2"
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"load_ma = 4.0\nidd_ma = {idd[c]}\n")
        d = root / "spec" / "startup" / c
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"idd_final_ma = {final[c]}\nsettle_us = 0\n")


CORNERS_TOML = {c: {"process": c.split("_")[0], "vdd": 1.2, "temp": 27} for c in datasheet.CORNERS}


def test_supply_table_known_values_per_corner(tmp_path):
    idd = {c: 5.0 + k / 10 for k, c in enumerate(datasheet.CORNERS)}
    final = {c: 7.0 - k / 10 for k, c in enumerate(datasheet.CORNERS)}
    write_supply_run(tmp_path, idd, final)
    lines = datasheet.supply_table(str(tmp_path), CORNERS_TOML).splitlines()[2:]
    assert [ln.split("|")[1].strip() for ln in lines] == datasheet.CORNERS
    for k, ln in enumerate(lines):
        cells = [x.strip() for x in ln.split("|")]
        assert float(cells[3]) == pytest.approx(5.0 + k / 10)
        assert float(cells[4]) == pytest.approx(6.9 - k / 10)   # the 0.1 mA reference taken off


def test_supply_table_missing_or_garbled_fails(tmp_path):
    idd = {c: 5.5 for c in datasheet.CORNERS}
    write_supply_run(tmp_path, idd, idd)
    (tmp_path / "spec" / "startup" / "ff_cold" / "post.log").unlink()
    with pytest.raises(datasheet.SheetError):
        datasheet.supply_table(str(tmp_path), CORNERS_TOML)
    (tmp_path / "spec" / "startup" / "ff_cold" / "post.log").write_text("idd_final_ma = n/a\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.supply_table(str(tmp_path), CORNERS_TOML)
    (tmp_path / "spec" / "startup" / "ff_cold" / "post.log").write_text("idd_final_ma = 1\nidd_final_ma = 2\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.supply_table(str(tmp_path), CORNERS_TOML)
