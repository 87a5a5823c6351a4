"""flow: pga_ctrl through the kit's stock OpenROAD flow, its routing violations and its slack (command bench).

Runs flow/run.sh into $SIGNOFF_DIR/orfs (the mapped netlist to GDS on ihp-sg13g2, slow and fast corners, 5 % derate),
then reads the flow's own final reports and prints:
  violations      drc_violations + antenna_nets
  drc_violations  the detailed router's DRC violations left after its last pass (5_route_drc.rpt, one
                  "violation type:" entry each; an empty file is none), checked against the router's metric
                  detailedroute__route__drc_errors where 5_2_route.json has it
  antenna_nets    nets breaking the antenna rule after detailed routing (5_2_route.json,
                  detailedroute__antenna__violating__nets)
  slack_slow_ns, slack_fast_ns   the worse of setup and hold at that corner
  setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns   the four apart
  routed_changes  kit-cell instances of the routed netlist (6_final.v) that differ from the netlist the flow was
                  given (1_2_yosys.v, a copy of build/logic/pga_ctrl_mapped.v, which scripts/v2spice.py turns into
                  cells/pga_ctrl.spice): by name, cell or connection, added or gone. Fill cells are physical only
                  and not in 6_final.v. More than 0 fails the bench: the routed netlist must be the simulated one.
The slacks come from 6_corner_slack.rpt, which flow/corner_slack.tcl writes in the flow's final report: OpenSTA's
slack_only report for each corner and check on 6_final.odb with the flow's extraction; the worst path group counts.
The derate is read back from the flow's 6_final.sdc and must be early 0.95 and late 1.05.

A failed flow, a routed netlist that is not the mapped one, a missing report, a corner or check that is missing or
given twice, an unparsed line or number, a DRC count that disagrees with the router's metric, a derate other than
0.95/1.05: exit 1 with a message, and no figure is printed. On 2 cores the whole bench takes about a minute.

    python3 benches/flow.py                  under signoff: runs the flow in $SIGNOFF_DIR
    python3 benches/flow.py --read RUN_DIR   parses a finished run folder (no flow)
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE = {"early": 0.95, "late": 1.05}
MAPPED = os.path.join(ROOT, "build", "logic", "pga_ctrl_mapped.v")  # mk/logic.mk
STAGE = os.path.join("ihp-sg13g2", "pga_ctrl", "base")  # PLATFORM / DESIGN_NICKNAME / FLOW_VARIANT of flow/
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise FlowError(f"cannot read {what} {path}: {e.strerror}")


def to_float(text, where):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{where}: not a number: {text!r}")
    return float(text)


def parse_drc(text, where="5_route_drc.rpt"):
    """Count of the detailed router's violations: one 'violation type:' line each; an empty report is none."""
    count = 0
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            count += 1
        elif count == 0:
            raise FlowError(f"{where} line {n}: no 'violation type:' before {s[:60]!r}")
    return count


def parse_route_metrics(text, where="5_2_route.json"):
    """(router DRC count or None, antenna nets) from the detailed route's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as e:
        raise FlowError(f"{where}: not JSON ({e})")
    if not isinstance(metrics, dict):
        raise FlowError(f"{where}: not a table of metrics")
    key = "detailedroute__antenna__violating__nets"
    if key not in metrics:
        raise FlowError(f"{where}: no {key}")
    antenna = metrics[key]
    drc = metrics.get("detailedroute__route__drc_errors")
    for name, value in ((key, antenna), ("detailedroute__route__drc_errors", drc)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, int) or value < 0):
            raise FlowError(f"{where}: {name} is {value!r}, not a count")
    return drc, antenna


def parse_slack(text, where="6_corner_slack.rpt"):
    """{(corner, check): worst slack in ns} from the sections '== CORNER CHECK' of flow/corner_slack.tcl."""
    found = {}
    key = None
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r"==\s+(\S+)\s+(\S+)", s)
        if m:
            key = (m.group(1), m.group(2))
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise FlowError(f"{where} line {n}: unknown section {s!r}")
            if key in found:
                raise FlowError(f"{where} line {n}: {key[0]} {key[1]} given twice")
            found[key] = None
            continue
        if key is None:
            raise FlowError(f"{where} line {n}: {s[:60]!r} before any section")
        if re.fullmatch(r"Group\s+Slack", s) or re.fullmatch(r"-+", s):
            continue
        words = s.split()
        if len(words) != 2:
            raise FlowError(f"{where} line {n}: not '<group> <slack>': {s[:60]!r}")
        slack = to_float(words[1], f"{where} line {n}")
        found[key] = slack if found[key] is None else min(found[key], slack)
    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in found:
                raise FlowError(f"{where}: no section for {corner} {check}")
            if found[(corner, check)] is None:
                raise FlowError(f"{where}: no constrained path at {corner} {check}")
            slacks[(corner, check)] = found[(corner, check)]
    return slacks


def parse_derate(text, where="6_final.sdc"):
    """Check that the SDC as the flow wrote it holds set_timing_derate early 0.95 and late 1.05 (cells and nets)."""
    for edge, want in DERATE.items():
        lines = re.findall(rf"(?m)^\s*set_timing_derate\s+-{edge}\s+(\S+)\s*$", text)
        if len(lines) != 1:
            raise FlowError(f"{where}: {len(lines)} lines 'set_timing_derate -{edge} X' for all cells and nets, not one")
        got = to_float(lines[0], where)
        if abs(got - want) > 1e-6:
            raise FlowError(f"{where}: derate -{edge} {got}, not {want}")


def parse_cells(text, where):
    """{instance: (cell, ((pin, net), ...))} of the kit-cell instances of a flat structural Verilog netlist."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)  # attributes
    if re.search(r"\bassign\b", text):
        raise FlowError(f"{where}: an assign (two nets made one) is not a kit cell")
    cells = {}
    for m in re.finditer(r"\b(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", text, re.S):
        cell, inst, body = m.group(1), m.group(2).lstrip("\\"), m.group(3)
        pins = re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body)
        if not pins or re.sub(r"\.(\w+)\s*\(\s*[^()]*?\s*\)|[\s,]", "", body):
            raise FlowError(f"{where}: instance {inst}: unparsed connections {body.strip()[:60]!r}")
        if inst in cells:
            raise FlowError(f"{where}: instance {inst} given twice")
        cells[inst] = (cell, tuple(sorted((p, re.sub(r"\s+", "", n).lstrip("\\")) for p, n in pins)))
    if not cells:
        raise FlowError(f"{where}: no kit-cell instance")
    return cells


