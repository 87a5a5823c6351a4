"""cells/pga_ctrl.spice and cells/pga_pins.spice at transistor level in ngspice.

Kit models, tt, 1.20 V, 27 C. The kit's sg13g2_stdcell.spice is included by the deck.
Outputs load: 100 fF on sel and sel_b (more than the low-range transmission gate's 16 um NMOS +
24 um PMOS present), 5 fF on each d/db (DAC switch gates under 2 um).

- driven: one transient steps through words -32, -1, 0, +1, +31, -11 in both ranges and
  checks d, db, sel, sel_b (high above 0.9*vdd, low below 0.1*vdd) and the pull-down
  current each pin source delivers (about 1 uA high, nothing low).
- open: all seven pins without a source, started at vdd with 100 fF of wiring each;
  after 400 ns the pins read low and the outputs mean word 0, low range.
- the committed cells/pga_ctrl.spice is what `make logic` writes, and sel/sel_b have
  x4 drivers.

Run from the repository root: python3 -m pytest tests/test_ctrl_cells.py
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
CTRL = ROOT / "cells/pga_ctrl.spice"
PINS = ROOT / "cells/pga_pins.spice"

VDD = 1.2
HI, LO = 0.9 * VDD, 0.1 * VDD
WORDS = [-32, -1, 0, 1, 31, -11]
SLOT = 20e-9          # one state per slot; sampled at the slot's end
EDGE = 100e-12
PINS_IN = [f"trim{i}" for i in range(6)] + ["rng"]
OUTS = [f"d{i}" for i in range(6)] + [f"db{i}" for i in range(6)] + ["sel", "sel_b"]
CTRL_PINS = " ".join(PINS_IN + OUTS + ["vdd", "vss"])


def expected(word, rng):
    """The rule of rtl/pga_ctrl.sv: d = trim ^ 6'b100000, db = ~d, sel = ~rng, sel_b = rng."""
    d = (word & 0x3F) ^ 0x20
    out = {f"d{i}": (d >> i) & 1 for i in range(6)}
    out.update({f"db{i}": 1 - ((d >> i) & 1) for i in range(6)})
    out["sel"], out["sel_b"] = 1 - rng, rng
    return out


def pin_levels(word, rng):
    bits = {f"trim{i}": ((word & 0x3F) >> i) & 1 for i in range(6)}
    bits["rng"] = rng
    return bits


def check_tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH: the transistor-level check cannot run")
    for f in (KIT_CELLS, NGSPICE_DIR / "osdi/psp103.osdi", NGSPICE_DIR / "osdi/r3_cmc.osdi",
              NGSPICE_DIR / "models/cornerMOSlv.lib", CTRL, PINS):
        if not f.is_file():
            pytest.fail(f"missing {f}")


def spiceinit(folder):
    """The project's ngspice start-up file: PSP and r3_cmc OSDI models, model path."""
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        "set numdgt=10\n"
        f"osdi {NGSPICE_DIR}/osdi/psp103.osdi\n"
        f"osdi {NGSPICE_DIR}/osdi/r3_cmc.osdi\n"
        f"setcs sourcepath = ( $sourcepath {NGSPICE_DIR}/models )\n")


def header(title):
    return [
        f"* {title}",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {KIT_CELLS}",
        f".include {CTRL}",
        f".include {PINS}",
        ".option method=gear reltol=1e-4",
        ".temp 27",
        f"vdd vdd 0 {VDD}",
        "vss vss 0 0",
        f"Xctrl {CTRL_PINS} pga_ctrl",
        "Xpins " + " ".join(PINS_IN) + " vdd vss pga_pins",
        "Csel sel 0 100f",
        "Cselb sel_b 0 100f",
    ] + [f"Cl_{o} {o} 0 5f" for o in OUTS if o.startswith("d")]


def run_deck(folder, lines, vectors, tstop):
    """Run a transient, write the vectors with one time column, return {name: [values]}."""
    data = folder / "out.txt"
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines + [
        f".tran 0.2n {tstop} 0 0.5n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n")
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    log = res.stdout + res.stderr
    if res.returncode != 0 or not data.is_file():
        pytest.fail(f"ngspice failed (rc {res.returncode}):\n{log[-3000:]}")
    rows = data.read_text().split("\n")
    names = rows[0].lower().split()
    cols = {n: [] for n in names}
    for row in rows[1:]:
        if row.strip():
            for n, v in zip(names, row.split()):
                cols[n].append(float(v))
    if len(cols.get("time", [])) < 10:
        pytest.fail(f"ngspice wrote no usable data:\n{log[-3000:]}")
    return cols


