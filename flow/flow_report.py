"""Logic flow figures"""
import json
import math
import os
import re
import sys

PERIOD_PS = 4000.0  # the reference period of flow/constraint.sdc, in the platform's unit
DERATE = {"late": 1.05, "early": 0.95}  # 5 % on every delay


class FlowReportError(Exception):
    """A report that is missing, incomplete or inconsistent."""


def _read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"missing report: {path}")
    with open(path, encoding="utf-8", errors="replace") as f:
        return f.read()


def _number(text, what):
    try:
        v = float(text)
    except ValueError:
        raise FlowReportError(f"unparsed number for {what}: {text!r}") from None
    if not math.isfinite(v):
        raise FlowReportError(f"non-finite number for {what}: {text!r}")
    return v


def section(report, title):
    """Text of the report's section whose title line ends with `title` (ORFS: a rule of '=', the title
    line, a rule of '-'), up to the next section. Exactly one such section must exist."""
    pat = re.compile(r"^=+\n[^\n]*" + re.escape(title) + r"[ \t]*\n-+\n(.*?)(?=^=+\n|\Z)",
                     re.MULTILINE | re.DOTALL)
    hits = pat.findall(report)
    if len(hits) != 1:
        raise FlowReportError(f"section '{title}': found {len(hits)} times, expected once")
    return hits[0]


_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)


def paths(text, what):
    """The timing paths of a report_checks section: list of (group, corner, slack_ps).
    Each path has a Path Group, a Corner, a capture edge and one slack line; anything else fails."""
    blocks = [b for b in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE) if b.strip()]
    if not blocks or not blocks[0].startswith("Startpoint: "):
        raise FlowReportError(f"{what}: no timing path")
    out = []
    for b in blocks:
        grp = re.findall(r"^Path Group: (\S+)\s*$", b, re.MULTILINE)
        cor = re.findall(r"^Corner: (\S+)\s*$", b, re.MULTILINE)
        slk = re.findall(r"^.*slack \((?:MET|VIOLATED)\).*$", b, re.MULTILINE)
        if len(grp) != 1 or len(cor) != 1 or len(slk) != 1:
            raise FlowReportError(f"{what}: a path without exactly one group, corner and slack line")
        m = _SLACK.match(slk[0])
        if not m:
            raise FlowReportError(f"{what}: unparsed slack line {slk[0].strip()!r}")
        slack = _number(m.group(1), f"{what} slack")
        if (slack < 0) != (m.group(2) == "VIOLATED"):
            raise FlowReportError(f"{what}: slack {slack} marked {m.group(2)}")
        # Check the unit: a capture edge off the half-period grid means the report is not in ps.
        edges = re.findall(r"^\s*(\S+)\s+(\S+)\s+clock \S+ \((?:rise|fall) edge\)\s*$", b, re.MULTILINE)
        if len(edges) < 2:
            raise FlowReportError(f"{what}: a path without its launch and capture clock edges")
        t_cap = _number(edges[-1][1], f"{what} capture edge")
        half = PERIOD_PS / 2
        if abs(t_cap / half - round(t_cap / half)) > 1e-6:
            raise FlowReportError(f"{what}: capture edge at {t_cap}, not a multiple of {half} ps")
        out.append((grp[0], cor[0], slack))
    return out


def worst_at(report, kind, corner):
    """Worst slack (ps) of report_checks -path_delay KIND, which must lie at CORNER."""
    what = f"report_checks -path_delay {kind}"
    ps = paths(section(report, what), what)
    worst = min(ps, key=lambda p: p[2])
    if worst[1] != corner:
        raise FlowReportError(f"{what}: the worst path ({worst[2]} ps, group {worst[0]}) is at corner "
                              f"{worst[1]}, so the report does not give corner {corner}'s worst slack")
    return worst[2]


def worst_slack_max(report):
    text = section(report, "report_worst_slack")
    m = re.findall(r"^worst slack max (\S+)\s*$", text, re.MULTILINE)
    if len(m) != 1:
        raise FlowReportError("report_worst_slack: no single 'worst slack max' line")
    return _number(m[0], "worst slack max")


def drc_count(route_json, drc_rpt):
    """The router's DRC count: its metric, checked against the violations its report lists."""
    try:
        metrics = json.loads(_read(route_json))
    except json.JSONDecodeError as e:
        raise FlowReportError(f"unparsed JSON {route_json}: {e}") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics or not isinstance(metrics[key], int) or metrics[key] < 0:
        raise FlowReportError(f"{route_json}: no count {key}")
    listed = len(re.findall(r"^\s*violation type:", _read(drc_rpt), re.MULTILINE))
    if listed != metrics[key]:
        raise FlowReportError(f"router DRC: metric {metrics[key]} but {listed} violations listed in {drc_rpt}")
    return metrics[key]


