"""Flow report tests"""
import json
import os

import pytest

import flow_report as fr


def path(group, corner, slack, cap_edge="4000.00", launch_edge="0.00"):
    status = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: a_reg
            (rising edge-triggered flip-flop clocked by ref_clk)
Endpoint: b_reg (rising edge-triggered flip-flop clocked by ref_clk)
Path Group: {group}
Path Type: max
Corner: {corner}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          0.00 {launch_edge}   clock ref_clk (rise edge)
                          0.00    0.00   clock source latency
                 12.00   30.00   30.00 ^ b_reg/D (DFFHQNx1_ASAP7_75t_R)
                                 30.00   data arrival time

                       {cap_edge} {cap_edge}   clock ref_clk (rise edge)
                                3990.00   data required time
-----------------------------------------------------------------------------
                                {slack:.2f}   slack ({status})


"""


def section(title, body):
    return ("\n==========================================================================\n"
            f"finish {title}\n"
            "--------------------------------------------------------------------------\n" + body)


POWER = """Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.19e-05   4.34e-06   6.42e-07   5.68e-05  32.9%
Combinational          3.09e-05   3.52e-05   2.26e-06   6.83e-05  39.5%
Clock                  2.53e-05   2.23e-05   1.39e-07   4.78e-05  27.6%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.08e-04   6.19e-05   3.05e-06   1.73e-04 100.0%
                          62.5%      35.8%       1.8%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             8.40e-05   6.60e-06   3.04e-08   9.07e-05  33.1%
----------------------------------------------------------------
Total                  1.79e-04   9.49e-05   1.67e-07   2.74e-04 100.0%
                          65.3%      34.6%       0.1%
"""


def report(max_paths, min_paths, worst_max=None, power=POWER):
    if worst_max is None:
        worst_max = min(p[2] for p in max_paths)
    return (section("report_tns", "tns max 0.00\n")
            + section("report_worst_slack", f"worst slack max {worst_max:.2f}\n")
            + section("report_checks -path_delay min", "".join(path(*p) for p in min_paths))
            + section("report_checks -path_delay max", "".join(path(*p) for p in max_paths))
            + section("report_checks -unconstrained", "No paths found.\n")
            + section("report_power", power))


MAX_OK = [("ref_clk", "slow", 1186.80), ("fdiv", "slow", 3701.85), ("asynchronous", "slow", 1855.19)]
MIN_OK = [("asynchronous", "fast", 48.15), ("ref_clk", "fast", 29.33), ("fdiv", "fast", 24.85)]


SDC_OK = """create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def write_run(tmp_path, rpt, drc_metric=0, drc_listed=0, metrics=None, sdc=SDC_OK):
    reports, logs, results = tmp_path / "reports", tmp_path / "logs", tmp_path / "results"
    reports.mkdir()
    logs.mkdir()
    results.mkdir()
    (results / "6_1_fill.sdc").write_text(sdc)
    (logs / "6_report.log").write_text(f"read_db {results}/6_1_fill.odb\nread_sdc {results}/6_1_fill.sdc\n"
                                       "estimate_parasitics -global_routing\n")
    (reports / "6_finish.rpt").write_text(rpt)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_metric}))
    (reports / "5_route_drc.rpt").write_text(
        "".join(f"violation type: Short\n\tsrcs: net{i} net{i + 1}\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer M2\n"
                for i in range(drc_listed)))
    if metrics is None:
        metrics = {"finish__design__instance__area": 301.5, "finish__design__instance__count": 2500,
                   "finish__design__die__area": 893.1}
    (logs / "6_report.json").write_text(json.dumps(metrics))
    return str(reports), str(logs)


def test_known_answer(tmp_path):
    f = fr.figures(*write_run(tmp_path, report(MAX_OK, MIN_OK)))
    assert f["setup_slack_ns"] == pytest.approx(1.18680)
    assert f["hold_slack_ns"] == pytest.approx(0.02485)
    assert f["drc_violations"] == 0
    assert f["cells"] == 2500 and f["area_um2"] == pytest.approx(301.5)
    assert f["die_um2"] == pytest.approx(893.1)
    assert f["power_w_slow"] == pytest.approx(1.73e-4) and f["power_w_fast"] == pytest.approx(2.74e-4)
    assert f["derate_late"] == pytest.approx(1.05) and f["derate_early"] == pytest.approx(0.95)


def test_both_orders(tmp_path):
    # The worst path first or last gives the same figures.
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    a = fr.figures(*write_run(tmp_path / "a", report(MAX_OK, MIN_OK)))
    b = fr.figures(*write_run(tmp_path / "b", report(MAX_OK[::-1], MIN_OK[::-1])))
    assert a == b


def test_negative_slack_is_read(tmp_path):
    mx = [("ref_clk", "slow", -12.5), ("fdiv", "slow", 300.0)]
    mn = [("ref_clk", "fast", -3.25), ("fdiv", "fast", 10.0)]
    f = fr.figures(*write_run(tmp_path, report(mx, mn)))
    assert f["setup_slack_ns"] == pytest.approx(-0.0125)
    assert f["hold_slack_ns"] == pytest.approx(-0.00325)


def test_drc_count_read(tmp_path):
    f = fr.figures(*write_run(tmp_path, report(MAX_OK, MIN_OK), drc_metric=3, drc_listed=3))
    assert f["drc_violations"] == 3


