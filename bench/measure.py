#!/usr/bin/env python3
"""Jarlo measurements on ngspice `wrdata` files (NumPy only).

The benches write their waveforms with `wrdata FILE v(a) v(b) ...` and the Tcl scripts call this module's
command line; the Python benches and the model import it. Each function measures one figure exactly as
section 3 of the specification defines it, and raises MeasureError with a message that says what is wrong
rather than return a number it cannot stand behind.

File format. ngspice writes one row per time point and, for every vector, the pair (time, value), so
`wrdata f v(a) v(b)` gives the columns t a t b. A header row of names (`set wr_vecnames`) is accepted and
checked against the names asked for. By default ngspice prints 9 significant digits: at 1.2 us that is a
time resolution of 10 fs, and two steps closer than that print as the same time and fail the monotonic
check. Benches therefore put `set numdgt=15` before `wrdata` (full double precision).

Units: time in seconds, voltages in volts, currents in amperes. Results are in SI units; only the
command line prints Hz, ps and mW.

Sign of a supply current: ngspice reports the current flowing into the + node of a voltage source, so a
supply that delivers power reads negative. mean_power takes the magnitude of the current it is given
(P = VDD * |i|), so the supply's own current and a series meter source in either orientation give the
same positive power; an instant of return current counts as consumed, which can only overstate power.
"""

import argparse
import sys

import numpy as np

T_SPAN_MAX = 1.0        # s: a bench never simulates a second; a span this long means ns or ps columns
T_STEP_MIN = 1e-18      # s: a step this short is not a simulator step in seconds
V_ABS_MAX = 5.0         # V: nothing on a 0.7 V die (or a bench source) reaches 5 V; mV data would
PERIOD_TOL = 0.25       # a period more than 25 % off the window's mean is a missing or extra edge
STEPS_MIN = 50          # specification: at least 50 simulator steps a period for frequency work


class MeasureError(Exception):
    """A waveform or an argument from which the asked figure cannot be measured."""


# ---------------------------------------------------------------------------------------------------------
# Reading

