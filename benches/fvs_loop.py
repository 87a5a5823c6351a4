"""fvs: phase margin of the floating voltage source's local loops (command bench).

Each follower of pga_fvs is a super source follower: M1 follows, its drain current is fixed, and the shunt
M2 (gate at x) closes a local loop through the output. The loop of follower A and that of follower B run at
different overdrives and currents, so each is broken in turn (design-review case: one figure must not hide
the other). The break is at M2's drain: a copy of the pga_fvs subcircuit that the sign-off netlist holds,
with that one drain moved to a node d2 that is joined to the output by 1 H (a DC short) and held at AC
ground by 1 F through a 1 mOhm sense resistor; a unit AC current into the output returns as M2's drain
current, T = i(M2) / i(test). The whole pga is simulated around it (pga_top's wiring with the broken
copy in place of pga_fvs), so each follower drives its own quad gate and wire load.

Prints pm_a_deg, pm_b_deg (inp side; the inn side is its mirror image) and pm_deg, the lower of the two.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import measure  # noqa: E402


def subckt_block(text, name):
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not m:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    return m.group(0)


def broken_copy(block, shunt, out):
    """The pga_fvs block renamed pga_fvs_lb, with the drain of device `shunt` moved off node `out`."""
    lines = block.splitlines()
    hit = [i for i, ln in enumerate(lines) if ln.split() and ln.split()[0].lower() == shunt.lower()]
    if len(hit) != 1:
        raise measure.MeasureError(f"device {shunt} found {len(hit)} times in pga_fvs")
    parts = lines[hit[0]].split()
    if parts[1].lower() != out.lower():
        raise measure.MeasureError(f"{shunt}'s drain is {parts[1]}, not {out}")
    parts[1] = "d2"
    lines[hit[0]] = " ".join(parts)
    text = "\n".join(lines)
    text = re.sub(r"(?im)^(\.subckt\s+)pga_fvs\b", r"\1pga_fvs_lb", text)
    text = re.sub(r"(?im)^(\.ends)\b.*$", "", text)
    return text + (f"\nLb d2 {out} 1\nCb d2 d2g 1\nRm d2g vss 1m\nIinj vss {out} dc 0 ac 1\n"
                   ".ends pga_fvs_lb\n")


def top_with(top_text):
    body = subckt_block(top_text, "pga_top")
    n = len(re.findall(r"(?m)^Xfvs .* pga_fvs\s*$", body))
    if n != 1:
        raise measure.MeasureError("pga_top must instance pga_fvs once as Xfvs")
    body = re.sub(r"(?m)^(Xfvs .* )pga_fvs\s*$", r"\1pga_fvs_lb", body)
    return re.sub(r"(?im)^(\.subckt\s+)pga_top\b", r"\1pga_top_lb", body).replace(".ends pga_top", ".ends pga_top_lb")


FIXTURE = """
.include {root}/benches/lib/outload.spice
.include {root}/benches/lib/eq_pair.spice
.include {root}/benches/lib/word.spice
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
let t = -v(xdut.xfvs.d2g)/1m
wrdata {data} t
.endc
.end
"""


def run_one(tag, shunt, out, env):
    root, folder = env["root"], env["dir"]
    cells = open(env["netlist"]).read()
    deck = [f"* fvs loop of follower {tag}", f".include {env['header']}", f".include {env['netlist']}",
            broken_copy(subckt_block(cells, "pga_fvs"), shunt, out),
            top_with(open(os.path.join(root, "cells", "pga_top.spice")).read()),
            FIXTURE.format(root=root, vdd=env["vdd"], data=f"fvs_{tag}.dat")]
    path = os.path.join(folder, f"fvs_{tag}.sp")
    with open(path, "w") as f:
        f.write("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1200)
    with open(os.path.join(folder, f"fvs_{tag}.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed on follower {tag}: see fvs_{tag}.log")
    a = measure.load_complex(os.path.join(folder, f"fvs_{tag}.dat"), ["t"])
    return measure.phase_margin(a["frequency"], a["t"])


def main():
    env = {"root": os.getcwd(), "dir": os.environ.get("SIGNOFF_DIR"), "netlist": os.environ.get("SIGNOFF_NETLIST"),
           "header": os.environ.get("SIGNOFF_HEADER"), "vdd": os.environ.get("SIGNOFF_VDD")}
    if not all(env.values()):
        print("fvs_loop: run by signoff (SIGNOFF_DIR, _NETLIST, _HEADER, _VDD)", file=sys.stderr)
        return 2
    try:
        fa, pa = run_one("a", "XM2ap", "ga_p", env)
        fb, pb = run_one("b", "XM2bp", "gb_p", env)
    except measure.MeasureError as e:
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
