"""Tests of the model bench (benches/model.py): its fits, comparisons and IM3 on signals with known answers, bad
inputs that must fail, and model/pga.va itself compiled by OpenVAF and run alone in ngspice."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

F = np.logspace(6, 10, 161)
S = 2j * np.pi * F


def pair(gm, f0, q):
    w0 = 2 * math.pi * f0
    return gm / (1 + S / (w0 * q) + S * S / w0 ** 2)


@pytest.mark.parametrize("gm,f0,q", [(1.66e-3, 567e6, 0.76), (2.0e-3, 300e6, 0.35), (1.0e-3, 900e6, 1.4)])
def test_transconductance_fit_known(gm, f0, q):
    g, f_, q_ = model.fit_transconductance(F, pair(gm, f0, q), 500e6)
    assert g == pytest.approx(gm, rel=1e-6)
    assert f_ == pytest.approx(f0, rel=1e-6)
    assert q_ == pytest.approx(q, rel=1e-6)


def test_transconductance_fit_rejects_inverting_and_unstable():
    with pytest.raises(MeasureError):
        model.fit_transconductance(F, -pair(1e-3, 500e6, 0.7), 500e6)
    w0 = 2 * math.pi * 500e6
    with pytest.raises(MeasureError):   # a right-half-plane pair: b < 0
        model.fit_transconductance(F, 1e-3 / (1 - S / (w0 * 0.7) + S * S / w0 ** 2), 500e6)
    with pytest.raises(MeasureError):   # too few points
        model.fit_transconductance(F, pair(1e-3, 500e6, 0.7), 1.1e6)


def test_output_fit_per_side():
    rd, cd = 3173.0, 114e-15
    ro, co = model.fit_output(F, rd / (1 + S * rd * cd), 300e6)
    assert ro == pytest.approx(rd / 2, rel=1e-6)
    assert co == pytest.approx(2 * cd, rel=1e-6)
    with pytest.raises(MeasureError):
        model.fit_output(F, -rd / (1 + S * rd * cd), 300e6)


def cubic_sweep(a0, a1, c3, span=0.1, n=81):
    x = np.linspace(-span, span, n)
    return x, a0 + a1 * (x - c3 * x ** 3)


def test_cubic_fit_known_and_order():
    x, y = cubic_sweep(1.5e-3, 5.27, 2.74)
    a1, c3, a0 = model.fit_cubic(x, y)
    assert (a1, c3, a0) == pytest.approx((5.27, 2.74, 1.5e-3), rel=1e-6)
    b1, d3, b0 = model.fit_cubic(x[::-1], y[::-1])   # the sweep's order does not matter
    assert (b1, d3, b0) == pytest.approx((a1, c3, a0), rel=1e-9)
    # a twice-as-strong cubic reads twice
    assert model.fit_cubic(*cubic_sweep(0, 5.27, 5.48))[1] == pytest.approx(5.48, rel=1e-6)


def test_cubic_fit_bad_inputs():
    x, y = cubic_sweep(0, -5.0, 2.0)
    with pytest.raises(MeasureError):          # an inverting gain
        model.fit_cubic(x, y)
    x, y = cubic_sweep(0, 5.27, 2.7, span=0.03)
    with pytest.raises(MeasureError):          # does not reach the 600 mVpp input (57 mV)
        model.fit_cubic(x, y)
    x, y = cubic_sweep(0, 5.27, 2.7)
    y[10] = float("nan")
    with pytest.raises(MeasureError):
        model.fit_cubic(x, y)
    with pytest.raises(MeasureError):
        model.fit_cubic(x[:5], y[:5])


def test_trim_gm_known_and_sign():
    a1, iu = 5.27, 100e-6 / 84
    lsb = 0.6e-3
    g, sp, sm = model.trim_gm(0.0, a1 * 31 * lsb, -a1 * 32 * lsb, a1, iu)
    assert g == pytest.approx(iu / lsb, rel=1e-9)
    assert sp == pytest.approx(31 * lsb) and sm == pytest.approx(-32 * lsb)
    with pytest.raises(MeasureError):          # +31 and -32 swapped
        model.trim_gm(0.0, -a1 * 31 * lsb, a1 * 32 * lsb, a1, iu)


def test_gain_err_both_orders_and_sign():
    h1, h2 = 4.80 * np.ones(len(F)), 4.90 * np.ones(len(F))
    e12 = model.gain_err_pct(F, h1, F, h2)
    e21 = model.gain_err_pct(F, h2, F, h1)
    assert e12 == pytest.approx(100 * (1 - 4.80 / 4.90))
    assert e21 == pytest.approx(100 * (4.90 / 4.80 - 1))
    assert model.gain_err_pct(F, -h1, F, h1) == pytest.approx(200.0)


def two_tone(lower_dbc, upper_dbc, a=(0.15, 0.15), f=model.TONES):
    t = np.linspace(0, model.T_STOP, 40001)
    f1, f2 = f
    lo, up = 10 ** (lower_dbc / 20) * min(a), 10 ** (upper_dbc / 20) * min(a)
    y = (a[0] * np.sin(2 * np.pi * f1 * t) + a[1] * np.sin(2 * np.pi * f2 * t)
         + lo * np.sin(2 * np.pi * (2 * f1 - f2) * t) + up * np.sin(2 * np.pi * (2 * f2 - f1) * t))
    return t, y


def test_im3_worse_side_both_orders():
    t0, t1 = model.T_STOP - model.T_WIN, model.T_STOP
    t, y = two_tone(-50, -60)
    assert model.im3_dbc(t, y, *model.TONES, t0, t1) == pytest.approx(-50, abs=0.05)
    t, y = two_tone(-60, -50)
    assert model.im3_dbc(t, y, *model.TONES, t0, t1) == pytest.approx(-50, abs=0.05)
    t, y = two_tone(-50, -70, a=(0.15, 0.075))      # against the weaker tone
    assert model.im3_dbc(t, y, *model.TONES, t0, t1) == pytest.approx(-50, abs=0.05)


def test_im3_window_must_hold_whole_periods():
    t, y = two_tone(-50, -60)
    with pytest.raises(MeasureError):
        model.im3_dbc(t, y, *model.TONES, 0.0, 333e-9)
    with pytest.raises(MeasureError):
        model.im3_dbc(t, y, *model.TONES, 500e-9, 900e-9)   # past the end of the run


def test_extract_needs_every_operating_point():
    ac = {}
    for r, rd in (("lo", 1318.0), ("hi", 3173.0)):
        zu = rd / (1 + S * rd * 114e-15)
        zl = rd / (1 + S * rd * 400e-15)
        ac[r] = {"frequency": F, "h": pair(1.65e-3, 560e6, 0.8) * zl, "zl": zl, "zu": zu}
    dc = {r: dict(zip(("x", "vod"), cubic_sweep(0.0, a1, 2.0, span=s))) for r, a1, s in
          (("lo", 2.17, 0.25), ("hi", 5.2, 0.1))}
    ops = {"vod_0": 0.0, "vod_p31": 5.2 * 31 * 0.6e-3, "vod_m32": -5.2 * 32 * 0.6e-3, "vcm_hi": 0.6,
           "viref": 0.5, "idd": 6e-3}
    p, notes = model.extract(ac, dc, ops)
    assert p["gm_hi"] == pytest.approx(1.65e-3, rel=1e-3)
    assert p["ro_lo"] == pytest.approx(659.0, rel=1e-3)
    assert p["ri_ref"] == pytest.approx(5e3)
    assert p["gm_trim"] == pytest.approx(100e-6 / 84 / 0.6e-3, rel=1e-6)
    assert "gm_trim" in model.model_card(p)
    del ops["viref"]
    with pytest.raises(MeasureError):
        model.extract(ac, dc, ops)
    with pytest.raises(MeasureError):
        model.model_card({"gm_lo": 1.0})


# ---------------------------------------------------------------------------------------------------
# model/pga.va alone: compiled, run in ngspice with known parameters, checked against its own equations
def test_model_equations_in_ngspice(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} missing: the model can't be checked"
    osdi = tmp_path / "pga.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "pga.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    deck = tmp_path / "m.sp"
    deck.write_text(f"""* model alone
