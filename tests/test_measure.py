"""Known-answer tests of the benches' measurement code (benches/post/measure.py; the fvs bench's in test_fvs_loop.py).

Each measurement meets a signal whose answer is known by construction, tight enough to catch a factor of
2, a swapped edge or sign; where a figure picks a worst, unequal values are given in both orders; missing
or garbled inputs must fail.
"""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))


def write_table(path, names, cols):
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def write_complex(path, f, h):
    with open(path, "w") as fh:
        fh.write("frequency h h\n")
        for fr, v in zip(f, h):
            fh.write(f"{fr:.12e} {v.real:.12e} {v.imag:.12e}\n")


def write_params(path, d):
    with open(path, "w") as f:
        for k, v in d.items():
            f.write(f"{k} {v}\n")


# --- readers -------------------------------------------------------------------------------------------
def test_load_table_reads_columns(tmp_path):
    p = tmp_path / "a.dat"
    write_table(p, ["time", "vod"], [[0, 1, 2], [0.5, 0.25, -1]])
    t = m.load_table(str(p))
    assert list(t["vod"]) == [0.5, 0.25, -1]


@pytest.mark.parametrize("text", ["time vod\n0 1\n1\n2 3\n", "time vod\n0 1\n1 x\n2 3\n", "time vod\n0 1\n", "",
                                  "time vod\n0 1\n1 nan\n2 3\n"])
def test_load_table_garbled_fails(tmp_path, text):
    p = tmp_path / "g.dat"
    p.write_text(text)
    with pytest.raises(m.MeasureError):
        m.load_table(str(p))


def test_missing_files_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.load_table(str(tmp_path / "none.dat"))
    with pytest.raises(m.MeasureError):
        m.load_params(str(tmp_path / "none.txt"))
    with pytest.raises(m.MeasureError):
        m.load_complex(str(tmp_path / "none.dat"), ["h"])


def test_load_params_and_garbled(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("t0 2e-07\nvstep 0.01\n")
    assert m.load_params(str(p)) == {"t0": 2e-07, "vstep": 0.01}
    p.write_text("t0 abc\n")
    with pytest.raises(m.MeasureError):
        m.load_params(str(p))
    p.write_text("t0\n")
    with pytest.raises(m.MeasureError):
        m.load_params(str(p))
    with pytest.raises(m.MeasureError):
        m.need({"a": 1.0}, "a", "b")


def test_load_complex_column_count(tmp_path):
    p = tmp_path / "c.dat"
    p.write_text("frequency h h\n1 2 3\n2 2 3\n3 2\n")
    with pytest.raises(m.MeasureError):
        m.load_complex(str(p), ["h"])


# --- time domain ---------------------------------------------------------------------------------------
def test_window_mean_and_outside():
    t = np.linspace(0, 10, 1001)
    y = np.where(t < 5, 1.0, 3.0)
    assert m.window_mean(t, y, 1, 4) == pytest.approx(1.0)
    assert m.window_mean(t, y, 6, 9) == pytest.approx(3.0)
    with pytest.raises(m.MeasureError):
        m.window_mean(t, y, 9, 11)


def test_settle_time_exponential():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    y = 1.0 - np.exp(-t / tau)
    # within 2% of 1.0 after tau*ln(50)
    assert m.settle_time(t, y, 1.0, rel=0.02) == pytest.approx(tau * math.log(50), rel=1e-3)
    # a falling approach gives the same time (edge not swapped)
    assert m.settle_time(t, 2.0 - y, 1.0, rel=0.02) == pytest.approx(tau * math.log(50), rel=1e-3)
    # counted from t_from
    assert m.settle_time(t, y, 1.0, rel=0.02, t_from=1e-6) == pytest.approx(tau * math.log(50) - 1e-6, rel=1e-3)


def test_settle_time_never_settles_fails():
    t = np.linspace(0, 1, 101)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, t, 0.5, absol=0.01)


def test_thd_known_harmonics():
    f0 = 50e6
    t = np.linspace(0, 8 / f0, 8001)
    y = np.sin(2 * math.pi * f0 * t) + 0.01 * np.sin(2 * math.pi * 3 * f0 * t) + 0.005 * np.cos(2 * math.pi * 2 * f0 * t)
    want = 20 * math.log10(math.hypot(0.01, 0.005))
    assert m.thd_dbc(t, y, f0, 4) == pytest.approx(want, abs=0.05)
    # twice the distortion is 6 dB more
    y2 = np.sin(2 * math.pi * f0 * t) + 0.02 * np.sin(2 * math.pi * 3 * f0 * t) + 0.01 * np.cos(2 * math.pi * 2 * f0 * t)
    assert m.thd_dbc(t, y2, f0, 4) == pytest.approx(want + 6.02, abs=0.05)


def test_thd_window_longer_than_run_fails():
    f0 = 50e6
    t = np.linspace(0, 2 / f0, 201)
    with pytest.raises(m.MeasureError):
        m.thd_dbc(t, np.sin(2 * math.pi * f0 * t), f0, 4)


# --- frequency domain ----------------------------------------------------------------------------------
def one_pole(f, a0, fp):
    return a0 / (1 + 1j * f / fp)


def test_gain_and_bandwidth_one_pole():
    f = np.logspace(6, 10, 400)
    h = one_pole(f, 5.0, 500e6)
    assert m.signed_gain(f, h, 10e6) == pytest.approx(5.0, rel=1e-3)
    # the -3 dB point of a one-pole response referred to 10 MHz sits just above the pole
    want = math.sqrt(500e6 ** 2 + 2 * 10e6 ** 2)
    assert m.bandwidth_3db(f, h, 10e6) == pytest.approx(want, rel=2e-3)


def test_signed_gain_inverting_reads_negative():
    f = np.logspace(6, 10, 400)
    assert m.signed_gain(f, -one_pole(f, 2.0, 1e9), 10e6) == pytest.approx(-2.0, rel=1e-3)


def test_bandwidth_no_rolloff_fails():
    f = np.logspace(6, 9, 100)
    with pytest.raises(m.MeasureError):
        m.bandwidth_3db(f, np.full(100, 2.0 + 0j), 10e6)