def _is_number(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def _name_key(name):
    return name.strip().lower()


def read_header(path):
    """Vector names of a `set wr_vecnames` header (time columns removed), or None for a header-less file."""
    try:
        with open(path, 'r', encoding='ascii') as fh:
            first = fh.readline()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read: {err}") from None
    toks = first.split()
    if not toks or any(_is_number(x) for x in toks):
        return None                         # a header holds names only; a data row fails later
    if len(toks) % 2:
        raise MeasureError(f"{path}: header has {len(toks)} names, not pairs of (time, vector)")
    return toks[1::2]


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding, in this order, the vectors `names`.

    Returns {'t': time, name: values, ...}. Checks: 2 columns a name on every row, every field numeric and
    finite, the last row complete and ended by a newline, every time column the same, time strictly
    increasing, time in seconds (span under 1 s, steps over 1e-18 s), values under 5 V in magnitude.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("read_wrdata: no vector names given")
    if any(_name_key(n) == 't' for n in names):
        raise MeasureError("read_wrdata: 't' is the time key and cannot name a vector")
    ncol = 2 * len(names)
    try:
        with open(path, 'r', encoding='ascii') as fh:
            text = fh.read()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read: {err}") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file (did the simulation run and reach wrdata?)")
    if not text.endswith('\n'):
        raise MeasureError(f"{path}: truncated: the last line has no newline (file cut while written?)")
    lines = text.split('\n')[:-1]
    first = 0
    header = read_header(path)
    if header is not None:
        want = [_name_key(n) for n in names]
        have = [_name_key(n) for n in header]
        if have != want:
            raise MeasureError(f"{path}: header names {header} are not the vectors asked for {names}")
        first = 1
    rows = lines[first:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    for i, line in enumerate(rows):
        n = len(line.split())
        if n == ncol:
            continue
        lineno = i + first + 1
        if n == 0:
            raise MeasureError(f"{path}: line {lineno} is blank (several plots in one file?)")
        if i == len(rows) - 1 and n < ncol:
            raise MeasureError(f"{path}: truncated: last line {lineno} has {n} of {ncol} fields")
        if n % 2:
            raise MeasureError(f"{path}: line {lineno} has an odd number of columns ({n}); "
                               f"wrdata writes (time, value) pairs")
        raise MeasureError(f"{path}: line {lineno} has {n} columns, expected {ncol} "
                           f"(2 for each of {len(names)} vectors)")
    try:
        data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError:
        for i, line in enumerate(rows):
            for j, tok in enumerate(line.split()):
                if not _is_number(tok):
                    raise MeasureError(f"{path}: line {i + first + 1}, column {j + 1}: "
                                       f"'{tok}' is not a number") from None
        raise MeasureError(f"{path}: cannot parse the data") from None
    bad = ~np.isfinite(data)
    if bad.any():
        i, j = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: line {i + first + 1}, column {j + 1}: {data[i, j]} "
                           f"(the simulation diverged or the vector is undefined)")
    if len(data) < 2:
        raise MeasureError(f"{path}: a single time point; a waveform needs at least two")
    t = data[:, 0]
    for j in range(2, ncol, 2):
        if not np.array_equal(data[:, j], t):
            raise MeasureError(f"{path}: time column {j + 1} differs from column 1 (files from different runs?)")
    dt = np.diff(t)
    if (dt <= 0).any():
        i = int(np.argmax(dt <= 0))
        what = "repeats" if dt[i] == 0 else "decreases"
        hint = " (write with `set numdgt=15`)" if dt[i] == 0 else ""
        raise MeasureError(f"{path}: time {what} at line {i + first + 2}: {t[i]:.9g} then {t[i + 1]:.9g}{hint}")
    if t[0] < 0:
        raise MeasureError(f"{path}: time starts negative ({t[0]:.3g}); wrong units or not a transient")
    span = t[-1] - t[0]
    if span >= T_SPAN_MAX:
        raise MeasureError(f"{path}: wrong units: time spans {span:.4g}, not plausible in seconds "
                           f"(a time column in ns or ps?)")
    if dt.min() <= T_STEP_MIN:
        raise MeasureError(f"{path}: wrong units: a time step of {dt.min():.3g} is under {T_STEP_MIN:g} s")
    out = {'t': t}
    for k, name in enumerate(names):
        v = data[:, 2 * k + 1]
        peak = np.abs(v).max()
        if peak >= V_ABS_MAX:
            raise MeasureError(f"{path}: {name} reaches {peak:.4g}: not plausible in volts "
                               f"(|v| < {V_ABS_MAX:g} V expected; mV data?)")
        out[name] = v
    return out


# ---------------------------------------------------------------------------------------------------------
# Edges

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("waveform holds NaN or inf")
    if (np.diff(t) <= 0).any():
        raise MeasureError("time is not strictly increasing")
    return t, v


def _edges(e, what):
    e = np.asarray(e, dtype=float)
    if e.ndim != 1:
        raise MeasureError(f"{what} edges must be a 1-D array")
    if not np.isfinite(e).all():
        raise MeasureError(f"{what} edges hold NaN or inf")
    if (np.diff(e) <= 0).any():
        raise MeasureError(f"{what} edges are not strictly increasing")
    return e


def crossings(t, v, level, edge='rise'):
    """Times at which v crosses `level`, rising or falling, by linear interpolation between samples.

    A rising crossing is a sample below the level followed by one at or above it (falling: above, then
    at or below), so a sample exactly on the level is counted once.
    """
    t, v = _waveform(t, v)
    if not np.isfinite(level):
        raise MeasureError(f"crossing level {level} is not finite")
    if edge == 'rise':
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == 'fall':
        i = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency(t, v, level, settle=20, periods=20, min_steps=STEPS_MIN):
    """Mean frequency of `periods` periods after `settle` periods, from rising crossings of `level`.

    f = periods / (t_edge[settle + periods] - t_edge[settle]). The specification asks for at least 20 of
    each (the defaults). Fails when there are too few edges, when a period in the window is more than
    25 % from the mean (a missing or extra edge), or when the window has fewer than `min_steps` simulator
    steps a period.
    """
    t, v = _waveform(t, v)
    settle, periods = int(settle), int(periods)
    if settle < 0 or periods < 1:
        raise MeasureError(f"settle must be >= 0 and periods >= 1 (got {settle}, {periods})")
    e = crossings(t, v, level, 'rise')
    need = settle + periods + 1
    if len(e) < need:
        raise MeasureError(f"too few periods: {len(e)} rising edges at {level:g} V, need {need} "
                           f"({settle} settling + {periods} measured periods)")
    w = e[settle:need]
    p = np.diff(w)
    tp = (w[-1] - w[0]) / periods
    worst = np.abs(p - tp).max() / tp
    if worst > PERIOD_TOL:
        raise MeasureError(f"irregular periods: one is {100 * worst:.0f} % from the mean "
                           f"(a missing or extra edge, or the signal has not settled)")
    steps = np.count_nonzero((t > w[0]) & (t <= w[-1])) / periods
    if steps < min_steps:
        raise MeasureError(f"too coarse: {steps:.0f} simulator steps a period, at least {min_steps} needed")
    return 1.0 / tp


