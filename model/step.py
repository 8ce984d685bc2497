"""Step response y_m(k) of the sampled loop: the divider edge's displacement, k = 0..99 reference cycles,
after the reference edges move by a step (the model's side of the row model_match).

    python3 -m model.step --kvco HZ_PER_V --icp A --n N --rscale R --cscale C --step-ps 20 [--netlist FILE]

prints y_m(k) in ps, one a line, k = 0 first (k = 0 is the first reference edge at or after the step, so
y_m(0) = 0). The filter is read from the netlist's `.subckt jarlo_lpf` (default: xschem/jarlo_lpf.sch's
values), every R times rscale and every C times cscale. Exits 2 on an argument it cannot use.
"""

import argparse
import os
import sys

from .loop import F_REF, Loop, ModelError, filter_from_netlist, filter_from_schematic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_filter(netlist, rscale, cscale):
    if netlist:
        with open(netlist, encoding='utf-8') as fh:
            return filter_from_netlist(fh.read(), rscale, cscale, source=netlist)
    sch = os.path.join(ROOT, 'xschem', 'jarlo_lpf.sch')
    with open(sch, encoding='utf-8') as fh:
        return filter_from_schematic(fh.read(), rscale, cscale, source=sch)


def step_ps(kvco, icp, n, flt, step, k=100, f_ref=F_REF):
    return Loop(icp=icp, kvco=kvco, n=n, flt=flt, f_ref=f_ref).step(k) * step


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
    a = ap.parse_args(argv)
    # plausibility: a unit slip (GHz/V for Hz/V, uA for A) fails here rather than printing a wrong response
    if not 1e7 <= a.kvco <= 1e11:
        ap.error(f"--kvco {a.kvco:g} Hz/V is not plausible (give Hz/V, e.g. 0.5e9)")
    if not 1e-7 <= a.icp <= 1e-2:
        ap.error(f"--icp {a.icp:g} A is not plausible (give A, e.g. 120e-6)")
    if not 1 <= a.n <= 1000 or not a.k >= 1 or not a.step_ps != 0:
        ap.error("--n, --k and --step-ps must be a ratio, a count and a non-zero step")
    try:
        flt = load_filter(a.netlist, a.rscale, a.cscale)
        lp = Loop(icp=a.icp, kvco=a.kvco, n=a.n, flt=flt)
        if not lp.stable():
            raise ModelError("the sampled loop is unstable at these values")
        y = lp.step(a.k) * a.step_ps
    except (ModelError, OSError) as err:
        print(f"model.step: {err}", file=sys.stderr)
        return 2
    for v in y:
        print(f"{v:.6f}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
