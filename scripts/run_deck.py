"""Run a design deck of the pga at one locked corner, outside sign-off (design-review runs, sweeps).

    python3 scripts/run_deck.py DECK --corner NAME [--seed N] [--param NAME=VALUE ...]

The deck is plain ngspice, as the benches are, with its .include lines relative to the project's root.
This script puts in front of it what the sign-off tool would: the kit's model libraries of the corner (the
mismatch ones with --seed), the temperature, the vdd parameter, every leaf cell of cells/ and the kit's
standard cells; it runs ngspice in build/runs/DECK-CORNER[-sN]/ and prints the lines `name = value` that
the deck printed. A failed run (ngspice's exit, an `Error` line, no figure where figures are wanted) exits
non-zero.
The corners are read from signoff/pga.limits.toml, the locked limits file.
"""
import argparse
import glob
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def corners():
    with open(os.path.join(ROOT, "signoff", "pga.limits.toml"), "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def write_spiceinit(folder, sourcepath):
    """The run folder's .spiceinit: one thread, the kit's compiled models, and where .include looks."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                f"osdi {OSDI}/psp103.osdi\nosdi {OSDI}/psp103_nqs.osdi\nosdi {OSDI}/r3_cmc.osdi\n"
                f"setcs sourcepath = ( $sourcepath {sourcepath} )\n")


def header(c, seed, cells_dir=None):
    mm = "_mismatch" if seed else ""
    res, cap = c.get("res", "typ"), c.get("cap", "typ")
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}{mm}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerDIO.lib dio_{c['process'] if c['process'] in ('ss', 'ff') else 'tt'}",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    if seed:
        lines.append(f".option seed={seed}")
    for path in sorted(glob.glob(os.path.join(cells_dir or os.path.join(ROOT, "cells"), "*.spice"))):
        if os.path.basename(path) != "pga_top.spice":
            lines.append(f".include {path}")
    lines.append(f".include {STDCELLS}")
    return "\n".join(lines) + "\n"


def run(deck, corner, seed=0, params=(), cells_dir=None, figures=True):
    """corner: a locked corner's name, or a corner given in full (a dict with name, process, vdd, temp and
    optionally res and cap), for the crossings that no locked corner holds."""
    c = corner if isinstance(corner, dict) else corners()[corner]
    name = os.path.splitext(os.path.basename(deck))[0] + f"-{c['name']}" + (f"-s{seed}" if seed else "")
    folder = os.path.join(ROOT, "build", "runs", name)
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, ROOT)
    text = open(os.path.join(ROOT, deck)).read().split("\n", 1)
    body = text[1] if len(text) > 1 else ""
    if cells_dir:  # the deck's own include of the wiring comes from the same folder
        body = body.replace(".include cells/pga_top.spice", f".include {cells_dir}/pga_top.spice")
    extra = "".join(f".param {p}\n" for p in params)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as f:
        f.write(f"{text[0]}\n{header(c, seed, cells_dir)}{body.replace('.control', extra + '.control', 1) if extra else body}")
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    found = re.findall(r"(?m)^(\w+)\s+=\s+(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", log)
    if done.returncode != 0 or re.search(r"(?m)^Error\b", log) or (figures and not found):
        raise RuntimeError(f"{deck} at {c['name']}: ngspice failed or printed no figure; see "
                           f"{os.path.relpath(folder, ROOT)}/run.log")
    return {k: float(v) for k, v in found}, folder


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seed", type=int, default=0)
    ap.add_argument("--param", action="append", default=[])
    a = ap.parse_args()
    try:
        figs, folder = run(a.deck, a.corner, a.seed, a.param)
    except (RuntimeError, KeyError) as e:
        print(f"run_deck: {e}", file=sys.stderr)
        return 1
    where = os.path.relpath(folder, ROOT)
    print(f"# {a.deck} at {a.corner}" + (f", mismatch seed {a.seed}" if a.seed else "") + f" (schematic); run in {where}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