def final_derate(report_log):
    """Derate factors of the SDC that the final report read, as named in its log. Only whole-design
    early and late factors are accepted, since a narrower one would override them on part of the design."""
    sdc = re.findall(r"^read_sdc\s+(\S+)\s*$", _read(report_log), re.MULTILINE)
    if len(sdc) != 1:
        raise FlowReportError(f"{report_log}: {len(sdc)} read_sdc lines, expected one")
    factors = {}
    for args in re.findall(r"^\s*set_timing_derate\b(.*)$", _read(sdc[0]), re.MULTILINE):
        m = re.fullmatch(r"\s+-(early|late)\s+(\S+)\s*", args)
        if not m:
            raise FlowReportError(f"{sdc[0]}: derate not a whole-design factor: set_timing_derate{args}")
        if m.group(1) in factors:
            raise FlowReportError(f"{sdc[0]}: the {m.group(1)} derate is set twice")
        factors[m.group(1)] = _number(m.group(2), f"{m.group(1)} derate")
    for kind, want in DERATE.items():
        if kind not in factors:
            raise FlowReportError(f"{sdc[0]}: no {kind} derate")
        if abs(factors[kind] - want) > 1e-6:
            raise FlowReportError(f"{sdc[0]}: {kind} derate {factors[kind]}, expected {want}")
    return {"derate_late": factors["late"], "derate_early": factors["early"], "final_sdc": os.path.basename(sdc[0])}


def final_metrics(report_json):
    """Cell area and die area (um^2) and cell count (fill excluded) from the flow's final metrics."""
    try:
        m = json.loads(_read(report_json))
    except json.JSONDecodeError as e:
        raise FlowReportError(f"unparsed JSON {report_json}: {e}") from None
    out = {}
    for name, key in (("area_um2", "finish__design__instance__area"),
                      ("cells", "finish__design__instance__count"),
                      ("die_um2", "finish__design__die__area")):
        if key not in m or isinstance(m[key], bool) or not isinstance(m[key], (int, float)):
            raise FlowReportError(f"{report_json}: no {key}")
        out[name] = m[key]
    return out


def power(report, corners=("slow", "fast")):
    """Total power (W) at each corner: the 'Total' row of each corner's table in the report_power section."""
    text = section(report, "report_power")
    out = {}
    for c in corners:
        m = re.findall(r"^Corner: " + re.escape(c) + r"\s*\n(.*?)(?=^Corner: |\Z)", text, re.MULTILINE | re.DOTALL)
        if len(m) != 1:
            raise FlowReportError(f"report_power: corner {c} found {len(m)} times, expected once")
        tot = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", m[0], re.MULTILINE)
        if len(tot) != 1:
            raise FlowReportError(f"report_power: no single Total row at corner {c}")
        parts = [_number(v, f"report_power at corner {c}") for v in tot[0]]
        if min(parts) < 0 or abs(sum(parts[:3]) - parts[3]) > 0.02 * parts[3] + 1e-9:
            raise FlowReportError(f"report_power: at corner {c} the parts {parts[:3]} do not sum to {parts[3]}")
        out[f"power_w_{c}"] = parts[3]
    return out


def figures(reports_dir, logs_dir):
    fin = _read(os.path.join(reports_dir, "6_finish.rpt"))
    setup = worst_at(fin, "max", "slow")
    hold = worst_at(fin, "min", "fast")
    wsm = worst_slack_max(fin)
    # report_worst_slack (every corner) is at most the slow corner's worst; both print 2 decimals.
    if wsm > setup + 0.01:
        raise FlowReportError(f"report_worst_slack max {wsm} ps above the worst listed setup path {setup} ps")
    drc = drc_count(os.path.join(logs_dir, "5_2_route.json"), os.path.join(reports_dir, "5_route_drc.rpt"))
    fm = final_metrics(os.path.join(logs_dir, "6_report.json"))
    pw = power(fin)
    dr = final_derate(os.path.join(logs_dir, "6_report.log"))
    return {"setup_slack_ns": setup / 1000.0, "hold_slack_ns": hold / 1000.0, "drc_violations": drc,
            **fm, **pw, **dr}


def main(argv):
    if len(argv) != 3:
        print("usage: flow_report.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        f = figures(argv[1], argv[2])
    except FlowReportError as e:
        print(f"flow: {e}")
        return 1
    # Datasheet figures and the derate first; the three row figures last
    print(f"# derate of the final timing: late {f['derate_late']:.2f}, early {f['derate_early']:.2f} "
          f"({f['final_sdc']}, read by the final report)")
    print(f"# cell area {f['area_um2']:.2f} um^2 in a die of {f['die_um2']:.2f} um^2, {f['cells']} cells "
          f"(taps and ties in, fill out); power {f['power_w_slow'] * 1e3:.4f} mW at the slow corner, "
          f"{f['power_w_fast'] * 1e3:.4f} mW at the fast (the flow's report_power, default activities)")
    print(f"setup_slack_ns = {f['setup_slack_ns']:.5f}")
    print(f"hold_slack_ns = {f['hold_slack_ns']:.5f}")
    print(f"drc_violations = {f['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
