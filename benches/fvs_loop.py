"""fvs: phase margin of the floating voltage source's local loops (command bench).

Each follower of pga_fvs is a flipped voltage follower: M1 follows, and a PMOS feedback device from vdd to the
follower's output, its gate on the loop's high-impedance node x, supplies the load. Followers A and B run at
different overdrives and currents, so each loop is broken in turn (A on ga_p, B on gb_p; the inn side is their
mirror image): one figure must not hide the other.

The break is found by NETS, not by instance names, so that the same bench runs on the schematic (XMfap) and on
the extracted cell (X0, X1 ... one finger each, drain and source in either order, dummies beside them): the
feedback devices of output `out` are every PMOS of pga_fvs with {drain, source} = {vdd, out} and its gate on
neither vdd nor out (a dummy with its gate on vdd is off and is left alone). All of them must share one gate
net (x); none found, or two gate nets, is an error. The terminal on `out` of every one of them moves to a node
fb_brk, and the loop is broken there by Middlebrook's two injections in that one wire, which leave the operating
point and every load in place (the feedback device in triode at the hot corners is no current source):
  run 1: a series source Vinj (fb_brk -> out), T_v = -v(fb_brk)/v(out);
  run 2: a unit current into fb_brk, I = the current through Vinj (out to fb_brk);
T = (T_v*T_i - 1)/(T_v + T_i + 2) with T_i = -(I + 1)/I (benches/post/measure.py middlebrook).
The whole pga is simulated around the broken copy (pga_top's wiring with pga_fvs_lb in place of pga_fvs), at
the 0.30 V input common mode, so each follower drives its own quad gates (4 units of 20u/0.8u) and wire load.

Prints fc_a_mhz, fc_b_mhz (crossovers), pm_a_deg, pm_b_deg and pm_deg, the lower of the two margins.
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import measure  # noqa: E402

BREAK = "fb_brk"


def subckt_block(text, name):
    """The text of subcircuit `name` (from .subckt to .ends), with '+' continuation lines joined."""
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not m:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    lines = []
    for ln in m.group(0).splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    return "\n".join(lines)


def mos_terminals(line):
    """(name, [d, g, s, b], model) of a MOS instance line (X... or M...), or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    plain = [w for w in words if "=" not in w]
    if len(plain) != 6:
        return None
    model = plain[5].lower()
    if "nmos" not in model and "pmos" not in model:
        return None
    return plain[0], [n.lower() for n in plain[1:5]], model


def feedback_devices(block, out, vdd="vdd"):
    """[(line index, terminal index on `out`)] of the feedback devices of output `out` (rules above), and
    their common gate net."""
    out, vdd = out.lower(), vdd.lower()
    hits, gates = [], set()
    for i, ln in enumerate(block.splitlines()):
        dev = mos_terminals(ln)
        if dev is None or "pmos" not in dev[2]:
            continue
        d, g, s, _ = dev[1]
        if {d, s} != {out, vdd} or g in (out, vdd):
            continue
        hits.append((i, 1 if d == out else 3))
        gates.add(g)
    if not hits:
        raise measure.MeasureError(f"no feedback device on {out} in pga_fvs (PMOS with drain and source on {vdd}, {out})")
    if len(gates) != 1:
        raise measure.MeasureError(f"the feedback devices on {out} have {len(gates)} gate nets: {sorted(gates)}")
    return hits, gates.pop()


def broken_copy(block, out, vdd="vdd"):
    """pga_fvs renamed pga_fvs_lb, with every feedback device of `out` moved from `out` to fb_brk and the two
    injection sources in that wire. Returns (text, number of devices moved, the loop's gate net)."""
    lines = block.splitlines()
    hits, gate = feedback_devices(block, out, vdd)
    for i, k in hits:
        words = lines[i].split()
        plain = [j for j, w in enumerate(words) if "=" not in w]
        words[plain[k]] = BREAK
        lines[i] = " ".join(words)
    text = "\n".join(lines)
    text = re.sub(r"(?im)^(\.subckt\s+)pga_fvs\b", r"\1pga_fvs_lb", text)
    text = re.sub(r"(?im)^\.ends\b.*$", "", text).rstrip()
    text += (f"\nVinj {out} {BREAK} dc 0 ac {{vz}}\nIinj 0 {BREAK} dc 0 ac {{iz}}\n.ends pga_fvs_lb\n")
    return text, len(hits), gate