def test_phase_margin_two_pole():
    f = np.logspace(3, 11, 2000)
    a0, p1, p2 = 1000.0, 1e5, 100e6
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    fc, pm = m.phase_margin(f, t)
    # the crossover and the phase computed exactly from the same expression
    w = np.abs(t)
    k = np.argmin(abs(w - 1))
    exact_pm = 180 + math.degrees(math.atan2(t[k].imag, t[k].real)) if t[k].imag < 0 else None
    assert fc == pytest.approx(f[k], rel=0.01)
    assert pm == pytest.approx(exact_pm, abs=0.3)
    assert 40 < pm < 60


def test_phase_margin_wrong_sense_and_no_crossover_fail():
    f = np.logspace(3, 9, 200)
    t = 100 / (1 + 1j * f / 1e5)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, -t)
    with pytest.raises(m.MeasureError):
        m.phase_margin(f, 1e9 * t)


# --- figures that pick a worst -------------------------------------------------------------------------
def test_worst_gain_error_both_orders():
    assert m.worst_gain_error_pct([2.1, 5.0], [2.0, 5.0]) == pytest.approx(5.0)
    assert m.worst_gain_error_pct([2.0, 5.5], [2.0, 5.0]) == pytest.approx(10.0)
    assert m.worst_gain_error_pct([1.6, 5.25], [2.0, 5.0]) == pytest.approx(20.0)
    assert m.worst_gain_error_pct([2.0, -5.0], [2.0, 5.0]) == pytest.approx(200.0)
    assert m.worst_gain_error_pct([2.0, 2.5], [2.0, 5.0]) == pytest.approx(50.0)


def test_trim_figures_known_staircase_and_worst_step_both_orders():
    words = list(range(-32, 32))
    step = 0.6
    s = [step * (w) for w in words]
    r = m.trim_figures(words, s)
    assert r["pos_mv"] == pytest.approx(31 * step)
    assert r["neg_mv"] == pytest.approx(-32 * step)
    assert r["step_max_mv"] == pytest.approx(step)
    assert r["step_min_mv"] == pytest.approx(step)
    # a big step early and a small one late, then the other way round
    s1 = list(s)
    for k in range(words.index(-20), 64):
        s1[k] += 0.5
    for k in range(words.index(10), 64):
        s1[k] -= 0.4
    r1 = m.trim_figures(words, s1)
    assert r1["step_max_mv"] == pytest.approx(1.1) and r1["step_min_mv"] == pytest.approx(0.2)
    s2 = list(s)
    for k in range(words.index(-20), 64):
        s2[k] -= 0.4
    for k in range(words.index(10), 64):
        s2[k] += 0.5
    r2 = m.trim_figures(words, s2)
    assert r2["step_max_mv"] == pytest.approx(1.1) and r2["step_min_mv"] == pytest.approx(0.2)
    # a reversed (wrong-sense) trim reads negative steps
    r3 = m.trim_figures(words, [-v for v in s])
    assert r3["step_min_mv"] < 0 and r3["pos_mv"] < 0


def test_trim_figures_needs_all_words():
    with pytest.raises(m.MeasureError):
        m.trim_figures(list(range(-32, 31)), [0.0] * 63)


# --- whole post scripts on synthetic runs -------------------------------------------------------------
def test_post_top_known_gains(tmp_path, capsys):
    t = np.linspace(0, 620e-9, 62001)
    vod = np.zeros_like(t)
    vod[(t >= 420e-9) & (t < 440e-9)] = 2.0 * 0.1 + 0.03
    vod[(t >= 440e-9) & (t < 460e-9)] = -2.0 * 0.1 + 0.03
    vod[(t >= 580e-9) & (t < 600e-9)] = 4.6 * 0.04 + 0.03
    vod[(t >= 600e-9)] = -4.6 * 0.04 + 0.03
    voc = np.full_like(t, 0.60)
    voc[(t >= 470e-9) & (t < 500e-9)] = 0.65  # a 50 mV kick that recovers at 500 ns
    write_table(tmp_path / "top.dat", ["time", "vod", "voc"], [t, vod, voc])
    write_params(tmp_path / "top_win.txt", {"vid_lo": 0.1, "lo_pos0": 428e-9, "lo_pos1": 438e-9, "lo_neg0": 448e-9,
                                            "lo_neg1": 458e-9, "vid_hi": 0.04, "hi_pos0": 588e-9, "hi_pos1": 598e-9,
                                            "hi_neg0": 608e-9, "hi_neg1": 618e-9, "t_toggle": 470e-9, "t_cm_end": 620e-9})
    m.post_top(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["gain_lo_vv"]) == pytest.approx(2.0, rel=1e-3)
    assert float(out["gain_hi_vv"]) == pytest.approx(4.6, rel=1e-3)
    assert float(out["gain_err_pct"]) == pytest.approx(8.0, abs=0.05)
    assert float(out["cm_kick_mv"]) == pytest.approx(50.0, abs=0.5)
    assert float(out["cm_recovery_ns"]) == pytest.approx(30.0, abs=0.5)


def test_post_top_inverted_fails_the_row(tmp_path, capsys):
    t = np.linspace(0, 620e-9, 6201)
    vod = np.zeros_like(t)
    vod[(t >= 420e-9) & (t < 440e-9)] = -0.2
    vod[(t >= 440e-9) & (t < 460e-9)] = 0.2
    vod[(t >= 580e-9) & (t < 600e-9)] = -0.2
    vod[(t >= 600e-9)] = 0.2
    write_table(tmp_path / "top.dat", ["time", "vod", "voc"], [t, vod, np.full_like(t, 0.6)])
    write_params(tmp_path / "top_win.txt", {"vid_lo": 0.1, "lo_pos0": 428e-9, "lo_pos1": 438e-9, "lo_neg0": 448e-9,
                                            "lo_neg1": 458e-9, "vid_hi": 0.04, "hi_pos0": 588e-9, "hi_pos1": 598e-9,
                                            "hi_neg0": 608e-9, "hi_neg1": 618e-9, "t_toggle": 470e-9, "t_cm_end": 620e-9})
    m.post_top(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["gain_lo_vv"]) < 0
    assert float(out["gain_err_pct"]) >= 100


