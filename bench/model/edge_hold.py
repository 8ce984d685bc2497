#!/usr/bin/env python3
"""The held state of an edge-noise deck of the model bench (bench/model/model.tcl, section 5).

An edge-noise deck measures one gate of the divider's or the detector's path: `.noise` of its output at its
switching point, its switching input swept for the 50 % point of the output. The rest of the divider, the
detector and the pump is not swept: during the edge it keeps the state it has at that instant. A DC solution
of the whole circuit at a mid-level clock is not that state: every TSPC stage clocked by the swept net sees
the clock at mid-level, its dynamic nodes have nothing holding them (both clocked devices in weak inversion
at ss -40 C), and ngspice finds no operating point (notes/failures.md, whole loop, model). So the deck holds
each node outside the stage and its load at its value in the edge transient at the instant the stage's
output crosses 50 %, as the charge on it holds it during the edge; the free nodes start from their values
at that instant (`.nodeset`). A top-level subcircuit instance none of whose nodes is free (the pump in
every deck but the detector's output stages', the detector in the divider's) is left out: with every node
held by an ideal source it adds nothing to the free nodes' operating point or noise, and the pump held so
makes ngspice's gmin stepping fail at ss -40 C.

Free nodes (solved by the deck): the stage's output; the nodes reached from it through a transistor's
channel or a resistor, two steps deep (its own pull-up and pull-down stacks), not through a node a source
drives; the drain and source nodes of every transistor whose gate is the output (its load, so that the
load's Miller charge moves as it does during the edge). Every other node of the circuit that the
transient saved is held by a voltage source at its value at that instant.

Input: the deck as written so far (its `.include` files give the subcircuits; its top-level `V` sources
give the driven nodes), the transient's binary raw file (ngspice `write`), the instant, the output node.
Output: the deck as given, each left-out instance's lines made comments, then the `Vhold...` sources (the
nodes of what stays) and one `.nodeset` line. Any file or line this script cannot read fails it (exit
status 2); it prints nothing then.
Run: python3 bench/model/edge_hold.py DECK --raw FILE --time T --out NODE
"""

import argparse
import os
import re
import sys

import numpy as np


class HoldError(Exception):
    """A deck, netlist or raw file from which the held state cannot be made."""


# ---------------------------------------------------------------------------------------------------------
# ngspice binary raw file

def read_raw(path):
    """(names, types, data) of a real ngspice binary raw file of one plot; data has one row a point."""
    try:
        with open(path, 'rb') as fh:
            blob = fh.read()
    except OSError as err:
        raise HoldError(f"{path}: cannot read: {err}") from None
    mark = blob.find(b'Binary:\n')
    if mark < 0:
        raise HoldError(f"{path}: no 'Binary:' line (not a binary raw file, or cut while written)")
    try:
        head = blob[:mark].decode('ascii')
    except UnicodeDecodeError:
        raise HoldError(f"{path}: the header is not text") from None
    lines = head.split('\n')
    fields = {}
    var_at = None
    for i, ln in enumerate(lines):
        if ln.startswith('Variables:'):
            var_at = i
            break
        if ':' in ln:
            k, v = ln.split(':', 1)
            fields[k.strip()] = v.strip()
    if var_at is None:
        raise HoldError(f"{path}: no 'Variables:' line")
    if 'complex' in fields.get('Flags', '') or 'real' not in fields.get('Flags', ''):
        raise HoldError(f"{path}: flags '{fields.get('Flags', '')}': a real (transient) plot is expected")
    try:
        nvar = int(fields['No. Variables'])
        npt = int(fields['No. Points'])
    except (KeyError, ValueError):
        raise HoldError(f"{path}: no readable 'No. Variables' and 'No. Points'") from None
    if nvar < 2 or npt < 2:
        raise HoldError(f"{path}: {nvar} variables and {npt} points: a waveform needs time, a vector and "
                        f"two points")
    names, types = [], []
    for ln in lines[var_at + 1:]:
        if not ln.strip():
            continue
        tok = ln.split()
        if len(tok) < 3 or not tok[0].isdigit() or int(tok[0]) != len(names):
            raise HoldError(f"{path}: variable line '{ln.strip()}' is not 'index name type' in order")
        names.append(tok[1].lower())
        types.append(tok[2].lower())
    if len(names) != nvar:
        raise HoldError(f"{path}: {len(names)} variable lines, the header says {nvar}")
    if types[0] != 'time':
        raise HoldError(f"{path}: the first variable is {names[0]} ({types[0]}), not time")
    body = blob[mark + len(b'Binary:\n'):]
    if len(body) != 8 * nvar * npt:
        raise HoldError(f"{path}: {len(body)} bytes of data, {8 * nvar * npt} expected "
                        f"({npt} points of {nvar} doubles): truncated or garbled")
    data = np.frombuffer(body, dtype='<f8').reshape(npt, nvar)
    if not np.isfinite(data).all():
        raise HoldError(f"{path}: NaN or inf in the data (the simulation diverged)")
    if (np.diff(data[:, 0]) <= 0).any():
        raise HoldError(f"{path}: time does not increase strictly")
    return names, types, data


