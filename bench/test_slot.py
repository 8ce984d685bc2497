"""Tests of bench/lib/slot.sh (at most N of the benches' short ngspice runs at once) and jarlo::bulk_prefix."""
import os
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SLOT = os.path.join(HERE, "lib", "slot.sh")
JARLO = os.path.join(HERE, "lib", "jarlo.tcl")

pytestmark = pytest.mark.skipif(shutil.which("flock") is None, reason="flock (util-linux) is not installed")


def most_at_once(tmp_path, n, jobs=6, secs=0.4):
    """Start `jobs` runs of `secs` each through N slots; return the most that ran at once (from their logs)."""
    procs = []
    for i in range(jobs):
        log = tmp_path / f"log{i}"
        cmd = f"echo start $(date +%s.%N) > {log}; sleep {secs}; echo end $(date +%s.%N) >> {log}"
        procs.append(subprocess.Popen(["sh", SLOT, str(tmp_path / "slots"), str(n), "sh", "-c", cmd]))
    assert all(p.wait(timeout=60) == 0 for p in procs)
    events = []
    for i in range(jobs):
        for line in (tmp_path / f"log{i}").read_text().split("\n"):
            if line:
                kind, t = line.split()
                events.append((float(t), 1 if kind == "start" else -1))
    assert len(events) == 2 * jobs
    # an end and a start at the same instant: the end first
    events.sort(key=lambda e: (e[0], e[1]))
    level = most = 0
    for _, d in events:
        level += d
        most = max(most, level)
    return most


def test_at_most_n_at_once(tmp_path):
    # both orders of unequal slot counts: 2 then 3, and 3 then 2, each in a fresh folder
    (tmp_path / "a").mkdir(); (tmp_path / "b").mkdir(); (tmp_path / "c").mkdir(); (tmp_path / "d").mkdir()
    assert most_at_once(tmp_path / "a", 2) == 2
    assert most_at_once(tmp_path / "b", 3) == 3
    assert most_at_once(tmp_path / "c", 3) == 3
    assert most_at_once(tmp_path / "d", 2) == 2


def test_exit_status_passes_through(tmp_path):
    for rc in (0, 1, 3):
        r = subprocess.run(["sh", SLOT, str(tmp_path / "s"), "2", "sh", "-c", f"exit {rc}"])
        assert r.returncode == rc
    # the slot is free again after a run that failed
    r = subprocess.run(["sh", SLOT, str(tmp_path / "s"), "1", "true"], timeout=10)
    assert r.returncode == 0


@pytest.mark.parametrize("args", [["x", "true"], ["0", "true"], ["-1", "true"], ["2"], []])
def test_garbled_arguments_fail(tmp_path, args):
    r = subprocess.run(["sh", SLOT, str(tmp_path / "s")] + args, capture_output=True, text=True)
    assert r.returncode == 2 and "slot.sh" in r.stderr


def tcl(tmp_path, body, env_extra):
    # a script file, not standard input: tclsh exits 0 after an error in a script read from standard input
    script = tmp_path / "t.tcl"
    script.write_text(f"source {{{JARLO}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=dict(os.environ, **env_extra))


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")
def test_bulk_prefix(tmp_path):
    r = tcl(tmp_path, "puts [jarlo::bulk_prefix]", {"JARLO_SLOTS": "3"})
    assert r.returncode == 0, r.stderr
    words = r.stdout.split()
    assert words[:3] == ["nice", "-n", "19"] and words[-1] == "3" and words[-2].endswith(os.path.join("build", "slots"))
    # without JARLO_SLOTS: the online cores, whatever OMP_NUM_THREADS says (the sign-off tool sets it to 1)
    env = {k: v for k, v in os.environ.items() if k != "JARLO_SLOTS"}
    script = tmp_path / "n.tcl"
    script.write_text(f"source {{{JARLO}}}\nputs [lindex [jarlo::bulk_prefix] end]\n")
    r = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=dict(env, OMP_NUM_THREADS="1"))
    assert r.returncode == 0 and int(r.stdout) == os.cpu_count()
    for bad in ("abc", "0", "2.5"):
        r = tcl(tmp_path, "puts [jarlo::bulk_prefix]", {"JARLO_SLOTS": bad})
        assert r.returncode != 0 and "not a whole number" in r.stderr