def test_post_top_missing_window_fails(tmp_path):
    t = np.linspace(0, 620e-9, 101)
    write_table(tmp_path / "top.dat", ["time", "vod", "voc"], [t, t * 0, t * 0 + 0.6])
    write_params(tmp_path / "top_win.txt", {"vid_lo": 0.1})
    with pytest.raises(m.MeasureError):
        m.post_top(str(tmp_path))


def startup_run(tmp_path, i_final, c_final, t_settle):
    t = np.linspace(0, 15e-6, 15001)
    idd = np.where(t < 10e-6 + t_settle, i_final * 0.5, i_final)
    voc = np.where(t < 10e-6 + t_settle, 0.3, c_final)
    write_table(tmp_path / "startup.dat", ["time", "idd", "voc"], [t, idd, voc])
    write_params(tmp_path / "startup_win.txt", {"t_ramp": 10e-6, "idd_min": 2.5e-3, "cm_tol": 0.05})


def test_post_startup_known_settle(tmp_path, capsys):
    startup_run(tmp_path, 5e-3, 0.60, 1.0e-6)
    m.post_startup(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["settle_us"]) == pytest.approx(1.0, abs=0.01)


def test_post_startup_dead_bias_fails_the_row(tmp_path, capsys):
    # a bias that never started: small, steady current; the output common mode far from 0.60 V
    startup_run(tmp_path, 0.05e-3, 0.02, 0.0)
    m.post_startup(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["settle_us"]) >= 1000
    # running current but the output common mode off by 80 mV: also not a start-up
    startup_run(tmp_path, 5e-3, 0.52, 0.0)
    m.post_startup(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["settle_us"]) >= 1000


def test_post_idd_sums_shares(tmp_path, capsys):
    t = np.linspace(0, 250e-9, 251)
    given = {"bias": 0.2e-3, "fvs": 0.6e-3, "load": 3.7e-3}
    write_table(tmp_path / "idd.dat", ["time"] + ["i_" + n for n in m.IDD_SHARES],
                [t] + [np.full_like(t, given.get(n, 0.0)) for n in m.IDD_SHARES])
    m.post_idd(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["idd_ma"]) == pytest.approx(4.5)
    assert float(out["load_ma"]) == pytest.approx(3.7)


@pytest.mark.parametrize("vos", [2e-3, -3e-3])
def test_post_offset_known(tmp_path, capsys, vos):
    g = 5.0
    write_params(tmp_path / "offset_op.txt", {"vod0": g * vos, "vod1": g * (vos + 0.01), "vstep": 0.01})
    m.post_offset(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["vos_hi_mv"]) == pytest.approx(vos * 1e3, rel=1e-9)
    assert float(out["gain_hi_vv"]) == pytest.approx(5.0, rel=1e-9)


def test_post_offset_bad_inputs(tmp_path):
    with pytest.raises(m.MeasureError):            # no file
        m.post_offset(str(tmp_path))
    write_params(tmp_path / "offset_op.txt", {"vod0": 0.01, "vstep": 0.01})
    with pytest.raises(m.MeasureError):            # the second point missing
        m.post_offset(str(tmp_path))
    write_params(tmp_path / "offset_op.txt", {"vod0": 0.01, "vod1": -0.04, "vstep": 0.01})
    with pytest.raises(m.MeasureError):            # an inverting gain
        m.post_offset(str(tmp_path))


def test_post_trim_known_staircase(tmp_path, capsys):
    t0, tw, g, lsb = 200e-9, 15e-9, 5.0, 0.6e-3
    t = np.linspace(0, t0 + 64 * tw, 40001)
    vod = np.zeros_like(t)
    vod[(t >= 130e-9) & (t < 160e-9)] = g * 0.01
    for c in range(64):
        w = c - 32
        vod[(t >= t0 + c * tw) & (t < t0 + (c + 1) * tw)] = g * lsb * w
    vod[t >= t0 + 64 * tw] = g * lsb * 31
    write_table(tmp_path / "trim.dat", ["time", "vod"], [t, vod])
    write_params(tmp_path / "trim_win.txt", {"t0": t0, "tword": tw, "g0": 70e-9, "g1": 130e-9, "vstep": 0.01})
    m.post_trim(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["pos_mv"]) == pytest.approx(31 * 0.6, rel=1e-3)
    assert float(out["neg_mv"]) == pytest.approx(-32 * 0.6, rel=1e-3)
    assert float(out["step_max_mv"]) == pytest.approx(0.6, rel=1e-3)


def test_post_cmfb_known_margin_both_ranges(tmp_path, capsys):
    # an ideal voltage-source driver (no current through the series source but the injected one's share)
    f = np.logspace(4, 10, 600)
    for k, p2 in ((0, 20e6), (1, 200e6)):
        t = 300 / ((1 + 1j * f / 1e5) * (1 + 1j * f / p2))
        write_complex(tmp_path / f"cm_v{k}.dat", f, t)
        write_complex(tmp_path / f"cm_i{k}.dat", f, np.full_like(t, -1e-12))
    m.post_cmfb(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    assert float(out["pm_hi_deg"]) > float(out["pm_lo_deg"])


def test_middlebrook_recovers_loaded_loop_gain():
    # driver: open-circuit voltage -A*v_load, source impedance Zs; load impedance Zl; true T = A*Zl/(Zs+Zl)
    f = np.logspace(4, 10, 300)
    s = 2j * np.pi * f
    a = 300 / (1 + s / (2 * np.pi * 1e5))
    zs = 5e3 / (1 + s * 5e3 * 2e-12)
    zl = 1 / (s * 1e-12)
    true_t = a * zl / (zs + zl)
    tv = a + zs / zl
    # with a unit current into the driver side: I (load side to driver side) = -Zs/(Zs + (1+A) Zl)
    i_series = -zs / (zs + (1 + a) * zl)
    np.testing.assert_allclose(m.middlebrook(tv, i_series), true_t, rtol=1e-9)
    # the voltage injection alone is not the loop gain where the load is not light
    assert abs(tv[-1] / true_t[-1]) > 2


def test_post_cmfb_reads_both_injections(tmp_path, capsys):
    f = np.logspace(4, 10, 600)
    s = 2j * np.pi * f
    a = 300 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 30e6)))
    zs, zl = 1e3 + 0 * s, 1 / (s * 1e-12)
    for k in (0, 1):
        write_complex(tmp_path / f"cm_v{k}.dat", f, a + zs / zl)
        write_complex(tmp_path / f"cm_i{k}.dat", f, -zs / (zs + (1 + a) * zl))
    m.post_cmfb(str(tmp_path))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())
    fc, pm = m.phase_margin(f, a * zl / (zs + zl))
    assert float(out["pm_lo_deg"]) == pytest.approx(pm, abs=0.01)
    assert float(out["fc_hi_mhz"]) == pytest.approx(fc / 1e6, rel=1e-4)
    (tmp_path / "cm_i1.dat").unlink()
    with pytest.raises(m.MeasureError):
        m.post_cmfb(str(tmp_path))


