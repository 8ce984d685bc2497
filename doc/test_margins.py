"""Tests of the margin table (doc/margins.py) on a small made-up pair of runs: known answers for a max row, a min
row and a two-sided row, both orders of unequal values, a row missing at one wire load, and garbled inputs."""
import hashlib
import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import margins  # noqa: E402

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {{rscale = 1.0, cscale = 1.0, wire = {wire}}}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {{rscale = 1.2, cscale = 1.2, wire = {wire}}}
"""

ROWS = """
[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 3.5
unit = "GHz"
at = {temp = [-40, 125], rscale = [0.8, 1.2]}

[[spec]]
name = "range_high"
figure = "osc.f_high_ghz"
min = 4.5
unit = "GHz"
at = {temp = [-40, 125], rscale = [0.8, 1.2]}

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 7.0
max = 13.0
unit = "MHz"
corners = ["ss"]
reason = "made up for the test"

[[spec]]
name = "cold_start"
figure = "model.lock_us"
max = 2.0
unit = "us"
"""

# A row of the wire = 1 limits alone (as lock_tt is), and a row that is not analog (as the logic's bench is).
ONLY_AT_WIRE1 = """
[[spec]]
name = "lock_tt"
figure = "loop.lock_phase_ps"
max = 20
unit = "ps"
corners = ["tt"]
reason = "made up for the test"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "made up for the test"
"""

PROJECT_ROW = """
[[spec]]
name = "osc_nonstart"
figure = "osc.osc_nonstart"
max = 0
at = {temp = [-40, 125], rscale = [0.8, 1.2]}
"""

HEADER = "row,where,value,unit,netlist\n"


def grid(row, corner, numbers, unit="GHz"):
    """values.csv lines at the four (rscale, temp) points, in the tool's order and form of `where`."""
    points = [(0.8, -40), (0.8, 125), (1.2, -40), (1.2, 125)]
    return "".join(f"{row},{corner} rscale={r} temp={t},{value},{unit},configured\n" for (r, t), value in zip(points, numbers))


WIRE1 = (HEADER
         + grid("range_low", "tt", [3.2, 3.4, 3.3, 3.1]) + grid("range_low", "ss", [3.0, 3.05, 2.9, 2.95])
         + grid("range_high", "tt", [4.95, 5.1, 5.0, 5.2]) + grid("range_high", "ss", [4.6, 4.7, 4.8, 4.9])
         + "bandwidth,ss,8.4,MHz,configured\nbandwidth,ss,12.35,MHz,configured\n"
         + "cold_start,tt,1.2,us,configured\ncold_start,ss,1.6,us,configured\n"
         + "lock_tt,tt,1.5,ps,configured\n"
         + grid("osc_nonstart", "tt", [0, 0, 0, 0], unit="") + grid("osc_nonstart", "ss", [0, 0, 0, 0], unit=""))
FIGURES1 = {"spec.range_low": 3.4, "spec.range_high": 4.6, "spec.bandwidth": 12.35, "spec.cold_start": 1.6, "spec.lock_tt": 1.5, "spec.osc_nonstart": 0.0}

WIRE2 = (HEADER
         + grid("range_low", "tt", [3.45, 3.3, 3.2, 3.1]) + grid("range_low", "ss", [3.1, 3.0, 3.0, 3.0])
         + grid("range_high", "tt", [4.86, 5.0, 5.0, 5.0])
         + "bandwidth,ss,7.7,MHz,configured\nbandwidth,ss,11.0,MHz,configured\n"
         + grid("osc_nonstart", "tt", [1, 0, 0, 0], unit=""))
FIGURES2 = {"spec.range_low": 3.45, "spec.range_high": 4.86, "spec.bandwidth": 7.7, "spec.osc_nonstart": 1.0}


def sha(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def make_project(root, wire1=WIRE1, wire2=WIRE2, figures1=FIGURES1, figures2=FIGURES2):
    """A git repository with both configurations committed, and a run of each under build/signoff/."""
    (root / "signoff").mkdir()
    (root / "signoff/j.limits.toml").write_text('kind = "models"\nkit = "asap7"\n' + CORNERS.format(wire=1.0) + ROWS + ONLY_AT_WIRE1)
    (root / "signoff/j_wire2.limits.toml").write_text('kind = "models"\nkit = "asap7"\n' + CORNERS.format(wire=2.0) + ROWS)
    (root / "signoff/j.toml").write_text('include = "signoff/j.limits.toml"\n' + PROJECT_ROW)
    (root / "signoff/j_wire2.toml").write_text('include = ["signoff/j_wire2.limits.toml"]\n' + PROJECT_ROW)
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
    subprocess.run([*git, "init", "-q"], check=True)
    subprocess.run([*git, "add", "signoff"], check=True)
    subprocess.run([*git, "commit", "-q", "-m", "configurations"], check=True)
    commit = subprocess.run([*git, "rev-parse", "HEAD"], check=True, capture_output=True, text=True).stdout.strip()
    for name, values, figures in (("j", wire1, figures1), ("j_wire2", wire2, figures2)):
        folder = root / "build/signoff" / name
        (folder / "spec").mkdir(parents=True)
        (folder / "spec/values.csv").write_text(values)
        inputs = {f"signoff/{one}": sha(root / "signoff" / one) for one in (f"{name}.toml", f"{name}.limits.toml")}
        inputs["build/xschem/jarlo_pfd.spice"] = "0" * 64
        checks = {"spec": {"status": "fail", "items": [{"name": "cold_start", "status": "error", "text": "made-up: the loop did not lock"}]}}
        (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "OPEN", "not_run": [], "figures": figures,
                                                        "checks": checks, "inputs": inputs}))
    return commit


