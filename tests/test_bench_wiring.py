"""The bench harness benches/lib/pga_split.spice is pga_top's wiring with per-block supply pins and the
CMFB control net cut in two: joining those pins again must give pga_top exactly, instance by instance."""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def instances(path, name):
    text = open(os.path.join(ROOT, path)).read()
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    assert m, f"no {name} in {path}"
    ports = m.group(1).split()
    body = [ln.split() for ln in m.group(2).replace("\n+", " ").splitlines() if ln.strip() and not ln.startswith("*")]
    return ports, {w[0]: w[1:] for w in body}


JOIN = {"vdd_bias": "vdd", "vdd_fvs": "vdd", "vdd_load": "vdd", "vdd_cmfb": "vdd", "vdd_dac": "vdd",
        "vdd_ctrl": "vdd", "vctl_c": "vctl", "vctl_l": "vctl"}


def test_split_is_pga_top_when_joined():
    tports, top = instances("cells/pga_top.spice", "pga_top")
    sports, split = instances("benches/lib/pga_split.spice", "pga_split")
    assert [JOIN.get(p, p) for p in sports if p not in ("vctl_c", "vctl_l")] == \
        [p if p != "vdd" else "vdd" for p in tports for _ in ([0] * (6 if p == "vdd" else 1))]
    assert set(top) == set(split)
    for inst, words in top.items():
        assert [JOIN.get(w, w) for w in split[inst]] == words, inst


def test_split_cuts_only_vctl_between_cmfb_and_load():
    _, split = instances("benches/lib/pga_split.spice", "pga_split")
    assert "vctl_c" in split["Xcmfb"] and "vctl_l" in split["Xload"]
    users = [k for k, w in split.items() if "vctl_c" in w or "vctl_l" in w]
    assert sorted(users) == ["XWvc", "Xcmfb", "Xload"]
