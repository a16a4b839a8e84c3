"""Known-answer tests of the flow report."""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow_report.py"
spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)
FlowReportError = flow_report.FlowReportError

ROUTER = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 31.2, 40.1 ) - ( 31.4, 40.3 ) on Layer Metal2
violation type: Metal1.MinArea
\tsrcs: _233_
\tbbox = ( 12.0, 8.4 ) - ( 12.2, 8.6 ) on Layer Metal1
"""

DRC = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: sar_ctrl</description>
 <top-cell>sar_ctrl</top-cell>
 <categories>
  <category><name>M1.a</name><description>Min. Metal1 width = 0.16</description></category>
  <category><name>M2.b</name><description>Min. Metal2 space or notch = 0.21</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>AFil.g2/g3</name>
   <description>Activ coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 65.00</description>
  </category>
 </categories>
 <items>
  <item><category>'M1.a'</category><cell>sar_ctrl</cell><multiplicity>1</multiplicity></item>
  <item><category>'M2.b'</category><cell>sar_ctrl</cell><multiplicity>2</multiplicity></item>
  <item><category>'M1.j/k'</category><cell>sar_ctrl</cell><multiplicity>1</multiplicity></item>
  <item><category>'AFil.g2/g3'</category><cell>sar_ctrl</cell><multiplicity>1</multiplicity></item>
 </items>
</report-database>
"""

EMPTY_DRC = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.a</name><description>Min. Metal1 width = 0.16</description></category>
 </categories>
 <items>
 </items>
</report-database>
"""


def sta_log(setup, hold, longest, shortest):
    return f"""\
Startpoint: sample_rise$_SDFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
                                  1.00   data required time
sta: sample max v launched by the rise edge at {longest:.4f} ns
setup_slack_ns = {setup}
hold_slack_ns = {hold}
launch_max_ns = {longest}
launch_min_ns = {shortest}
slew_violations = 0
capacitance_violations = 0
"""


def write_work(folder, route=ROUTER, route_errors=2, drc=DRC):
    logs = folder / "logs" / flow_report.STAGES
    reports = folder / "reports" / flow_report.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": route_errors,
        "detailedroute__antenna__violating__nets": 1}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count": 402,
        "finish__design__instance__count__class:sequential_cell": 56,
        "finish__design__instance__area": 5967.56,
        "finish__design__die__area": 21045.3}))
    (reports / "5_route_drc.rpt").write_text(route)
    (reports / "6_drc.lyrdb").write_text(drc)
    (folder / "sta_slow.log").write_text(sta_log(0.0737, 0.3995, 0.9263, 0.6559))
    (folder / "sta_fast.log").write_text(sta_log(0.5783, 0.1673, 0.4217, 0.3046))
    return folder


# Violations

def test_router_report_counts_each_violation():
    print("router: two violations, then an empty report")
    assert flow_report.routing_violations(ROUTER) == 2
    assert flow_report.routing_violations("") == 0


def test_drc_keeps_chip_density_rules_apart():
    print("drc: three rule violations, two density violations")
    assert flow_report.drc_violations(DRC) == (3, 2)
    assert flow_report.drc_violations(EMPTY_DRC) == (0, 0)


def test_drc_refuses_a_garbled_report():
    with pytest.raises(FlowReportError):
        flow_report.drc_violations(DRC[:300])
    with pytest.raises(FlowReportError):
        flow_report.drc_violations("<html><body>no report</body></html>")
    with pytest.raises(FlowReportError):
        flow_report.drc_violations(DRC.replace("<multiplicity>2<", "<multiplicity>two<"))


# Timing

def test_corner_figures_are_read_from_the_log():
    figures = flow_report.corner_figures(sta_log(0.0737, 0.3995, 0.9263, 0.6559), "slow")
    print("slow corner:", figures)
    assert figures["setup_slack_ns"] == 0.0737
    assert figures["launch_max_ns"] == 0.9263
    assert figures["slew_violations"] == 0


@pytest.mark.parametrize("log", [
    sta_log(0.1, 0.2, 0.9, 0.3).replace("hold_slack_ns = 0.2\n", ""),
    sta_log(0.1, "nan", 0.9, 0.3),
    sta_log(0.1, "0.2x", 0.9, 0.3),
    sta_log(1e30, 0.2, 0.9, 0.3),
    sta_log(0.1, 0.2, 0.9, 0.3) + "setup_slack_ns = 0.5\n",
    "",
])
def test_corner_figures_refuse_a_garbled_log(log):
    with pytest.raises(FlowReportError):
        flow_report.corner_figures(log, "garbled")


@pytest.mark.parametrize("slow_setup, fast_setup, slow_hold, fast_hold", [
    (-0.02, 0.5, 0.4, 0.1),
    (0.5, -0.02, 0.1, 0.4),
])
def test_slack_is_the_worse_corner_in_either_order(slow_setup, fast_setup, slow_hold, fast_hold):
    slow = flow_report.corner_figures(sta_log(slow_setup, slow_hold, 0.95, 0.6), "slow")
    fast = flow_report.corner_figures(sta_log(fast_setup, fast_hold, 0.45, 0.3), "fast")
    figures = flow_report.timing(slow, fast)
    print("setup", slow_setup, fast_setup, "hold", slow_hold, fast_hold, "->",
          figures["setup_slack_ns"], figures["hold_slack_ns"])
    assert figures["setup_slack_ns"] == -0.02
    assert figures["hold_slack_ns"] == 0.1
    assert figures["launch_max_ns"] == 0.95
    assert figures["launch_min_ns"] == 0.3


# Whole work folder

def test_work_folder_gives_known_figures(tmp_path, capsys):
    work = write_work(tmp_path / "work")
    assert flow_report.main(["flow_report.py", str(work)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print("figures:", printed)
    assert printed["violations"] == "6"
    assert printed["routing_violations"] == "2"
    assert printed["drc_violations"] == "3"
    assert printed["antenna_violations"] == "1"
    assert printed["density_violations"] == "2"
    assert float(printed["setup_slack_ns"]) == 0.0737
    assert float(printed["hold_slack_ns"]) == 0.1673
    assert float(printed["launch_max_ns"]) == 0.9263
    assert float(printed["launch_min_ns"]) == 0.3046
    assert printed["cells"] == "402"


@pytest.mark.parametrize("missing", [
    "reports/ihp-sg13g2/sar_ctrl/base/5_route_drc.rpt",
    "reports/ihp-sg13g2/sar_ctrl/base/6_drc.lyrdb",
    "logs/ihp-sg13g2/sar_ctrl/base/5_2_route.json",
    "logs/ihp-sg13g2/sar_ctrl/base/6_report.json",
    "sta_slow.log",
    "sta_fast.log",
])
def test_missing_report_exits_non_zero(tmp_path, missing):
    work = write_work(tmp_path / "work")
    (work / missing).unlink()
    print("without", missing)
    with pytest.raises(FlowReportError):
        flow_report.collect(work)
    assert flow_report.main(["flow_report.py", str(work)]) == 1


def test_garbled_metrics_exit_non_zero(tmp_path):
    work = write_work(tmp_path / "work")
    final = work / "logs" / flow_report.STAGES / "6_report.json"
    final.write_text('{"finish__design__instance__count": 4')
    assert flow_report.main(["flow_report.py", str(work)]) == 1
    final.write_text(json.dumps({"finish__design__instance__count": "many"}))
    assert flow_report.main(["flow_report.py", str(work)]) == 1


def test_router_report_must_agree_with_its_metric(tmp_path):
    work = write_work(tmp_path / "work", route_errors=0)
    with pytest.raises(FlowReportError):
        flow_report.collect(work)