def arguments(commit, **changes):
    chosen = {"config1": "signoff/j.toml", "limits1": "signoff/j.limits.toml", "commit1": commit,
              "config2": "signoff/j_wire2.toml", "limits2": "signoff/j_wire2.limits.toml", "commit2": commit,
              "out": "margins.md"} | changes
    return [word for key, value in chosen.items() for word in (f"--{key}", value)]


def table_line(text, row, corner):
    lines = [line for line in text.splitlines() if line.startswith(f"| {row} | {corner} |")]
    assert len(lines) == 1, f"{row} at {corner}: {lines}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


@pytest.fixture
def made(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return make_project(tmp_path)


# --- known answers ---

def test_max_row_known_answer(made):
    assert margins.main(arguments(made)) == 0
    text = Path("margins.md").read_text()
    # tt: worst 3.4 at 125 C (0.1 GHz under 3.5: +2.857 %); wire = 2: 3.45 at -40 C (+1.429 %).
    assert table_line(text, "range_low", "tt") == ["range_low", "tt", "≤ 3.5 GHz", "3.4 (rscale=0.8 temp=125)", "+2.857 %",
                                                   "3.45 (rscale=0.8 temp=-40)", "+1.429 %", "−1.429 pts"]


def test_min_row_known_answer(made):
    assert margins.main(arguments(made)) == 0
    text = Path("margins.md").read_text()
    # tt: worst 4.95 (0.45 GHz over 4.5: +10 %); wire = 2: 4.86 (+8 %).
    assert table_line(text, "range_high", "tt")[3:] == ["4.95 (rscale=0.8 temp=-40)", "+10 %", "4.86 (rscale=0.8 temp=-40)", "+8 %", "−2 pts"]


def test_two_sided_row_known_answer(made):
    assert margins.main(arguments(made)) == 0
    text = Path("margins.md").read_text()
    # wire = 1: 12.35 is 0.65 under 13 (+5 % of 13), nearer than 8.4 is to 7; wire = 2: 7.7 is 0.7 over 7 (+10 % of 7).
    assert table_line(text, "bandwidth", "ss")[2:] == ["7 to 13 MHz", "12.35", "+5 %", "7.7", "+10 %", "+5 pts"]
    assert "| bandwidth | tt |" not in text  # the row applies at ss alone


def test_zero_bound_is_room_in_the_unit(made):
    assert margins.main(arguments(made)) == 0
    text = Path("margins.md").read_text()
    assert table_line(text, "osc_nonstart", "tt")[4:] == ["+0 (bound 0)", "1 (rscale=0.8 temp=-40)", "−1 (bound 0) (missed)", "−1"]
    assert table_line(text, "osc_nonstart", "tt")[3] == "0 (rscale=0.8 temp=-40)"


def test_header_names_both_runs(made):
    assert margins.main(arguments(made)) == 0
    text = Path("margins.md").read_text()
    assert text.startswith("<!-- Generated by doc/margins.py")
    assert "Generated by `doc/margins.py` from two sign-off runs" in text
    assert f"Worst, wire = 1: j, {made[:10]}, " in text and f"Worst, wire = 2: j_wire2, {made[:10]}, " in text
    assert f"{made} (2 inputs matched; 1 built or outside git, not checked)" in text
    assert "logic_bench: not analog" in text and "| logic_bench |" not in text


# --- the worst, whichever comes first ---

@pytest.mark.parametrize("limits, low, high, worse", [
    ({"max": 3.5}, 3.1, 3.4, 3.4),
    ({"min": 4.5}, 4.6, 5.0, 4.6),
    ({"min": 7.0, "max": 13.0}, 8.4, 12.35, 12.35),
    ({"min": 7.0, "max": 13.0}, 7.5, 11.0, 7.5),
])
def test_worst_in_both_orders(limits, low, high, worse):
    row = margins.Row("r", "b.f", **limits)
    ones = [margins.Value(low, (), "tt"), margins.Value(high, (), "tt")]
    assert margins.worst(row, ones).value == worse
    assert margins.worst(row, ones[::-1]).value == worse


def test_share_signs():
    assert margins.share(margins.Row("r", "b.f", max=3.5), 3.85) == pytest.approx(-0.1)
    assert margins.share(margins.Row("r", "b.f", min=-35.0), -31.5) == pytest.approx(0.1)
    assert margins.share(margins.Row("r", "b.f", max=0), 0.0) is None


# --- a row missing at one wire load ---

def test_row_missing_at_one_wire_load_is_reported(made):
    assert margins.main(arguments(made)) == 0
    text = Path("margins.md").read_text()
    # Not measured in the wire = 2 run: the reason is report.json's.
    line = table_line(text, "cold_start", "ss")
    assert line[3:5] == ["1.6", "+20 %"]
    assert line[5] == "missing: not measured (made-up: the loop did not lock)" and line[7] == "n/a"
    # Measured at one corner and not at another.
    line = table_line(text, "range_high", "ss")
    assert line[3:5] == ["4.6 (rscale=0.8 temp=-40)", "+2.222 %"]
    assert line[5] == "missing: not measured (no value at this corner)" and line[7] == "n/a"
    # Not a row of the wire = 2 limits.
    line = table_line(text, "lock_tt", "tt")
    assert line[3:5] == ["1.5", "+92.5 %"] and line[5] == "missing: no row lock_tt in signoff/j_wire2.toml"
    # The project's row at a corner that the wire = 2 run has no value at.
    assert table_line(text, "osc_nonstart", "ss")[5] == "missing: not measured (no value at this corner)"


def test_fewer_conditions_are_said(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    short = WIRE2.replace("range_low,ss rscale=1.2 temp=125,3.0,GHz,configured\n", "")
    commit = make_project(tmp_path, wire2=short)
    assert margins.main(arguments(commit)) == 0
    assert table_line(Path("margins.md").read_text(), "range_low", "ss")[5] == "3.1 (rscale=0.8 temp=-40), only 3 of 4 conditions"


# --- garbled inputs fail ---

@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("range_low,tt rscale=0.8 temp=125,3.4,", "range_low,tt rscale=0.8 temp=125,3.4 GHz,"), "is not a number"),
    (lambda text: text.replace("range_low,tt rscale=0.8 temp=125,3.4,", "range_low,tt rscale=0.8 temp=125,nan,"), "is not finite"),
    (lambda text: text.replace(",configured\n", "\n").replace(",netlist\n", "\n"), "the header is"),
    (lambda text: text.replace("row,where,value,unit,netlist\n", "row,where,value,netlist\n").replace(",GHz,", ","), "the header is"),
    (lambda text: text + "range_mid,tt rscale=0.8 temp=-40,4.0,GHz,configured\n", "is not a row of"),
    (lambda text: text.replace("bandwidth,ss,8.4,", "bandwidth,tt,8.4,"), "applies only at ss"),
    (lambda text: text.replace("range_low,tt rscale=0.8 temp=125,3.4,GHz", "range_low,tt rscale=0.8 temp=125,3.4,MHz"), "the row's unit"),
    (lambda text: text.replace("range_low,tt rscale=0.8 temp=125,", "range_low,tt temp=125,"), "does not give range_low's conditions"),
    (lambda text: text.replace("range_low,tt rscale=0.8 temp=125,", "range_low,tt rscale=0.8 temp=85,"), "is not one of"),
    (lambda text: text.replace("range_low,tt rscale=0.8 temp=125,3.4,", "range_low,tt rscale=0.8 temp=125,3.41,"), "its figure spec.range_low"),
])
def test_garbled_values_fail(tmp_path, monkeypatch, capsys, change, words):
    monkeypatch.chdir(tmp_path)
    commit = make_project(tmp_path, wire1=change(WIRE1))
    assert margins.main(arguments(commit)) == 2
    assert words in capsys.readouterr().err
    assert not Path("margins.md").exists()


