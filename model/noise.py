"""Phase noise of Jarlo by source, integrated jitter and the reference spur.

Every L(f) here is single-sideband phase noise of the output (1/Hz, linear), f the offset. Spectral densities
S are single-sided. The loop shapes each source with the model's closed loop (model.loop):

    oscillator sources (ring devices, band DAC and PTAT current into the ring's tail):
        L_out = L_open * |1 - H|^2
    filter resistors R (4kTR in series): vctrl noise T_R(s)*v_n moves the oscillator like its own noise:
        L_open = Kvco^2 * |T_R|^2 * 4kTR / (2 f^2),   L_out = L_open * |1 - H|^2
    pump current noise S_i (A^2/Hz, at the filter's input, already scaled by the time the pump conducts):
        L_out = S_i * (2*pi*N/I_cp)^2 * |H|^2 / 2
    reference-side timing noise (white, variance sigma_t^2 a reference edge):
        S_phi_ref = 2 * (2*pi*f_ref)^2 * sigma_t^2 / f_ref   (rad^2/Hz, single-sided, up to f_ref/2)
        L_out = S_phi_ref * N^2 * |H|^2 / 2

Oscillator sources:
  - a current i into the ring's tail moves the frequency by K_I = df/dI (Hz/A):
        L_open = K_I^2 * S_I(f) / (2 f^2)
  - the ring's own devices, from the impulse sensitivity h(tau) (s of output delay per C of charge kicked
    into a node at phase tau of the cycle) and the noise current S(tau, f) into that node at the cycle's bias
    point tau (.noise with the node held):
        L_open = f_out^2 / (2 f^2) * sum over nodes of mean over tau of h(tau)^2 * S(tau, f)
    each bias point taken where its kick landed on the cycle and the mean weighted by phase (kick_landings,
    phase_weights): the kicked run drifts from the plain run, so the kicks land unevenly.
    Taking S at the offset f itself (flicker included) with h^2 is conservative for flicker, whose
    up-conversion goes by the mean of h, not its rms.

Jitter: sigma = sqrt(2 * int_{1 MHz}^{100 MHz} L(f) df) / (2*pi*f_out) (specification, section 3).
Reference spur: 20*log10(Kvco * A1 / (2 * f_ref)), A1 the amplitude of the f_ref component of vctrl in lock.
"""

import numpy as np

from .loop import ModelError

K_B = 1.380649e-23
_trapz = getattr(np, "trapezoid", None) or np.trapz


def offsets(f_lo=1e6, f_hi=100e6, n=301):
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def _check_psd(f, s, name):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError(f"{name}: frequencies must be positive and increasing")
    if s.shape != f.shape or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ModelError(f"{name}: spectral density must be finite, non-negative, one value a frequency")
    return f, s


def interp_psd(f_data, s_data, f, name="psd"):
    """Log-log interpolation of a spectral density onto f (within the data's range only)."""
    f_data, s_data = _check_psd(f_data, s_data, name)
    f = np.asarray(f, dtype=float)
    if f.min() < f_data[0] * (1 - 1e-9) or f.max() > f_data[-1] * (1 + 1e-9):
        raise ModelError(f"{name}: data cover {f_data[0]:.3g}-{f_data[-1]:.3g} Hz, asked {f.min():.3g}-{f.max():.3g}")
    s_data = np.maximum(s_data, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(f_data), np.log(s_data)))


