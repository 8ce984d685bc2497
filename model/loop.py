"""Phase-domain loop of Jarlo: the third-order filter, the loop gain, and the sampled loop of a pump that acts
once a reference period.

Units: phases in radians of the reference (the divider's phase is the output's over N), times in seconds,
Kvco in Hz/V, currents in A, the filter in ohm and F.

Filter (xschem/jarlo_lpf.sch; every R times rscale, every C times cscale at a corner):

    pump -> vcp --+-- R2 -- vc2 -- C2 -- vss        vcp -- R3 -- vctrl -- C3 -- vss
                  +-- C1 -- vss

    Z(s) = vctrl / i_cp = (1 + s*R2*C2) / (s * P(s))
    P(s) = C1*(1 + s*R2*C2)*(1 + s*R3*C3) + C2*(1 + s*R3*C3) + C3*(1 + s*R2*C2)

Loop (detector and pump I_cp/(2*pi) A per rad; oscillator 2*pi*Kvco/s rad per V; divider 1/N):

    G(s) = I_cp/(2*pi) * Z(s) * 2*pi*Kvco / (s*N) = I_cp*Kvco*Z(s) / (s*N)

The sampled loop. At each reference edge k the detector turns the phase error e_k into one pump pulse of
charge q_k = I_cp * T * e_k / (2*pi) (T = 1/f_ref), short against T (tens of ps against 4 ns), taken as an
impulse into C1. With the physical state x = (v1, v2, v3, theta): v1 on C1 (vcp), v2 on C2, v3 on C3
(vctrl), theta the divider's phase, the filter and oscillator are the continuous system

    C1*dv1/dt = i - (v1 - v2)/R2 - (v1 - v3)/R3,   C2*dv2/dt = (v1 - v2)/R2,
    C3*dv3/dt = (v1 - v3)/R3,                     dtheta/dt = 2*pi*Kvco*v3/N,

(dx/dt = A x + B i), and between edges it evolves exactly as x(t) = expm(A*t) x. With x_k the state just
before edge k, the exact discretisation of the pulse/filter/oscillator chain is

    x_{k+1} = Phi (x_k + b*T*e_k),   Phi = expm(A*T),  b = B * I_cp/(2*pi),   y_k = theta_k = c x_k,

so the sampled loop gain is L(z) = T * c (zI - Phi)^-1 Phi b, the z-transform of T*g(kT), g the impulse
response of G (impulse invariance; g(0) = 0 since G falls as 1/s^3, so it also equals the alias sum
sum_m G(s - j*m*w_ref)). The closed loop, with e_k = r_k - y_k:

    divider edge (sampled):          H_s(z) = L(z) / (1 + L(z))
    output, reference to output:     H(f) = G(j*2*pi*f) / (1 + L(e^{j*2*pi*f*T}))   (times N for the output's
                                     phase; at baseband, f < f_ref/2: the reference is sampled at its edges,
                                     the output phase is continuous)

Bandwidth: the -3 dB frequency of |H(f)| (first fall through 1/sqrt(2) of its low-frequency value 1).
Phase margin: 180 deg + arg L at |L(e^{j*w*T})| = 1.
"""

import re
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

F_REF = 250e6


class ModelError(Exception):
    """An input the model cannot stand behind, or a loop it cannot evaluate (unstable, no crossover)."""


def _positive(name, v):
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {v!r} is not a number") from None
    if not np.isfinite(v) or v <= 0:
        raise ModelError(f"{name} = {v!r} must be a positive finite number")
    return v


# ---------------------------------------------------------------------------------------------------------
# Filter

