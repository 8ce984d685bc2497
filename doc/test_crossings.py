"""Crossings record tests"""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import crossings  # noqa: E402

MET = """\
cpblk ff temp=125.0 vdd=0.665 rscale=0.8 cscale=0.8: iu_ua=2.8867, bit_err_lsb=0.33, code_err_pct=0.798
row cp_bit_weight, met on the schematic: 0.33 LSB (at most 0.5) at ff temp=125.0 vdd=0.665 rscale=0.8 cscale=0.8
row cp_code_current, met on the schematic: 0.798 % (at most 2) at ff temp=125.0 vdd=0.665 rscale=0.8 cscale=0.8
Not a sign-off. Schematic of jarlo_cp; runs in build/signoff/jarlo_crossings.sim.cpblk/spec
"""

ROWS = [
    {"name": "cp_bit_weight", "figure": "cpblk.bit_err_lsb", "max": 0.5},
    {"name": "cp_code_current", "figure": "cpblk.code_err_pct", "max": 2},
    {"name": "start_seed_nonstart", "figure": "start.seed_nonstart", "max": 0, "corners": ["ss"]},
    {"name": "start_nonstart", "figure": "start.nonstart", "max": 0, "corners": ["ss", "ff"]},
    {"name": "filt_extra", "figure": "filt.extra", "max": 1, "stretch": True},
]


def test_met_known_answer():
    outcome = crossings.parse(MET, "cpblk")
    assert outcome.points == [("ff temp=125.0 vdd=0.665 rscale=0.8 cscale=0.8",
                               "iu_ua=2.8867, bit_err_lsb=0.33, code_err_pct=0.798", True)]
    assert outcome.rows["cp_code_current"][0] == "met"
    assert crossings.shown(*outcome.rows["cp_bit_weight"]) == "0.33 LSB (at most 0.5), met"
    assert crossings.verdict(outcome, ["cp_bit_weight", "cp_code_current"]) == "met"


def test_two_sided_limit_is_kept_whole():
    detail = "10.3597 MHz (at least 7, at most 13) at ss cscale=1.2 rscale=1.2 temp=-40.0 vdd=0.665"
    assert crossings.shown("met", detail) == "10.3597 MHz (at least 7, at most 13), met"


@pytest.mark.parametrize("first, second", [("met", "missed"), ("missed", "met")])
def test_one_missed_row_misses_in_either_order(first, second):
    text = MET.replace("cp_bit_weight, met", f"cp_bit_weight, {first}").replace("cp_code_current, met", f"cp_code_current, {second}")
    outcome = crossings.parse(text, "cpblk")
    assert crossings.verdict(outcome, ["cp_bit_weight", "cp_code_current"]) == "missed"


def test_failed_run_stops():
    text = MET.replace("iu_ua=2.8867, bit_err_lsb=0.33, code_err_pct=0.798",
                       "the command of bench cpblk exited with 1: ngspice aborted; see x")
    outcome = crossings.parse(text, "cpblk")
    assert crossings.verdict(outcome, ["cp_bit_weight"]) == "stopped"


def test_truncated_figures_still_read():
    text = MET.replace("code_err_pct=0.798", "code_err_pct=0.798 and 12 more")
    assert crossings.parse(text, "cpblk").points[0][2]


def test_unmeasured_row_is_not_a_miss():
    text = MET.replace("row cp_code_current, met on the schematic: 0.798 % (at most 2) at ff temp=125.0 vdd=0.665 rscale=0.8 cscale=0.8",
                       "row cp_code_current, not measured: 1 of 1 runs gave no value: at ff, no line 'x = number' was printed")
    outcome = crossings.parse(text, "cpblk")
    assert crossings.shown(*outcome.rows["cp_code_current"]) == "not measured (no figure at this point)"
    assert crossings.verdict(outcome, ["cp_bit_weight", "cp_code_current"]) == "met"


def test_rows_of_other_corners_are_not_judged():
    assert crossings.judged_rows(ROWS, "start", "ff") == ["start_nonstart"]
    assert crossings.judged_rows(ROWS, "start", "ss") == ["start_seed_nonstart", "start_nonstart"]
    assert crossings.judged_rows(ROWS, "filt", "tt") == []


def test_command_sets_every_condition():
    case = crossings.Case("x", "ss", -40, 0.665, 1.2, 1.2, "")
    assert crossings.command("filt", case) == [
        "signoff", "sim", "sweeps/jarlo_crossings.toml", "filt", "--corner", "ss", "--at", "temp=-40",
        "--at", "vdd=0.665", "--at", "rscale=1.2", "--at", "cscale=1.2"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Not a sign-off.", "Not a"),
    lambda text: text.replace("met on the schematic: 0.33", "met 0.33"),
    lambda text: text.replace("cpblk ff", "pfdblk ff"),
    lambda text: text + "row cp_bit_weight, met: 0.1 LSB (at most 0.5) at ff\n",
    lambda text: "SIGNOFF ERROR: there is no bench cpblk\n" + text,
    lambda text: "",
])
def test_garbled_output_fails(change):
    with pytest.raises(crossings.Garbled):
        crossings.parse(change(MET), "cpblk")


def test_missing_judged_row_fails():
    outcome = crossings.parse(MET, "cpblk")
    with pytest.raises(crossings.Garbled):
        crossings.verdict(outcome, ["cp_bit_weight", "cp_compliance"])


def test_render_needs_every_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BENCHES", [("cpblk", "Charge pump", "jarlo_cp")])
    case = crossings.CASES[1]
    monkeypatch.setattr(crossings, "CASES", [case])
    with pytest.raises(crossings.Garbled):
        crossings.render(tmp_path, ROWS)

    # Render one case from a made-up run
    (tmp_path / f"cpblk-{case.name}.log").write_text(MET)
    meta = {"command": " ".join(crossings.command("cpblk", case)), "commit": "HEAD", "rc": 0,
            "date": "2026-12-23 09:00 UTC", "cpu_s": 12.3, "wall_s": 20.0}
    (tmp_path / f"cpblk-{case.name}.json").write_text(json.dumps(meta))
    text = crossings.render(tmp_path, ROWS)
    assert "| Charge pump | cpblk | met (12 CPU s) |" in text
    assert "| cp_code_current | 0.798 % (at most 2), met |" in text
    assert "stand in signoff/pending" not in text

    # Name a missed row under the verdicts
    (tmp_path / f"cpblk-{case.name}.log").write_text(MET.replace("cp_code_current, met", "cp_code_current, missed"))
    text = crossings.render(tmp_path, ROWS)
    assert "| Charge pump | cpblk | missed (12 CPU s) |" in text
    assert f"- Charge pump (cpblk) at {case.name}: row cp_code_current, 0.798 % (at most 2), missed" in text