def netlist_changes(given, routed):
    """Instances added, gone or changed (cell or connection) from the given netlist to the routed one."""
    return sorted(i for i in set(given) | set(routed) if given.get(i) != routed.get(i))


def figures(run_dir):
    """Figures of a finished flow run in run_dir (its WORK_HOME), in print order."""
    reports = os.path.join(run_dir, "reports", STAGE)
    results = os.path.join(run_dir, "results", STAGE)
    logs = os.path.join(run_dir, "logs", STAGE)
    drc = parse_drc(read_text(os.path.join(reports, "5_route_drc.rpt"), "the router's DRC report"))
    drc_metric, antenna = parse_route_metrics(read_text(os.path.join(logs, "5_2_route.json"), "route metrics"))
    if drc_metric is not None and drc_metric != drc:
        raise FlowError(f"5_route_drc.rpt lists {drc} violations, the router's metric {drc_metric}")
    parse_derate(read_text(os.path.join(results, "6_final.sdc"), "the final SDC"))
    slacks = parse_slack(read_text(os.path.join(reports, "6_corner_slack.rpt"), "the corner slack report"))
    given = parse_cells(read_text(os.path.join(results, "1_2_yosys.v"), "the netlist given to the flow"),
                        "1_2_yosys.v")
    routed = parse_cells(read_text(os.path.join(results, "6_final.v"), "the routed netlist"), "6_final.v")
    changed = netlist_changes(given, routed)
    if changed:
        raise FlowError(f"the routed netlist is not the simulated one: {len(changed)} instances differ "
                        f"({', '.join(changed[:8])}); flow/config.mk lets the flow keep the mapped netlist")
    out = [("violations", drc + antenna), ("drc_violations", drc), ("antenna_nets", antenna)]
    for corner in CORNERS:
        out.append((f"slack_{corner}_ns", min(slacks[(corner, c)] for c in CHECKS)))
    for corner in CORNERS:
        for check in CHECKS:
            out.append((f"{check}_{corner}_ns", slacks[(corner, check)]))
    out.append(("routed_changes", len(changed)))
    return out


def run_flow(run_dir, log_path):
    """flow/run.sh into run_dir, its output into log_path; FlowError on a non-zero exit."""
    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    start = time.monotonic()
    with open(log_path, "w", encoding="utf-8") as log:
        rc = subprocess.call([os.path.join(ROOT, "flow", "run.sh"), run_dir], cwd=ROOT, env=env,
                             stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if rc != 0:
        tail = read_text(log_path, "the flow's log").splitlines()[-15:]
        raise FlowError(f"flow/run.sh exited {rc} after {seconds:.0f} s; last lines of {log_path}:\n"
                        + "\n".join(tail))
    return seconds


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--read", metavar="RUN_DIR", help="parse a finished run folder instead of running the flow")
    args = ap.parse_args(argv)
    try:
        if args.read:
            run_dir = args.read
        else:
            base = os.environ.get("SIGNOFF_DIR")
            if not base:
                raise FlowError("SIGNOFF_DIR is not set (the run folder); use --read RUN_DIR to parse a run")
            run_dir = os.path.join(os.path.abspath(base), "orfs")
            seconds = run_flow(run_dir, os.path.join(os.path.abspath(base), "flow.log"))
            given = os.path.join(run_dir, "results", STAGE, "1_2_yosys.v")
            if read_text(given, "the netlist given to the flow") != read_text(MAPPED, "the mapped netlist"):
                raise FlowError(f"{given} is not {MAPPED}")
            print(f"# stock flow: {seconds:.0f} s wall, NUM_CORES={os.environ.get('NUM_CORES', '2')}")
        rows = figures(run_dir)
    except FlowError as e:
        print(f"flow: error: {e}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