@pytest.mark.parametrize("garble", [
    lambda r: r.replace("1186.80   slack (MET)", "1186.8O   slack (MET)"),        # unparsed number
    lambda r: r.replace("Corner: slow\n", "", 1),                               # a path without corner
    lambda r: r.replace("finish report_checks -path_delay max", "finish report_checks"),  # section missing
    lambda r: r.replace("24.85   slack (MET)", "24.85   slack (VIOLATED)"),      # status against sign
    lambda r: r.replace("worst slack max 1186.80", "worst slack max"),           # empty worst slack
    lambda r: r.replace("worst slack max 1186.80", "worst slack max 1500.00"),   # disagrees with the paths
    lambda r: r.replace("4000.00 4000.00   clock", "4.00 4.00   clock"),         # times in ns, not ps
    lambda r: r[: len(r) // 2],                                                 # cut short
    lambda r: "",                                                               # empty
])
def test_garbled_report_fails(tmp_path, garble):
    rpt = garble(report(MAX_OK, MIN_OK))
    with pytest.raises(fr.FlowReportError):
        fr.figures(*write_run(tmp_path, rpt))


def test_worst_hold_at_slow_corner_fails(tmp_path):
    # The worst min path at the slow corner: the report does not give the fast corner's worst hold slack.
    mn = [("ref_clk", "slow", 5.0), ("fdiv", "fast", 24.85)]
    with pytest.raises(fr.FlowReportError, match="corner slow"):
        fr.figures(*write_run(tmp_path, report(MAX_OK, mn)))


def test_worst_setup_at_fast_corner_fails(tmp_path):
    mx = [("ref_clk", "fast", 900.0), ("fdiv", "slow", 3701.85)]
    with pytest.raises(fr.FlowReportError, match="corner fast"):
        fr.figures(*write_run(tmp_path, report(mx, MIN_OK)))


def test_drc_disagreement_fails(tmp_path):
    with pytest.raises(fr.FlowReportError, match="router DRC"):
        fr.figures(*write_run(tmp_path, report(MAX_OK, MIN_OK), drc_metric=0, drc_listed=2))


def test_garbled_json_fails(tmp_path):
    reports, logs = write_run(tmp_path, report(MAX_OK, MIN_OK))
    with open(os.path.join(logs, "5_2_route.json"), "w") as f:
        f.write("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(fr.FlowReportError):
        fr.figures(reports, logs)


def test_missing_metric_fails(tmp_path):
    m = {"finish__design__instance__area": 301.5, "finish__design__instance__count": 2500}
    with pytest.raises(fr.FlowReportError, match="die__area"):
        fr.figures(*write_run(tmp_path, report(MAX_OK, MIN_OK), metrics=m))


@pytest.mark.parametrize("garble", [
    lambda p: p.replace("Corner: fast\n", ""),                                  # a corner's table missing
    lambda p: p.replace("2.74e-04 100.0%", "2.7e-04x 100.0%"),                  # unparsed total
    lambda p: p.replace("1.73e-04 100.0%", "9.73e-04 100.0%"),                  # parts do not sum to total
])
def test_garbled_power_fails(tmp_path, garble):
    with pytest.raises(fr.FlowReportError, match="report_power"):
        fr.figures(*write_run(tmp_path, report(MAX_OK, MIN_OK, power=garble(POWER))))


@pytest.mark.parametrize("name", ["6_finish.rpt", "5_route_drc.rpt", "6_report.log", "6_1_fill.sdc"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = write_run(tmp_path, report(MAX_OK, MIN_OK))
    folder = {"6_report.log": logs, "6_1_fill.sdc": os.path.join(str(tmp_path), "results")}.get(name, reports)
    os.remove(os.path.join(folder, name))
    with pytest.raises(fr.FlowReportError, match="missing report"):
        fr.figures(reports, logs)


def test_main_exit_codes(tmp_path, capsys):
    reports, logs = write_run(tmp_path, report(MAX_OK, MIN_OK))
    assert fr.main(["flow_report.py", reports, logs]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 1.18680" in out and "hold_slack_ns = 0.02485" in out and "drc_violations = 0" in out
    assert "derate of the final timing: late 1.05, early 0.95 (6_1_fill.sdc" in out
    assert fr.main(["flow_report.py", str(tmp_path / "none"), logs]) == 1


@pytest.mark.parametrize("sdc, match", [
    (SDC_OK.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500"), "derate"),  # swapped
    (SDC_OK.replace("-late 1.0500", "-late 1.1000"), "late derate"),            # 10 % late
    (SDC_OK.replace("-early 0.9500", "-early 0.9000"), "early derate"),         # 10 % early
    (SDC_OK.replace("set_timing_derate -late 1.0500\n", ""), "no late"),       # late missing
    (SDC_OK.replace("set_timing_derate -early 0.9500\n", ""), "no early"),     # early missing
    (SDC_OK + "set_timing_derate -late 1.0500\n", "twice"),                    # set twice
    (SDC_OK + "set_timing_derate -cell_delay -late 1.0000\n", "whole-design"),  # overridden on cells
    (SDC_OK.replace("-late 1.0500", "-late 1.O500"), "unparsed"),               # garbled number
], ids=["swapped", "late_10pct", "early_10pct", "no_late", "no_early", "twice", "cells_only", "garbled"])
def test_wrong_derate_fails(tmp_path, sdc, match):
    with pytest.raises(fr.FlowReportError, match=match):
        fr.figures(*write_run(tmp_path, report(MAX_OK, MIN_OK), sdc=sdc))


def test_final_sdc_named_once(tmp_path):
    reports, logs = write_run(tmp_path, report(MAX_OK, MIN_OK))
    log = os.path.join(logs, "6_report.log")
    with open(log) as f:
        text = f.read()
    with open(log, "w") as f:
        f.write(text.replace("read_sdc", "read_verilog"))
    with pytest.raises(fr.FlowReportError, match="read_sdc"):
        fr.figures(reports, logs)
    with open(log, "w") as f:
        f.write(text + text.split("\n")[1] + "\n")
    with pytest.raises(fr.FlowReportError, match="read_sdc"):
        fr.figures(reports, logs)
