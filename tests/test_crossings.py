"""scripts/crossings.py: the figures it reads from a run's printout and its verdicts against the locked rows."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import crossings  # noqa: E402

LIM = {"ac.bw_lo_mhz": ("bw_lo", 1000, None), "ac.gain_lo_vv": ("gain_lo", 1.8, 2.2),
       "thd.thd_lo_dbc": ("thd_lo", None, -40)}


def test_parse_reads_name_equals_value_lines_only():
    figs = crossings.parse("gain_lo_vv = 2.05\nbw_lo_mhz = 1.2e3\nsome text = x y\nnote: a = b\n")
    assert figs == {"gain_lo_vv": 2.05, "bw_lo_mhz": 1200.0}


def test_garbled_value_is_not_read_and_its_row_is_missing():
    figs = crossings.parse("gain_lo_vv = 2.0.5\nbw_lo_mhz = 1100\n")
    words, missing = crossings.verdicts(figs, "ac", LIM)
    assert missing == 1 and "gain_lo_vv=MISSING" in words


def test_min_limit_both_sides():
    w_hi, m = crossings.verdicts({"bw_lo_mhz": 1500, "gain_lo_vv": 2.0}, "ac", LIM)
    w_lo, _ = crossings.verdicts({"bw_lo_mhz": 750, "gain_lo_vv": 2.0}, "ac", LIM)
    assert m == 0
    assert "bw_lo_mhz=1500 [bw_lo met]" in w_hi
    assert "bw_lo_mhz=750 [bw_lo MISSED]" in w_lo


def test_window_catches_a_factor_of_two_either_way():
    for v, ok in ((2.0, True), (4.0, False), (1.0, False)):
        words, _ = crossings.verdicts({"bw_lo_mhz": 1500, "gain_lo_vv": v}, "ac", LIM)
        assert any(w.startswith("gain_lo_vv=") and w.endswith("met]" if ok else "MISSED]") for w in words)


def test_max_limit_sign():
    good, _ = crossings.verdicts({"thd_lo_dbc": -45}, "thd", LIM)
    bad, _ = crossings.verdicts({"thd_lo_dbc": 45}, "thd", LIM)
    assert good == ["thd_lo_dbc=-45 [thd_lo met]"] and bad == ["thd_lo_dbc=45 [thd_lo MISSED]"]


def test_nan_is_missed():
    words, _ = crossings.verdicts({"bw_lo_mhz": math.nan, "gain_lo_vv": 2.0}, "ac", LIM)
    assert "MISSED" in [w for w in words if w.startswith("bw_lo")][0]


def test_empty_run_fails():
    words, missing = crossings.verdicts({}, "ac", LIM)
    assert missing == 2 and sorted(words) == ["bw_lo_mhz=MISSING", "gain_lo_vv=MISSING"]


def test_unlocked_figure_printed_plain_and_other_bench_rows_ignored():
    words, missing = crossings.verdicts({"bw_lo_mhz": 1100, "gain_lo_vv": 2.0, "m_quad": 0.25}, "ac", LIM)
    assert missing == 0 and "m_quad=0.25" in words and not any("thd" in w for w in words)


def test_gain_bench_judged_by_the_ac_gain_rows_and_its_missing_figure_counted():
    lim = dict(LIM, **{"ac.gain_hi_vv": ("gain_hi", 4.5, 5.5)})
    words, missing = crossings.verdicts({"gain_lo_vv": 2.3, "gain_hi_vv": 5.0}, "gain", lim)
    assert missing == 0 and "gain_lo_vv=2.3 [gain_lo MISSED]" in words and "gain_hi_vv=5 [gain_hi met]" in words
    words, missing = crossings.verdicts({"gain_hi_vv": 4.4}, "gain", lim)
    assert missing == 1 and "gain_lo_vv=MISSING" in words and "gain_hi_vv=4.4 [gain_hi MISSED]" in words
    assert not any("bw_lo" in w for w in words)


def test_grid_holds_every_supply_and_temperature_crossing_of_three_processes():
    keys = {(c["process"], c["vdd"], c["temp"]) for c in crossings.GRID}
    assert len(keys) == len(crossings.GRID) == 27
    assert {c["res"] for c in crossings.GRID} == {"typ"} and {c["cap"] for c in crossings.GRID} == {"typ"}
    for case in (("tt", 1.26, 27), ("ff", 1.26, 85), ("ff", 1.2, 27), ("ss", 1.14, -40)):
        assert case in keys


def test_cells_dir_fails_without_the_extraction(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "pga_bias.spice").write_text("* bias\n")
    monkeypatch.setattr(crossings.run_deck, "ROOT", str(root))
    monkeypatch.setattr(crossings, "CELLS", str(tmp_path / "out"))
    with pytest.raises(RuntimeError):
        crossings.cells_dir()
    (root / "build" / "extracted").mkdir(parents=True)
    for cell in crossings.DRAWN:
        (root / "build" / "extracted" / f"{cell}.spice").write_text(f"* {cell}, extracted\n")
    out = crossings.cells_dir()
    assert open(os.path.join(out, "pga_quad.spice")).read() == "* pga_quad, extracted\n"
    assert open(os.path.join(out, "pga_bias.spice")).read() == "* bias\n"