def sample(cols, name, t):
    """Value of a vector at the last time point not after t."""
    times = cols["time"]
    k = max(i for i, tt in enumerate(times) if tt <= t + 1e-15)
    return cols[name][k]


def test_generated_netlist_is_what_make_logic_writes(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys not found on PATH: cannot regenerate cells/pga_ctrl.spice")
    out = tmp_path / "pga_ctrl.spice"
    res = subprocess.run(["make", "--no-print-directory", "-f", "mk/logic.mk", "logic",
                          f"LOGIC_BUILD={tmp_path}/build", f"LOGIC_SPICE={out}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert res.returncode == 0, res.stdout + res.stderr
    assert out.read_text() == CTRL.read_text(), \
        "cells/pga_ctrl.spice differs from what `make logic` writes: run make logic"


def test_generated_netlist_shape():
    text = CTRL.read_text()
    assert "generated by `make logic`" in text.splitlines()[0]
    assert f".subckt pga_ctrl {CTRL_PINS}" in text.splitlines()
    assert ".include" not in text.lower()
    drivers = {}
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].upper().startswith("X"):
            assert re.fullmatch(r"sg13g2_\w+", tok[-1]), ln
            drivers.setdefault(tok[1], []).append(tok[-1])   # kit output pin comes first
    # the transmission-gate drivers are x4, one cell each
    assert drivers.get("sel") == ["sg13g2_inv_4"], drivers.get("sel")
    assert drivers.get("sel_b") == ["sg13g2_buf_4"], drivers.get("sel_b")
    for o in OUTS:
        assert len(drivers.get(o, [])) == 1, f"{o} driven by {drivers.get(o)}"


def test_driven_words_both_ranges(tmp_path):
    check_tools()
    spiceinit(tmp_path)
    states = [(w, r) for r in (0, 1) for w in WORDS]
    lines = header("pga_ctrl + pga_pins, pins driven, tt 1.20 V 27 C")
    for p in PINS_IN:
        pts = []
        for k, (w, r) in enumerate(states):
            v = VDD * pin_levels(w, r)[p]
            t0 = k * SLOT
            pts += [f"{t0 + (EDGE if k else 0):.4g} {v:.4g}", f"{t0 + SLOT:.4g} {v:.4g}"]
        lines.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    vectors = [f"v({n})" for n in OUTS + PINS_IN] + [f"i(V{p})" for p in PINS_IN]
    cols = run_deck(tmp_path, lines, vectors, len(states) * SLOT)
    fails = []
    for k, (w, r) in enumerate(states):
        t = (k + 1) * SLOT - 0.5e-9
        for o, bit in expected(w, r).items():
            v = sample(cols, f"v({o})", t)
            if (bit and v < HI) or (not bit and v > LO):
                fails.append(f"word {w:+d} rng {r}: {o} = {v:.3f} V, expected {bit}")
        for p, bit in pin_levels(w, r).items():
            # current into the pin from its source (ngspice: source current is negative
            # when the source delivers)
            i = -sample(cols, f"i(v{p.lower()})", t)
            if bit and not (0.5e-6 < i < 2e-6):
                fails.append(f"word {w:+d} rng {r}: pull-down on {p} {i * 1e6:.3f} uA "
                             "at a high pin, expected 0.5..2 uA")
            if not bit and abs(i) > 20e-9:
                fails.append(f"word {w:+d} rng {r}: {p} low draws {i * 1e9:.1f} nA")
    assert not fails, "\n".join(fails)


def test_open_pins_read_low(tmp_path):
    check_tools()
    spiceinit(tmp_path)
    lines = header("pga_ctrl + pga_pins, all seven pins open, tt 1.20 V 27 C")
    # no source on any pin: 100 fF of wiring each, released from vdd (the slowest start)
    lines += [f"Cw_{p} {p} 0 100f" for p in PINS_IN]
    lines.append(".ic " + " ".join(f"v({p})={VDD}" for p in PINS_IN))
    tstop = 400e-9
    cols = run_deck(tmp_path, lines, [f"v({n})" for n in PINS_IN + OUTS], tstop)
    fails = []
    for p in PINS_IN:
        v0 = cols[f"v({p})"][0]
        if v0 < HI:
            fails.append(f"{p} starts at {v0:.3f} V, the .ic did not hold")
        v = sample(cols, f"v({p})", tstop)
        if v > LO:
            fails.append(f"open {p} = {v:.3f} V after 400 ns, expected below {LO:.2f} V")
    for o, bit in expected(0, 0).items():
        v = sample(cols, f"v({o})", tstop)
        if (bit and v < HI) or (not bit and v > LO):
            fails.append(f"open pins: {o} = {v:.3f} V, expected {bit} (word 0, low range)")
    assert not fails, "\n".join(fails)