@dataclass(frozen=True)
class Filter:
    """The third-order passive filter at a corner (ohm, F)."""
    r2: float
    c2: float
    c1: float
    r3: float
    c3: float

    def __post_init__(self):
        for k in ('r2', 'c2', 'c1', 'r3', 'c3'):
            _positive(k, getattr(self, k))

    def z(self, s):
        """Transimpedance vctrl / i_cp (ohm) at complex frequency s."""
        s = np.asarray(s, dtype=complex)
        a, b = s * self.r2 * self.c2, s * self.r3 * self.c3
        p = self.c1 * (1 + a) * (1 + b) + self.c2 * (1 + b) + self.c3 * (1 + a)
        return (1 + a) / (s * p)

    def noise_transfer(self, s, which):
        """vctrl per volt of a noise source in series with R2 or R3 ('r2', 'r3'), vcp fed by a current source
        (the pump: infinite impedance). Nodal analysis of the three nodes v1 (vcp), v2 (vc2), v3 (vctrl)."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        g2, g3 = 1 / self.r2, 1 / self.r3
        out = np.empty(s.shape, dtype=complex)
        for i, si in enumerate(s):
            y = np.array([[si * self.c1 + g2 + g3, -g2, -g3],
                          [-g2, si * self.c2 + g2, 0],
                          [-g3, 0, si * self.c3 + g3]], dtype=complex)
            # a source v_n in series with R from node p to node q drives g*v_n out of p and into q
            j = np.zeros(3, dtype=complex)
            if which == 'r2':
                j[0], j[1] = -g2, g2
            elif which == 'r3':
                j[0], j[2] = -g3, g3
            else:
                raise ModelError(f"no noise source {which!r} in the filter (r2 or r3)")
            out[i] = np.linalg.solve(y, j)[2]
        return out

    @property
    def c_total(self):
        return self.c1 + self.c2 + self.c3


# R2 vcp vc2 {10k*rscale} ...  in a netlist, or  name=R2 value=\{10k*rscale\}  in the schematic
_SUFFIX = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9, '': 1.0}


def _spice_number(tok):
    m = re.fullmatch(r'([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg]?)', tok.strip().lower())
    if not m:
        raise ModelError(f"not a SPICE number: {tok!r}")
    return float(m[1]) * _SUFFIX[m[2]]


def _filter_values(pairs, source):
    """{name: (value, scale)} from (name, expression) pairs; each expression is NUMBER*rscale or NUMBER*cscale."""
    want = {'R2': 'rscale', 'C2': 'cscale', 'C1': 'cscale', 'R3': 'rscale', 'C3': 'cscale'}
    got = {}
    for name, expr in pairs:
        name = name.upper()
        if name not in want:
            continue
        m = re.fullmatch(r'\s*([0-9.eE+-]+[a-zA-Z]*)\s*\*\s*(\w+)\s*', expr)
        if not m or m[2] != want[name]:
            raise ModelError(f"{source}: {name} = {{{expr}}} is not a value times {want[name]}")
        if name in got:
            raise ModelError(f"{source}: {name} appears twice")
        got[name] = _spice_number(m[1])
    missing = sorted(set(want) - set(got))
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)} in the filter")
    return got


def filter_from_netlist(text, rscale=1.0, cscale=1.0, source="netlist"):
    """The filter of `.subckt jarlo_lpf` in a SPICE netlist, with its topology checked, at rscale and cscale."""
    m = re.search(r'(?ims)^\.subckt\s+jarlo_lpf\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends', text)
    if not m:
        raise ModelError(f"{source}: no .subckt jarlo_lpf")
    vcp, vc2, vctrl, vss = m[1], m[2], m[3], m[4]
    pairs, nodes = [], {}
    for line in m[5].splitlines():
        t = line.split()
        if not t or t[0][0] in '*.':
            continue
        if len(t) < 4 or t[0][0].upper() not in 'RC':
            raise ModelError(f"{source}: unexpected line in jarlo_lpf: {line.strip()!r}")
        e = re.fullmatch(r'\{(.*)\}', t[3])
        if not e:
            raise ModelError(f"{source}: {t[0]} value {t[3]!r} is not a {{value*scale}} expression")
        pairs.append((t[0], e[1]))
        nodes[t[0].upper()] = {t[1], t[2]}
    want_nodes = {'R2': {vcp, vc2}, 'C2': {vc2, vss}, 'C1': {vcp, vss}, 'R3': {vcp, vctrl}, 'C3': {vctrl, vss}}
    v = _filter_values(pairs, source)
    for k, n in want_nodes.items():
        if nodes.get(k) != n:
            raise ModelError(f"{source}: {k} connects {sorted(nodes.get(k, []))}, the model needs {sorted(n)}")
    return Filter(r2=v['R2'] * _positive('rscale', rscale), c2=v['C2'] * _positive('cscale', cscale),
                  c1=v['C1'] * cscale, r3=v['R3'] * rscale, c3=v['C3'] * cscale)


def filter_from_schematic(text, rscale=1.0, cscale=1.0, source="xschem/jarlo_lpf.sch"):
    """The filter values of the xschem schematic (its `name=X value=\\{N*scale\\}` attributes)."""
    pairs = re.findall(r'name=([RC]\d)\s+value=\\?\{([^}\\]*)\\?\}', text)
    v = _filter_values(pairs, source)
    return Filter(r2=v['R2'] * _positive('rscale', rscale), c2=v['C2'] * _positive('cscale', cscale),
                  c1=v['C1'] * cscale, r3=v['R3'] * rscale, c3=v['C3'] * cscale)


# ---------------------------------------------------------------------------------------------------------
# Loop

@dataclass(frozen=True)
class Loop:
    """The loop at one point: pump current, oscillator gain at the lock point, ratio, filter, reference."""
    icp: float
    kvco: float
    n: int
    flt: Filter
    f_ref: float = F_REF

    def __post_init__(self):
        _positive('icp', self.icp)
        _positive('kvco', self.kvco)
        _positive('f_ref', self.f_ref)
        if int(self.n) != self.n or not 1 <= self.n <= 1000:
            raise ModelError(f"N = {self.n!r} is not a divide ratio")

    @property
    def t(self):
        return 1.0 / self.f_ref

    # -- continuous ---------------------------------------------------------------------------------------
    def g(self, f):
        """Continuous loop gain G(j*2*pi*f) = I_cp*Kvco*Z(s)/(s*N)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.flt.z(s) / (s * self.n)

    def state_space(self):
        """(A, B, C) of the filter and oscillator with the pump current as input, divider phase as output."""
        f = self.flt
        a = np.array([[-(1 / f.r2 + 1 / f.r3) / f.c1, 1 / (f.r2 * f.c1), 1 / (f.r3 * f.c1), 0],
                      [1 / (f.r2 * f.c2), -1 / (f.r2 * f.c2), 0, 0],
                      [1 / (f.r3 * f.c3), 0, -1 / (f.r3 * f.c3), 0],
                      [0, 0, 2 * np.pi * self.kvco / self.n, 0]])
        b = np.array([1 / f.c1, 0, 0, 0])
        c = np.array([0, 0, 0, 1.0])
        return a, b, c

    # -- sampled ------------------------------------------------------------------------------------------
    def discrete(self):
        """(Phi, b_T, c): x_{k+1} = Phi (x_k + b_T e_k), y_k = c x_k; b_T = B * I_cp/(2*pi) * T."""
        a, b, c = self.state_space()
        return expm(a * self.t), b * self.icp / (2 * np.pi) * self.t, c

    def l(self, f):
        """Sampled loop gain L(e^{j*2*pi*f*T})."""
        phi, bt, c = self.discrete()
        f = np.atleast_1d(np.asarray(f, dtype=float))
        eye = np.eye(len(bt))
        pb = phi @ bt
        out = np.empty(f.shape, dtype=complex)
        for i, fi in enumerate(f):
            z = np.exp(2j * np.pi * fi * self.t)
            out[i] = c @ np.linalg.solve(z * eye - phi, pb)
        return out

    def l_alias(self, f, m_alias=400):
        """The same loop gain as the alias sum sum_m G(j*2*pi*(f - m*f_ref)) (a check of l())."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        m = np.arange(-m_alias, m_alias + 1)
        return self.g(f[:, None] - m[None, :] * self.f_ref).sum(axis=1)

    def closed_poles(self):
        """Eigenvalues of the closed sampled loop x_{k+1} = Phi (I - b_T c) x_k."""
        phi, bt, c = self.discrete()
        return np.linalg.eigvals(phi @ (np.eye(len(bt)) - np.outer(bt, c)))

    def stable(self):
        return bool(np.all(np.abs(self.closed_poles()) < 1 - 1e-12))

    def h_sampled(self, f):
        """Divider edge over reference edge, H_s = L/(1+L)."""
        lz = self.l(f)
        return lz / (1 + lz)

    def h(self, f):
        """Reference to output phase (over N), H = G/(1+L), at baseband f < f_ref/2."""
        return self.g(f) / (1 + self.l(f))

    # -- time domain --------------------------------------------------------------------------------------
    def simulate(self, r, x0=None, sub=1):
        """Run the sampled loop against a reference phase sequence r_k (rad).

        Returns (e, states): e_k = r_k - y_k the detector's error at edge k, and the state x at `sub` points
        a reference period (x just before each edge, then every T/sub after it), shape (len(r)*sub, 4)."""
        phi, bt, c = self.discrete()
        a, _, _ = self.state_space()
        phi_sub = expm(a * self.t / sub)
        r = np.asarray(r, dtype=float)
        x = np.zeros(4) if x0 is None else np.array(x0, dtype=float)
        e = np.empty(len(r))
        xs = np.empty((len(r) * sub, 4))
        for k, rk in enumerate(r):
            e[k] = rk - c @ x
            xs[k * sub] = x
            x = x + bt * e[k]
            for j in range(1, sub):
                x = phi_sub @ x
                xs[k * sub + j] = x
            x = phi_sub @ x if sub > 1 else phi @ x
        return e, xs

    def step(self, k=100):
        """Divider edge displacement y(k)/step, k = 0..k-1, after a reference phase step at edge 0."""
        r = np.ones(k)
        e, _ = self.simulate(r)
        return r - e


# ---------------------------------------------------------------------------------------------------------
# Figures

def _first_fall(f, mag, level):
    """First frequency where mag falls through level (log-interpolated), or None."""
    below = np.nonzero(mag < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    i = below[0]
    x0, x1 = np.log(f[i - 1]), np.log(f[i])
    y0, y1 = mag[i - 1], mag[i]
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def _refine(fun, f_lo, f_hi, level, iters=60):
    """Bisection on log f for fun(f) = level, fun above level at f_lo and below at f_hi."""
    for _ in range(iters):
        fm = np.sqrt(f_lo * f_hi)
        if fun(fm) > level:
            f_lo = fm
        else:
            f_hi = fm
    return float(np.sqrt(f_lo * f_hi))


def bandwidth(loop, f_lo=1e4, f_hi=None, sampled_edges=False):
    """-3 dB frequency (Hz) of the closed loop |H| (or of the divider edge's H_s) and its peak (linear)."""
    f_hi = f_hi or 0.499 * loop.f_ref
    hfun = loop.h_sampled if sampled_edges else loop.h
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), 1500)
    mag = np.abs(hfun(f))
    lvl = 1 / np.sqrt(2)
    f3 = _first_fall(f, mag, lvl)
    if f3 is None:
        raise ModelError(f"closed loop never falls 3 dB below {f_hi:.4g} Hz (or starts below it)")
    i = np.searchsorted(f, f3)
    f3 = _refine(lambda x: abs(hfun(x)[0]), f[i - 1], f[i], lvl)
    return f3, float(mag.max())


