"""Tests of bench/model/edge_hold.py, the held state of the model bench's edge-noise decks: known answers
(a raw file of known values, one written by ngspice from a known ramp, the free and held nodes of a small
netlist worked out by hand), both orders of unequal values, and garbled inputs that must fail.
Run: python3 -m pytest -q bench"""

import os
import re
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import edge_hold as eh  # noqa: E402


def raw_bytes(names, types, rows, flags='real', nvar=None, npt=None, cut=0):
    nvar = len(names) if nvar is None else nvar
    npt = len(rows) if npt is None else npt
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {nvar}", f"No. Points: {npt}", "Variables:"]
    head += [f"\t{i}\t{n}\t{t}" for i, (n, t) in enumerate(zip(names, types))]
    body = b''.join(struct.pack('<' + 'd' * len(r), *r) for r in rows)
    if cut:
        body = body[:-cut]
    return ('\n'.join(head) + '\nBinary:\n').encode('ascii') + body


NAMES = ['time', 'v(a)', 'v(x1.b)', 'v(n.x1.n1#di)', 'i(v1)']
TYPES = ['time', 'voltage', 'voltage', 'voltage', 'current']
ROWS = [(0.0, 0.0, 0.7, 0.3, 1e-6), (1e-9, 0.6, 0.1, 0.3, 2e-6), (2e-9, 0.2, 0.5, 0.3, 3e-6)]


def write(tmp_path, blob, name='t.raw'):
    p = tmp_path / name
    p.write_bytes(blob)
    return str(p)


# ---------------------------------------------------------------------------------------------------------
# Raw file

def test_raw_known_answer(tmp_path):
    p = write(tmp_path, raw_bytes(NAMES, TYPES, ROWS))
    names, types, data = eh.read_raw(p)
    assert names == NAMES and data.shape == (3, 5)
    s = eh.state_at(names, types, data, 0.5e-9)
    # node voltages only: the device-internal node and the current are left out
    assert set(s) == {'a', 'x1.b'}
    assert s['a'] == pytest.approx(0.3) and s['x1.b'] == pytest.approx(0.4)
    # at a point exactly
    assert eh.state_at(names, types, data, 1e-9)['a'] == pytest.approx(0.6)


def test_raw_both_orders(tmp_path):
    # a rising and a falling segment (a: 0 -> 0.6 -> 0.2; x1.b: 0.7 -> 0.1 -> 0.5)
    names, types, data = eh.read_raw(write(tmp_path, raw_bytes(NAMES, TYPES, ROWS)))
    s1 = eh.state_at(names, types, data, 0.25e-9)
    s2 = eh.state_at(names, types, data, 1.75e-9)
    assert s1['a'] == pytest.approx(0.15) and s2['a'] == pytest.approx(0.3)
    assert s1['x1.b'] == pytest.approx(0.55) and s2['x1.b'] == pytest.approx(0.4)


def test_raw_garbled(tmp_path):
    cases = [
        (raw_bytes(NAMES, TYPES, ROWS, cut=8), "truncated or garbled"),
        (raw_bytes(NAMES, TYPES, ROWS).replace(b'Binary:\n', b'Values:\n'), "no 'Binary:'"),
        (raw_bytes(NAMES, TYPES, ROWS, flags='complex'), "real (transient)"),
        (raw_bytes(NAMES, TYPES, ROWS, nvar=6), "variable lines"),
        (raw_bytes(NAMES, TYPES, [ROWS[0], ROWS[2], ROWS[1]]), "does not increase"),
        (raw_bytes(NAMES, TYPES, [ROWS[0], (1e-9, float('nan'), 0, 0, 0), ROWS[2]]), "NaN"),
        (raw_bytes(['v(a)', 'time'] + NAMES[2:], ['voltage', 'time'] + TYPES[2:], ROWS), "not time"),
        (raw_bytes(NAMES, TYPES, ROWS[:1]), "two points"),
        (b'', "no 'Binary:'"),
    ]
    for i, (blob, what) in enumerate(cases):
        with pytest.raises(eh.HoldError, match=re.escape(what)):
            eh.read_raw(write(tmp_path, blob, f"g{i}.raw"))
    names, types, data = eh.read_raw(write(tmp_path, raw_bytes(NAMES, TYPES, ROWS)))
    with pytest.raises(eh.HoldError, match="outside the transient"):
        eh.state_at(names, types, data, 3e-9)
    with pytest.raises(eh.HoldError, match="outside the transient"):
        eh.state_at(names, types, data, -1e-12)
    with pytest.raises(eh.HoldError, match="cannot read"):
        eh.read_raw(str(tmp_path / "none.raw"))


