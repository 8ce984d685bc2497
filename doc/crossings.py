#!/usr/bin/env python3
"""Crossings record"""
import argparse
import ctypes
import dataclasses
import datetime
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = "sweeps/jarlo_crossings.toml"
RECORD = "notes/crossings.md"
FOLDER = "build/crossings"


class Garbled(Exception):
    """Output of signoff sim that can't be read as one finished run."""


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    corner: str
    temp: float
    vdd: float
    rscale: float
    cscale: float
    about: str


CASES = [
    Case("slow-cold", "ss", -40, 0.665, 1.2, 1.2, "slow devices, cold, low supply"),
    Case("fast-hot-low", "ff", 125, 0.665, 0.8, 0.8, "fast devices, hot, low supply"),
    Case("slow-passives-low", "ss", 125, 0.665, 0.8, 0.8, "slow devices against low resistors and capacitors"),
    Case("fast-passives-high", "ff", -40, 0.735, 1.2, 1.2, "fast devices against high resistors and capacitors"),
]

# Blocks and their shortest benches, cheapest first
BENCHES = [
    ("cpblk", "Charge pump", "jarlo_cp"),
    ("pfdblk", "Detector", "jarlo_pfd into jarlo_cp"),
    ("calcnt", "Calibration counter", "jarlo_calcnt"),
    ("div", "Divider", "jarlo_presc and jarlo_divcnt"),
    ("filt", "Loop filter", "jarlo_lpf, with the pump's current and the ring's gain"),
    ("start", "Ring start-up", "jarlo_vcell, jarlo_banddac, jarlo_ptat, jarlo_obuf and jarlo_tbuf"),
]

NOT_RUN = [
    ("quad", "the ring's quadrature over 32 seeds, of which 8 expanded (about 2,500 CPU s a case): the start "
             "bench stands for the ring, and its figure error_deg needs all 32 seeds"),
    ("osc, drift, model", "the ring's frequency, drift and the loop model over many ring runs (600-2,300 CPU s "
                          "a combination); the start bench stands for the ring"),
    ("bias", "the band bias bench runs alone, about 30 CPU minutes a corner"),
    ("cp_bench", "the calibration tap's decks are in the pump's older bench, which the sign-off configuration "
                 "does not hold"),
    ("loop, cal", "whole-loop runs of 15-90 minutes a corner"),
    ("logic, flow", "no transistor corner bears on them"),
]