def _ref_period(t_ref):
    if len(t_ref) < 2:
        raise MeasureError(f"{len(t_ref)} reference edge(s): at least two needed for the reference period")
    return float(np.median(np.diff(t_ref)))


def _pair(t_ref, t_div, tref):
    """Signed offset t_div - t_ref of the nearest divider edge for each reference edge, NaN if none within
    half a reference period."""
    if len(t_div) == 0:
        return np.full(len(t_ref), np.nan)
    j = np.searchsorted(t_div, t_ref)
    before = t_div[np.clip(j - 1, 0, len(t_div) - 1)] - t_ref
    after = t_div[np.clip(j, 0, len(t_div) - 1)] - t_ref
    off = np.where(np.abs(before) <= np.abs(after), before, after)
    return np.where(np.abs(off) <= tref / 2, off, np.nan)


def _matched(t_ref, t_div, tref):
    """Offsets for reference edges that must all find their divider edge; checks missing and extra edges."""
    off = _pair(t_ref, t_div, tref)
    if np.isnan(off).any():
        k = int(np.argmax(np.isnan(off)))
        raise MeasureError(f"missing edge: no divider edge within half a reference period "
                           f"({tref / 2 * 1e12:.1f} ps) of the reference edge at {t_ref[k] * 1e9:.4f} ns")
    lo, hi = t_ref[0] - tref / 2, t_ref[-1] + tref / 2
    n_div = np.count_nonzero((t_div >= lo) & (t_div <= hi))
    if n_div != len(t_ref):
        raise MeasureError(f"extra edge: {n_div} divider edges against {len(t_ref)} reference edges "
                           f"between {lo * 1e9:.4f} and {hi * 1e9:.4f} ns")
    return off


def _trim_end(t_ref, t_div, tref):
    """Drop the last reference edge when its divider edge may lie beyond the end of the data."""
    if len(t_ref) and len(t_div) and np.isnan(_pair(t_ref[-1:], t_div, tref)[0]) and t_div[-1] < t_ref[-1]:
        return t_ref[:-1]
    return t_ref


def edges_after(t, v_ref, v_div, level, after):
    """Rising crossings of the reference and of the divider output at `level`, each kept only after
    `after` (s, e.g. the loop's release from reset): the edge trains that the loop figures compare."""
    e_ref = crossings(t, v_ref, level, 'rise')
    e_div = crossings(t, v_div, level, 'rise')
    return e_ref[e_ref > after], e_div[e_div > after]


def clock_counts(t_clock_edges, t_div_edges):
    """Clock rising edges in each divider period (t_div[i], t_div[i+1]]: the divide ratio, cycle by cycle.
    The clock edges must span the divider edges (a clock edge at or before the first divider edge and one
    at or after the last)."""
    t_clk = _edges(t_clock_edges, "clock")
    t_div = _edges(t_div_edges, "divider")
    if len(t_div) < 2:
        raise MeasureError(f"{len(t_div)} divider edge(s): at least two needed for a divider period")
    if len(t_clk) == 0 or t_clk[0] > t_div[0] or t_clk[-1] < t_div[-1]:
        raise MeasureError("the clock edges do not span the divider edges")
    return np.diff(np.searchsorted(t_clk, t_div, side='right'))


