"""Step response y_m(k) of the sampled loop: the divider edge's displacement, k = 0..99 reference cycles,
after the reference edges move by a step (the model's side of the row model_match).

    python3 -m model.step --kvco HZ_PER_V --icp A --n N --rscale R --cscale C --step-ps 20 [--netlist FILE]
        [--v-start V --v-lock V --offset0-ps PS --pre CYCLES]

prints y_m(k) in ps, one a line, k = 0 first (k = 0 is the first reference edge at or after the step). The
filter is read from the netlist's `.subckt jarlo_lpf` (default: xschem/jarlo_lpf.sch's values), every R times
rscale and every C times cscale. Exits 2 on an argument it cannot use.

Without the start options it is the response of a loop at rest to the step (y_m(0) = 0, settling to the
step). With them, the loop is run from the transistor run's start, and y_m(k) is measured as the bench
measures y(k):

  * the state is taken about the lock point (V_lock, the loop's mean control voltage at the end of its run):
    at release the filter's three capacitors all hold V_start - V_lock (the tap precharged them together),
    so the ring starts Kvco*(V_start - V_lock) off N*f_ref through the ring's linear gain at the lock point;
  * edge 0 is the first reference edge after release, where the divider edge lies offset0 from it (the
    divider's first edge after its reset: the start phase);
  * the reference edges move by the step from edge `pre` on (pre = the reference edges from edge 0 to the
    step), and the loop runs n more edges;
  * the model's reference and divider edge times go through the bench's own measurement
    (bench/measure.py, step_response: the nominal grid and the mean offset d0 of the 20 cycles before the
    step, y(k) = t_div(k) - t_nom(k) - d0).

With V_start = V_lock and offset0 = 0 the loop is at rest before the step and y_m(k) is the rest response.
"""

import argparse
import os
import sys

import numpy as np

from .loop import F_REF, Loop, ModelError, filter_from_netlist, filter_from_schematic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'bench'))
import measure  # noqa: E402  (bench/measure.py: the bench's own step measurement)

BASE = 20           # reference cycles before the step that the bench's measurement reads (measure.step_response)


def load_filter(netlist, rscale, cscale):
    if netlist:
        with open(netlist, encoding='utf-8') as fh:
            return filter_from_netlist(fh.read(), rscale, cscale, source=netlist)
    sch = os.path.join(ROOT, 'xschem', 'jarlo_lpf.sch')
    with open(sch, encoding='utf-8') as fh:
        return filter_from_schematic(fh.read(), rscale, cscale, source=sch)


def step_ps(kvco, icp, n, flt, step, k=100, f_ref=F_REF):
    """Rest response y_m(k) in the unit of `step`."""
    return Loop(icp=icp, kvco=kvco, n=n, flt=flt, f_ref=f_ref).step(k) * step


def start_state(dv, offset0, f_ref=F_REF):
    """State x = (v1, v2, v3, theta) about the lock point just before edge 0: every capacitor dv (V) from the
    lock voltage, and the divider's phase theta = -2*pi*offset0*f_ref (a divider edge offset0 seconds late
    is a phase lag)."""
    return np.array([dv, dv, dv, -2 * np.pi * offset0 * f_ref])


def edges_from_start(loop, dv, offset0, pre, n=100, step=20e-12, base=BASE):
    """Reference and divider edge times (s) of the sampled loop run from the start state, with the reference
    edges `step` seconds later from edge `pre` on; edge 0 at time T. Returns (t_ref, t_div, t_step), t_step
    the step's nominal edge time (the first reference edge at or after it is the stepped one).

    Phases are the reference's radians; a reference edge `step` late is the phase r = -2*pi*step/T, and
    the detector's error e_k = r_k - theta_k is the divider edge's offset t_div - t_ref = e_k*T/(2*pi)."""
    pre, n = int(pre), int(n)
    if pre < base or n < 1:
        raise ModelError(f"the step needs at least {base} reference cycles before it and one after "
                         f"(pre {pre}, n {n})")
    for name, v in (('dv', dv), ('offset0', offset0), ('step', step)):
        if not np.isfinite(v):
            raise ModelError(f"{name} = {v!r} is not a finite number")
    t = loop.t
    if abs(offset0) >= t / 2:
        raise ModelError(f"start offset {offset0 * 1e12:.1f} ps is not within half a reference period")
    j = np.arange(pre + n + 1)                       # one edge more: the measurement drops an edge it cannot pair
    moved = np.where(j >= pre, step, 0.0)
    e, _ = loop.simulate(-2 * np.pi * moved / t, start_state(dv, offset0, loop.f_ref))
    t_ref = (j + 1) * t + moved
    t_div = t_ref + e * t / (2 * np.pi)
    return t_ref, t_div, (pre + 1) * t


