# ---------------------------------------------------------------------------------------------------------------
# test_tie_reach.py: tests of the tie-distance check
# ---------------------------------------------------------------------------------------------------------------
"""Known-answer tests of layout/tie_reach.py, the farthest distance from N+ active to a substrate tie (LU.b).

The layouts come from tests/cases/tie_layouts.py, written into a temporary folder by KLayout; the figures are
worked by hand there. Missing, garbled and tieless inputs must fail.

Run from the repository root: python3 -m pytest tests/test_tie_reach.py
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "tie_reach.py"
CASES = ROOT / "tests" / "cases" / "tie_layouts.py"
LINE = re.compile(r"tie_reach: (\S+): farthest N\+ active from a substrate tie ([0-9.]+) um at .*: (met|MISSED)$")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout not found on PATH: the tie check cannot run")
    folder = tmp_path_factory.mktemp("ties")
    subprocess.run(["klayout", "-zz", "-rd", f"out={folder}", "-r", str(CASES)], check=True, capture_output=True)
    return folder


def run(*paths):
    done = subprocess.run(["klayout", "-zz", "-rd", "gds=" + " ".join(str(p) for p in paths), "-r", str(SCRIPT)],
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    return {m.group(1): (float(m.group(2)), m.group(3)) for m in map(LINE.match, text.splitlines()) if m}


@pytest.mark.parametrize("case, distance, verdict", [
    ("near", 19.0, "met"),
    ("far", 21.0, "MISSED"),
    ("long", 25.0, "MISSED"),
    ("diagonal", 20.81, "MISSED"),
    ("ring", 19.0, "met"),
    ("in_well", 12.0, "met"),
])
def test_known_distance(layouts, case, distance, verdict):
    code, text = run(layouts / f"{case}.gds")
    found = figures(text)
    assert case in found, text
    assert found[case][0] == pytest.approx(distance, abs=0.02)
    assert found[case][1] == verdict
    assert code == (0 if verdict == "met" else 1)


def test_worst_region_in_both_orders(layouts):
    code, text = run(layouts / "two_near_first.gds", layouts / "two_far_first.gds")
    found = figures(text)
    assert found["two_near_first"][0] == pytest.approx(15.81, abs=0.02)
    assert found["two_far_first"][0] == pytest.approx(15.81, abs=0.02)
    assert code == 0


def test_one_miss_fails_the_run(layouts):
    code, text = run(layouts / "near.gds", layouts / "far.gds")
    assert figures(text)["near"][1] == "met"
    assert code == 1


@pytest.mark.parametrize("case, message", [("no_tie", "no substrate tie"), ("no_active", "no N+ active")])
def test_nothing_to_judge_fails(layouts, case, message):
    code, text = run(layouts / f"{case}.gds")
    assert code == 1
    assert message in text


def test_missing_and_garbled_files_fail(layouts, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    for path, message in ((tmp_path / "missing.gds", "no such file"), (garbled, "not a readable layout")):
        code, text = run(path)
        assert code == 1
        assert message in text


def test_no_file_given_fails():
    done = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
