"""DR-1: the quad alone, THD at the low-range peak against overdrive (tail current), Vb and L.

Four sg13_lv_nmos in the bias-offset cross-coupled connection, gates driven by ideal sources at a common
level vg with +-Vb/2 and +-ViD/2, drains held at 0.90 V (the folding nodes), an ideal tail current. For each
point a DC sweep of ViD over +-150 mV gives I_fn - I_fp; the THD of that transfer under a 150 mV-peak sine
(quasi-static, harmonics 2..9), the small-signal G_m, the common overdrive u0 (PSP vgt at ViD = 0) and the
weakest device's overdrive at the +150 mV peak are printed. The cell's own point (W/L = 32u/0.35u, Vb from
pga_fvs, tail from pga_bias) is the row marked `cell`. Corners tt and ff_cold (smallest overdrives).
Quasi-static: no follower, fold or output stage; their share is in the thd bench.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_deck  # noqa: E402

DECK = """quad-only THD point
.param vid=0
Vcm vg 0 {vg}
Ebp gbp vg vol='{vb}/2+vid/2'
Ebn gbn vg vol='{vb}/2-vid/2'
Eap gap vg vol='-{vb}/2+vid/2'
Ean gan vg vol='-{vb}/2-vid/2'
XM1 fn gbp s 0 sg13_lv_nmos w={w}u l={l}u ng=4
XM2 fn gan s 0 sg13_lv_nmos w={w}u l={l}u ng=4
XM3 fp gbn s 0 sg13_lv_nmos w={w}u l={l}u ng=4
XM4 fp gap s 0 sg13_lv_nmos w={w}u l={l}u ng=4
It s 0 {it}
Vfn fn 0 0.9
Vfp fp 0 0.9
.control
op
let u0 = @n.xm1.nsg13_lv_nmos[vgt]/2+@n.xm2.nsg13_lv_nmos[vgt]/2
echo "u0 = $&u0"
compose vv start=-0.15 stop=0.15 step=0.005
set k = 0
foreach x $&vv
  alterparam vid=$x
  reset
  op
  let iod = i(vfp)-i(vfn)
  echo "p$k = $x"
  echo "i$k = $&iod"
  let kk = $k + 1
  set k = "$&kk"
end
alterparam vid=0.15
reset
op
let w2 = @n.xm2.nsg13_lv_nmos[vgt]
echo "weak_ov = $&w2"
.endc
.end
"""


def quasi_static_thd(v, i, peak):
    """THD (dBc, harmonics 2..9) of a DC transfer i(v), sampled at monotonic v, under a sine of `peak`."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if len(v) < 5 or np.any(np.diff(v) <= 0) or peak > max(abs(v[0]), abs(v[-1])):
        raise ValueError("the transfer must be sampled over +-peak at increasing inputs")
    th = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    y = np.interp(peak * np.sin(th), v, i)
    spec = np.abs(np.fft.rfft(y))
    return 20 * np.log10(np.sqrt(np.sum(spec[2:10] ** 2)) / spec[1])


def point(corner, w, l, vb, it, vg=0.85):
    path = os.path.join(run_deck.ROOT, "build", "runs", "quad_point.sp")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(DECK.format(vg=vg, vb=vb, w=w, l=l, it=it))
    figs, _ = run_deck.run(os.path.relpath(path, run_deck.ROOT), corner)
    n = len([k for k in figs if k.startswith("p")])
    v = np.array([figs[f"p{k}"] for k in range(n)])
    i = np.array([figs[f"i{k}"] for k in range(n)])
    thd = quasi_static_thd(v, i, 0.15)
    gm = np.gradient(i, v)[n // 2]
    return thd, gm, figs["u0"], figs["weak_ov"]


def main():
    print("# DR-1 quad-only THD sweep (schematic, quasi-static DC transfer, 150 mV peak); scripts/quad_thd_sweep.py")
    print("# corner   W/L(um)     Vb(V)  tail(mA)  G_m(mS)  u0(V)  weak_ov_at_peak(V)  THD(dBc)")
    rows = [("tt", 32, 0.35, 0.2, 3.0e-3, "cell")]
    for l in (0.25, 0.35, 0.5):
        for vb in (0.15, 0.2, 0.25):
            for it in (2.0e-3, 3.0e-3, 4.0e-3):
                rows.append(("tt", round(32 * l / 0.35, 1), l, vb, it, ""))
    rows += [("ff_cold", 32, 0.35, 0.2, 3.0e-3, "cell, tail as at tt"),
             ("ff_cold", 32, 0.35, 0.2, 4.5e-3, "cell, tail x1.5 (constant-overdrive bias at cold)")]
    failed = 0
    for corner, w, l, vb, it, tag in rows:
        try:
            thd, gm, u0, weak = point(corner, w, l, vb, it)
            print(f"{corner:8s} {w:5.1f}/{l:<5}  {vb:5.2f}  {it*1e3:6.1f}  {gm*1e3:7.2f}  {u0:5.3f}  {weak:8.3f}  "
                  f"{thd:8.1f}  {tag}")
        except RuntimeError as e:
            failed += 1
            print(f"{corner:8s} {w:5.1f}/{l:<5}  {vb:5.2f}  {it*1e3:6.1f}  FAILED: {e}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