def y_from_start(loop, dv, offset0, pre, n=100, step=20e-12, base=BASE):
    """y_m(k), k = 0..n-1, normalised to the step, measured by the bench's step_response on the model's edges
    (`base` cycles before the step give its grid and offset)."""
    t_ref, t_div, t_step = edges_from_start(loop, dv, offset0, pre, n, step, base)
    try:
        return measure.step_response(t_ref, t_div, t_step, n, step, base=base)
    except measure.MeasureError as err:
        raise ModelError(f"the model's edges cannot be measured: {err}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.step", description=__doc__.split('\n')[0])
    ap.add_argument('--kvco', type=float, required=True, help="oscillator gain at the lock point, Hz/V")
    ap.add_argument('--icp', type=float, required=True, help="pump current at the trim, A")
    ap.add_argument('--n', type=int, required=True, help="divide ratio")
    ap.add_argument('--rscale', type=float, default=1.0)
    ap.add_argument('--cscale', type=float, default=1.0)
    ap.add_argument('--step-ps', type=float, default=20.0)
    ap.add_argument('--k', type=int, default=100, help="number of reference cycles (default 100)")
    ap.add_argument('--netlist', help="SPICE netlist holding .subckt jarlo_lpf (default: the schematic's values)")
    ap.add_argument('--v-start', type=float, help="control voltage at release (the filter's precharge), V")
    ap.add_argument('--v-lock', type=float, help="control voltage at the lock point, V")
    ap.add_argument('--offset0-ps', type=float, help="divider edge minus the first reference edge after release, ps")
    ap.add_argument('--pre', type=int, help="reference edges from the first after release to the step")
    ap.add_argument('--base', type=int, default=BASE,
                    help=f"cycles before the step that the measurement reads (default {BASE})")
    a = ap.parse_args(argv)
    # plausibility: a unit slip (GHz/V for Hz/V, uA for A) fails here rather than printing a wrong response
    if not 1e7 <= a.kvco <= 1e11:
        ap.error(f"--kvco {a.kvco:g} Hz/V is not plausible (give Hz/V, e.g. 0.5e9)")
    if not 1e-7 <= a.icp <= 1e-2:
        ap.error(f"--icp {a.icp:g} A is not plausible (give A, e.g. 120e-6)")
    if not 1 <= a.n <= 1000 or not a.k >= 1 or not a.step_ps != 0:
        ap.error("--n, --k and --step-ps must be a ratio, a count and a non-zero step")
    start = [a.v_start, a.v_lock, a.offset0_ps, a.pre]
    if any(v is not None for v in start) and any(v is None for v in start):
        ap.error("--v-start, --v-lock, --offset0-ps and --pre go together")
    from_start = a.v_start is not None
    if from_start:
        # volts, not millivolts: a control voltage is inside the supply of every corner (under 1 V)
        for name, v in (('--v-start', a.v_start), ('--v-lock', a.v_lock)):
            if not 0 < v < 1:
                ap.error(f"{name} {v:g} V is not a control voltage (give V, e.g. 0.35)")
        if not np.isfinite(a.offset0_ps):
            ap.error(f"--offset0-ps {a.offset0_ps} is not a number")
    try:
        flt = load_filter(a.netlist, a.rscale, a.cscale)
        lp = Loop(icp=a.icp, kvco=a.kvco, n=a.n, flt=flt)
        if not lp.stable():
            raise ModelError("the sampled loop is unstable at these values")
        if from_start:
            y = y_from_start(lp, a.v_start - a.v_lock, a.offset0_ps * 1e-12, a.pre, a.k,
                             a.step_ps * 1e-12, a.base) * a.step_ps
        else:
            y = lp.step(a.k) * a.step_ps
    except (ModelError, OSError) as err:
        print(f"model.step: {err}", file=sys.stderr)
        return 2
    for v in y:
        print(f"{v:.6f}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
