#!/usr/bin/env python3
"""Threshold mismatch for Jarlo's quadrature bench: every transistor gets its own BSIM-CMG `delvtrand`.

The specification's mismatch: a threshold offset drawn for every transistor from a normal distribution of
15 mV sigma, from fixed, named seeds; each finger of an m-finger instance is a transistor with its own draw
(the instance may take one draw of 15 mV/sqrt(m), the first-order mean of its fingers' draws, once shown
equal to the expanded form).

This module reads the subcircuits of a deck (the sign-off tool's cells, the SPICE levels above them) and
writes them again for one seed with every transistor instance made unique: each subcircuit that holds a
transistor, at any depth, is copied once for every place it is used, so that each transistor line carries
its own `delvtrand=` (BSIM-CMG's instance parameter "Variability in Vth", which shifts the threshold and
nothing else). Node names keep the hierarchy (`xring.n0` is still `xring.n0`).

Draws. Finger k of the transistor at hierarchical path P (lower case, e.g. `xring.xc1.n1`) under seed S
takes draw k of a NumPy PCG64 generator seeded by SHA-256 of "S/P": the draws depend on the seed's name and
the device's place, not on the order of the netlist, so a device added elsewhere moves nothing.
Modes:
  expanded   an m-finger line becomes m lines of m=1, finger k with draw k (the specification's form);
  collapsed  the line stays one instance of m fingers with the mean of its m finger draws (sigma/sqrt(m));
  none       no draw (the nominal circuit, written through the same code).
The same seed gives the same finger draws in both modes, so a collapsed run and an expanded run of one seed
compare the two forms on the same sample.

Transistors are the lines whose element letter is N (the kit's BSIM-CMG through OSDI; the sign-off tool
writes the kit cells' M lines as N). A line that already sets delvtrand is refused.
"""

import argparse
import hashlib
import re
import sys

import numpy as np

SIGMA_V = 0.015          # the specification: 15 mV one sigma on every transistor


class NetlistError(Exception):
    """A netlist this module cannot read, or a request it cannot honour."""


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped; '$' comments cut."""
    out = []
    for raw in text.split('\n'):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith('*'):
            continue
        if line.startswith('+'):
            if not out:
                raise NetlistError("a continuation line '+' before any line")
            out[-1] += ' ' + line[1:].strip()
            continue
        out.append(line.strip())
    # an inline '$' comment (the kit's coordinates) ends the line: ' $x=0.071 ...'
    return [re.split(r'\s\$', line, maxsplit=1)[0].rstrip() for line in out]


def parse_subckts(text):
    """{name (lower): (name, ports, header params, body lines)} of every .subckt in text."""
    subs = {}
    cur = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == '.subckt':
            if cur is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {cur[0]}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            ports = [w for w in words[2:] if '=' not in w]
            params = [w for w in words[2:] if '=' in w]
            cur = (words[1], ports, params, [])
        elif key == '.ends':
            if cur is None:
                raise NetlistError(".ends without .subckt")
            if cur[0].lower() in subs:
                raise NetlistError(f"subcircuit {cur[0]} is defined twice")
            subs[cur[0].lower()] = cur
            cur = None
        elif cur is not None:
            cur[3].append(line)
    if cur is not None:
        raise NetlistError(f".subckt {cur[0]} has no .ends")
    return subs


def _instance_cell(words):
    """Subcircuit name of an X line: its last word that is not a key=value."""
    plain = [w for w in words[1:] if '=' not in w]
    if not plain:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return plain[-1]


def _fingers(words):
    """Number of fingers (m) of a transistor line; 1 when m is not given."""
    for w in words:
        k, _, v = w.partition('=')
        if k.lower() == 'm' and _:
            try:
                m = float(v)
            except ValueError:
                raise NetlistError(f"{words[0]}: m={v} is not a number") from None
            if m != int(m) or m < 1:
                raise NetlistError(f"{words[0]}: m={v} is not a whole number of fingers")
            return int(m)
    return 1


def finger_draws(seed, path, m, sigma=SIGMA_V):
    """The m finger draws (V) of the transistor at `path` under the seed named `seed`."""
    if not seed or not isinstance(seed, str):
        raise NetlistError("a seed is a non-empty name")
    if m < 1:
        raise NetlistError(f"{path}: {m} fingers")
    h = hashlib.sha256(f"{seed}/{path.lower()}".encode()).digest()
    rng = np.random.Generator(np.random.PCG64(int.from_bytes(h[:16], 'little')))
    return sigma * rng.standard_normal(m)


class Uniquifier:
    """Writes subcircuits again for one seed and mode; see the module's text."""

    def __init__(self, subs, seed, mode, sigma=SIGMA_V):
        if mode not in ('expanded', 'collapsed', 'none'):
            raise NetlistError(f"mode must be expanded, collapsed or none, not {mode!r}")
        if mode != 'none' and not seed:
            raise NetlistError("a mismatch mode needs a seed name")
        self.subs, self.seed, self.mode, self.sigma = subs, seed, mode, sigma
        self.out = []            # subcircuit definitions, children first
        self.plain = set()       # subcircuits written once under their own name (no transistor below)
        self.count = 0
        self.draws = []          # (path, fingers, value written) of every transistor line written
        self._holds = {}

    def holds_transistor(self, name):
        key = name.lower()
        if key not in self._holds:
            if key not in self.subs:
                raise NetlistError(f"subcircuit {name} is not defined")
            self._holds[key] = None          # a cycle would recurse: refuse it below
            found = False
            for line in self.subs[key][3]:
                c = line[0].lower()
                if c == 'n':
                    found = True
                elif c == 'x':
                    child = _instance_cell(line.split())
                    if self._holds.get(child.lower(), False) is None:
                        raise NetlistError(f"subcircuit {name} contains itself through {child}")
                    found |= self.holds_transistor(child)
            self._holds[key] = found
        if self._holds[key] is None:
            raise NetlistError(f"subcircuit {name} contains itself")
        return self._holds[key]

    def device(self, words, path):
        """Lines for one transistor line at `path`."""
        if any(w.lower().startswith('delvtrand=') for w in words):
            raise NetlistError(f"{path} already sets delvtrand")
        m = _fingers(words)
        if self.mode == 'none':
            return [' '.join(words)]
        d = finger_draws(self.seed, path, m, self.sigma)
        if self.mode == 'collapsed':
            self.draws.append((path, m, float(d.mean())))
            return [' '.join(words + [f"delvtrand={d.mean():.6e}"])]
        rest = [w for w in words[1:] if not w.lower().startswith('m=')]
        lines = []
        for k in range(m):
            self.draws.append((f"{path}.f{k}", 1, float(d[k])))
            lines.append(' '.join([f"{words[0]}_f{k}"] + rest + ['m=1', f"delvtrand={d[k]:.6e}"]))
        return lines

    def body(self, lines, prefix):
        """Rewrite body lines whose instances sit under `prefix` ('' at the top level)."""
        out = []
        for line in lines:
            words = line.split()
            c = words[0][0].lower()
            path = f"{prefix}{words[0]}".lower()
            if c == 'n':
                out += self.device(words, path)
            elif c == 'x':
                cell = _instance_cell(words)
                at = max(i for i, w in enumerate(words) if i > 0 and '=' not in w)
                words[at] = self.cell(cell, path + '.')
                out.append(' '.join(words))
            else:
                out.append(line)
        return out

    def cell(self, name, prefix):
        """Name of the subcircuit to use for an instance of `name` whose contents sit under `prefix`."""
        key = name.lower()
        if key not in self.subs:
            raise NetlistError(f"subcircuit {name} is not defined")
        real, ports, params, lines = self.subs[key]
        if not self.holds_transistor(name):
            if key not in self.plain:
                self.plain.add(key)
                self.out.append(_define(real, ports, params, self.body(lines, prefix)))
            return real
        self.count += 1
        new = f"{real}__u{self.count}"
        text = self.body(lines, prefix)
        self.out.append(f"* {new}: {real} at {prefix.rstrip('.')}\n" + _define(new, ports, params, text))
        return new


