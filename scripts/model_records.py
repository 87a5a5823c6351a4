"""Records too long for CI, from the Verilog-A model (model/pga.va): THD against output amplitude in both ranges
with a few transistor points beside it, and a long two-tone spectrum in the high range.

    python3 scripts/model_records.py RUN_FOLDER > docs/runs/model_records.txt

RUN_FOLDER is a run of the model bench at one corner (`signoff sim signoff/pga.toml model --corner tt` leaves it
in build/signoff/pga.sim.model/spec/model/tt): its pga_model.inc (the parameters taken there from the
transistors), pga.osdi (the model compiled there), header.spice (the corner's models) and cells.spice (the leaf
blocks, the drawn ones extracted) are used as they are. This script's own decks run in build/records/.

- THD of the model at 50 MHz against the differential output amplitude (peak to peak), both ranges: the input
  amplitude set from the model's gain at 50 MHz, the output's peak to peak then measured; 8 periods, the last
  4 analysed (benches/post/measure.py thd_dbc).
- The transistor points: the whole pga (cells.spice) at 0.3, 0.6 and 0.9 Vpp output in each range, the same
  way as the thd bench (the input corrected once for the output's compression).
- Two tones at 97.5 and 102.5 MHz, each at 150 mV differential output (600 mVpp for the pair's peak), high
  range, 4.4 us, the last 4 us analysed in 0.25 MHz bins: every product above -140 dBc within 0..320 MHz.
Any failed run exits non-zero.
"""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import model  # noqa: E402
import run_deck  # noqa: E402

OUT = os.path.join(ROOT, "build", "records")
MODEL_PP = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2]
TRANSISTOR_PP = [0.3, 0.6, 0.9]
F_THD = 50e6

def deck(run, name, dut_model, rng, tones, atone, control):
    """One ngspice run in OUT in the model bench's own environment (benches/model.py SOURCES: the same sources,
    load and pins), the model (its card and compiled module from RUN) or the transistors (RUN's cells.spice) as
    the pga; rng and each tone's amplitude (V, at the differential input) set by alterparam before `control`.
    A single tone is the two sources at one frequency, each at half its amplitude."""
    src = model.SOURCES.format(vdd=VDD, iref=model.IREF, f1=tones[0], f2=tones[1])
    if dut_model:
        head = model.MODEL_HEAD.format(osdi=f"{run}/pga.osdi", header=f"{run}/header.spice", root=ROOT,
                                       card=f"{run}/pga_model.inc", sources=src, atone=0)
    else:
        head = model.TR_HEAD.format(what=f"scripts/model_records.py, {name}", header=f"{run}/header.spice",
                                    netlist=f"{run}/cells.spice", root=ROOT, sources=src)
    text = (head + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"alterparam rngh={rng}\nalterparam atone={atone:.10g}\nreset\n" + control + "\n.endc\n.end\n")
    model.ngspice(OUT, name, text)   # writes NAME.sp and NAME.log in OUT; a failed run raises


def gain_at(run, rng, f0, dut_model):
    deck(run, f"gain_{'m' if dut_model else 't'}{rng}", dut_model, rng, (f0, f0), 0,
         f"ac lin 3 {f0 / 2:g} {f0 * 1.5:g}\nlet h = v(outp)-v(outn)\nwrdata {OUT}/gain_{rng}_{int(dut_model)}.dat h")
    d = measure.load_complex(f"{OUT}/gain_{rng}_{int(dut_model)}.dat", ["h"])
    return abs(measure.value_at(d["frequency"], d["h"], f0))


def thd_point(run, rng, pp, g, dut_model, tag):
    """THD and output peak to peak at a target output pp; transistors: one correction for compression."""
    amp = pp / 2 / g
    periods = 8
    tstop = periods / F_THD
    for attempt in range(2 if not dut_model else 1):
        name = f"thd_{tag}_{attempt}"
        deck(run, name, dut_model, rng, (F_THD, F_THD), amp / 2,
             f"tran 10p {tstop:g} 0 20p\nlet vod = v(outp)-v(outn)\nwrdata {OUT}/{name}.dat vod")
        t = measure.load_table(f"{OUT}/{name}.dat")
        tt, y = t["time"], t["vod"]
        last = tt >= tstop - 4 / F_THD
        vpp = float(y[last].max() - y[last].min())
        if not dut_model and attempt == 0:
            amp *= pp / vpp
    return measure.thd_dbc(tt, y, F_THD, 4), vpp