.control
pre_osdi {osdi}
.endc
.model pm pga_va gm_lo=1e-3 gm_hi=2e-3 ro_lo=500 ro_hi=1250 co_lo=0 co_hi=0 f0_lo=1e9 f0_hi=1e9 q_lo=0.7 q_hi=0.7
+ c3_lo=0 c3_hi=0 vos=1e-3 gm_trim=1e-3 n_iref=84 ri_ref=5e3 vocm=0.6 idd=6e-3
.param rh=1.2 t0=0
Vdd vdd 0 1.2
Vp inp 0 0.31
Vn inn 0 0.29
Ir 0 iref 84u
Vr rng 0 {{rh}}
V0 t0 0 {{t0}}
Vz t1 0 0
Ndut vdd 0 inp inn outp outn iref rng t0 t1 t1 t1 t1 t1 pm
.control
op
let vod = v(outp)-v(outn)
let vo = v(outp)
let id = i(vdd)
let vi = v(iref)
echo "vod_hi $&vod" > {tmp_path}/out.txt
echo "vcm $&vo" >> {tmp_path}/out.txt
echo "idd $&id" >> {tmp_path}/out.txt
echo "viref $&vi" >> {tmp_path}/out.txt
alterparam t0=1.2
reset
op
let vod = v(outp)-v(outn)
echo "vod_w1 $&vod" >> {tmp_path}/out.txt
alterparam rh=0
alterparam t0=0
reset
op
let vod = v(outp)-v(outn)
echo "vod_lo $&vod" >> {tmp_path}/out.txt
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    vals = {}
    for ln in (tmp_path / "out.txt").read_text().split("\n"):
        if ln.strip():
            k, v = ln.split()
            vals[k] = float(v)
    # high range: (20 mV + 1 mV offset) x gm_hi x 2 ro_hi = 0.021 x 2e-3 x 2500 = 0.105 V
    assert vals["vod_hi"] == pytest.approx(0.105, rel=1e-4)
    # word +1: one unit current (84 uA / 84 = 1 uA) over gm_trim 1 mS = +1 mV at the input: 0.022 x 5 = 0.110
    assert vals["vod_w1"] == pytest.approx(0.110, rel=1e-4)
    # low range: 0.021 x 1e-3 x 1000 = 0.021 V
    assert vals["vod_lo"] == pytest.approx(0.021, rel=1e-4)
    # outp = common mode + half the differential output (input common mode 0.30 V: vocm)
    assert vals["vcm"] == pytest.approx(0.6 + 0.105 / 2, rel=1e-4)
    assert vals["idd"] == pytest.approx(-6e-3, rel=1e-3)
    assert vals["viref"] == pytest.approx(84e-6 * 5e3, rel=1e-6)