def state_at(names, types, data, t):
    """{node: voltage} of the circuit's nodes at time t (linear between the two points around it). Node
    voltages only; device-internal nodes (a '#' in the name) are not circuit nodes and are left out."""
    time = data[:, 0]
    if not (time[0] <= t <= time[-1]):
        raise HoldError(f"time {t:g} s is outside the transient ({time[0]:g} to {time[-1]:g} s)")
    out = {}
    for j, (n, ty) in enumerate(zip(names, types)):
        if ty != 'voltage' or '#' in n:
            continue
        m = re.fullmatch(r'v\((.+)\)', n)
        node = m.group(1) if m else n
        out[node] = float(np.interp(t, time, data[:, j]))
    if not out:
        raise HoldError("the raw file holds no node voltage")
    return out


# ---------------------------------------------------------------------------------------------------------
# Netlist

def _logical_lines(text):
    out = []
    for ln in text.split('\n'):
        s = ln.strip()
        if not s or s.startswith('*'):
            continue
        if s.startswith('+'):
            if not out:
                raise HoldError(f"a continuation line with nothing before it: '{s}'")
            out[-1] += ' ' + s[1:]
        else:
            out.append(s)
    return out


def _deck_lines(text):
    """The deck's lines as written (continuations kept on their own lines), without a trailing blank."""
    return text.rstrip('\n').split('\n')


def read_subckts(texts):
    """{name: (ports, element lines)} of every .subckt in the texts."""
    subs = {}
    for text in texts:
        cur = None
        for ln in _logical_lines(text):
            low = ln.lower()
            tok = low.split()
            if tok[0] == '.subckt':
                if cur is not None:
                    raise HoldError(f".subckt {tok[1] if len(tok) > 1 else '?'} inside .subckt {cur[0]}")
                if len(tok) < 2:
                    raise HoldError(f"'{ln}': a .subckt line without a name")
                ports = [t for t in tok[2:] if '=' not in t]
                cur = (tok[1], ports, [])
            elif tok[0] == '.ends':
                if cur is None:
                    raise HoldError(".ends without .subckt")
                subs[cur[0]] = (cur[1], cur[2])
                cur = None
            elif cur is not None and not low.startswith('.'):
                cur[2].append(low)
        if cur is not None:
            raise HoldError(f".subckt {cur[0]} has no .ends")
    return subs


def _element(line):
    """(kind, nodes, subckt) of an element line: transistors N/M (drain gate source bulk), two-terminal
    R C L V I, subcircuit X."""
    tok = line.split()
    k = tok[0][0]
    if k in 'nm':
        if len(tok) < 6:
            raise HoldError(f"'{line}': a transistor needs drain, gate, source, bulk and a model")
        return 'q', tok[1:5], None
    if k in 'rclvi':
        if len(tok) < 3:
            raise HoldError(f"'{line}': a two-terminal element needs two nodes")
        return k, tok[1:3], None
    if k == 'x':
        pos = [t for t in tok[1:] if '=' not in t]
        if len(pos) < 2:
            raise HoldError(f"'{line}': a subcircuit instance needs nodes and a subcircuit name")
        return 'x', pos[:-1], pos[-1]
    raise HoldError(f"'{line}': element kind '{tok[0][0]}' is not known to the edge-deck hold")


def flatten(top_lines, subs, owners=None):
    """Transistors [(d, g, s)], resistors [(a, b)] and driven nodes (top-level V sources) of the deck,
    with ngspice's flat node names (instance path, dot, local name). With a dict `owners`, the nodes that
    the elements of each top-level subcircuit instance touch are added to owners[instance]."""
    quads, res, driven = [], [], set()

    def walk(lines, path, portmap, depth):
        if depth > 20:
            raise HoldError("subcircuits nested more than 20 deep")
        for ln in lines:
            kind, nodes, sub = _element(ln)
            name = ln.split()[0]

            def flat(n):
                if n in ('0', 'gnd'):
                    return '0'
                if n in portmap:
                    return portmap[n]
                return f"{path}.{n}" if path else n
            fn = [flat(n) for n in nodes]
            if owners is not None and path:
                owners.setdefault(path.split('.')[0], set()).update(fn)
            if kind == 'q':
                quads.append((fn[0], fn[1], fn[2]))
            elif kind == 'r':
                res.append((fn[0], fn[1]))
            elif kind == 'v' and not path:
                driven.update(n for n in fn if n != '0')
            elif kind in 'vi':
                res.append((fn[0], fn[1]))
            elif kind == 'x':
                if sub not in subs:
                    raise HoldError(f"'{ln}': no subcircuit {sub} in the deck's include files")
                ports, body = subs[sub]
                if len(ports) != len(fn):
                    raise HoldError(f"'{ln}': {len(fn)} nodes for the {len(ports)} ports of {sub}")
                walk(body, f"{path}.{name}" if path else name, dict(zip(ports, fn)), depth + 1)

    walk(top_lines, '', {}, 0)
    return quads, res, driven


