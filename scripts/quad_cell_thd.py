"""DR-17: the quad alone at the five corners, at the cell's own Vb and tail (make dr17).

The deck holds the real pga_bias (tail reference), pga_quad (devices, tail mirror) and pga_fvs. An operating
point of pga_fvs with both inputs at 0.30 V gives the cell's own Vb = V(gb_p) - V(ga_p) and the common gate
level; the quad's gates are then driven by ideal sources at that level with +-Vb/2 and +-ViD/2, its drains
held at 0.90 V, and a DC sweep of ViD over +-150 mV (the low-range peak) gives I_fn - I_fp. Printed per corner:
Vb, the tail current, the quad's common overdrive u0 (mean PSP vgt of one M1 and one M2 unit at ViD = 0), the
weakest unit's overdrive at +150 mV, the small-signal G_m and the quasi-static THD of the transfer under a
150 mV-peak sine (harmonics 2..9). Quasi-static: no follower dynamics, fold or output stage.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_deck  # noqa: E402
from quad_thd_sweep import quasi_static_thd  # noqa: E402

DECK = """quad alone at the cell's own Vb and tail
.param vid=0 vb=0.125 vg=0.8
Vdd vdd 0 {vdd}
Xb vdd 0 skf skc skm srf srm itail itp itn srfb pga_bias
* the followers, for their Vb only (inputs at 0.30 V through 50 ohm; outputs unloaded at DC)
Vi in 0 0.3
Rp in inp 50
Rn in inn 50
Xf vdd 0 inp inn ga_p gb_p ga_n gb_n skf srf srfb pga_fvs
* consumers of the bias outputs the quad does not use: the load's diodes
XDc skc skc vdd vdd sg13_lv_pmos w=1.2u l=0.15u ng=1
XDm skm skm vdd vdd sg13_lv_pmos w=3.2u l=0.25u ng=1
XDs srm srm 0 0 sg13_lv_nmos w=1.75u l=0.5u ng=1
XDp itp itp vdd vdd sg13_lv_pmos w=8.75u l=0.35u ng=2
XDn itn itn 0 0 sg13_lv_nmos w=5.5u l=1u ng=1
* the quad under test, gates from ideal sources
Vcm vg 0 {vg}
Ebp qbp vg vol='vb/2+vid/2'
Ebn qbn vg vol='vb/2-vid/2'
Eap qap vg vol='-vb/2+vid/2'
Ean qan vg vol='-vb/2-vid/2'
Xq qap qbp qan qbn fp fn 0 itail pga_quad
Vfp fp 0 0.9
Vfn fn 0 0.9
.option method=gear reltol=1e-4
.control
op
let vbo = v(gb_p)-v(ga_p)
let vgo = (v(gb_p)+v(ga_p))/2
echo "vb_cell = $&vbo"
echo "vg_cell = $&vgo"
alterparam vb = $&vbo
alterparam vg = $&vgo
reset
op
let it = -1000*(i(vfp)+i(vfn))
echo "itail_ma = $&it"
let u0 = @n.xq.xm1a.nsg13_lv_nmos[vgt]/2+@n.xq.xm2a.nsg13_lv_nmos[vgt]/2
echo "u0 = $&u0"
echo "vs_q = $&v(xq.vs_q)"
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
let w2 = @n.xq.xm2a.nsg13_lv_nmos[vgt]
echo "weak_ov = $&w2"
.endc
.end
"""


def corner_point(corner, cells_dir=None):
    path = os.path.join(run_deck.ROOT, "build", "runs", "quad_cell.sp")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(DECK)
    figs, _ = run_deck.run(os.path.relpath(path, run_deck.ROOT), corner, cells_dir=cells_dir)
    n = len([k for k in figs if k.startswith("p") and k[1:].isdigit()])
    if n < 5:
        raise RuntimeError(f"{corner}: the sweep printed {n} points")
    v = np.array([figs[f"p{k}"] for k in range(n)])
    i = np.array([figs[f"i{k}"] for k in range(n)])
    return {"vb": figs["vb_cell"], "vg": figs["vg_cell"], "itail": figs["itail_ma"], "u0": figs["u0"],
            "vs_q": figs["vs_q"], "weak": figs["weak_ov"], "gm": np.gradient(i, v)[n // 2] * 1e3,
            "thd": quasi_static_thd(v, i, 0.15)}


def main():
    print("# DR-17 quad alone at the cell's own Vb (pga_fvs op) and tail (pga_bias -> pga_quad), schematic;")
    print("# quasi-static DC transfer, 150 mV peak; scripts/quad_cell_thd.py")
    print("# corner   Vb(V)  gates(V)  tail(mA)  vs_q(V)  u0(V)  weak_ov(V)  G_m(mS)  THD(dBc)")
    cells_dir = sys.argv[1] if len(sys.argv) > 1 else None
    failed = 0
    for corner in ("tt", "ss_cold", "fs_hot", "sf_hot", "ff_cold"):
        try:
            r = corner_point(corner, cells_dir)
            print(f"{corner:8s} {r['vb']:6.3f}  {r['vg']:6.3f}  {r['itail']:7.3f}  {r['vs_q']:6.3f}  {r['u0']:6.3f}"
                  f"  {r['weak']:8.3f}  {r['gm']:7.2f}  {r['thd']:7.1f}", flush=True)
        except RuntimeError as e:
            failed += 1
            print(f"{corner:8s} FAILED: {e}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