def first_pulse(t, v, vdd, after):
    """The first pulse of v rising through VDD/2 after `after` (s): (t_rise, t_fall, rise_10_90), its rising
    and falling VDD/2 crossings and the 10-90 % time of its rising edge."""
    lo, mid, hi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    r50 = crossings(t, v, mid, 'rise')
    r50 = r50[r50 > after]
    if len(r50) == 0:
        raise MeasureError(f"no rising edge after {after:.6g} s")
    t_rise = r50[0]
    f50 = crossings(t, v, mid, 'fall')
    f50 = f50[f50 > t_rise]
    if len(f50) == 0:
        raise MeasureError(f"the pulse rising at {t_rise:.6g} s does not fall")
    r10 = crossings(t, v, lo, 'rise')
    r90 = crossings(t, v, hi, 'rise')
    r10 = r10[r10 <= t_rise]
    r90 = r90[r90 >= t_rise]
    if len(r10) == 0 or len(r90) == 0:
        raise MeasureError(f"the edge at {t_rise:.6g} s does not cross 10 % and 90 % of VDD")
    return t_rise, f50[0], r90[0] - r10[-1]


def nearest_offsets(t_ref_edges, t_div_edges):
    """Signed offset t_div - t_ref (s) of the nearest divider edge for every reference edge, NaN where no
    divider edge lies within half a reference period. For plots and lock-time diagnostics of a loop that is
    still acquiring (cycle slips allowed); figures that must have every edge use edge_offsets."""
    t_ref = _edges(t_ref_edges, "reference")
    t_div = _edges(t_div_edges, "divider")
    return _pair(t_ref, t_div, _ref_period(t_ref))


def edge_offsets(t_ref_edges, t_div_edges):
    """Signed offset t_div - t_ref (s) of the nearest divider edge, for each reference edge after the
    first divider edge. Positive: the divider lags the reference.

    Every such reference edge must have a divider edge within half a reference period (else 'missing
    edge'), and no divider edge may be left over (else 'extra edge'). Only the last reference edge may go
    unmatched, when its divider edge would fall after the end of the data.
    """
    t_ref = _edges(t_ref_edges, "reference")
    t_div = _edges(t_div_edges, "divider")
    if len(t_div) == 0:
        raise MeasureError("missing edge: no divider edges at all")
    tref = _ref_period(t_ref)
    r = _trim_end(t_ref[t_ref > t_div[0]], t_div, tref)
    if len(r) == 0:
        raise MeasureError("no reference edge after the first divider edge")
    return _matched(r, t_div, tref)


def lock_phase(t_ref_edges, t_div_edges, last=50):
    """Largest |t_div - t_ref| (s) over the last `last` reference cycles: loop.lock_phase_ps in seconds."""
    t_ref = _edges(t_ref_edges, "reference")
    t_div = _edges(t_div_edges, "divider")
    last = int(last)
    if last < 1:
        raise MeasureError(f"last must be >= 1 (got {last})")
    if len(t_div) == 0:
        raise MeasureError("missing edge: no divider edges at all")
    tref = _ref_period(t_ref)
    r = _trim_end(t_ref, t_div, tref)
    if len(r) < last:
        raise MeasureError(f"too few reference cycles: {len(r)}, need the last {last}")
    r = r[-last:]
    return float(np.abs(_matched(r, t_div, tref)).max())


def step_response(t_ref_edges, t_div_edges, t_step, n=100, step=None, base=20):
    """Divider edge displacement y(k), k = 0..n-1, after a reference phase step at t_step.

    k = 0 is the first reference edge at or after t_step. The undisturbed timing is extrapolated from the
    `base` reference cycles before the step: a straight line through those reference edges gives the
    nominal grid t_nom(k), and the mean divider offset over them gives the locked offset d0. Then
    y(k) = t_div(k) - t_nom(k) - d0, which starts near 0 and settles to the step. In seconds, or divided by
    `step` (s) when it is given, so that it settles to 1 (the normalised response of loop.step_error_pct).
    """
    t_ref = _edges(t_ref_edges, "reference")
    t_div = _edges(t_div_edges, "divider")
    n, base = int(n), int(base)
    if n < 1 or base < 2:
        raise MeasureError(f"n must be >= 1 and base >= 2 (got {n}, {base})")
    if step is not None and not (np.isfinite(step) and step != 0):
        raise MeasureError(f"step must be a non-zero number of seconds (got {step})")
    pre = t_ref[t_ref < t_step]
    post = t_ref[t_ref >= t_step]
    if len(pre) < base:
        raise MeasureError(f"too few reference cycles before the step: {len(pre)}, need {base}")
    tref = _ref_period(pre[-base:])
    post = _trim_end(post, t_div, tref)
    if len(post) < n:
        raise MeasureError(f"too few reference cycles after the step: {len(post)}, need {n}")
    pre, post = pre[-base:], post[:n]
    d0 = _matched(pre, t_div, tref).mean()
    k_pre = np.arange(-base, 0)
    t0 = pre[-1]                                    # fit relative to the last edge: well conditioned
    slope, icpt = np.polyfit(k_pre, pre - t0, 1)
    icpt += t0
    k_post = np.rint((post - icpt) / slope).astype(int)
    if (np.diff(k_post) != 1).any() or k_post[0] != 0:
        raise MeasureError("reference edges after the step do not follow the grid before it "
                           "(a missing reference edge, or the step is not a small phase step)")
    y = _matched(post, t_div, tref) + post - (icpt + slope * k_post) - d0
    return y / step if step is not None else y