def test_main_unknown_bench_and_missing_data(tmp_path, monkeypatch):
    assert m.main(["measure.py", "nobench"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert m.main(["measure.py", "ac"]) == 1


# --- the fvs bench's netlist surgery -------------------------------------------------------------------
# --- passband flatness and the outputs' own capacitance (DR-14, DR-15) -----------------------------------
FQ = np.logspace(6, 10.5, 400)


def test_passband_single_pole_reads_0p97_db():
    h = 2.0 / (1 + 1j * FQ / 1e9)
    assert m.passband_deviation_db(FQ, h, 10e6) == pytest.approx(0.97, abs=0.03)


def test_passband_butterworth_reads_0p26_db():
    s = 1j * FQ / 1e9
    h = 5.0 / (s * s + math.sqrt(2) * s + 1)
    assert m.passband_deviation_db(FQ, h, 10e6) == pytest.approx(0.26, abs=0.03)


def test_passband_peak_reads_its_height():
    s = 1j * FQ / 1e9
    q = 1.5
    h = 1.0 / (s * s + s / q + 1)
    expect = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert m.passband_deviation_db(FQ, h, 10e6) == pytest.approx(expect, abs=0.05)


def test_passband_doublet_sag_reads_more_than_a_pole():
    # a pole-zero doublet at 100/133 MHz sags 2.48 dB long before the main pole at 2 GHz (f3 ~ 0.71 GHz;
    # at f3/2 the main pole adds 0.13 dB)
    s = 1j * FQ
    h = (1 + s / 133e6) / (1 + s / 100e6) / (1 + s / 2e9)
    got = m.passband_deviation_db(FQ, h, 10e6)
    assert 2.3 < got < 2.7


@pytest.mark.parametrize("peak_q,doublet,worst", [(1.2, False, "peak"), (0.6, True, "sag")])
def test_passband_takes_the_worse_of_peak_and_sag_in_both_orders(peak_q, doublet, worst):
    s = 1j * FQ / 1e9
    h = 1.0 / (s * s + s / peak_q + 1)
    if doublet:
        h = h * (1 + 1j * FQ / 53.4e6) / (1 + 1j * FQ / 40e6)
    got = m.passband_deviation_db(FQ, h, 10e6)
    if worst == "peak":
        assert got == pytest.approx(20 * math.log10(peak_q / math.sqrt(1 - 1 / (4 * peak_q ** 2))), abs=0.05)
    else:
        assert 2.4 < got < 2.9


def test_own_capacitance_known_answer_and_factor_two():
    c, r = 50e-15, 1e3
    y_side = 1 / r + 1j * 2 * math.pi * FQ * c
    zd = 2 / y_side
    assert m.own_capacitance_f(FQ, zd, 1e9) == pytest.approx(c, rel=1e-3)
    assert m.own_capacitance_f(FQ, zd / 2, 1e9) == pytest.approx(2 * c, rel=1e-3)


def test_own_capacitance_inductive_fails():
    zd = 2 * (10 + 1j * 2 * math.pi * FQ * 1e-9)
    with pytest.raises(m.MeasureError):
        m.own_capacitance_f(FQ, zd, 1e9)


def write_complex2(path, f, h, zd):
    with open(path, "w") as fh:
        fh.write("frequency h h zd zd\n")
        for fr, v, z in zip(f, h, zd):
            fh.write(f"{fr:.12e} {v.real:.12e} {v.imag:.12e} {z.real:.12e} {z.imag:.12e}\n")


def test_post_ac_own_capacitance_takes_the_larger_range_in_both_orders(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(m, "post_headroom", lambda d: None)
    h = 2.0 / (1 + 1j * FQ / 1.2e9)
    for c_lo, c_hi in ((40e-15, 60e-15), (60e-15, 40e-15)):
        write_complex2(tmp_path / "ac_lo.dat", FQ, h, 2 / (1 / 600 + 1j * 2 * math.pi * FQ * c_lo))
        write_complex2(tmp_path / "ac_hi.dat", FQ, 2.5 * h, 2 / (1 / 1500 + 1j * 2 * math.pi * FQ * c_hi))
        m.post_ac(str(tmp_path))
        out = capsys.readouterr().out
        assert "gain_lo_vv = 1.9999" in out and "gain_hi_vv = 4.999" in out
        got = float(out.split("cout_own_ff = ")[1].split()[0])
        assert got == pytest.approx(60.0, rel=1e-3)


def test_post_ac_needs_the_impedance_columns_and_the_headroom_files(tmp_path):
    h = 2.0 / (1 + 1j * FQ / 1.2e9)
    write_complex(tmp_path / "ac_lo.dat", FQ, h)
    write_complex(tmp_path / "ac_hi.dat", FQ, 2.5 * h)
    with pytest.raises(m.MeasureError):
        m.post_ac(str(tmp_path))  # no zd columns
    zd = 2 / (1 / 600 + 1j * 2 * math.pi * FQ * 60e-15)
    write_complex2(tmp_path / "ac_lo.dat", FQ, h, zd)
    write_complex2(tmp_path / "ac_hi.dat", FQ, 2.5 * h, zd)
    with pytest.raises(m.MeasureError):
        m.post_ac(str(tmp_path))  # no cells.spice, no show files


def test_post_headroom_known_margins_and_cascode_currents(tmp_path, capsys):
    import test_headroom as th
    devs = th.devices()
    (tmp_path / "cells.spice").write_text(th.QUAD + th.LOAD + th.FVS)
    top = tmp_path / "top.spice"
    top.write_text(th.TOP)
    (tmp_path / "show_pk.txt").write_text(th.show_text(th.values(devs, {
        "x2": {"vds": 0.22, "vdss": 0.18}, "xmfap": {"ids": -7e-5}})))
    (tmp_path / "show_p31.txt").write_text(th.show_text(th.values(devs, {"xmcn": {"ids": -2e-5}})))
    (tmp_path / "show_m32.txt").write_text(th.show_text(th.values(devs, {"xmcp": {"ids": -3e-5}})))
    m.post_headroom(str(tmp_path), top=str(top))
    out = capsys.readouterr().out
    assert "m_quad_v = 0.04\n" in out and "m_fold_src_v = 0.2\n" in out
    assert "m_fvs_fb_v" not in out and "i_fvs_fb_min_ua = 70\n" in out
    assert "i_fold_casc_p31_ua = 20\n" in out and "i_fold_casc_m32_ua = 30\n" in out
    (tmp_path / "show_m32.txt").unlink()
    with pytest.raises(m.MeasureError):
        m.post_headroom(str(tmp_path), top=str(top))


# --- start-up: the later of the two settlings ------------------------------------------------------------
def startup_run_apart(tmp_path, i_final, c_final, t_idd, t_cm):
    t = np.linspace(0, 15e-6, 15001)
    idd = np.where(t < 10e-6 + t_idd, i_final * 0.5, i_final)
    voc = np.where(t < 10e-6 + t_cm, 0.3, c_final)
    write_table(tmp_path / "startup.dat", ["time", "idd", "voc"], [t, idd, voc])
    write_params(tmp_path / "startup_win.txt", {"t_ramp": 10e-6, "idd_min": 2.5e-3, "cm_tol": 0.05})


def figures(capsys):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in capsys.readouterr().out.strip().splitlines())}


@pytest.mark.parametrize("t_idd,t_cm,later", [(0.4e-6, 2.5e-6, 2.5), (2.5e-6, 0.4e-6, 2.5),
                                              (1.7e-6, 0.9e-6, 1.7), (0.9e-6, 1.7e-6, 1.7)])
def test_post_startup_reports_the_later_settling(tmp_path, capsys, t_idd, t_cm, later):
    startup_run_apart(tmp_path, 5e-3, 0.60, t_idd, t_cm)
    m.post_startup(str(tmp_path))
    out = figures(capsys)
    assert out["settle_us"] == pytest.approx(later, abs=0.01)
    assert out["idd_final_ma"] == pytest.approx(5.0, rel=1e-6)
    assert out["vocm_final_v"] == pytest.approx(0.60, abs=1e-9)


@pytest.mark.parametrize("i_final,c_final", [(0.05e-3, 0.02), (2.0e-3, 0.60), (5e-3, 0.66), (5e-3, 0.54)])
def test_post_startup_never_started_reads_1000(tmp_path, capsys, i_final, c_final):
    # current below idd_min with the common mode right, or the common mode off by more than cm_tol either way
    startup_run_apart(tmp_path, i_final, c_final, 0.0, 0.0)
    m.post_startup(str(tmp_path))
    assert figures(capsys)["settle_us"] >= 1000


def test_post_startup_bad_inputs_fail(tmp_path):
    startup_run_apart(tmp_path, 5e-3, 0.60, 1e-6, 1e-6)
    (tmp_path / "startup_win.txt").unlink()
    with pytest.raises(m.MeasureError):
        m.post_startup(str(tmp_path))
    startup_run_apart(tmp_path, 5e-3, 0.60, 1e-6, 1e-6)
    write_params(tmp_path / "startup_win.txt", {"t_ramp": 10e-6, "idd_min": 2.5e-3})
    with pytest.raises(m.MeasureError):
        m.post_startup(str(tmp_path))
    t = np.linspace(0, 15e-6, 101)
    write_table(tmp_path / "startup.dat", ["time", "idd"], [t, np.full_like(t, 5e-3)])
    write_params(tmp_path / "startup_win.txt", {"t_ramp": 10e-6, "idd_min": 2.5e-3, "cm_tol": 0.05})
    with pytest.raises(m.MeasureError):
        m.post_startup(str(tmp_path))


@pytest.mark.parametrize("which", ["idd", "voc"])
def test_post_startup_still_ringing_at_the_end_reads_1000(tmp_path, capsys, which):
    # ringing to the end of the run, back inside its band on the last sample
    t = np.linspace(0, 15e-6, 15001)
    ring = np.sin(2 * math.pi * t / 0.3e-6)
    idd = 5e-3 * (1 + 0.1 * ring) if which == "idd" else np.full_like(t, 5e-3)
    voc = 0.6 + 0.03 * ring if which == "voc" else np.full_like(t, 0.6)
    write_table(tmp_path / "startup.dat", ["time", "idd", "voc"], [t, idd, voc])
    write_params(tmp_path / "startup_win.txt", {"t_ramp": 10e-6, "idd_min": 2.5e-3, "cm_tol": 0.05})
    m.post_startup(str(tmp_path))
    assert figures(capsys)["settle_us"] >= 1000


# --- thd bench, whole ------------------------------------------------------------------------------------
def thd_wave(amplitude, harmonic, ratio, f0=50e6):
    """8 periods of amplitude*(cos x + ratio*cos(harmonic*x)), with a large start-up swing in the first 4 that
    the analysed window must leave out. Returns (t, vod, thd in dBc, vpp of the last 4 periods)."""
    t = np.linspace(0, 8 / f0, 16001)
    x = 2 * math.pi * f0 * t
    vod = amplitude * (np.cos(x) + ratio * np.cos(harmonic * x))
    vod = vod + np.where(t < 3 / f0, 0.5 * np.sin(x / 3), 0.0)
    # cosines: the peaks sit at x = 0 and pi, where the odd harmonic adds to both and the even one to neither
    vpp = 2 * amplitude * (1 + ratio if harmonic % 2 else 1)
    return t, vod, 20 * math.log10(ratio), vpp


def thd_run(tmp_path, lo, hi, over=None):
    import test_headroom as th
    for tag, wave in (("lo", lo), ("hi", hi)):
        t, vod, _, _ = wave
        write_table(tmp_path / f"thd_{tag}.dat", ["time", "vod"], [t, vod])
    (tmp_path / "cells.spice").write_text(th.QUAD)
    top = tmp_path / "top.spice"
    top.write_text(th.TOP)
    devs = th.h.classify(th.QUAD, th.TOP, blocks=("pga_quad",))
    (tmp_path / "show_thd.txt").write_text(th.show_text(th.values(devs, over)))
    return str(top)


@pytest.mark.parametrize("order", ["lo_worse", "hi_worse"])
def test_post_thd_known_ranges_not_swapped(tmp_path, capsys, order):
    a = thd_wave(0.30, 3, 0.01)       # -40 dBc, 0.606 Vpp
    b = thd_wave(0.32, 2, 0.003)      # -50.5 dBc, 0.640 Vpp
    lo, hi = (a, b) if order == "lo_worse" else (b, a)
    top = thd_run(tmp_path, lo, hi)
    m.post_thd(str(tmp_path), top=top)
    out = figures(capsys)
    assert out["thd_lo_dbc"] == pytest.approx(lo[2], abs=0.05)
    assert out["thd_hi_dbc"] == pytest.approx(hi[2], abs=0.05)
    assert out["vpp_lo_v"] == pytest.approx(lo[3], rel=2e-3)
    assert out["vpp_hi_v"] == pytest.approx(hi[3], rel=2e-3)


@pytest.mark.parametrize("over,weakest", [({"x1": {"vgt": 0.015}, "x4": {"vgt": 0.06}}, 0.015),
                                          ({"x1": {"vgt": 0.06}, "x4": {"vgt": 0.025}}, 0.025),
                                          ({"x3": {"vgt": -0.02}, "x2": {"vgt": 0.01}}, -0.02)])
def test_post_thd_weakest_quad_overdrive_both_orders(tmp_path, capsys, over, weakest):
    # the tail (x5), the dummy (x6) and the diode (x7) are not quad devices: their values never count
    over = dict(over, x5={"vgt": -0.3}, x6={"vgt": -0.5}, x7={"vgt": -0.4})
    top = thd_run(tmp_path, thd_wave(0.3, 3, 0.01), thd_wave(0.3, 3, 0.01), over)
    m.post_thd(str(tmp_path), top=top)
    assert figures(capsys)["q_weak_ov_v"] == pytest.approx(weakest)


@pytest.mark.parametrize("gone", ["thd_lo.dat", "thd_hi.dat", "cells.spice", "show_thd.txt"])
def test_post_thd_missing_file_fails(tmp_path, gone):
    top = thd_run(tmp_path, thd_wave(0.3, 3, 0.01), thd_wave(0.3, 3, 0.01))
    (tmp_path / gone).unlink()
    with pytest.raises(m.MeasureError):
        m.post_thd(str(tmp_path), top=top)


def test_post_thd_garbled_inputs_fail(tmp_path):
    top = thd_run(tmp_path, thd_wave(0.3, 3, 0.01), thd_wave(0.3, 3, 0.01))
    t = np.linspace(0, 160e-9, 1601)
    write_table(tmp_path / "thd_hi.dat", ["time", "v_out"], [t, np.sin(2 * math.pi * 50e6 * t)])
    with pytest.raises(m.MeasureError):
        m.post_thd(str(tmp_path), top=top)  # no vod column
    write_table(tmp_path / "thd_hi.dat", ["time", "vod"], [t[:400], np.sin(2 * math.pi * 50e6 * t[:400])])
    with pytest.raises(m.MeasureError):
        m.post_thd(str(tmp_path), top=top)  # shorter than the four analysed periods
    top = thd_run(tmp_path, thd_wave(0.3, 3, 0.01), thd_wave(0.3, 3, 0.01))
    text = (tmp_path / "show_thd.txt").read_text()
    (tmp_path / "show_thd.txt").write_text(text.replace("0.1 ", "0.1x ", 1))
    with pytest.raises(m.MeasureError):
        m.post_thd(str(tmp_path), top=top)


# --- bandwidth of a peaked response ------------------------------------------------------------------------
def test_bandwidth_peaked_two_pole_q_1p56():
    q, fn, f_ref = 1.56, 1.3e9, 10e6
    f = np.logspace(6, math.log10(20e9), 40 * 4 + int(40 * math.log10(20)) + 1)  # the ac bench's sweep
    s = 1j * f / fn
    h = 2.0 / (s * s + s / q + 1)
    # |h|^2 = 4 / ((1 - u^2)^2 + u^2 / q^2), u = f / fn; the -3 dB point halves |h(f_ref)|^2
    ur = f_ref / fn
    dref = (1 - ur ** 2) ** 2 + ur ** 2 / q ** 2
    b = 2 - 1 / q ** 2
    x = (b + math.sqrt(b * b - 4 * (1 - 2 * dref))) / 2
    want = fn * math.sqrt(x)
    assert 1.40 < want / fn < 1.45
    assert m.bandwidth_3db(f, h, f_ref) == pytest.approx(want, rel=0.01)
    # the peak stands above the reference: the answer is the fall past it, not the pole
    assert m.bandwidth_3db(f, h, f_ref) > 1.3 * fn


# --- CMFB margins from the two injections -----------------------------------------------------------------
def loop_with_margin(f, pm_deg, fc, p1=100e3):
    """A two-pole loop gain with its unity crossover at fc and its phase margin exactly pm_deg."""
    second = 180.0 - pm_deg - math.degrees(math.atan(fc / p1))
    p2 = fc / math.tan(math.radians(second))
    a0 = math.hypot(1, fc / p1) * math.hypot(1, fc / p2)
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def injections(f, loop, zs=2e3, c_load=1e-12):
    """(T_v, I_series) of Middlebrook's two injections at a break with a driver of source impedance zs and a
    capacitive load: the driver's open-circuit gain is chosen so that the loaded loop gain is `loop`."""
    zl = 1 / (2j * math.pi * f * c_load)
    a = loop * (zs + zl) / zl
    return a + zs / zl, -zs / (zs + (1 + a) * zl)


@pytest.mark.parametrize("pm_lo,pm_hi", [(60.0, 70.0), (70.0, 60.0), (56.0, 48.0)])
def test_post_cmfb_known_phase_margins(tmp_path, capsys, pm_lo, pm_hi):
    f = np.logspace(4, 10, 6 * 40 + 1)  # the cmfb bench's sweep
    fcs = {"lo": 40e6, "hi": 70e6}
    for k, (tag, pm) in enumerate((("lo", pm_lo), ("hi", pm_hi))):
        tv, ii = injections(f, loop_with_margin(f, pm, fcs[tag]))
        # the voltage injection alone is off by more than the tolerance here
        assert abs(180 + math.degrees(np.angle(tv[np.argmin(abs(abs(tv) - 1))])) - pm) > 2
        write_complex(tmp_path / f"cm_v{k}.dat", f, tv)
        write_complex(tmp_path / f"cm_i{k}.dat", f, ii)
    m.post_cmfb(str(tmp_path))
    out = figures(capsys)
    assert out["pm_lo_deg"] == pytest.approx(pm_lo, abs=1.0)
    assert out["pm_hi_deg"] == pytest.approx(pm_hi, abs=1.0)
    assert out["fc_lo_mhz"] == pytest.approx(40.0, rel=0.01)
    assert out["fc_hi_mhz"] == pytest.approx(70.0, rel=0.01)


def test_post_cmfb_sweeps_that_differ_fail(tmp_path):
    f = np.logspace(4, 10, 241)
    for k in (0, 1):
        tv, ii = injections(f, loop_with_margin(f, 60.0, 40e6))
        write_complex(tmp_path / f"cm_v{k}.dat", f, tv)
        write_complex(tmp_path / f"cm_i{k}.dat", f, ii)
    g = np.logspace(4, 10, 201)
    tv, ii = injections(g, loop_with_margin(g, 60.0, 40e6))
    write_complex(tmp_path / "cm_i1.dat", g, ii)
    with pytest.raises(m.MeasureError):
        m.post_cmfb(str(tmp_path))


# --- idd: every block's share --------------------------------------------------------------------------
def idd_run(tmp_path, names, values):
    t = np.linspace(0, 250e-9, 251)
    # a start-up transient outside the last 50 ns, which must not count
    cols = [np.where(t < 150e-9, 3 * v, v) for v in values]
    write_table(tmp_path / "idd.dat", ["time"] + ["i_" + n for n in names], [t] + cols)


def test_idd_shares_name_every_block():
    assert {"bias", "fvs", "load", "cmfb", "dac", "ctrl"} <= set(m.IDD_SHARES)
    assert len(set(m.IDD_SHARES)) == len(m.IDD_SHARES)


def test_idd_deck_writes_exactly_the_shares():
    with open(os.path.join(ROOT, "benches", "idd.sp")) as f:
        line = next(ln for ln in f if ln.startswith("wrdata idd.dat"))
    assert line.split()[2:] == ["i_" + n for n in m.IDD_SHARES]


def test_post_idd_known_shares_sum(tmp_path, capsys):
    values = [0.1e-3 * (k + 1) for k in range(len(m.IDD_SHARES))]
    idd_run(tmp_path, m.IDD_SHARES, values)
    m.post_idd(str(tmp_path))
    out = figures(capsys)
    n = len(m.IDD_SHARES)
    assert out["idd_ma"] == pytest.approx(0.1 * n * (n + 1) / 2, rel=1e-9)
    for k, name in enumerate(m.IDD_SHARES):
        assert out[f"{name}_ma"] == pytest.approx(0.1 * (k + 1), rel=1e-9)


@pytest.mark.parametrize("dropped", range(6))
def test_post_idd_missing_share_fails(tmp_path, dropped):
    names = [n for k, n in enumerate(m.IDD_SHARES) if k != dropped]
    idd_run(tmp_path, names, [1e-3] * len(names))
    with pytest.raises(m.MeasureError):
        m.post_idd(str(tmp_path))


@pytest.mark.parametrize("extra", ["i_spare", "vdd"])
def test_post_idd_unknown_column_fails(tmp_path, extra):
    names = list(m.IDD_SHARES)
    t = np.linspace(0, 250e-9, 251)
    write_table(tmp_path / "idd.dat", ["time"] + ["i_" + n for n in names] + [extra],
                [t] + [np.full_like(t, 1e-3)] * (len(names) + 1))
    with pytest.raises(m.MeasureError):
        m.post_idd(str(tmp_path))


# --- top: the low range's overshoot --------------------------------------------------------------------
def second_order_step(t, zeta, fn=1.5e9):
    """Unit step response of a second-order low-pass (no zero), zero before t = 0."""
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    tt = np.maximum(t, 0.0)
    y = 1 - np.exp(-zeta * wn * tt) * (np.cos(wd * tt) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tt))
    return np.where(t > 0, y, 0.0)