def two_tone(run, g100):
    a = model.TONE_OUT / g100
    tstop, twin = 4.4e-6, 4.0e-6
    deck(run, "two_tone", True, 1, model.TONES, a,
         f"tran 20p {tstop:g} 0 20p\nlet vod = v(outp)-v(outn)\nwrdata {OUT}/two_tone.dat vod")
    t = measure.load_table(f"{OUT}/two_tone.dat")
    tt, y = t["time"], t["vod"]
    t0 = tstop - twin
    n = 65536
    ts = t0 + (np.arange(n) + 0.5) * twin / n
    ys = np.interp(ts, tt, y)
    spec = 2 * np.abs(np.fft.rfft(ys)) / n
    fbin = np.arange(len(spec)) / twin
    k1, k2 = int(round(model.TONES[0] * twin)), int(round(model.TONES[1] * twin))
    ref = min(spec[k1], spec[k2])
    rows = []
    # products m f1 + n f2 with |m| + |n| <= 7 inside 0..320 MHz
    seen = set()
    for m in range(-7, 8):
        for nn in range(-7, 8):
            order = abs(m) + abs(nn)
            if order == 0 or order > 7:
                continue
            f = m * model.TONES[0] + nn * model.TONES[1]
            if not (0 < f <= 320e6):
                continue
            k = int(round(f * twin))
            if k in seen:
                continue
            seen.add(k)
            lvl = 20 * math.log10(max(spec[k], 1e-300) / ref)
            if lvl > -140:
                rows.append((f, order, m, nn, lvl))
    rows.sort()
    return rows, model.im3_dbc(tt, y, model.TONES[0], model.TONES[1], t0, tstop)


def main(argv):
    global VDD
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = os.path.abspath(argv[1])
    for f in ("pga_model.inc", "pga.osdi", "header.spice", "cells.spice", "params.txt"):
        if not os.path.isfile(os.path.join(run, f)):
            print(f"model_records: {run} has no {f} (run the model bench first)", file=sys.stderr)
            return 1
    hdr = open(os.path.join(run, "header.spice")).read()
    vdd = [ln.split("=")[1] for ln in hdr.splitlines() if ln.lower().startswith(".param vdd=")]
    if len(vdd) != 1:
        print("model_records: no .param vdd= in header.spice", file=sys.stderr)
        return 1
    VDD = float(vdd[0])
    os.makedirs(OUT, exist_ok=True)
    run_deck.write_spiceinit(OUT, ROOT)   # one thread, the kit's compiled device models
    print(f"# scripts/model_records.py {os.path.relpath(run, ROOT)} (model: that run's pga_model.inc; transistors:"
          f" its cells.spice, the drawn blocks extracted); vdd {VDD} V; header: {hdr.splitlines()[0].strip('* ')}")
    try:
        print("# THD at 50 MHz against output amplitude, trim word 0, before trim")
        print("# source range target_vpp out_vpp thd_dbc")
        for rng, rname in ((0, "lo"), (1, "hi")):
            gm = gain_at(run, rng, F_THD, True)
            for pp in MODEL_PP:
                thd, vpp = thd_point(run, rng, pp, gm, True, f"m{rname}{int(pp * 100)}")
                print(f"model {rname} {pp:.2f} {vpp:.4f} {thd:.2f}")
        gts = {rng: gain_at(run, rng, F_THD, False) for rng in (0, 1)}
        jobs = [(rng, rname, pp) for rng, rname in ((0, "lo"), (1, "hi")) for pp in TRANSISTOR_PP]
        with ThreadPoolExecutor(max_workers=2) as ex:
            res = list(ex.map(lambda j: thd_point(run, j[0], j[2], gts[j[0]], False, f"t{j[1]}{int(j[2] * 100)}"), jobs))
        for (rng, rname, pp), (thd, vpp) in zip(jobs, res):
            print(f"transistors {rname} {pp:.2f} {vpp:.4f} {thd:.2f}")
        g100 = gain_at(run, 1, model.F_CMP, True)
        rows, im3 = two_tone(run, g100)
        print(f"# two tones {model.TONES[0] / 1e6:g} and {model.TONES[1] / 1e6:g} MHz, each {model.TONE_OUT * 1e3:g} mV"
              f" output, high range, model; im3_dbc = {im3:.2f} (worse side, against the weaker tone)")
        print("# f_mhz order m n level_dbc   (product m f1 + n f2, against the weaker tone)")
        for f, order, m, nn, lvl in rows:
            print(f"{f / 1e6:.2f} {order} {m} {nn} {lvl:.2f}")
    except measure.MeasureError as e:
        print(f"model_records: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
