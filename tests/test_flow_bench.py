"""Known-answer tests of the flow bench's report parsing (benches/flow.py); the flow itself is not run here.

The report texts in tests/cases/flow_* have the stock flow's formats: OpenSTA's slack_only tables under the
sections that flow/corner_slack.tcl writes, the detailed router's DRC report, its route metrics and the SDC
that the flow writes back. Generated here, by runs of this project's tools, not edited: flow_final.sdc,
flow_route.json and flow_routed.v (6_final.v) are from a run of flow/run.sh, flow_given.v is
build/logic/pga_ctrl_mapped.v as mk/logic.mk writes it, flow_routed_own_synth.v is 6_final.v of a run with the flow's
own synthesis (the configuration that flow/config.mk replaced); the rest are written for the tests.
"""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as f:
        return f.read()


def run_dir(tmp_path, slack="flow_slack_hold_worse.rpt", drc="", route="flow_route.json", sdc="flow_final.sdc",
            given="flow_given.v", routed="flow_routed.v"):
    """A run folder as the flow leaves it; a None argument leaves that file out."""
    reports = tmp_path / "reports" / flow.STAGE
    results = tmp_path / "results" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    for d in (reports, results, logs):
        d.mkdir(parents=True)
    if slack is not None:
        shutil.copy(os.path.join(CASES, slack), reports / "6_corner_slack.rpt")
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(case(drc) if drc else "", encoding="utf-8")
    if route is not None:
        shutil.copy(os.path.join(CASES, route), logs / "5_2_route.json")
    if sdc is not None:
        shutil.copy(os.path.join(CASES, sdc), results / "6_final.sdc")
    if given is not None:
        shutil.copy(os.path.join(CASES, given), results / "1_2_yosys.v")
    if routed is not None:
        shutil.copy(os.path.join(CASES, routed), results / "6_final.v")
    return str(tmp_path)


# ----------------------------------------------------------------------------- slack

def test_hold_worse_than_setup():
    s = flow.parse_slack(case("flow_slack_hold_worse.rpt"))
    assert s == {("slow", "setup"): 2.7830, ("slow", "hold"): 2.0858,
                 ("fast", "setup"): 2.9097, ("fast", "hold"): 2.0351}


def test_setup_worse_than_hold_negative_and_two_groups():
    s = flow.parse_slack(case("flow_slack_setup_worse.rpt"))
    assert s[("slow", "setup")] == pytest.approx(-0.3170)
    assert s[("slow", "hold")] == pytest.approx(0.0415)
    assert s[("fast", "setup")] == pytest.approx(0.0300)  # the worse of two path groups
    assert s[("fast", "hold")] == pytest.approx(0.0800)


@pytest.mark.parametrize("name, says", [
    ("flow_slack_missing_corner.rpt", "no section for fast hold"),
    ("flow_slack_no_path.rpt", "no constrained path at fast setup"),
    ("flow_slack_garbled.rpt", "not a number"),
    ("flow_slack_bare.rpt", "not '<group> <slack>'"),
])
def test_slack_report_faults(name, says):
    with pytest.raises(flow.FlowError, match=says):
        flow.parse_slack(case(name))


def test_slack_section_twice_or_unknown():
    text = case("flow_slack_hold_worse.rpt")
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.parse_slack(text + "== slow setup\nvclk 1.0\n")
    with pytest.raises(flow.FlowError, match="unknown section"):
        flow.parse_slack(text.replace("== fast hold", "== typ hold"))
    with pytest.raises(flow.FlowError, match="before any section"):
        flow.parse_slack("vclk 2.0\n" + text)


# ----------------------------------------------------------------------------- DRC, antenna, derate

def test_drc_counts():
    assert flow.parse_drc("") == 0
    assert flow.parse_drc("\n\n") == 0
    assert flow.parse_drc(case("flow_drc_three.rpt")) == 3
    with pytest.raises(flow.FlowError, match="no 'violation type:'"):
        flow.parse_drc(case("flow_drc_garbled.rpt"))


