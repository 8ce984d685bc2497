#!/usr/bin/env python3
"""The margin table: every analog row of the specification at wire = 1 and at wire = 2, side by side.

ASAP7 is pre-layout, so the layout step is the rerun of every corner with each local net's wire load doubled
(specification, section 2). This script reads two sign-off runs, the wire = 1 run of signoff/jarlo.toml and the
wire = 2 run of sweeps/jarlo_wire2.toml, and writes doc/margins.md: for each analog row of the locked limits
and each corner where the row applies, the worst figure at each wire load, the limit, the margin of each as a
share of the limit, and how the margin moved. Run from the project's root, after `make wire2`:

    python3 doc/margins.py --commit1 SHA1 --commit2 SHA2

Each run is read from build/signoff/NAME/ (spec/values.csv and report.json; --run1 and --run2 give other
folders). What names a run, and where it comes from:
  - commit: the command line (report.json holds no commit). It is checked against report.json's inputs: every
    input that git tracks at that commit must have the SHA-256 that the run recorded, or the script fails;
  - configuration: the file given (--config1, --config2; signoff/jarlo.toml and sweeps/jarlo_wire2.toml unless
    given), read with its includes as it is at that commit, not in the working tree; report.json must carry its
    name, and it must include the locked limits given (--limits1, --limits2), whose rows are the specification's;
    its other rows are the project's own;
  - date: report.json's modification time (report.json holds no date), so copy a run with its times kept.

Margins follow the sign-off tool's rule: the signed distance to the bound in the row's unit (positive is room
left); for a two-sided row the nearer bound, by that distance. The worst figure at a corner is the one with the
least margin over the row's conditions (its `at`). A margin's share is that distance over the bound's magnitude;
a bound of zero has no share, so its margin is given in the row's unit. Garbled input (a missing column, a
value that is not a finite number, a row or corner that the configuration does not have, a unit that is not
the row's, a run whose report.json disagrees with its values) stops the script with exit status 2.
"""
import argparse
import csv
import dataclasses
import datetime
import hashlib
import json
import math
import posixpath
import re
import subprocess
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Rows of the locked limits that are not analog, so have no wire load to move them: the logic's bench and the
# digital flow (their figures come from the benches named here). The wire = 2 limits hold none of them.
NOT_ANALOG = {"logic": "the logic's Verilator bench", "flow": "the logic's digital flow"}