# ---------------------------------------------------------------------------------------------------------
# Power

def mean_power(t, i_supply, vdd, t_from, t_to):
    """Mean supply power (W) over [t_from, t_to]: trapezoid average of vdd * |i|.

    i_supply is the current as ngspice reports it for the supply source (negative while it delivers);
    its magnitude is taken, see the module text. The window ends are interpolated and must lie inside
    the data.
    """
    t, i = _waveform(t, i_supply)
    if not (np.isfinite(vdd) and 0 < vdd < V_ABS_MAX):
        raise MeasureError(f"vdd {vdd} V is not a plausible supply")
    if not (np.isfinite(t_from) and np.isfinite(t_to) and t_from < t_to):
        raise MeasureError(f"power window [{t_from}, {t_to}] is empty or reversed")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"power window [{t_from:.4g}, {t_to:.4g}] s lies outside the data "
                           f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    inside = (t > t_from) & (t < t_to)
    tw = np.concatenate(([t_from], t[inside], [t_to]))
    a = np.abs(np.concatenate(([np.interp(t_from, t, i)], i[inside], [np.interp(t_to, t, i)])))
    return float(vdd * np.sum((a[1:] + a[:-1]) * np.diff(tw)) / 2 / (t_to - t_from))


# ---------------------------------------------------------------------------------------------------------
# Quadrature and threshold spread (the quad bench)

QUAD_STEPS_MIN = 200     # specification: quadrature figures use at least 200 steps a period
QUAD_CYCLE_TOL = 5.0     # deg: one cycle's spacing this far from the window's mean is an unsettled ring


def quadrature(edges, settle=10, cycles=20):
    """Mean rising-edge spacings (deg) of four phases p0 p90 p180 p270, and the quadrature error.

    `edges` holds the four phases' rising crossing times, in the order 0, 90, 180, 270. Cycle k starts at
    p0's edge number settle + k; in it, each next phase's edge is the first one after the previous phase's
    edge, and the cycle ends at p0's next edge. The four spacings of a cycle (0->90, 90->180, 180->270,
    270->360) are taken in degrees of that cycle's own period, so they add up to 360; each is averaged over
    `cycles` cycles. Returns (spacings, error) with error = max |spacing - 90| (quad.error_deg).
    Fails when there are too few cycles, when a phase's edge is missing from a cycle (the next p0 edge
    comes first), when a period is 25 % off the mean, or when a cycle's spacing is more than 5 deg from the
    window's mean (the ring has not settled).
    """
    if len(edges) != 4:
        raise MeasureError(f"quadrature needs the edges of 4 phases, got {len(edges)}")
    e = [_edges(x, f"phase {90 * i}") for i, x in enumerate(edges)]
    settle, cycles = int(settle), int(cycles)
    if settle < 0 or cycles < 1:
        raise MeasureError(f"settle must be >= 0 and cycles >= 1 (got {settle}, {cycles})")
    if len(e[0]) < settle + cycles + 1:
        raise MeasureError(f"too few cycles: {len(e[0])} rising edges of p0, need {settle + cycles + 1}")
    sp = np.empty((cycles, 4))
    for k in range(cycles):
        start, stop = e[0][settle + k], e[0][settle + k + 1]
        t = [start]
        for i in (1, 2, 3):
            later = e[i][e[i] > t[-1]]
            if not len(later) or later[0] >= stop:
                raise MeasureError(f"cycle {k}: no rising edge of phase {90 * i} between the previous phase's "
                                   f"edge and p0's next edge (phases out of order or missing)")
            t.append(later[0])
        t.append(stop)
        sp[k] = 360.0 * np.diff(t) / (stop - start)
    per = np.diff(e[0][settle:settle + cycles + 1])
    if np.abs(per / per.mean() - 1).max() > PERIOD_TOL:
        raise MeasureError("irregular periods of p0 in the window (a missing or extra edge)")
    mean = sp.mean(axis=0)
    if np.abs(sp - mean).max() > QUAD_CYCLE_TOL:
        raise MeasureError(f"a cycle's spacing is more than {QUAD_CYCLE_TOL:g} deg from the window's mean "
                           f"(the ring has not settled)")
    return mean, float(np.abs(mean - 90.0).max())


