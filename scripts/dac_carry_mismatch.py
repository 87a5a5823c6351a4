"""Second review, case 5: fixed-seed mismatch run of the trim DAC's carry step (word -1 -> 0, where cell 32
replaces cells 1..16). benches/dac_check.sp (the DAC alone, tt) is run once for each seed 1..30 with the
kit's mismatch models (mos_tt_mismatch, .option seed=N), outputs at 0.60 V; the carry step and the smallest
step of any word are read in units of the nominal step 2*I_u. Prints each seed and the mean and sigma.
A run that fails or prints no carry line makes the script exit non-zero. Run by `make dac-carry`.
"""
import concurrent.futures as cf
import os
import re
import statistics
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_deck  # noqa: E402

ROOT = run_deck.ROOT


def one(seed):
    folder = os.path.join(ROOT, "build", "runs", f"dac_carry-s{seed}")
    os.makedirs(folder, exist_ok=True)
    run_deck.write_spiceinit(folder, run_deck.MODELS)
    deck = open(os.path.join(ROOT, "benches", "dac_check.sp")).read()
    if ".lib cornerMOSlv.lib mos_tt\n" not in deck:
        raise RuntimeError("dac_check.sp no longer loads mos_tt as expected")
    deck = deck.replace(".lib cornerMOSlv.lib mos_tt\n", f".lib cornerMOSlv.lib mos_tt_mismatch\n.option seed={seed}\n")
    deck = deck.replace("../cells/pga_trimdac.spice", os.path.join(ROOT, "cells", "pga_trimdac.spice"))
    path = os.path.join(folder, "run.sp")
    open(path, "w").write(deck)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    carry = re.findall(r"(?m)^carry = (\S+)", out)
    smin = re.findall(r"(?m)^stepmin = (\S+)", out)
    if done.returncode != 0 or not carry or not smin:
        raise RuntimeError(f"seed {seed}: no carry figure; see {folder}")
    return seed, float(carry[0]), float(smin[0])


def main():
    with cf.ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as ex:
        res = sorted(ex.map(one, range(1, 31)))
    print("# trim DAC carry step (-1 -> 0) under mismatch, tt, outputs 0.60 V, 30 seeds "
          "(scripts/dac_carry_mismatch.py on benches/dac_check.sp, schematic)")
    print("# seed  carry/(2 I_u)  smallest step/(2 I_u)")
    for s, c, m in res:
        print(f"{s:4d}  {c:8.4f}  {m:8.4f}")
    cs = [c for _, c, _ in res]
    print(f"carry mean {statistics.mean(cs):.4f}, sigma {statistics.stdev(cs):.4f}; "
          f"smallest step of any seed {min(m for _, _, m in res):.4f} (> 0: monotonic in every seed)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
