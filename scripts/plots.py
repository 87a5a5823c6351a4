"""Plots for the README and docs: the small-signal response in both ranges and the top bench's transient, at
tt, from the runs that `make plots` makes first (`signoff sim signoff/pga.toml ac|top --corner tt`, pga_quad and
pga_fvs extracted, the rest schematic,
before trim). Writes docs/plots/ac_tt.png and docs/plots/top_tt.png (generated files, committed with this
script). A missing or garbled run file fails.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import measure  # noqa: E402


def main():
    ac = os.path.join(ROOT, "build", "signoff", "pga.sim.ac", "spec", "ac", "tt")
    top = os.path.join(ROOT, "build", "signoff", "pga.sim.top", "spec", "top", "tt")
    out = os.path.join(ROOT, "docs", "plots")
    os.makedirs(out, exist_ok=True)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for tag, name in (("lo", "low range (rng=0)"), ("hi", "high range (rng=1)")):
        a = measure.load_complex(os.path.join(ac, f"ac_{tag}.dat"), ["h", "zd"])
        f, h = a["frequency"], a["h"]
        bw = measure.bandwidth_3db(f, h, 10e6)
        ax.semilogx(f, 20 * np.log10(np.abs(h)), label=f"{name}: {measure.signed_gain(f, h, 10e6):.2f} V/V, "
                    f"-3 dB at {bw/1e6:.0f} MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_ylim(-10, 20)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("pga, ac bench, tt, core extracted, before trim", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "ac_tt.png"))
    p = measure.load_table(os.path.join(top, "top.dat"))
    t = p["time"] * 1e9
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    ax[0].plot(t, p["vod"], lw=0.8)
    ax[0].set_ylabel("outp - outn (V)")
    ax[0].axvline(2590, color="gray", ls="--", lw=0.7)
    ax[1].plot(t, p["voc"], lw=0.8)
    ax[1].set_ylabel("output CM (V)")
    ax[1].set_xlabel("time (ns)")
    ax[1].axvline(2590, color="gray", ls="--", lw=0.7)
    ax[1].set_ylim(0.5, 0.7)
    for a in ax:
        a.set_xlim(2480, 2740)
        a.grid(True, alpha=0.3)
    ax[0].set_title("pga, top bench, tt, core extracted: low range, rng toggled at 2590 ns, high range", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "top_tt.png"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as e:
        print(f"plots: {e}", file=sys.stderr)
        sys.exit(1)