def overshoot_of(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


TOP_WINDOWS = {"vid_lo": 0.1, "lo_pos0": 1548e-9, "lo_pos1": 1558e-9, "lo_neg0": 1568e-9, "lo_neg1": 1578e-9,
               "vid_hi": 0.04, "hi_pos0": 1708e-9, "hi_pos1": 1718e-9, "hi_neg0": 1728e-9, "hi_neg1": 1738e-9,
               "t_toggle": 1590e-9, "t_cm_end": 1740e-9}


def top_run(tmp_path, zeta_rise, zeta_fall, zeta_hi=0.2, offset=0.03):
    """benches/top.sp's square wave through a second-order response: its edges (1500 ns, then every 20 ns),
    gain 2 in the low range and 5 from the toggle at 1590 ns, the rising and falling steps damped apart."""
    t = np.concatenate([np.linspace(0, 1490e-9, 1491), np.linspace(1490.01e-9, 1740e-9, 25000)])
    edges = [(1500e-9, 0.1)] + [(1500e-9 + 20e-9 * k, 0.1 if k % 2 == 0 else -0.1) for k in range(1, 5)]
    edges += [(1600e-9 + 20e-9 * k, -0.04 if k % 2 == 0 else 0.04) for k in range(0, 7)]
    vod = np.full_like(t, offset)
    level = 0.0
    for k, (te, vid) in enumerate(edges):
        gain = 2.0 if te < 1590e-9 else 5.0
        target = gain * vid
        zeta = zeta_hi if te > 1590e-9 else (zeta_rise if target > level else zeta_fall)
        end = edges[k + 1][0] if k + 1 < len(edges) else 1e9
        sel = (t >= te) & (t < end)
        vod[sel] = offset + level + (target - level) * second_order_step(t[sel] - te, zeta)
        level = target
    write_table(tmp_path / "top.dat", ["time", "vod", "voc"], [t, vod, np.full_like(t, 0.6)])
    write_params(tmp_path / "top_win.txt", TOP_WINDOWS)


@pytest.mark.parametrize("zeta_rise,zeta_fall", [(0.559, 0.69), (0.69, 0.559), (0.45, 0.45)])
def test_post_top_overshoot_of_a_second_order_step_both_directions(tmp_path, capsys, zeta_rise, zeta_fall):
    # the high range rings far more (53 %): it must not count
    top_run(tmp_path, zeta_rise, zeta_fall)
    m.post_top(str(tmp_path))
    out = figures(capsys)
    want = overshoot_of(min(zeta_rise, zeta_fall))
    assert out["overshoot_lo_pct"] == pytest.approx(want, abs=0.1)
    assert out["gain_lo_vv"] == pytest.approx(2.0, rel=1e-3)


def test_step_overshoot_known_answer_and_no_edge():
    assert overshoot_of(0.559) == pytest.approx(12.0, abs=0.1)
    t = np.linspace(0, 40e-9, 40001)
    y = 0.4 * second_order_step(t - 5e-9, 0.559) - 0.2
    y = y - 0.4 * second_order_step(t - 25e-9, 0.559)
    got = m.step_overshoot_pct(t, y, 0.2, -0.2, 0.0, 40e-9)
    assert got == pytest.approx(12.0, abs=0.1)
    # the levels given in either order; a falling step alone reads the same
    assert m.step_overshoot_pct(t, y, -0.2, 0.2, 0.0, 40e-9) == pytest.approx(12.0, abs=0.1)
    assert m.step_overshoot_pct(t, y, -0.2, 0.2, 20e-9, 40e-9) == pytest.approx(12.0, abs=0.1)
    with pytest.raises(m.MeasureError):  # settled all along: no edge
        m.step_overshoot_pct(t, y, -0.2, 0.2, 15e-9, 24e-9)
    with pytest.raises(m.MeasureError):  # no step between equal levels
        m.step_overshoot_pct(t, y, 0.2, 0.2, 0.0, 40e-9)


def test_post_top_ideal_steps_read_no_overshoot(tmp_path, capsys):
    top_run(tmp_path, 1.0 - 1e-9, 1.0 - 1e-9)
    m.post_top(str(tmp_path))
    assert figures(capsys)["overshoot_lo_pct"] == pytest.approx(0.0, abs=1e-6)


# --- gain bench ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("g_lo, g_hi", [(1.9, 5.3), (2.2, 4.6)])
def test_post_gain_known_gains_ranges_not_swapped(tmp_path, capsys, g_lo, g_hi):
    f = np.logspace(6, 8, 21)
    write_complex(tmp_path / "gain_lo.dat", f, one_pole(f, g_lo, 700e6))
    write_complex(tmp_path / "gain_hi.dat", f, one_pole(f, g_hi, 250e6))
    m.post_gain(str(tmp_path))
    figs = figures(capsys)
    got_lo, got_hi = figs["gain_lo_vv"], figs["gain_hi_vv"]
    # a one-pole response at 10 MHz reads 0.1 % (lo) and 0.08 % (hi) under its DC gain
    assert got_lo == pytest.approx(g_lo / math.sqrt(1 + (10 / 700) ** 2), rel=1e-4)
    assert got_hi == pytest.approx(g_hi / math.sqrt(1 + (10 / 250) ** 2), rel=1e-4)


def test_post_gain_inverted_reads_negative(tmp_path, capsys):
    f = np.logspace(6, 8, 21)
    write_complex(tmp_path / "gain_lo.dat", f, -one_pole(f, 2.0, 700e6))
    write_complex(tmp_path / "gain_hi.dat", f, one_pole(f, 5.0, 250e6))
    m.post_gain(str(tmp_path))
    assert figures(capsys)["gain_lo_vv"] < -1.9


def test_post_gain_missing_or_garbled_fails(tmp_path):
    f = np.logspace(6, 8, 21)
    write_complex(tmp_path / "gain_lo.dat", f, one_pole(f, 2.0, 700e6))
    with pytest.raises(m.MeasureError):
        m.post_gain(str(tmp_path))  # no gain_hi.dat
    (tmp_path / "gain_hi.dat").write_text("frequency h h\n1e6 5.0\n1e7 nan 0\n1e8 4.9 0\n")
    with pytest.raises(m.MeasureError):
        m.post_gain(str(tmp_path))
    f2 = np.logspace(7.5, 8, 5)  # a sweep that starts above 10 MHz
    write_complex(tmp_path / "gain_hi.dat", f2, one_pole(f2, 5.0, 250e6))
    with pytest.raises(m.MeasureError):
        m.post_gain(str(tmp_path))