class Garbled(Exception):
    """An input that can't be read as a sign-off run of this configuration."""


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: tuple = ()
    at: dict = dataclasses.field(default_factory=dict)
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def bounds(self):
        """(sign, bar) for each bound: sign * (value - bar) is the room left."""
        return [(sign, bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        return f"≥ {self.min:g}{unit}" if self.min is not None else f"≤ {self.max:g}{unit}"

    def same_limit(self, other):
        return (self.min, self.max, self.unit, self.corners, self.at) == (other.min, other.max, other.unit, other.corners, other.at)


def margin(row, value):
    """(room, bar): the signed room to the nearer bound, in the row's unit, and that bound; (0, None) with no bound."""
    return min(((sign * (value - bar), bar) for sign, bar in row.bounds()), key=lambda pair: pair[0], default=(0, None))


def share(row, value):
    """The room left as a share of the bound (positive is room left), or None for a bound of zero."""
    room, bar = margin(row, value)
    return None if not bar else room / abs(bar)


@dataclasses.dataclass
class Value:
    value: float
    conditions: tuple  # ((name, text), ...) from `where`, as the tool wrote them
    where: str


def worst(row, values):
    """The value with the least room; the first of equals."""
    return min(values, key=lambda one: margin(row, one.value)[0])


@dataclasses.dataclass
class Configuration:
    path: str
    name: str
    corners: list
    spec: dict  # the locked limits' rows, by name
    project: dict  # the configuration's own rows, by name

    def rows(self):
        return self.spec | self.project

    def corners_of(self, row):
        return list(row.corners) or self.corners


def _toml(root, commit, path):
    """A TOML file as it is at the commit (not as it is in the working tree)."""
    try:
        return tomllib.loads(_git(root, "cat-file", "blob", f"{commit}:{path}").decode())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise Garbled(f"{path} at {commit[:10]}: {error}") from None


def _rows(path, table):
    rows = {}
    for entry in table.get("spec", []):
        try:
            row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                      tuple(entry.get("corners", ())), {key.lower(): value if isinstance(value, list) else [value]
                                                        for key, value in sorted(entry.get("at", {}).items())},
                      bool(entry.get("stretch", False)))
        except KeyError as error:
            raise Garbled(f"{path}: a [[spec]] row has no {error.args[0]}") from None
        if row.name in rows:
            raise Garbled(f"{path}: the row {row.name} is written twice")
        if not row.bounds() and not row.stretch:
            raise Garbled(f"{path}: the row {row.name} has neither min nor max")
        rows[row.name] = row
    return rows


def configuration(path, limits, commit, root="."):
    """The configuration at path, with its includes, as at the run's commit; it must include the locked limits."""
    path, limits = posixpath.normpath(path), posixpath.normpath(limits)
    files, queue = {}, [path]
    while queue:
        one = posixpath.normpath(queue.pop(0))
        if one not in files:
            files[one] = _toml(root, commit, one)
            included = files[one].get("include", [])
            queue += [included] if isinstance(included, str) else included
    if limits not in files:
        raise Garbled(f"{path} does not include the locked limits {limits}")
    spec, project, corners = _rows(limits, files[limits]), {}, []
    for one, table in files.items():
        corners += [entry["name"] for entry in table.get("corner", [])]
        if one != limits:
            for name, row in _rows(one, table).items():
                if name in spec or name in project:
                    raise Garbled(f"{one}: the row {name} is written twice in the configuration")
                project[name] = row
    if not corners:
        raise Garbled(f"{path}: the configuration has no [[corner]]")
    return Configuration(path, files[path].get("name", Path(path).stem), corners, spec, project)


def _same_text(text, wanted):
    """Whether a condition's value as the tool wrote it is the value in the row's `at`."""
    try:
        return float(text) == float(wanted)
    except (TypeError, ValueError):
        return text == str(wanted)


def read_values(path, config):
    """{(row, corner): [Value, ...]} from a run's spec/values.csv, each line checked against the configuration."""
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise Garbled(f"{path}: {error}") from None
    with stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header != COLUMNS:
            raise Garbled(f"{path}: the header is {header}, not {','.join(COLUMNS)}")
        found, rows = {}, config.rows()
        for number, line in enumerate(table, 2):
            if len(line) != len(COLUMNS):
                raise Garbled(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
            name, where, text, unit, _ = line
            if name not in rows:
                raise Garbled(f"{path}:{number}: the row {name!r} is not a row of {config.path}")
            row = rows[name]
            try:
                value = float(text)
            except ValueError:
                raise Garbled(f"{path}:{number}: the value {text!r} of {name} is not a number") from None
            if not math.isfinite(value):
                raise Garbled(f"{path}:{number}: the value {text!r} of {name} is not finite")
            if unit != row.unit:
                raise Garbled(f"{path}:{number}: {name} is in {unit!r}, and the row's unit is {row.unit!r}")
            corner, conditions = _where(path, number, row, config, where)
            found.setdefault((name, corner), []).append(Value(value, conditions, where))
    return found


def _where(path, number, row, config, where):
    """(corner, conditions) from `where`: "CORNER name=value ...", then " sample N" or ", STATISTIC of N samples"."""
    plain = re.sub(r"(, \w+ of \d+ samples| sample \d+)$", "", where)
    words = plain.split(" ")
    corner, pairs = words[0], words[1:]
    if corner not in config.corners_of(row):
        raise Garbled(f"{path}:{number}: {row.name} has a value at {where!r}, and applies only at {', '.join(config.corners_of(row))}")
    if not all(re.fullmatch(r"[\w.+-]+=\S+", pair) for pair in pairs):
        raise Garbled(f"{path}:{number}: the place {where!r} is not CORNER name=value ...")
    conditions = tuple(tuple(pair.split("=", 1)) for pair in pairs)
    if [name for name, _ in conditions] != list(row.at):
        raise Garbled(f"{path}:{number}: the place {where!r} does not give {row.name}'s conditions {', '.join(row.at) or '(none)'}")
    for name, text in conditions:
        if not any(_same_text(text, wanted) for wanted in row.at[name]):
            raise Garbled(f"{path}:{number}: {name}={text} in {where!r} is not one of {row.name}'s {row.at[name]}")
    return corner, conditions


@dataclasses.dataclass
class Run:
    label: str  # "wire = 1"
    config: Configuration
    folder: Path
    commit: str
    date: str
    verdict: str
    not_run: list
    values: dict
    reasons: dict  # row -> why report.json gives it no figure
    inputs_checked: int
    inputs_untracked: int

    def heading(self):
        return f"{self.label}: {self.config.name}, {self.commit[:10]}, {self.date}"


def _git(root, *words):
    done = subprocess.run(["git", "-C", str(root), *words], capture_output=True)
    if done.returncode:
        raise Garbled(f"git {' '.join(words)}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def full_commit(root, commit):
    return _git(root, "rev-parse", "--verify", f"{commit}^{{commit}}").decode().strip()


def _check_commit(root, full, inputs, report_path):
    """(inputs checked, inputs not in git): every input that git tracks at the commit must have the SHA-256 that the
    run recorded. Inputs that git does not track there (built netlists) can't be checked."""
    tracked = set(_git(root, "ls-tree", "-r", "--name-only", full).decode().splitlines())
    checked = [path for path in inputs if path in tracked]
    if not checked:
        raise Garbled(f"{report_path}: none of its {len(inputs)} inputs is a file of commit {commit}")
    for path in checked:
        text = _git(root, "cat-file", "blob", f"{full}:{path}")
        if hashlib.sha256(text).hexdigest() != inputs[path]:
            raise Garbled(f"{report_path}: the run read {path} as it is not at commit {full}")
    return len(checked), len(inputs) - len(checked)


def read_run(label, folder, config, commit, root="."):
    """A run of the configuration (read at the commit): its values, checked against its report.json, whose inputs
    are checked against the commit."""
    folder = Path(folder)
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except (OSError, ValueError) as error:
        raise Garbled(f"{report_path}: {error}") from None
    missing = [key for key in ("name", "verdict", "figures", "inputs") if key not in report]
    if missing:
        raise Garbled(f"{report_path}: has no {', '.join(missing)}")
    if report["name"] != config.name:
        raise Garbled(f"{report_path}: is a run of {report['name']!r}, not of {config.name!r} ({config.path})")
    values = read_values(folder / "spec" / "values.csv", config)
    # The tool's own figure spec.ROW (spec.ROW.schematic before layout) is each row's worst over every corner.
    for name in dict.fromkeys(name for name, _ in values):
        row = config.rows()[name]
        everything = [one for (other, _), some in values.items() if other == name for one in some]
        figure = report["figures"].get(f"spec.{name}", report["figures"].get(f"spec.{name}.schematic"))
        if figure is None:
            raise Garbled(f"{report_path}: has no figure spec.{name}, which values.csv has")
        least = worst(row, everything).value
        if figure not in [one.value for one in everything] or margin(row, figure)[0] != margin(row, least)[0]:
            raise Garbled(f"{report_path}: its figure spec.{name} is {figure}, and the worst in values.csv is {least}")
    items = {item.get("name"): item.get("text", "") for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    reasons = {name: items.get(name, "") for name in config.rows() if not any(other == name for other, _ in values)}
    checked, untracked = _check_commit(root, commit, report["inputs"], report_path)
    date = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.UTC).strftime("%Y-%m-%d %H:%M UTC")
    return Run(label, config, folder, commit, date, report["verdict"], list(report.get("not_run") or []), values, reasons,
               checked, untracked)


def _number(value):
    return f"{value:.5g}".replace("-", "−")


def _signed(value, unit):
    return ("+" if value >= 0 else "−") + f"{abs(value):.4g}{unit}"


@dataclasses.dataclass
class Cell:
    """One run's side of one table line: the worst value and its margin, or why there is none."""
    text: str
    room: str = "n/a"
    share: float = None  # as a fraction, or None
    absolute: float = None  # room in the row's unit, where the bound is zero


def cell(run, row, corner):
    if row.name not in run.config.rows():
        return Cell(f"missing: no row {row.name} in {run.config.path}")
    if corner not in run.config.corners_of(run.config.rows()[row.name]):
        return Cell(f"missing: {row.name} does not apply at {corner} in {run.config.path}")
    values = run.values.get((row.name, corner))
    if not values:
        reason = run.reasons.get(row.name) or "the run gives no reason"
        if any(other == row.name for other, _ in run.values):
            reason = "no value at this corner"
        return Cell(f"missing: not measured ({reason.replace('|', '/')})")
    one = worst(row, values)
    where = " ".join(f"{name}={text}" for name, text in one.conditions)
    expected = math.prod(len(options) for options in row.at.values())
    seen = len({one.conditions for one in values})
    text = _number(one.value) + (f" ({where})" if where else "") + (f", only {seen} of {expected} conditions" if seen < expected else "")
    if not row.bounds():
        return Cell(text, "stretch, no limit")
    fraction, (room, _) = share(row, one.value), margin(row, one.value)
    missed = " (missed)" * (room < 0)
    if fraction is None:
        return Cell(text, _signed(room, f" {row.unit}".rstrip()) + " (bound 0)" + missed, absolute=room)
    return Cell(text, _signed(100 * fraction, " %") + missed, share=fraction)


def moved(first, second):
    if first.share is not None and second.share is not None:
        return _signed(100 * (second.share - first.share), " pts")
    if first.absolute is not None and second.absolute is not None:
        return _signed(second.absolute - first.absolute, "")
    return "n/a"


def analog_rows(one, two):
    """The locked limits' rows of either run that a wire load bears on, in the order of the limits files."""
    rows, left_out = {}, {}
    for config in (one, two):
        for name, row in config.spec.items():
            if row.bench in NOT_ANALOG:
                left_out[name] = NOT_ANALOG[row.bench]
            elif name in rows and not rows[name].same_limit(row):
                raise Garbled(f"the row {name} has other limits, unit, corners or conditions in {one.path} than in {two.path}")
            else:
                rows.setdefault(name, row)
    return rows, left_out


def table(runs, rows, corners):
    one, two = runs
    lines = [f"| Row | Corner | Limit | Worst, {one.heading()} | Margin, {one.label} | Worst, {two.heading()} | Margin, {two.label} | Moved ({two.label} − {one.label}) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows.values():
        places = [corner for corner in corners if any(corner in run.config.corners_of(run.config.rows()[row.name])
                                                        for run in runs if row.name in run.config.rows())]
        for corner in places:
            first, second = cell(one, row, corner), cell(two, row, corner)
            name = row.name + " (stretch: gates nothing)" * row.stretch
            limit = row.limit_text() if row.bounds() else "none"
            lines.append(f"| {name} | {corner} | {limit} | {first.text} | {first.room} | {second.text} | {second.room} | {moved(first, second)} |")
    return lines


def render(runs, command):
    one, two = runs
    rows, left_out = analog_rows(one.config, two.config)
    project = {name: row for run in runs for name, row in run.config.project.items() if name not in rows}
    corners = list(dict.fromkeys(one.config.corners + two.config.corners))
    lines = ["<!-- Generated by doc/margins.py; do not edit: rerun it. -->",
             "# Jarlo: margins at wire = 1 and wire = 2",
             "",
             f"Generated by `doc/margins.py` from two sign-off runs, with the command `{command}`.",
             "",
             "| Run | Configuration (command line, read at the commit; report.json's name agrees) | Folder | Verdict (report.json) | Date (report.json's file time) | Commit (command line; checked against report.json's input hashes) |",
             "|---|---|---|---|---|---|"]
    for run in runs:
        verdict = run.verdict + (f", not run: {', '.join(run.not_run)}" if run.not_run else "")
        lines.append(f"| {run.label} | {run.config.name} ({run.config.path}) | {run.folder} | {verdict} | {run.date} | "
                     f"{run.commit} ({run.inputs_checked} inputs matched; {run.inputs_untracked} built or outside git, not checked) |")
    lines += ["",
              "Worst: the figure with the least room over the row's conditions at that corner, with the conditions where it fell. "
              "Margin: the room left to the limit as a share of it (positive is room left; for a two-sided row the nearer "
              "bound; a bound of zero gives the room in the row's unit). Moved: the wire = 2 margin minus the wire = 1 margin, "
              "in points of the limit. A row without a figure in a run is shown as missing, with the reason that run gives.",
              "",
              "## The specification's analog rows",
              "",
              *table(runs, rows, corners)]
    if project:
        lines += ["", "## The project's own rows", "",
                  "The configurations' bench checks, beside the specification's rows (limits from the configurations, not the locked files).",
                  "", *table(runs, project, corners)]
    if left_out:
        lines += ["", "## Left out", "",
                  *[f"- {name}: not analog ({reason}); no wire load bears on it, and the wire = 2 limits do not hold it."
                    for name, reason in left_out.items()]]
    return "\n".join(lines) + "\n"


def main(argv=None, root="."):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--config1", default="signoff/jarlo.toml")
    parser.add_argument("--limits1", default="signoff/jarlo.limits.toml")
    parser.add_argument("--run1", help="the run's folder (default build/signoff/NAME)")
    parser.add_argument("--commit1", required=True, help="the commit that the wire = 1 run ran on")
    parser.add_argument("--config2", default="sweeps/jarlo_wire2.toml")
    parser.add_argument("--limits2", default="signoff/jarlo_wire2.limits.toml")
    parser.add_argument("--run2", help="the run's folder (default build/signoff/NAME)")
    parser.add_argument("--commit2", required=True, help="the commit that the wire = 2 run ran on")
    parser.add_argument("--out", default="doc/margins.md")
    args = parser.parse_args(argv)
    try:
        runs = []
        for label, config, limits, folder, commit in (("wire = 1", args.config1, args.limits1, args.run1, args.commit1),
                                                      ("wire = 2", args.config2, args.limits2, args.run2, args.commit2)):
            commit = full_commit(root, commit)
            config = configuration(config, limits, commit, root)
            runs.append(read_run(label, folder or f"build/signoff/{config.name}", config, commit, root))
        command = "python3 doc/margins.py " + " ".join(argv if argv is not None else sys.argv[1:])
        text = render(runs, command)
    except Garbled as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"margins: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