ROW_LINE = re.compile(r"row (\S+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
POINT_LINE = re.compile(r"(\w+) (tt|ss|ff)((?: \w+=\S+)*)( mismatch)?: (.*)")
FIGURES = re.compile(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?")
END_LINE = "Not a sign-off."


@dataclasses.dataclass
class Outcome:
    points: list
    rows: dict


def command(bench, case, config=CONFIG):
    return ["signoff", "sim", config, bench, "--corner", case.corner, "--at", f"temp={case.temp:g}",
            "--at", f"vdd={case.vdd:g}", "--at", f"rscale={case.rscale:g}", "--at", f"cscale={case.cscale:g}"]


def parse(text, bench):
    """The points and rows that signoff sim printed for one bench."""
    points, rows, ended = [], {}, False
    for line in text.splitlines():
        if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            raise Garbled(f"signoff sim stopped: {line.strip()}")
        if line.startswith(END_LINE):
            ended = True
        elif line.startswith("row "):
            found = ROW_LINE.fullmatch(line)
            if not found:
                raise Garbled(f"unreadable row line: {line!r}")
            name, status, detail = found.groups()
            if name in rows:
                raise Garbled(f"row {name} printed twice")
            rows[name] = (status, detail)
        elif (found := POINT_LINE.fullmatch(line)) and found[1] == bench:
            summary = found[5]
            points.append((f"{found[2]}{found[3]}", summary, bool(FIGURES.fullmatch(summary))))
    if not ended:
        raise Garbled("signoff sim did not reach its last line")
    if not points:
        raise Garbled(f"no run of bench {bench} was printed")
    return Outcome(points, rows)


def shown(status, detail):
    """A row's result as the record shows it: the figure and limit, without the point."""
    if status == "not measured":
        return "not measured (no figure at this point)"
    return f"{re.sub(r' at (tt|ss|ff)( .*)?$', '', detail)}, {status}"


def verdict(outcome, judged):
    """met, missed or stopped, over the rows that apply at the case's corner."""
    if not all(ok for _, _, ok in outcome.points):
        return "stopped"
    statuses = [outcome.rows[name][0] for name in judged if name in outcome.rows]
    if len(statuses) != len(judged):
        raise Garbled(f"rows missing from the output: {sorted(set(judged) - set(outcome.rows))}")
    if "missed" in statuses:
        return "missed"
    return "met" if "met" in statuses else "not judged"


def load(path, seen=()):
    """A configuration with its includes, as the list of its [[spec]] rows."""
    path = Path(path)
    if path in seen:
        raise Garbled(f"{path} includes itself")
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    rows = []
    for other in [includes] if isinstance(includes, str) else includes:
        rows += load(other, (*seen, path))
    return rows + data.get("spec", [])


def judged_rows(rows, bench, corner):
    return [row["name"] for row in rows if row.get("figure", "").partition(".")[0] == bench
            and corner in row.get("corners", [corner]) and not row.get("stretch")]


# Child processes that their parents left unreaped (the benches start ngspice in the background) come back
# here, so that their CPU time is counted in this process's children.
def become_subreaper():
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(36, 1, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_CHILD_SUBREAPER) failed")


def reap_all():
    while True:
        try:
            os.waitpid(-1, 0)
        except ChildProcessError:
            return


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(bench, case, folder, commit):
    argv = command(bench, case)
    environment = os.environ | {"JARLO_SLOTS": "1", "JOBS": "1"}
    started, cpu0 = time.time(), cpu_of_children()
    done = subprocess.run(argv, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    reap_all()
    meta = {"command": " ".join(argv), "commit": commit, "rc": done.returncode,
            "date": datetime.datetime.fromtimestamp(started, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "cpu_s": round(cpu_of_children() - cpu0, 1), "wall_s": round(time.time() - started, 1)}
    (folder / f"{bench}-{case.name}.log").write_text(done.stdout)
    (folder / f"{bench}-{case.name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    return meta


def git(*words):
    return subprocess.run(["git", *words], check=True, stdout=subprocess.PIPE, text=True).stdout.strip()


def render(folder, rows):
    """The record's text from the logs in folder."""
    metas = {}
    for bench, _, _ in BENCHES:
        for case in CASES:
            meta_path = folder / f"{bench}-{case.name}.json"
            if not meta_path.exists():
                raise Garbled(f"{meta_path} is missing: run the crossings first")
            metas[bench, case.name] = json.loads(meta_path.read_text())
    commits = {meta["commit"] for meta in metas.values()}
    dates = sorted(meta["date"] for meta in metas.values())
    watched = {name: git("log", "-1", "--format=%h", commits.copy().pop(), "--", f"xschem/{name}.sch")
               for name in ("jarlo_banddac", "jarlo_ptat", "jarlo_pfd")}

    lines = ["# Crossings of the specification's ranges", "",
             "This file is generated by `make crossings` (doc/crossings.py) and committed with its generator. "
             "Do not edit it by hand.", "",
             "The sign-off configuration runs the slow corner hot and the fast corner cold, each at its own supply "
             "and passives, and moves temperature and resistors only where a row asks for it. The specification's "
             "ranges also allow the crossings below. Each block's shortest bench is run once at each of them with "
             "`signoff sim` on the crossings configuration (the sign-off configuration plus the divider's bench), "
             "one ngspice run at a time (JARLO_SLOTS=1, JOBS=1). The verdict is the tool's, on the block's rows "
             "that apply at the case's corner. Every bench here takes the supply, the temperature and both "
             "scales from the tool's header. The divider's and the counter's benches drove their stimuli at the "
             "corner's own supply before commit 4812376.", "",
             "| case | devices | temperature | VDD | rscale | cscale | what it crosses |",
             "|---|---|---|---|---|---|---|"]
    for case in CASES:
        lines.append(f"| {case.name} | {case.corner} | {case.temp:g} C | {case.vdd:g} V | {case.rscale:g} | "
                     f"{case.cscale:g} | {case.about} |")
    lines += ["", f"Runs: commit {', '.join(sorted(commits))}, {dates[0]} to {dates[-1]}. The schematics of the band "
              f"DAC, the PTAT bias and the detector are as last changed in commits {watched['jarlo_banddac']}, "
              f"{watched['jarlo_ptat']} and {watched['jarlo_pfd']}. CPU time is the user and system time of "
              "`signoff sim` and every process under it.", "",
              "## Verdicts", "", "| block | bench | " + " | ".join(case.name for case in CASES) + " |",
              "|---|---|" + "---|" * len(CASES)]
    outcomes = {}
    for bench, block, _ in BENCHES:
        cells = []
        for case in CASES:
            outcome = parse((folder / f"{bench}-{case.name}.log").read_text(), bench)
            judged = judged_rows(rows, bench, case.corner)
            outcomes[bench, case.name] = (outcome, judged, verdict(outcome, judged))
            cells.append(f"{outcomes[bench, case.name][2]} ({metas[bench, case.name]['cpu_s']:,.0f} CPU s)")
        lines.append(f"| {block} | {bench} | " + " | ".join(cells) + " |")

    missed = [f"- {block} ({bench}) at {case.name}: row {name}, {shown(*outcomes[bench, case.name][0].rows[name])}"
              for bench, block, _ in BENCHES for case in CASES for name in outcomes[bench, case.name][1]
              if outcomes[bench, case.name][0].rows.get(name, ("",))[0] == "missed"]
    stopped = [f"- {block} ({bench}) at {case.name}: a run stopped" for bench, block, _ in BENCHES for case in CASES
               if outcomes[bench, case.name][2] == "stopped"]
    if missed or stopped:
        lines += ["", "These cases miss a row or stop, and stand in signoff/pending:", "", *missed, *stopped]

    for bench, block, cells in BENCHES:
        lines += ["", f"## {block} ({bench})", "", f"Cells: {cells}.", "",
                  "| row | " + " | ".join(case.name for case in CASES) + " |", "|---|" + "---|" * len(CASES)]
        names = [row["name"] for row in rows if row.get("figure", "").partition(".")[0] == bench]
        for name in names:
            found = []
            for case in CASES:
                outcome, judged, _ = outcomes[bench, case.name]
                found.append(shown(*outcome.rows[name]) if name in judged and name in outcome.rows else "not this corner's row")
            lines.append(f"| {name} | " + " | ".join(found) + " |")
        lines += ["", "Commands and the figures that each run printed (the tool prints at most 30 a run):", "", "```"]
        for case in CASES:
            outcome, _, _ = outcomes[bench, case.name]
            meta = metas[bench, case.name]
            lines.append(f"{meta['command']}    # {meta['cpu_s']:,.1f} CPU s, {meta['date']}")
            lines += [f"  {where}: {summary}" for where, summary, _ in outcome.points]
        lines.append("```")

    lines += ["", "## Not run here", "", "| bench | why |", "|---|---|"]
    lines += [f"| {bench} | {why} |" for bench, why in NOT_RUN]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the short benches at the crossings and write their record.")
    parser.add_argument("--render", action="store_true", help="write the record from the runs already in the folder")
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--record", default=RECORD)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Run every case on a clean commit
    if not args.render:
        dirty = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
                 if not line.endswith(args.record)]
        if dirty:
            sys.exit(f"crossings: commit first, the tree differs from HEAD: {dirty[0]}")
        commit = git("rev-parse", "--short", "HEAD")
        become_subreaper()
        for bench, _, _ in BENCHES:
            for case in CASES:
                print(f"crossings: {bench} at {case.name} ...", flush=True)
                meta = run_case(bench, case, folder, commit)
                print(f"crossings: {bench} at {case.name}: exit {meta['rc']}, {meta['cpu_s']} CPU s", flush=True)

    # Write the record
    try:
        text = render(folder, load(CONFIG))
    except Garbled as error:
        sys.exit(f"crossings: {error}")
    Path(args.record).write_text(text)
    print(f"crossings: wrote {args.record}")


if __name__ == "__main__":
    main()