def rising_edges(t, v, level):
    """Times where v rises through level, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise ModelError("edges: time must increase, one finite value a time point")
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _paired_edges(edges_ref, edges_kick, kick_times, q=1.0):
    er, ek = np.asarray(edges_ref, dtype=float), np.asarray(edges_kick, dtype=float)
    kt = np.asarray(kick_times, dtype=float)
    if len(kt) < 2 or np.any(np.diff(kt) <= 0) or not q > 0:
        raise ModelError("impulse sensitivity: kicks must be at least two, in time order, of positive charge")
    n = min(len(er), len(ek))
    if n < 10 or abs(len(er) - len(ek)) > 1:
        raise ModelError(f"impulse sensitivity: {len(er)} and {len(ek)} edges in the two runs")
    er, ek = er[:n], ek[:n]
    period = np.median(np.diff(er))
    if np.max(np.abs(ek - er)) > 0.25 * period:
        raise ModelError("impulse sensitivity: the kicked run moved by more than a quarter period (kicks too large)")
    if not np.any(er < kt[0] - 0.5 * period):
        raise ModelError("impulse sensitivity: no edge before the first kick")
    return er, ek, kt, period


def impulse_sensitivity(edges_ref, edges_kick, kick_times, q):
    """h_j (s of output delay per C) of each kick j: the change of the kicked run's edge delay against the run
    without kicks, read at the last edge before the next kick (or the last edge), over the kick's charge."""
    er, ek, kt, period = _paired_edges(edges_ref, edges_kick, kick_times, q)
    reads = list(kt[1:] - 0.5 * period) + [er[-1] + 0.5 * period]
    before = np.nonzero(er < kt[0] - 0.5 * period)[0]
    d_prev = ek[before[-1]] - er[before[-1]]
    h = []
    for tr, tk in zip(reads, kt):
        idx = np.nonzero(er < tr)[0]
        if len(idx) == 0 or er[idx[-1]] < tk + 1.5 * period:
            raise ModelError("impulse sensitivity: fewer than two periods between a kick and its reading")
        d = ek[idx[-1]] - er[idx[-1]]
        h.append((d - d_prev) / q)
        d_prev = d
    return np.array(h)


def kick_landings(edges_ref, edges_kick, kick_times, centroid=0.0):
    """(times, phases) where each kick lands on the run without kicks: the kicked run is ahead of it by the delay
    its earlier kicks left (read as impulse_sensitivity reads it, at the last edge half a period before the
    kick), so kick j at t_j (its charge centred `centroid` later) meets the state that run has at
    t_j + centroid - delay_j. Phases in cycles from the plain run's first edge, in [0, 1)."""
    er, ek, kt, period = _paired_edges(edges_ref, edges_kick, kick_times)
    times = []
    for tk in kt:
        idx = np.nonzero(er < tk - 0.5 * period)[0]
        times.append(tk + centroid - (ek[idx[-1]] - er[idx[-1]]))
    times = np.array(times)
    return times, np.mod((times - er[0]) / period, 1.0)


def phase_weights(phases):
    """Weights (summing to 1) of samples at the given phases (cycles, any order) for the mean over a cycle: the
    periodic trapezoid rule, each sample taking half the gap to its neighbour on either side."""
    ph = np.asarray(phases, dtype=float)
    if ph.ndim != 1 or len(ph) < 2 or not np.all(np.isfinite(ph)):
        raise ModelError("phase weights: at least two finite phases are needed")
    ph = np.mod(ph, 1.0)
    order = np.argsort(ph, kind='stable')
    s = ph[order]
    gap_next = np.diff(np.r_[s, s[0] + 1.0])
    gap_prev = np.diff(np.r_[s[-1] - 1.0, s])
    w = np.empty_like(s)
    w[order] = 0.5 * (gap_next + gap_prev)
    return w


def l_current_source(f, k_i, s_i):
    """Open-loop L of the oscillator from a current noise S_I (A^2/Hz) into a node of gain K_I (Hz/A)."""
    return k_i ** 2 * np.asarray(s_i) / (2 * np.asarray(f) ** 2)


def l_ring_isf(f, f_out, h, s_tau, weights=None):
    """Open-loop L of the ring from its impulse sensitivity h (s/C, one value a bias point) and the noise current
    into that node at each bias point s_tau (shape (points, len(f))), averaged over the cycle with `weights`
    (phase_weights of the points' phases; equal weights, for points evenly spread, when None)."""
    h = np.asarray(h, dtype=float)
    s_tau = np.asarray(s_tau, dtype=float)
    if s_tau.shape != (len(h), len(f)):
        raise ModelError(f"ring noise: {s_tau.shape} noise values for {len(h)} bias points x {len(f)} offsets")
    if weights is None:
        weights = np.full(len(h), 1.0 / len(h))
    weights = np.asarray(weights, dtype=float)
    if weights.shape != h.shape or np.any(weights < 0) or abs(weights.sum() - 1) > 1e-9:
        raise ModelError("ring noise: the bias points' weights must be one a point, non-negative, summing to 1")
    eff = (weights[:, None] * h[:, None] ** 2 * s_tau).sum(axis=0)
    return f_out ** 2 * eff / (2 * np.asarray(f) ** 2)