def phase_margin(loop, sampled=True, f_lo=1e4, f_hi=None):
    """(unity-gain frequency in Hz, phase margin in degrees) of L (sampled) or G (continuous)."""
    f_hi = f_hi or 0.499 * loop.f_ref
    gfun = loop.l if sampled else loop.g
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), 1500)
    mag = np.abs(gfun(f))
    fu = _first_fall(f, mag, 1.0)
    if fu is None:
        raise ModelError("loop gain has no unity crossing in the band")
    i = np.searchsorted(f, fu)
    fu = _refine(lambda x: abs(np.atleast_1d(gfun(x))[0]), f[i - 1], f[i], 1.0)
    return fu, float(180.0 + np.degrees(np.angle(np.atleast_1d(gfun(fu))[0])))


def second_order(loop):
    """Natural frequency (rad/s) and damping of the loop with C1 and C3 folded into C2 and R3 left out:
    G2(s) = I_cp*Kvco*(1 + s*R2*C2)/(N*C_tot*s^2), w_n^2 = I_cp*Kvco/(N*C_tot), zeta = w_n*R2*C2/2."""
    f = loop.flt
    wn = np.sqrt(loop.icp * loop.kvco / (loop.n * f.c_total))
    return float(wn), float(wn * f.r2 * f.c2 / 2)


