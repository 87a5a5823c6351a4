"""logic: the self-checking Icarus bench of pga_ctrl and its power-up test, on the RTL and on its gate netlist
(command bench).

benches/logic/pga_ctrl_tb.sv checks pga_ctrl against a reference model of its function (every trim word in both
ranges: d, db, sel, sel_b) and runs the power-up test (pins open as the pga_pins pull-downs make them, each pin
driven and released, no unknown output from the first sample on). It is run twice, in its own run folder:
  rtl   the tree's rtl/pga_ctrl.sv;
  gate  the netlist that mk/logic.mk's Yosys script maps from that same file (the one whose cells the analog
        benches simulate, through cells/pga_ctrl.spice), mapped here again into the run folder so that a changed
        RTL is caught at gate level too and nothing is shared with another bench; simulated with the kit's
        Verilog cell models (sg13g2_stdcell.v, sg13g2_udp.v; their specify blocks are not used).
Each run prints, for its two parts, "PART checks N failed N unknown N" and then "pga_ctrl_tb end"; a failed
check is counted once, as unknown if the value it read holds an X or Z. Both count lines, the end line after
them and the number of checks each part makes are required: a bench that dies early, or skips a loop, is an
error, not a pass.

Prints (figures logic.NAME):
  failures         every failed check and unknown output, both runs, both parts (row logic_bench, max 0)
  rtl_failures     failed + unknown of the RTL run
  gate_failures    failed + unknown of the gate-netlist run
  powerup_unknowns unknown outputs in the power-up test, both runs
  checks           checks made, both runs
Exits non-zero if a tool or a cell model is missing, the mapping or a compile fails, vvp fails, or a result
line is missing, repeated or garbled.

No analog corner bears on it (Icarus, zero-delay cell models). Run by signoff in $SIGNOFF_DIR, or by hand from
the project's root (folder build/work/logic):
    python3 benches/logic.py [--rtl FILE] [--dir FOLDER]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

TB = "benches/logic/pga_ctrl_tb.sv"
TB_TOP = "pga_ctrl_tb"
END_LINE = "pga_ctrl_tb end"
# checks each part makes (benches/logic/pga_ctrl_tb.sv's header): 22 samples x 4 outputs + 9 open-pin reads;
# 64 words x 2 ranges x 4 outputs
PARTS = {"powerup": 97, "function": 512}
COUNT_RE = re.compile(r"^(powerup|function) checks (\S+) failed (\S+) unknown (\S+)$")
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
MIN_ICARUS = 12           # the bench uses SystemVerilog-2012 (strings, automatic functions, $sformat)


class BenchError(Exception):
    pass


def parse_log(text):
    """{part: (checks, failed, unknown)} from a vvp log. Each part's count line once, the end line after both,
    integer counts, and the number of checks each part must make; anything else raises BenchError."""
    counts = {}
    end_at = None
    lines = text.splitlines()
    for i, raw in enumerate(lines):
        ln = raw.strip()
        if ln == END_LINE:
            if end_at is not None:
                raise BenchError("end line printed twice")
            end_at = i
            continue
        head = ln.split(" ", 1)[0]
        if head in PARTS and ln.startswith(head + " checks"):
            m = COUNT_RE.match(ln)
            if not m or not all(re.fullmatch(r"\d+", g) for g in m.groups()[1:]):
                raise BenchError(f"garbled count line: {ln!r}")
            if head in counts:
                raise BenchError(f"{head} count line printed twice")
            counts[head] = (tuple(int(g) for g in m.groups()[1:]), i)
    for part in PARTS:
        if part not in counts:
            raise BenchError(f"no {part} count line: the bench did not finish")
    if end_at is None:
        raise BenchError(f"no final line '{END_LINE}': the bench did not finish")
    out = {}
    for part, want in PARTS.items():
        (checks, failed, unknown), at = counts[part]
        if at > end_at:
            raise BenchError(f"{part} count line after the end line")
        if checks != want:
            raise BenchError(f"{part}: {checks} checks made, the bench makes {want}")
        if failed + unknown > checks:
            raise BenchError(f"{part}: more failures ({failed} + {unknown}) than checks ({checks})")
        out[part] = (checks, failed, unknown)
    return out


def figures(results):
    """The printed figures from {case: parse_log(...)} with cases 'rtl' and 'gate'."""
    def fails(case):
        return sum(f + u for _, f, u in results[case].values())
    return {
        "failures": fails("rtl") + fails("gate"),
        "rtl_failures": fails("rtl"),
        "gate_failures": fails("gate"),
        "powerup_unknowns": sum(results[c]["powerup"][2] for c in ("rtl", "gate")),
        "checks": sum(n for c in ("rtl", "gate") for n, _, _ in results[c].values()),
    }


def run(cmd, cwd, log_path, what):
    """Run cmd, keep its output in log_path; BenchError if it fails. Returns its stdout."""
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    with open(log_path, "w") as f:
        f.write("$ " + " ".join(cmd) + "\n" + res.stdout + res.stderr)
    if res.returncode != 0:
        tail = "\n".join((res.stdout + res.stderr).splitlines()[-20:])
        raise BenchError(f"{what} failed (exit {res.returncode}), log {log_path}:\n{tail}")
    return res.stdout


def tools():
    """Paths of the tools; BenchError if one is missing or Icarus is too old."""
    found = {t: shutil.which(t) for t in ("iverilog", "vvp", "make", "yosys")}
    missing = [t for t, p in found.items() if p is None]
    if missing:
        raise BenchError("not on PATH: " + ", ".join(missing))
    res = subprocess.run([found["iverilog"], "-V"], capture_output=True, text=True)
    m = re.search(r"Icarus Verilog version (\d+)", res.stdout + res.stderr)
    if not m:
        raise BenchError(f"{found['iverilog']} -V gives no Icarus version")
    if int(m.group(1)) < MIN_ICARUS:
        raise BenchError(f"{found['iverilog']} is Icarus {m.group(1)}: {MIN_ICARUS} or later needed")
    found["icarus_version"] = m.group(0)
    return found


def map_gates(rtl, folder, t):
    """Map rtl with mk/logic.mk's Yosys script into folder; returns the mapped netlist's path."""
    os.makedirs(folder, exist_ok=True)
    mapped = os.path.join(folder, "pga_ctrl_mapped.v")
    if os.path.exists(mapped):
        os.remove(mapped)          # make must map this RTL, not reuse an older file
    run([t["make"], "-s", "--no-print-directory", "-f", "mk/logic.mk", f"YOSYS={t['yosys']}",
         f"LOGIC_BUILD={folder}", f"LOGIC_RTL={rtl}", mapped],
        os.getcwd(), os.path.join(folder, "make.log"), "Yosys mapping (mk/logic.mk)")
    if not os.path.isfile(mapped):
        raise BenchError(f"mapping wrote no {mapped}")
    return mapped


def simulate(case, sources, folder, t):
    """Compile the bench with sources and run it in folder; returns parse_log of its output."""
    os.makedirs(folder, exist_ok=True)
    vvp_file = os.path.join(folder, "tb.vvp")
    run([t["iverilog"], "-g2012", "-s", TB_TOP, "-o", vvp_file, os.path.abspath(TB)] + sources,
        folder, os.path.join(folder, "iverilog.log"), f"{case}: iverilog")
    out = run([t["vvp"], "-n", vvp_file], folder, os.path.join(folder, "vvp.log"), f"{case}: vvp")
    try:
        return parse_log(out)
    except BenchError as e:
        raise BenchError(f"{case}: {e} (log {os.path.join(folder, 'vvp.log')})")


def main(argv=None):
    ap = argparse.ArgumentParser(description="pga_ctrl self-checking bench and power-up test (RTL and gates)")
    ap.add_argument("--rtl", default="rtl/pga_ctrl.sv", help="the RTL to check (default: the tree's)")
    ap.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR, else build/work/logic)")
    args = ap.parse_args(argv)
    folder = os.path.abspath(args.dir or os.environ.get("SIGNOFF_DIR") or os.path.join("build", "work", "logic"))
    try:
        if not os.path.isfile(TB) or not os.path.isfile("mk/logic.mk"):
            raise BenchError(f"run from the project's root ({TB}, mk/logic.mk not found)")
        rtl = os.path.abspath(args.rtl)
        if not os.path.isfile(rtl):
            raise BenchError(f"no RTL {args.rtl}")
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        models = [os.path.join(pdk, KIT_VERILOG, m) for m in KIT_MODELS]
        for m in models:
            if not os.path.isfile(m):
                raise BenchError(f"missing kit cell model {m}")
        t = tools()
        print(f"# logic: {t['icarus_version']}, run folder {folder}")
        results = {"rtl": simulate("rtl", [rtl], os.path.join(folder, "rtl"), t)}
        mapped = map_gates(rtl, os.path.join(folder, "map"), t)
        results["gate"] = simulate("gate", [mapped] + models, os.path.join(folder, "gate"), t)
    except (BenchError, OSError) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    for case in ("rtl", "gate"):
        for part, (n, f, u) in results[case].items():
            print(f"# {case} {part}: {n} checks, {f} failed, {u} unknown")
    for name, value in figures(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