def quad_waveforms(t, phases, level, settle=10, cycles=20, min_steps=QUAD_STEPS_MIN):
    """quadrature() on four waveforms: rising crossings of `level` (VDD/2), and at least `min_steps`
    simulator steps a period over the window. Returns (spacings, error, frequency, duty of p0)."""
    if len(phases) != 4:
        raise MeasureError(f"quadrature needs 4 waveforms, got {len(phases)}")
    t = np.asarray(t, dtype=float)
    edges = [crossings(t, v, level, 'rise') for v in phases]
    mean, err = quadrature(edges, settle, cycles)
    w = edges[0][settle:settle + cycles + 1]
    steps = np.count_nonzero((t > w[0]) & (t <= w[-1])) / cycles
    if steps < min_steps:
        raise MeasureError(f"too coarse: {steps:.0f} simulator steps a period, at least {min_steps} needed")
    fall = crossings(t, phases[0], level, 'fall')
    highs = []
    for a, b in zip(w[:-1], w[1:]):
        f = fall[(fall > a) & (fall < b)]
        if len(f) != 1:
            raise MeasureError("p0 has not exactly one falling edge a cycle")
        highs.append(f[0] - a)
    tp = (w[-1] - w[0]) / cycles
    return mean, err, 1.0 / tp, float(np.mean(highs) / tp)


def level_crossing(x, y, target):
    """For each column of y (one device each, monotonic in x), the x at which |y| first reaches `target`,
    interpolated in log|y|. Used for a threshold by constant current: x the gate drive, y drain currents."""
    x = np.asarray(x, dtype=float)
    y = np.abs(np.asarray(y, dtype=float))
    if y.ndim == 1:
        y = y[:, None]
    if x.ndim != 1 or y.shape[0] != len(x) or len(x) < 2:
        raise MeasureError(f"sweep and currents differ in shape: {x.shape} and {y.shape}")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise MeasureError("sweep or currents hold NaN or inf")
    if (np.diff(x) <= 0).any():
        raise MeasureError("the sweep is not strictly increasing")
    if not target > 0:
        raise MeasureError(f"target current {target} is not positive")
    out = np.empty(y.shape[1])
    for j in range(y.shape[1]):
        c = y[:, j]
        above = np.nonzero(c >= target)[0]
        if not len(above) or above[0] == 0:
            raise MeasureError(f"device {j}: the current does not cross {target:g} inside the sweep")
        i = above[0]
        if c[i - 1] <= 0:
            raise MeasureError(f"device {j}: zero current just before the crossing")
        la, lb = np.log(c[i - 1]), np.log(c[i])
        out[j] = x[i - 1] + (np.log(target) - la) * (x[i] - x[i - 1]) / (lb - la)
    return out