def top_with(top_text):
    """pga_top renamed pga_top_lb, instancing pga_fvs_lb (the broken copy) in place of pga_fvs."""
    body = subckt_block(top_text, "pga_top")
    n = len(re.findall(r"(?m)^Xfvs .* pga_fvs\s*$", body))
    if n != 1:
        raise measure.MeasureError("pga_top must instance pga_fvs once as Xfvs")
    body = re.sub(r"(?m)^(Xfvs .* )pga_fvs\s*$", r"\1pga_fvs_lb", body)
    body = re.sub(r"(?im)^(\.subckt\s+)pga_top\b", r"\1pga_top_lb", body)
    return re.sub(r"(?im)^\.ends\b.*$", ".ends pga_top_lb", body)


def loop_pm(fv, tv, fi, ii):
    """(crossover in Hz, phase margin in degrees) from the two injections' sweeps."""
    if len(fv) != len(fi) or not np.allclose(fv, fi, rtol=1e-9):
        raise measure.MeasureError("the two injections' sweeps differ")
    return measure.phase_margin(fv, measure.middlebrook(tv, ii))


FIXTURE = """
.include {root}/benches/lib/outload.spice
.include {root}/benches/lib/eq_pair.spice
.include {root}/benches/lib/word.spice
.param vz=1 iz=0
Vdd vdd 0 {vdd}
Vip sp 0 0.3
Vin sn 0 0.3
Rsp sp inp 50
Rsn sn inn 50
Iref vdd iref 100u
Vrng rng 0 0
Xw trim0 trim1 trim2 trim3 trim4 trim5 0 word_pins w=0 vh={vdd}
Xdut vdd 0 inp inn outp outn iref rng trim0 trim1 trim2 trim3 trim4 trim5 pga_top_lb
Xld outp outn 0 outload
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
ac dec 40 100k 50g
let tv = -v(xdut.xfvs.{brk})/v(xdut.{out})
wrdata {tag}_v.dat tv
alterparam vz=0
alterparam iz=1
reset
ac dec 40 100k 50g
let ii = i(v.xdut.xfvs.vinj)
wrdata {tag}_i.dat ii
.endc
.end
"""


def run_one(tag, out, env):
    root, folder = env["root"], env["dir"]
    cells = open(env["netlist"]).read()
    broken, n, gate = broken_copy(subckt_block(cells, "pga_fvs"), out)
    deck = [f"* fvs loop of follower {tag}: {n} feedback device(s) on {out} broken, gate net {gate}",
            f".include {env['header']}", f".include {env['netlist']}", broken,
            top_with(open(os.path.join(root, "cells", "pga_top.spice")).read()),
            FIXTURE.format(root=root, vdd=env["vdd"], brk=BREAK, out=out, tag=f"fvs_{tag}")]
    path = os.path.join(folder, f"fvs_{tag}.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1200)
    with open(os.path.join(folder, f"fvs_{tag}.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed on follower {tag}: see fvs_{tag}.log")
    a = measure.load_complex(os.path.join(folder, f"fvs_{tag}_v.dat"), ["tv"])
    b = measure.load_complex(os.path.join(folder, f"fvs_{tag}_i.dat"), ["ii"])
    return loop_pm(a["frequency"], a["tv"], b["frequency"], b["ii"])


def main():
    env = measure.signoff_env("fvs_loop")
    if env is None:
        return 2
    try:
        fa, pa = run_one("a", "ga_p", env)
        fb, pb = run_one("b", "gb_p", env)
    except (measure.MeasureError, OSError) as e:
        print(f"fvs_loop: {e}", file=sys.stderr)
        return 1
    measure.emit("fc_a_mhz", fa / 1e6)
    measure.emit("fc_b_mhz", fb / 1e6)
    measure.emit("pm_a_deg", pa)
    measure.emit("pm_b_deg", pb)
    measure.emit("pm_deg", min(pa, pb))
    return 0


if __name__ == "__main__":
    sys.exit(main())