def test_route_metrics():
    assert flow.parse_route_metrics(case("flow_route.json")) == (0, 0)
    with pytest.raises(flow.FlowError, match="no detailedroute__antenna__violating__nets"):
        flow.parse_route_metrics('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.parse_route_metrics('{"detailedroute__antenna__violating__nets": "0"}')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.parse_route_metrics('{"detailedroute__antenna')


def test_derate():
    sdc = case("flow_final.sdc")
    flow.parse_derate(sdc)
    with pytest.raises(flow.FlowError, match="-late"):
        flow.parse_derate(sdc.replace("set_timing_derate -late 1.0500", ""))
    with pytest.raises(flow.FlowError, match="not 0.95"):
        flow.parse_derate(sdc.replace("-early 0.9500", "-early 0.9000"))


# ----------------------------------------------------------------------------- routed against simulated netlist

def test_routed_netlist_is_the_given_one():
    # Yosys's write_verilog (mk/logic.mk) against OpenROAD's (other port order, one line per pin)
    given = flow.parse_cells(case("flow_given.v"), "given")
    routed = flow.parse_cells(case("flow_routed.v"), "routed")
    assert len(given) == 14
    assert given["_04_"] == ("sg13g2_inv_4", (("A", "rng"), ("Y", "sel")))
    assert flow.netlist_changes(given, routed) == []


def test_routed_netlist_of_the_flows_own_synthesis_differs():
    # the flow's own synthesis and port buffers: inv_2 for inv_1/inv_4, buf_1 on every port
    given = flow.parse_cells(case("flow_given.v"), "given")
    routed = flow.parse_cells(case("flow_routed_own_synth.v"), "routed")
    changed = flow.netlist_changes(given, routed)
    assert "_04_" in changed and "input1" in changed and "output20" in changed
    assert len(changed) == 35  # 14 changed or gone, 21 port buffers added


def test_netlist_faults():
    text = case("flow_given.v")
    with pytest.raises(flow.FlowError, match="an assign"):
        flow.parse_cells(text.replace("endmodule", "assign d[0] = trim[0];\nendmodule"), "x")
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.parse_cells(text.replace("_01_", "_00_"), "x")
    with pytest.raises(flow.FlowError, match="unparsed connections"):
        flow.parse_cells(text.replace(".A(trim[2]),", ".A(trim[2]) trim[1],"), "x")
    with pytest.raises(flow.FlowError, match="no kit-cell instance"):
        flow.parse_cells("module pga_ctrl(a); input a; endmodule\n", "x")
    one_swapped = flow.parse_cells(text.replace(".A(trim[3]),\n    .Y(db[3])", ".A(trim[4]),\n    .Y(db[3])"), "x")
    assert flow.netlist_changes(flow.parse_cells(text, "given"), one_swapped) == ["_00_"]


def test_figures_fail_on_a_changed_netlist(tmp_path):
    with pytest.raises(flow.FlowError, match="not the simulated one: 35 instances differ"):
        flow.figures(run_dir(tmp_path, routed="flow_routed_own_synth.v"))


# ----------------------------------------------------------------------------- a whole run folder

def test_figures_of_a_clean_run(tmp_path):
    rows = dict(flow.figures(run_dir(tmp_path)))
    assert rows["violations"] == 0 and rows["drc_violations"] == 0 and rows["antenna_nets"] == 0
    assert rows["slack_slow_ns"] == pytest.approx(2.0858)  # hold, the worse at slow
    assert rows["slack_fast_ns"] == pytest.approx(2.0351)
    assert rows["setup_slow_ns"] == pytest.approx(2.7830)
    assert rows["hold_fast_ns"] == pytest.approx(2.0351)
    assert rows["routed_changes"] == 0


def test_figures_setup_worse(tmp_path):
    rows = dict(flow.figures(run_dir(tmp_path, slack="flow_slack_setup_worse.rpt")))
    assert rows["slack_slow_ns"] == pytest.approx(-0.3170)
    assert rows["slack_fast_ns"] == pytest.approx(0.0300)


def test_drc_against_router_metric(tmp_path):
    # three listed violations against a metric of 0: the reports disagree
    with pytest.raises(flow.FlowError, match="lists 3 violations, the router's metric 0"):
        flow.figures(run_dir(tmp_path, drc="flow_drc_three.rpt"))


@pytest.mark.parametrize("missing, says", [
    ("drc", "DRC report"),
    ("slack", "corner slack report"),
    ("route", "route metrics"),
    ("sdc", "final SDC"),
    ("given", "netlist given to the flow"),
    ("routed", "routed netlist"),
])
def test_missing_report_fails(tmp_path, missing, says):
    with pytest.raises(flow.FlowError, match=says):
        flow.figures(run_dir(tmp_path, **{missing: None}))


def test_main_prints_nothing_on_a_fault(tmp_path, capsys):
    assert flow.main(["--read", run_dir(tmp_path, drc=None)]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "DRC report" in out.err
    assert flow.main(["--read", run_dir(tmp_path / "ok")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "violations = 0" and "slack_slow_ns = 2.0858" in out


def test_main_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    # a stand-in for flow/run.sh that stops as a failed stock flow does
    fake = tmp_path / "root"
    (fake / "flow").mkdir(parents=True)
    script = fake / "flow" / "run.sh"
    script.write_text("#!/bin/sh\necho '[ERROR GRT-0116] Global routing finished with congestion.'\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "ROOT", str(fake))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    assert flow.main([]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "flow/run.sh exited 2" in out.err and "GRT-0116" in out.err