def free_nodes(out, quads, res, driven):
    """The nodes the deck solves (see the module's header)."""
    fixed = set(driven) | {'0'}
    if out in fixed:
        raise HoldError(f"the output {out} is driven by a source")
    chan = {}
    for d, _, s in quads:
        chan.setdefault(d, set()).add(s)
        chan.setdefault(s, set()).add(d)
    for a, b in res:
        chan.setdefault(a, set()).add(b)
        chan.setdefault(b, set()).add(a)
    if out not in chan and not any(g == out for _, g, _ in quads):
        raise HoldError(f"the output {out} is on no device of the deck")
    free = {out}
    front = {out}
    for _ in range(2):
        nxt = set()
        for n in front:
            nxt |= {m for m in chan.get(n, ()) if m not in fixed and m not in free}
        free |= nxt
        front = nxt
    for d, g, s in quads:
        if g == out:
            free |= {x for x in (d, s) if x not in fixed}
    return free


def hold_lines(deck_path, raw_path, t, out):
    try:
        with open(deck_path) as fh:
            deck = fh.read()
    except OSError as err:
        raise HoldError(f"{deck_path}: cannot read: {err}") from None
    top, texts = [], []
    for ln in _logical_lines(deck):
        low = ln.lower()
        if low.startswith('.include'):
            inc = ln.split(None, 1)[1].strip().strip('"\'')
            try:
                with open(inc) as fh:
                    texts.append(fh.read())
            except OSError as err:
                raise HoldError(f"{deck_path}: include {inc}: {err}") from None
        elif not low.startswith('.'):
            top.append(low)
    if not top:
        raise HoldError(f"{deck_path}: no elements")
    owners = {}
    quads, res, driven = flatten(top, read_subckts(texts), owners)
    out = out.lower()
    free = free_nodes(out, quads, res, driven)
    # a top-level instance none of whose nodes is free is left out: every node of it held by an ideal source,
    # it adds nothing to the free nodes' operating point or noise (and the pump's devices held so make
    # ngspice's gmin stepping fail at ss -40 C)
    drop = sorted(x for x, ns in owners.items() if not ns & free)
    state = state_at(*read_raw(raw_path), t)
    missing = sorted(n for n in free if n not in state)
    if missing:
        raise HoldError(f"{raw_path}: no voltage of the free node(s) {', '.join(missing)}")
    # the nodes of what stays: the kept instances' and the top-level elements'
    nets = set()
    for x, ns in owners.items():
        if x not in drop:
            nets |= ns
    for ln in top:
        if ln[0] != 'x':
            nets.update(_element(ln)[1])
    held = sorted(n for n in state if n in nets and n not in free and n not in driven and n != '0')
    lines = []
    dropping = False
    for ln in _deck_lines(deck):
        s = ln.strip()
        if s.startswith('+'):
            lines.append(f"* {ln}" if dropping else ln)
            continue
        dropping = bool(s) and s.split()[0].lower() in drop
        lines.append(f"* {ln}  (left out: every node held)" if dropping else ln)
    lines.append(f"* held at the transient's state at {t:.6g} s (bench/model/edge_hold.py): {len(held)} nodes "
                 f"held, {len(free)} free; left out: {' '.join(drop) if drop else 'nothing'}")
    lines += [f"Vhold{k} {n} 0 DC {state[n]:.6f}" for k, n in enumerate(held)]
    lines.append(".nodeset " + ' '.join(f"v({n})={state[n]:.6f}" for n in sorted(free)))
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog='edge_hold.py', description=__doc__.split('\n')[0])
    ap.add_argument('deck')
    ap.add_argument('--raw', required=True)
    ap.add_argument('--time', type=float, required=True)
    ap.add_argument('--out', required=True)
    args = ap.parse_args(argv)
    try:
        lines = hold_lines(args.deck, args.raw, args.time, args.out)
    except HoldError as err:
        print(f"edge_hold.py: error: {err}", file=sys.stderr)
        return 2
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