def spread(values, least=100):
    """Sample standard deviation (ddof 1) of at least `least` finite values."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < least:
        raise MeasureError(f"a spread needs at least {least} values, got {v.size}")
    if not np.isfinite(v).all():
        raise MeasureError("values hold NaN or inf")
    return float(np.std(v, ddof=1))


def vth_known_answer(x, currents, drawn, target):
    """Threshold shifts measured by constant current against the drawn delvtrand of the same devices.

    x: gate drive sweep (V); currents: one column a device; drawn: each device's delvtrand (V). The
    measured threshold of a device is its drive at `target` current; its shift is that less the group's
    mean. Returns (measured sigma, drawn sigma, slope of measured shift on drawn value): BSIM-CMG's
    delvtrand lowers |Vth| of both types, so the slope is -1 when the draw is applied as a pure threshold
    shift, and the measured sigma is the drawn one.
    """
    drawn = np.asarray(drawn, dtype=float)
    v = level_crossing(x, currents, target)
    if v.shape != drawn.shape:
        raise MeasureError(f"{v.size} devices measured but {drawn.size} draws given")
    sm, sd = spread(v), spread(drawn)
    if sd == 0:
        raise MeasureError("the draws are all equal")
    slope = float(np.polyfit(drawn, v, 1)[0])
    return sm, sd, slope


# ---------------------------------------------------------------------------------------------------------
# Command line

def _load(path, want, names):
    """Read `path` and return its columns `want`. The file's vectors come from its header, else from
    --names, else they are `want` themselves (a file written with exactly those vectors, in that order)."""
    header = read_header(path)
    if header is not None:
        file_names = header
    elif names:
        file_names = [x.strip() for x in names.split(',') if x.strip()]
    else:
        file_names = list(want)
    keys = {_name_key(x): x for x in file_names}
    for w in want:
        if _name_key(w) not in keys:
            raise MeasureError(f"{path}: no vector {w} (the file holds {', '.join(file_names)})")
    data = read_wrdata(path, file_names)
    return data['t'], [data[keys[_name_key(w)]] for w in want]


def _level(args):
    if args.level is not None:
        return args.level
    if args.vdd is not None:
        return args.vdd / 2
    raise MeasureError("give --level V (VDD/2 of the corner) or --vdd V; no default level is guessed")


def _cli(argv):
    ap = argparse.ArgumentParser(prog='measure.py', description=__doc__.split('\n')[0])
    sub = ap.add_subparsers(dest='cmd', required=True)

    def level(p):
        g = p.add_mutually_exclusive_group()
        g.add_argument('--level', type=float, help="crossing level, V (VDD/2 of the corner)")
        g.add_argument('--vdd', type=float, help="supply, V: the level is VDD/2")

    def common(p):
        p.add_argument('file')
        p.add_argument('--names', help="comma-separated vectors of a header-less file holding several")

    p = sub.add_parser('freq', help="mean frequency, Hz")
    common(p)
    p.add_argument('--col', required=True)
    level(p)
    p.add_argument('--settle', type=int, default=20)
    p.add_argument('--periods', type=int, default=20)

    p = sub.add_parser('lockphase', help="largest |t_div - t_ref| over the last cycles, ps")
    common(p)
    p.add_argument('--ref', required=True)
    p.add_argument('--div', required=True)
    level(p)
    p.add_argument('--last', type=int, default=50)

    p = sub.add_parser('step', help="divider displacement y(k) after a reference step, one a line, ps "
                                    "(or normalised with --step)")
    common(p)
    p.add_argument('--ref', required=True)
    p.add_argument('--div', required=True)
    level(p)
    p.add_argument('--tstep', type=float, required=True, help="time of the reference step, s")
    p.add_argument('--n', type=int, default=100)
    p.add_argument('--step', type=float, help="step size, s: print y(k)/step")

    p = sub.add_parser('pulse', help="first pulse after a time: rising and falling VDD/2 crossings and "
                                     "10-90 %% rise time, s, on one line")
    common(p)
    p.add_argument('--col', required=True)
    p.add_argument('--vdd', type=float, required=True)
    p.add_argument('--after', type=float, required=True, help="time, s")

    p = sub.add_parser('power', help="mean supply power, mW")
    common(p)
    p.add_argument('--col', required=True, help="supply current vector, e.g. i(vdd)")
    p.add_argument('--vdd', type=float, required=True)
    p.add_argument('--from', dest='t_from', type=float, required=True)
    p.add_argument('--to', dest='t_to', type=float, required=True)

    p = sub.add_parser('quad', help="spacings 0-90 90-180 180-270 270-360 (deg), error (deg), f (GHz), "
                                    "duty of p0 (%), on one line")
    common(p)
    p.add_argument('--cols', required=True, help="the four phases, 0 90 180 270, comma-separated")
    level(p)
    p.add_argument('--settle', type=int, default=10)
    p.add_argument('--cycles', type=int, default=20)
    p.add_argument('--min-steps', type=int, default=QUAD_STEPS_MIN,
                   help="least simulator steps a period (default 200, the specification's for quadrature)")

    p = sub.add_parser('vthkat', help="known answer of the threshold draws: per group of devices, "
                                      "'group n sigma_measured_mV sigma_drawn_mV slope'")
    p.add_argument('file', help="wrdata of a DC sweep of the gate drive, header of names (set wr_vecnames), "
                                "one current i(vd_DEVICE) a device")
    p.add_argument('--draws', required=True, help="'DEVICE fingers delvtrand' a line (bench/quad/mismatch.py)")
    p.add_argument('--target', type=float, required=True, help="constant current a fin-finger, A")
    p.add_argument('--nfin', type=int, default=1, help="fins a finger of every device")

    args = ap.parse_args(argv)
    if args.cmd == 'quad':
        cols = [x.strip() for x in args.cols.split(',')]
        if len(cols) != 4:
            raise MeasureError(f"--cols names {len(cols)} phases, not 4")
        t, vs = _load(args.file, cols, args.names)
        sp, err, f, duty = quad_waveforms(t, vs, _level(args), args.settle, args.cycles, args.min_steps)
        print(' '.join(f"{x:.6f}" for x in sp) + f" {err:.6f} {f / 1e9:.6f} {100 * duty:.3f}")
        return
    if args.cmd == 'vthkat':
        groups = {}
        try:
            with open(args.draws) as fh:
                rows = [ln.split() for ln in fh if ln.strip()]
        except OSError as err:
            raise MeasureError(f"{args.draws}: cannot read: {err}") from None
        for r in rows:
            if len(r) != 3 or not _is_number(r[1]) or not _is_number(r[2]):
                raise MeasureError(f"{args.draws}: a line is not 'DEVICE fingers delvtrand': {' '.join(r)}")
            name = r[0]
            grp = name.rsplit('_', 1)[0]
            groups.setdefault(grp, []).append((name, int(float(r[1])), float(r[2])))
        if not groups:
            raise MeasureError(f"{args.draws}: no draws")
        header = read_header(args.file)
        if header is None:
            raise MeasureError(f"{args.file}: no header of names (write it with `set wr_vecnames`)")
        data = read_wrdata(args.file, header)
        keys = {_name_key(n): n for n in header}
        for grp, devs in sorted(groups.items()):
            m = {d[1] for d in devs}
            if len(m) != 1:
                raise MeasureError(f"group {grp}: devices of different finger counts {sorted(m)}")
            cols = []
            for name, _, _ in devs:
                k = _name_key(f"i(vd_{name})")
                if k not in keys:
                    raise MeasureError(f"{args.file}: no current i(vd_{name})")
                cols.append(data[keys[k]])
            sm, sd, slope = vth_known_answer(data['t'], np.column_stack(cols), [d[2] for d in devs],
                                             args.target * args.nfin * m.pop())
            print(f"{grp} {len(devs)} {sm * 1e3:.4f} {sd * 1e3:.4f} {slope:.5f}")
        return
    if args.cmd == 'freq':
        t, (v,) = _load(args.file, [args.col], args.names)
        print(f"{frequency(t, v, _level(args), args.settle, args.periods):.10g}")
    elif args.cmd in ('lockphase', 'step'):
        t, (vr, vd) = _load(args.file, [args.ref, args.div], args.names)
        lv = _level(args)
        er, ed = crossings(t, vr, lv, 'rise'), crossings(t, vd, lv, 'rise')
        if args.cmd == 'lockphase':
            print(f"{lock_phase(er, ed, args.last) * 1e12:.4f}")
        else:
            y = step_response(er, ed, args.tstep, args.n, args.step)
            print('\n'.join(f"{x:.6g}" if args.step else f"{x * 1e12:.4f}" for x in y))
    elif args.cmd == 'pulse':
        t, (v,) = _load(args.file, [args.col], args.names)
        print(' '.join(f"{x:.12e}" for x in first_pulse(t, v, args.vdd, args.after)))
    elif args.cmd == 'power':
        t, (i,) = _load(args.file, [args.col], args.names)
        print(f"{mean_power(t, i, args.vdd, args.t_from, args.t_to) * 1e3:.6g}")


def main(argv=None):
    try:
        _cli(argv)
    except MeasureError as err:
        print(f"measure.py: error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == '__main__':
    sys.exit(main())