def test_report_of_another_configuration_fails(made, capsys):
    assert margins.main(arguments(made, run2="build/signoff/j")) == 2
    assert "is a run of 'j', not of 'j_wire2'" in capsys.readouterr().err


def test_wrong_commit_fails(made, capsys):
    Path("signoff/j.toml").write_text(Path("signoff/j.toml").read_text() + "# changed after the run\n")
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-qam", "later"], check=True)
    later = subprocess.run(["git", "rev-parse", "HEAD"], check=True, capture_output=True, text=True).stdout.strip()
    assert margins.main(arguments(made, commit1=later)) == 2
    assert "the run read signoff/j.toml as it is not at commit" in capsys.readouterr().err


def test_missing_report_fails(made, capsys):
    Path("build/signoff/j_wire2/report.json").unlink()
    assert margins.main(arguments(made)) == 2
    assert "report.json" in capsys.readouterr().err


def test_configuration_without_its_locked_limits_fails(made, capsys):
    assert margins.main(arguments(made, limits2="signoff/j.limits.toml")) == 2
    assert "does not include the locked limits" in capsys.readouterr().err


def test_missed_row_has_negative_margin(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    over = WIRE2.replace("range_low,tt rscale=0.8 temp=-40,3.45,", "range_low,tt rscale=0.8 temp=-40,3.6,")
    commit = make_project(tmp_path, wire2=over, figures2=FIGURES2 | {"spec.range_low": 3.6})
    assert margins.main(arguments(commit)) == 0
    # 3.6 is 0.1 GHz over 3.5: -2.857 % of the limit, 5.714 points below wire = 1's +2.857 %.
    assert table_line(Path("margins.md").read_text(), "range_low", "tt")[5:] == ["3.6 (rscale=0.8 temp=-40)", "−2.857 % (missed)", "−5.714 pts"]