def test_raw_written_by_ngspice(tmp_path):
    """ngspice's own binary raw: a ramp of 1 V/ns through a subcircuit's divider of two equal resistors."""
    assert shutil.which('ngspice'), "ngspice is not on the PATH: this test cannot run"
    deck = tmp_path / "r.sp"
    deck.write_text("* ramp\nV1 a 0 PWL(0 0 1n 1)\nX1 a b half\n.subckt half i o\nR1 i m 1k\nR2 m 0 1k\n"
                    "R3 m o 1\nC1 o 0 1f\n.ends\n.tran 1p 1n\n.control\nset num_threads=1\nrun\n"
                    "set filetype=binary\nwrite r.raw\n.endc\n.end\n")
    r = subprocess.run(['ngspice', '-b', 'r.sp'], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    s = eh.state_at(*eh.read_raw(str(tmp_path / "r.raw")), 0.5e-9)
    assert s['a'] == pytest.approx(0.5, abs=1e-6)
    assert s['x1.m'] == pytest.approx(0.25, abs=1e-3)


# ---------------------------------------------------------------------------------------------------------
# Netlist: free and held nodes

SUB = """* a two-stage cell
.subckt cell vdd vss in out
* stage 1: clocked pull-up, a two-device pull-down stack
MP1 y in vdd vdd pch l=20n
MN1 y in ya vss nch l=20n
MN2 ya en vss vss nch l=20n
* stage 2: inverter, the load of y
MP2 out y vdd vdd pch l=20n
MN3 out y vss vss nch l=20n
C1 y vss 0.1f
.ends cell
.subckt pair vdd vss in out
X1 vdd vss in mid cell
X2 vdd vss mid out cell
.ends pair
"""


def deck_with(tmp_path, top, sub=SUB):
    inc = tmp_path / "cells.sp"
    inc.write_text(sub)
    d = tmp_path / "deck.sp"
    d.write_text(f"* deck\n.include {inc}\nVdd vdd 0 0.7\nVss vss 0 0\nVen xp.x1.en 0 0.7\n{top}\n"
                 ".options gshunt=1e-10\n")
    return str(d)


def test_free_nodes_known_answer(tmp_path):
    d = deck_with(tmp_path, "Vsw in 0 DC 0\nXp vdd vss in out pair")
    top = [ln.lower() for ln in ["Vdd vdd 0 0.7", "Vss vss 0 0", "Vsw in 0 DC 0", "Xp vdd vss in out pair"]]
    quads, res, driven = eh.flatten(top, eh.read_subckts([SUB]))
    assert driven == {'vdd', 'vss', 'in'}
    # the first cell's y: its own stack (ya), its load (mid: drain of MP2 and MN3 of xp.x1)
    assert eh.free_nodes('xp.x1.y', quads, res, driven) == {'xp.x1.y', 'xp.x1.ya', 'xp.mid'}
    assert d


def test_free_nodes_both_orders(tmp_path):
    # drain and source swapped, and the devices listed in the other order: the same free nodes
    sub2 = SUB.replace("MN1 y in ya vss nch", "MN1 ya in y vss nch").replace(
        "MP2 out y vdd vdd pch l=20n\nMN3 out y vss vss nch l=20n", "MN3 vss y out vss nch l=20n\nMP2 out y vdd vdd pch l=20n")
    a = eh.flatten(["xp vdd vss in out pair"], eh.read_subckts([SUB]))
    b = eh.flatten(["xp vdd vss in out pair"], eh.read_subckts([sub2]))
    assert eh.free_nodes('xp.x1.y', *a[:2], {'vdd', 'vss', 'in'}) == \
        eh.free_nodes('xp.x1.y', *b[:2], {'vdd', 'vss', 'in'})


def test_hold_lines_known_answer(tmp_path):
    d = deck_with(tmp_path, "Vsw in 0 DC 0\nXp vdd vss in out pair")
    names = ['time', 'v(in)', 'v(xp.x1.y)', 'v(xp.x1.ya)', 'v(xp.mid)', 'v(xp.x2.y)', 'v(xp.x2.ya)', 'v(out)',
             'v(vdd)', 'v(n.xp.x1.mn1#di)']
    rows = [(0.0,) + (0.1,) * 9, (1e-9,) + (0.3,) * 9]
    raw = write(tmp_path, raw_bytes(names, ['time'] + ['voltage'] * 9, rows))
    lines = eh.hold_lines(d, raw, 0.5e-9, 'XP.X1.Y')
    held = [ln.split()[1] for ln in lines if ln.startswith('Vhold')]
    # held: every saved node of the circuit outside the free set, not driven, not device-internal
    assert held == ['out', 'xp.x2.y', 'xp.x2.ya']
    assert all(ln.endswith('DC 0.200000') for ln in lines if ln.startswith('Vhold'))
    assert lines[-1] == ".nodeset v(xp.mid)=0.200000 v(xp.x1.y)=0.200000 v(xp.x1.ya)=0.200000"


def test_netlist_garbled(tmp_path):
    subs = eh.read_subckts([SUB])
    with pytest.raises(eh.HoldError, match="ports of cell"):
        eh.flatten(["x1 vdd vss in cell"], subs)
    with pytest.raises(eh.HoldError, match="no subcircuit nosub"):
        eh.flatten(["x1 vdd vss in out nosub"], subs)
    with pytest.raises(eh.HoldError, match="not known"):
        eh.flatten(["q1 a b c qmod"], subs)
    with pytest.raises(eh.HoldError, match="a transistor needs"):
        eh.flatten(["m1 a b c"], subs)
    with pytest.raises(eh.HoldError, match="has no .ends"):
        eh.read_subckts([".subckt a x y\nR1 x y 1k\n"])
    with pytest.raises(eh.HoldError, match=".ends without"):
        eh.read_subckts(["R1 x y 1k\n.ends\n"])
    q, r, dr = eh.flatten(["vsw in 0 0", "xp vdd vss in out pair"], subs)
    with pytest.raises(eh.HoldError, match="driven by a source"):
        eh.free_nodes('in', q, r, dr)
    with pytest.raises(eh.HoldError, match="on no device"):
        eh.free_nodes('nowhere', q, r, dr)
    # a free node the transient did not save
    d = deck_with(tmp_path, "Vsw in 0 DC 0\nXp vdd vss in out pair")
    raw = write(tmp_path, raw_bytes(['time', 'v(xp.x1.y)'], ['time', 'voltage'], [(0.0, 0.1), (1e-9, 0.2)]))
    with pytest.raises(eh.HoldError, match="no voltage of the free node"):
        eh.hold_lines(d, raw, 0.5e-9, 'xp.x1.y')
    # the command line: exit status 2 and nothing on stdout
    assert eh.main([d, '--raw', raw, '--time', '0.5e-9', '--out', 'xp.x1.y']) == 2
    assert eh.main([str(tmp_path / "none.sp"), '--raw', raw, '--time', '0', '--out', 'a']) == 2


def test_instance_left_out(tmp_path):
    # two top-level pairs: Xq's nodes are all held (none free), so its line is made a comment and only the
    # nodes of what stays are held; Xp stays
    d = deck_with(tmp_path, "Vsw in 0 DC 0\nXp vdd vss in out pair\nXq vdd vss out far pair")
    names = ['time', 'v(in)', 'v(xp.x1.y)', 'v(xp.x1.ya)', 'v(xp.mid)', 'v(xp.x2.y)', 'v(xp.x2.ya)', 'v(out)',
             'v(xq.x1.y)', 'v(xq.x1.ya)', 'v(xq.mid)', 'v(xq.x2.y)', 'v(xq.x2.ya)', 'v(far)']
    rows = [(0.0,) + (0.1,) * 13, (1e-9,) + (0.3,) * 13]
    raw = write(tmp_path, raw_bytes(names, ['time'] + ['voltage'] * 13, rows))
    lines = eh.hold_lines(d, raw, 0.5e-9, 'xp.x1.y')
    assert "* Xq vdd vss out far pair  (left out: every node held)" in lines
    assert "Xp vdd vss in out pair" in lines
    held = [ln.split()[1] for ln in lines if ln.startswith('Vhold')]
    assert held == ['out', 'xp.x2.y', 'xp.x2.ya']
    # the other way round: the output in Xq, Xp left out
    lines = eh.hold_lines(d, raw, 0.5e-9, 'xq.x2.y')
    assert "* Xp vdd vss in out pair  (left out: every node held)" in lines
    assert [ln.split()[1] for ln in lines if ln.startswith('Vhold')] == ['out', 'xq.mid', 'xq.x1.y', 'xq.x1.ya']