def settle_second_order(wn, zeta, tol):
    """Time (s) after which the error of a type-2 second-order loop, (1 - H) to a step, stays within tol of
    its start: |e(t)| <= tol for good, e(t) from the closed form of E(s)/E(0) = s/(s^2 + 2 zeta wn s + wn^2)
    times s (frequency error after a frequency step, or phase error after a phase step)."""
    if not (wn > 0 and zeta > 0 and 0 < tol < 1):
        raise ModelError(f"settle_second_order: wn {wn}, zeta {zeta}, tol {tol}")
    t = np.linspace(0, 60 / (zeta * wn) if zeta < 1 else 60 * 2 * zeta / wn, 200001)
    if abs(zeta - 1) < 1e-9:
        e = np.exp(-wn * t) * (1 - wn * t)
    elif zeta < 1:
        wd = wn * np.sqrt(1 - zeta ** 2)
        e = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    else:
        q = wn * np.sqrt(zeta ** 2 - 1)
        p1, p2 = -zeta * wn + q, -zeta * wn - q
        e = (p1 * np.exp(p1 * t) - p2 * np.exp(p2 * t)) / (p1 - p2)
    out = np.nonzero(np.abs(e) > tol)[0]
    return float(t[out[-1] + 1]) if len(out) else 0.0
