"""The crossings of the specification's ranges that no locked corner holds (make crossings).

The locked corners pair each process with one supply, temperature and passive corner; the specification's
ranges (1.14-1.26 V, -40..85 C, every process and passive corner) also allow the crossings below, where a
block may stop working although every locked corner passes. Each block's shortest bench runs once at each
crossing, outside CI, on the schematic cells with pga_quad and pga_fvs extracted (build/extracted, written by
`signoff extract`): ac (gains, bandwidths, headroom at the low-range peak: the quad, load, followers), gain
(the gains alone), thd (linearity), cmfb (the common-mode loop), fvs (the followers' loops), startup (the
bias) and trim (the DAC). The gain bench also runs on GRID, every supply and temperature crossing of the
typical, slow and fast processes with typical passives. The figures are printed against the locked limits;
results are recorded in docs/runs/crossings.txt.

    python3 scripts/crossings.py [--bench NAME ...] [--crossing NAME ...] [--no-grid] [-j N]
"""
import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_deck  # noqa: E402

# name, process, vdd, temp, res, cap: the case each stands for
CROSSINGS = [
    ({"name": "ss_hot_lo", "process": "ss", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "wcs"},
     "slow NMOS and PMOS, hot, low supply: the follower stack's worst case (|Vtp| high, K low, Vb largest)"),
    ({"name": "ff_hot_lo", "process": "ff", "vdd": 1.14, "temp": 85, "res": "bcs", "cap": "bcs"},
     "fast and hot at the low supply: largest currents against the least headroom"),
    ({"name": "ss_cold_hi", "process": "ss", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs"},
     "slow and cold at the high supply: the flipped followers' x node against M1's saturation"),
    ({"name": "ff_rwcs", "process": "ff", "vdd": 1.20, "temp": 27, "res": "wcs", "cap": "wcs"},
     "passives against transistors: high resistors with a fast process (constant-gm currents lowest)"),
    ({"name": "ss_rbcs", "process": "ss", "vdd": 1.20, "temp": 27, "res": "bcs", "cap": "bcs"},
     "passives against transistors: low resistors with a slow process (constant-gm currents highest)"),
    ({"name": "tt_hot_lo", "process": "tt", "vdd": 1.14, "temp": 85, "res": "typ", "cap": "typ"},
     "the typical process at the hot end of the low supply: the follower stack's headroom with typical devices"),
    ({"name": "sf_rwcs_hi", "process": "sf", "vdd": 1.26, "temp": 27, "res": "wcs", "cap": "wcs"},
     "slow NMOS against fast PMOS at the high supply, high resistors: the highest gain (quad's K low, Vb from PMOS)"),
]

# the gain bench at every supply and temperature crossing of three processes, typical passives
GRID = [{"name": f"{p}_{round(v * 100)}_{t}", "process": p, "vdd": v, "temp": t, "res": "typ", "cap": "typ"}
        for p in ("tt", "ss", "ff") for v in (1.14, 1.2, 1.26) for t in (-40, 27, 85)]

# a bench whose figures are those of another bench's locked rows
SAME_ROWS = {"gain": ("ac", ["gain_lo_vv", "gain_hi_vv"])}

DECK_BENCHES = ["ac", "gain", "thd", "cmfb", "startup", "trim"]
BENCHES = DECK_BENCHES + ["fvs"]
DRAWN = ["pga_quad", "pga_fvs"]
CELLS = os.path.join(run_deck.ROOT, "build", "crossings", "cells")


def cells_dir():
    """build/crossings/cells: cells/ with the drawn blocks replaced by their extraction. A missing extraction is
    an error (make crossings runs `signoff extract` first)."""
    os.makedirs(CELLS, exist_ok=True)
    for name in os.listdir(os.path.join(run_deck.ROOT, "cells")):
        if name.endswith(".spice"):
            shutil.copy(os.path.join(run_deck.ROOT, "cells", name), CELLS)
    for cell in DRAWN:
        src = os.path.join(run_deck.ROOT, "build", "extracted", f"{cell}.spice")
        if not os.path.isfile(src):
            raise RuntimeError(f"missing extraction {os.path.relpath(src, run_deck.ROOT)}: run signoff extract")
        shutil.copy(src, os.path.join(CELLS, f"{cell}.spice"))
    return CELLS


def limits():
    """The locked rows by bench figure: figure -> (row name, min, max)."""
    with open(os.path.join(run_deck.ROOT, "signoff", "pga.limits.toml"), "rb") as f:
        rows = tomllib.load(f)["spec"]
    return {r["figure"]: (r["name"], r.get("min"), r.get("max")) for r in rows if not r.get("stretch")}


def run_bench(bench, corner):
    """One bench at one crossing; returns its figures (name -> value). Raises RuntimeError on a failure."""
    if bench == "fvs":
        return run_fvs(corner)
    deck = f"benches/{bench}.sp"
    _, folder = run_deck.run(deck, corner, cells_dir=CELLS, figures=False)
    write_cells(folder, corner)  # the netlist that ran, for the measurements that read devices by their nets
    env = dict(os.environ, SIGNOFF_DIR=folder)
    done = subprocess.run([sys.executable, "benches/post/measure.py", bench], cwd=run_deck.ROOT, env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{bench} at {corner['name']}: {done.stderr.strip()}")
    log = open(os.path.join(folder, "run.log")).read() + done.stdout
    return parse(log)


def parse(text):
    out = {}
    for ln in text.splitlines():
        parts = ln.split()
        if len(parts) == 3 and parts[1] == "=":
            try:
                out[parts[0]] = float(parts[2])
            except ValueError:
                pass
    return out


def write_cells(folder, corner):
    """cells.spice in the run folder: every leaf cell that run_deck included, as the sign-off tool writes it."""
    with open(os.path.join(folder, "cells.spice"), "w") as f:
        for ln in run_deck.header(corner, 0, CELLS).splitlines():
            if ln.startswith(".include"):
                f.write(open(ln.split(None, 1)[1]).read() + "\n")


def run_fvs(corner):
    """benches/fvs_loop.py as the sign-off tool runs it: a header with the corner's models and a netlist of
    the leaf cells, in a folder of its own."""
    folder = os.path.join(run_deck.ROOT, "build", "runs", f"fvs-{corner['name']}")
    os.makedirs(folder, exist_ok=True)
    run_deck.write_spiceinit(folder, run_deck.ROOT)
    lines = run_deck.header(corner, 0, CELLS).splitlines()
    with open(os.path.join(folder, "header.spice"), "w") as f:
        f.write("\n".join(ln for ln in lines if not ln.startswith(".include")) + "\n.option method=gear reltol=1e-4\n")
    write_cells(folder, corner)
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
               SIGNOFF_HEADER=os.path.join(folder, "header.spice"), SIGNOFF_VDD=str(corner["vdd"]))
    done = subprocess.run([sys.executable, "benches/fvs_loop.py"], cwd=run_deck.ROOT, env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"fvs at {corner['name']}: {done.stderr.strip()}")
    return parse(done.stdout)


def verdicts(figs, bench, lim):
    """Each figure against its locked row. Returns (words, missing): a locked row of this bench whose figure the
    run did not print is a word `name=MISSING` and counts in missing (a run that printed nothing fails). The gain
    bench's figures are judged by the ac bench's gain rows, which define them."""
    out = []
    if bench in SAME_ROWS:
        home, names = SAME_ROWS[bench]
        lim = {f"{bench}.{k}": lim[f"{home}.{k}"] for k in names if f"{home}.{k}" in lim}
    for k, v in sorted(figs.items()):
        row = lim.get(f"{bench}.{k}")
        if row is None:
            out.append(f"{k}={v:.4g}")
            continue
        name, lo, hi = row
        ok = (lo is None or v >= lo) and (hi is None or v <= hi)
        out.append(f"{k}={v:.4g} [{name} {'met' if ok else 'MISSED'}]")
    missing = [fig.split(".", 1)[1] for fig in sorted(lim) if fig.startswith(bench + ".") and
               fig.split(".", 1)[1] not in figs]
    out += [f"{k}=MISSING" for k in missing]
    return out, len(missing)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--bench", action="append", choices=BENCHES)
    ap.add_argument("--crossing", action="append", choices=[c["name"] for c, _ in CROSSINGS] + [c["name"] for c in GRID])
    ap.add_argument("--no-grid", action="store_true")
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args()
    benches = a.bench or BENCHES
    crossings = [(c, why) for c, why in CROSSINGS if not a.crossing or c["name"] in a.crossing]
    grid = [] if a.no_grid or "gain" not in benches else [c for c in GRID if not a.crossing or c["name"] in a.crossing]
    lim = limits()
    try:
        cells_dir()
    except RuntimeError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    print("# Crossings (scripts/crossings.py): each block's shortest bench once at each crossing, schematic cells")
    print("# with pga_quad and pga_fvs extracted, before trim; figures against the locked limits")
    for c, why in crossings:
        print(f"# {c['name']}: {c['process']}, {c['vdd']} V, {c['temp']} C, res {c['res']}, cap {c['cap']}: {why}")
    if grid:
        print("# grid (gain bench alone): PROCESS_VDDx100_TEMP, typical passives")
    jobs = [(b, c) for c, _ in crossings for b in benches] + [("gain", c) for c in grid]
    failed = 0

    def one(job):
        b, c = job
        try:
            return b, c, run_bench(b, c), None
        except RuntimeError as e:
            return b, c, None, str(e)

    with ThreadPoolExecutor(a.j) as ex:
        for b, c, figs, err in ex.map(one, jobs):
            if err:
                failed += 1
                print(f"{c['name']:10s} {b:8s} FAILED: {err}", flush=True)
            else:
                words, missing = verdicts(figs, b, lim)
                failed += missing
                print(f"{c['name']:10s} {b:8s} " + " ".join(words), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
