"""Second review, case 3: the offset bench's 30 fixed seeds at every locked corner, not only at tt (the sign-off
tool runs a sampled row at its typical corner). benches/offset.sp with its post script
(benches/post/measure.py offset) is run through scripts/run_deck.py for seeds 1..30 at each corner; the
sigma of the input-referred offset is printed for each corner. A run that fails is counted and makes the
script exit non-zero. Run by `make offset-corners`.
"""
import concurrent.futures as cf
import os
import statistics
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_deck  # noqa: E402


def one(job):
    corner, seed = job
    _, folder = run_deck.run("benches/offset.sp", corner, seed, figures=False)
    env = dict(os.environ, SIGNOFF_DIR=folder)
    done = subprocess.run([sys.executable, os.path.join(run_deck.ROOT, "benches", "post", "measure.py"), "offset"],
                          capture_output=True, text=True, env=env, cwd=run_deck.ROOT)
    vals = dict(ln.split(" = ") for ln in done.stdout.strip().splitlines() if " = " in ln)
    if done.returncode != 0 or "vos_hi_mv" not in vals:
        raise RuntimeError(f"{corner} seed {seed}: {done.stderr.strip()}")
    return corner, seed, float(vals["vos_hi_mv"])


def main():
    corners = list(run_deck.corners())
    jobs = [(c, s) for c in corners for s in range(1, 31)]
    out, failed = {}, 0
    with cf.ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as ex:
        for fut in cf.as_completed([ex.submit(one, j) for j in jobs]):
            try:
                c, s, v = fut.result()
                out.setdefault(c, []).append(v)
            except RuntimeError as e:
                failed += 1
                print(f"# failed: {e}")
    print("# input-referred offset, high range, trim word 0, before trim; 30 fixed seeds (1..30) at each corner")
    print("# (scripts/offset_corners.py: benches/offset.sp through scripts/run_deck.py, schematic); limit sigma 5 mV")
    for c in corners:
        v = out.get(c, [])
        if len(v) > 1:
            print(f"{c:8s} sigma {statistics.stdev(v):6.3f} mV  mean {statistics.mean(v):7.3f} mV  ({len(v)} seeds)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