def _define(name, ports, params, lines):
    head = ' '.join(['.subckt', name] + ports + params)
    return '\n'.join([head] + lines + [f".ends {name}"])


def transform(lib_texts, top_text, seed, mode, sigma=SIGMA_V):
    """(netlist text, draws) for the top-level lines `top_text` over the subcircuits of `lib_texts`."""
    subs = {}
    for text in lib_texts:
        for k, v in parse_subckts(text).items():
            if k in subs:
                raise NetlistError(f"subcircuit {v[0]} is defined in two files")
            subs[k] = v
    top = logical_lines(top_text)
    if any(line.split()[0].lower() in ('.subckt', '.ends') for line in top):
        raise NetlistError("the top-level lines hold a .subckt: give it as a library file")
    u = Uniquifier(subs, seed, mode, sigma)
    lines = u.body(top, '')
    head = (f"* generated by bench/quad/mismatch.py: seed {seed or '-'}, mode {mode}, "
            f"sigma {sigma * 1e3:g} mV a finger; do not edit")
    return '\n'.join([head] + u.out + lines) + '\n', u.draws


def _cli(argv):
    ap = argparse.ArgumentParser(prog='mismatch.py', description=__doc__.split('\n')[0])
    ap.add_argument('--lib', action='append', required=True, help="file of .subckt definitions (repeatable)")
    ap.add_argument('--top', required=True, help="file of top-level instance lines")
    ap.add_argument('--seed', default='', help="the seed's name")
    ap.add_argument('--mode', required=True, choices=['expanded', 'collapsed', 'none'])
    ap.add_argument('--sigma', type=float, default=SIGMA_V, help="V a finger (default 0.015)")
    ap.add_argument('--out', required=True)
    ap.add_argument('--draws', help="also write 'path fingers delvtrand' a line")
    args = ap.parse_args(argv)
    libs = []
    for p in args.lib:
        with open(p) as fh:
            libs.append(fh.read())
    with open(args.top) as fh:
        top = fh.read()
    text, draws = transform(libs, top, args.seed, args.mode, args.sigma)
    with open(args.out, 'w') as fh:
        fh.write(text)
    if args.draws:
        with open(args.draws, 'w') as fh:
            fh.write(''.join(f"{p} {m} {v:.9e}\n" for p, m, v in draws))
    print(f"transistor_lines = {len(draws) if args.mode != 'none' else 0}")


def main(argv=None):
    try:
        _cli(argv)
    except (NetlistError, OSError) as err:
        print(f"mismatch.py: error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == '__main__':
    sys.exit(main())
