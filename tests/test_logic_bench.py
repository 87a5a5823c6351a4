"""Known-answer tests of the logic bench (benches/logic.py): its parsing of the Icarus bench's output, and runs
of the whole bench (Yosys mapping, Icarus on the RTL and on the gate netlist).

- parsing: a clean log reads 0; a log with 3 failures (one of them unknown) reads 3; a log without the final
  line, with a garbled or repeated count, with a part's count line after the end line, or with a wrong number
  of checks is an error (a bench that can't finish is no pass).
- end to end: the tree's rtl/pga_ctrl.sv gives failures = 0; tests/cases/ctrl_lsb_flip.sv (the slip of
  tests/faults/logic_lsb_flip.patch) gives failures > 0 in both the RTL and the gate run; an RTL that leaves
  sel_b unknown in the low range is counted as unknown at power-up; an RTL that does not compile makes the
  bench exit non-zero.

Run from the repository root: python3 -m pytest tests/test_logic_bench.py
"""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

CLEAN = """\
powerup checks 97 failed 0 unknown 0
function checks 512 failed 0 unknown 0
pga_ctrl_tb end
"""

THREE = """\
FAIL powerup open pins sel_b: got x expected 0
FAIL function w 5 rng 1 d: got 100100 expected 100101
FAIL function w 5 rng 1 db: got 011011 expected 011010
powerup checks 97 failed 0 unknown 1
function checks 512 failed 2 unknown 0
pga_ctrl_tb end
"""


def test_parse_clean_log():
    r = logic.parse_log(CLEAN)
    assert r == {"powerup": (97, 0, 0), "function": (512, 0, 0)}
    f = logic.figures({"rtl": r, "gate": r})
    assert f["failures"] == 0 and f["checks"] == 2 * 609


def test_parse_three_failures():
    r = logic.parse_log(THREE)
    assert r == {"powerup": (97, 0, 1), "function": (512, 2, 0)}
    f = logic.figures({"rtl": r, "gate": logic.parse_log(CLEAN)})
    assert f["failures"] == 3
    assert f["rtl_failures"] == 3 and f["gate_failures"] == 0
    assert f["powerup_unknowns"] == 1


@pytest.mark.parametrize("text, why", [
    (CLEAN.replace("pga_ctrl_tb end\n", ""), "no final line"),
    ("powerup checks 97 failed 0 unknown 0\n", "no function count line"),
    (CLEAN.replace("failed 0 unknown 0\npga", "failed x unknown 0\npga"), "garbled count"),
    (CLEAN.replace("function checks 512 failed 0", "function checks 512 failed -1"), "negative count"),
    (CLEAN.replace("unknown 0\nfunction", "unknown 0 extra\nfunction"), "trailing word"),
    (CLEAN + "function checks 512 failed 0 unknown 0\n", "count after the end line, repeated"),
    ("pga_ctrl_tb end\n" + CLEAN.replace("pga_ctrl_tb end\n", ""), "end line before the counts"),
    (CLEAN.replace("checks 512", "checks 256"), "a loop skipped"),
    (CLEAN.replace("checks 97 failed 0", "checks 97 failed 98"), "more failures than checks"),
    ("", "empty log"),
])
def test_parse_rejects(text, why):
    with pytest.raises(logic.BenchError):
        logic.parse_log(text)


def need_tools():
    for t in ("iverilog", "vvp", "yosys", "make"):
        if shutil.which(t) is None:
            pytest.fail(f"{t} not found on PATH: the logic bench cannot run")


def run_bench(tmp_path, rtl):
    res = subprocess.run([sys.executable, "benches/logic.py", "--rtl", str(rtl), "--dir", str(tmp_path / "run")],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    figs = {}
    for ln in res.stdout.splitlines():
        name, eq, value = ln.partition(" = ")
        if eq and not name.startswith("#"):
            figs[name] = int(value)
    return res, figs


def test_bench_clean_rtl(tmp_path):
    need_tools()
    res, figs = run_bench(tmp_path, os.path.join(ROOT, "rtl/pga_ctrl.sv"))
    assert res.returncode == 0, res.stdout + res.stderr
    assert figs == {"failures": 0, "rtl_failures": 0, "gate_failures": 0, "powerup_unknowns": 0,
                    "checks": 1218}, res.stdout


def test_bench_catches_lsb_flip(tmp_path):
    need_tools()
    res, figs = run_bench(tmp_path, os.path.join(HERE, "cases/ctrl_lsb_flip.sv"))
    assert res.returncode == 0, res.stdout + res.stderr
    assert figs["failures"] > 0, res.stdout
    assert figs["rtl_failures"] > 0 and figs["gate_failures"] > 0, res.stdout


def test_bench_counts_unknown_output(tmp_path):
    need_tools()
    src = open(os.path.join(ROOT, "rtl/pga_ctrl.sv")).read()
    assert "sel_b = rng;" in src
    rtl = tmp_path / "ctrl_selb_x.sv"
    # sel_b unknown in the low range: an X the RTL run must count (Yosys may map the X to either value)
    rtl.write_text(src.replace("sel_b = rng;", "sel_b = rng ? 1'b1 : 1'bx;"))
    res, figs = run_bench(tmp_path, rtl)
    assert res.returncode == 0, res.stdout + res.stderr
    assert figs["powerup_unknowns"] > 0 and figs["failures"] > 0, res.stdout


def test_bench_fails_on_broken_rtl(tmp_path):
    need_tools()
    rtl = tmp_path / "ctrl_broken.sv"
    rtl.write_text("module pga_ctrl(input logic [5:0] trim, input logic rng,\n"
                   "  output logic [5:0] d, output logic [5:0] db, output logic sel, output logic sel_b)\n"
                   "  assign d = trim\nendmodule\n")
    res, figs = run_bench(tmp_path, rtl)
    assert res.returncode != 0
    assert "failures" not in figs