def l_filter_resistor(loop, f, which, temp_c):
    """Output L from the thermal noise of R2 or R3 (before the loop's shaping)."""
    r = {'r2': loop.flt.r2, 'r3': loop.flt.r3}[which]
    s_v = 4 * K_B * (temp_c + 273.15) * r
    t = loop.flt.noise_transfer(2j * np.pi * np.asarray(f), which)
    return loop.kvco ** 2 * np.abs(t) ** 2 * s_v / (2 * np.asarray(f) ** 2)


def shape_vco(loop, f, l_open):
    return l_open * np.abs(1 - loop.h(f)) ** 2


def l_pump(loop, f, s_i):
    return np.asarray(s_i) * (2 * np.pi * loop.n / loop.icp) ** 2 * np.abs(loop.h(f)) ** 2 / 2


def l_reference_timing(loop, f, sigma_t):
    s_phi = 2 * (2 * np.pi * loop.f_ref) ** 2 * sigma_t ** 2 / loop.f_ref
    return s_phi * loop.n ** 2 * np.abs(loop.h(f)) ** 2 / 2


def edge_timing_sigma(stages):
    """rms timing noise (s) of an edge through a chain of gates: each stage's output noise at its switching
    point (V rms) over its edge's slope (V/s), the stages independent: sqrt(sum((v_n / slope)^2))."""
    a = np.asarray(stages, dtype=float)
    if a.ndim != 2 or a.shape[1] != 2 or len(a) < 1:
        raise ModelError("edge timing: stages must be (noise V rms, slope V/s) pairs, at least one")
    if not np.all(np.isfinite(a)) or np.any(a[:, 0] < 0) or np.any(a[:, 1] <= 0):
        raise ModelError("edge timing: a stage's noise is negative or not finite, or its slope is not positive")
    return float(np.sqrt(np.sum((a[:, 0] / a[:, 1]) ** 2)))


def jitter_s(f, l, f_out, f_lo=1e6, f_hi=100e6):
    """rms jitter (s) of L(f) integrated from f_lo to f_hi (trapezoid on the given grid, which must span it)."""
    f, l = _check_psd(f, l, "jitter")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ModelError(f"jitter: L given over {f[0]:.3g}-{f[-1]:.3g} Hz, must span {f_lo:.3g}-{f_hi:.3g}")
    if not f_out > 0:
        raise ModelError(f"jitter: f_out = {f_out!r}")
    m = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    area = _trapz(l[m], f[m])
    return float(np.sqrt(2 * area) / (2 * np.pi * f_out))


def fundamental(t, x, f0):
    """Amplitude of the f0 component of x(t) over a whole number of periods (uniform or not: trapezoid)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 8 or np.any(np.diff(t) <= 0):
        raise ModelError("fundamental: time must increase, one value a time point")
    periods = (t[-1] - t[0]) * f0
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ModelError(f"fundamental: the record spans {periods:.4f} periods, not a whole number")
    w = 2 * np.pi * f0
    span = t[-1] - t[0]
    a = 2 / span * _trapz(x * np.cos(w * t), t)
    b = 2 / span * _trapz(x * np.sin(w * t), t)
    return float(np.hypot(a, b))


def spur_dbc(kvco, a1, f_ref):
    """Reference spur (dBc) of a control-voltage ripple of amplitude a1 (V) at f_ref, narrow-band FM."""
    if not (kvco > 0 and a1 > 0 and f_ref > 0):
        raise ModelError(f"spur: Kvco {kvco!r}, A1 {a1!r}, f_ref {f_ref!r} must be positive")
    return float(20 * np.log10(kvco * a1 / (2 * f_ref)))
