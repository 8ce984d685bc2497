#!/usr/bin/env python3
"""Figures of the behavioural loop run (bench/behavioural/behav.tcl) from its binary ngspice raw file.

Edges, lock phase and step response come from the project's measurement module (bench/measure.py:
crossings at VDD/2 by linear interpolation, lock_phase, step_response); this script only reads the raw
file (binary, so that ~1.6 M time points stay small and quick) and adds the figures of this bench:
  lock_phase_ps      largest |t_div - t_ref| over the last 50 reference cycles before the step
  static_phase_ps    mean t_div - t_ref over those cycles (positive: divider lags)
  lock_time_ns       release to the first reference cycle after which |t_div - t_ref| <= 20 ps for good
  settle_100ppm_ns   release to the cycle after which f(vctrl) stays within 100 ppm of N*f_ref
                     (vctrl sampled mid-cycle, f = f(V_M) + Kvco*(vctrl - V_M): the VCO's own law)
  vctrl_final_v      mean mid-cycle vctrl over the last 50 cycles before the step
  pfd_min_pulse_ps   shortest (and longest) up or dn pulse in lock (digital event times): the reset path
  step_*             y(k), k = 0..99, after the 20 ps reference step, to CSV; compared with the sampled
                     loop model of size_loop.py (step_model_max_dev_pct = 100*max|y/step - y_model|),
                     and the closed-loop -3 dB bandwidth that each step response implies
"""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..'))
sys.path.insert(0, HERE)
import measure                      # noqa: E402  (bench/measure.py)
import size_loop                    # noqa: E402

LOCK_WINDOW_PS = 20.0               # brief: lock phase target
LAST = 50                           # reference cycles of the lock-phase window


def read_raw(path):
    """Vectors of an ngspice binary raw file (one real plot) as {name: array}."""
    with open(path, 'rb') as fh:
        blob = fh.read()
    head_end = blob.find(b'Binary:\n')
    if head_end < 0:
        raise measure.MeasureError(f"{path}: not a binary raw file (no 'Binary:' line)")
    head = blob[:head_end].decode('ascii', 'replace').splitlines()
    nvar = npts = None
    names = []
    in_vars = False
    for line in head:
        if line.startswith('No. Variables:'):
            nvar = int(line.split(':')[1])
        elif line.startswith('No. Points:'):
            npts = int(line.split(':')[1])
        elif line.startswith('Flags:') and 'complex' in line:
            raise measure.MeasureError(f"{path}: complex data, a transient was expected")
        elif line.startswith('Variables:'):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise measure.MeasureError(f"{path}: raw header incomplete")
    start = head_end + len(b'Binary:\n')
    if len(blob) - start != 8 * nvar * npts:
        raise measure.MeasureError(f"{path}: {len(blob) - start} data bytes, header says {nvar}x{npts} doubles "
                                   f"(truncated or not ngspice's binary format)")
    data = np.frombuffer(blob, dtype='<f8', offset=start)
    data = data.reshape(npts, nvar)
    # ngspice can store a breakpoint's time point more than once (identical times, values equal to
    # 1e-12 V): keep the first of each run so that time is strictly increasing
    if 'time' not in names:
        raise measure.MeasureError(f"{path}: no time vector")
    dt = np.diff(data[:, names.index('time')])
    if (dt < 0).any():
        raise measure.MeasureError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], dt > 0))
    return {name: data[keep, i].copy() for i, name in enumerate(names)}


def read_events(path):
    """ngspice `eprint up dn` table: rows of time and the two states ('0s', '1s', 'Us')."""
    rows = []
    with open(path) as fh:
        for line in fh:
            tok = line.split()
            if len(tok) != 3:
                continue
            try:
                rows.append((float(tok[0]), tok[1][0], tok[2][0]))
            except ValueError:
                continue                                # a heading row
    if not rows:
        raise measure.MeasureError(f"{path}: no detector events")
    return rows


def pulse_widths(rows, t_from, t_to):
    """Widths (s) of the up and dn pulses that start in [t_from, t_to)."""
    widths = []
    for col in (1, 2):
        t_on = None
        prev = '0'
        for row in rows:
            state = row[col]
            if state == '1' and prev != '1':
                t_on = row[0]
            elif state != '1' and prev == '1' and t_on is not None and t_from <= t_on < t_to:
                widths.append(row[0] - t_on)
            prev = state
    if not widths:
        raise measure.MeasureError("no detector pulse in the lock window")
    return np.array(widths)


def bw_from_step(y_norm, tref):
    """-3 dB frequency of the closed loop from a normalised step response y(k): the impulse response is
    h(k) = y(k) - y(k-1), H(f) = sum_k h(k)*exp(-j*2*pi*f*k*T) (100 cycles: the tail past them is < 2 %)."""
    h = np.diff(np.concatenate(([0.0], y_norm)))
    f = np.linspace(1e5, 0.49 / tref, 5000)
    mag = np.abs(np.exp(-2j * np.pi * np.outer(f, np.arange(len(h))) * tref) @ h)
    i = np.nonzero(mag < 1 / np.sqrt(2))[0][0]
    return np.interp(1 / np.sqrt(2), [mag[i], mag[i - 1]], [f[i], f[i - 1]])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('raw')
    ap.add_argument('--vdd', type=float, required=True)
    ap.add_argument('--t-rel', type=float, required=True, help="release time, s")
    ap.add_argument('--t-step', type=float, required=True, help="time of the reference step switch, s")
    ap.add_argument('--step', type=float, required=True, help="reference step, s")
    ap.add_argument('--n', type=int, required=True)
    ap.add_argument('--kvco', type=float, required=True, help="Hz/V")
    ap.add_argument('--f-vm', type=float, required=True, help="f(band, V_M), Hz")
    ap.add_argument('--icp', type=float, help="pump current, A (default: size_loop.py's)")
    ap.add_argument('--evt', required=True, help="eprint file of the detector's up and dn")
    ap.add_argument('--csv', required=True, help="step response y(k) out")
    ap.add_argument('--lock-csv', help="acquisition out: t_div - t_ref and vctrl for every cycle")
    a = ap.parse_args(argv)

    w = read_raw(a.raw)
    t = w['time']
    lvl = a.vdd / 2
    er = measure.crossings(t, w['v(ref)'], lvl, 'rise')
    ed = measure.crossings(t, w['v(fdiv)'], lvl, 'rise')
    tref = float(np.median(np.diff(er)))
    f_target = a.n / tref

    # lock: reference edges after release and before the step
    pre = er[(er > a.t_rel) & (er < a.t_step)]
    ed_pre = ed[ed < a.t_step]
    lock_phase = measure.lock_phase(pre, ed_pre, LAST)
    off = measure.edge_offsets(pre, ed_pre)               # one for each edge after the first divider edge
    pre = pre[len(pre) - len(off):]
    bad = np.nonzero(np.abs(off) > LOCK_WINDOW_PS * 1e-12)[0]
    k_lock = bad[-1] + 1 if len(bad) else 0
    if k_lock >= len(off) - LAST:
        raise measure.MeasureError(f"not locked: |t_div - t_ref| > {LOCK_WINDOW_PS} ps at "
                                   f"{pre[bad[-1]] * 1e9:.1f} ns, inside the last {LAST} cycles")
    lock_time = pre[k_lock] - a.t_rel

    # control voltage mid-cycle, and the oscillator's frequency by its own law
    vm = a.vdd / 2
    vc = np.interp(pre + tref / 2, t, w['v(vctrl)'])
    f_osc = a.f_vm + a.kvco * (vc - vm)
    far = np.nonzero(np.abs(f_osc / f_target - 1) > 100e-6)[0]
    settle = (pre[far[-1] + 1] if len(far) else pre[0]) - a.t_rel
    vc_final = vc[-LAST:].mean()
    vc_expect = vm + (f_target - a.f_vm) / a.kvco

    # detector pulses in lock, from the digital event history
    widths = pulse_widths(read_events(a.evt), pre[-LAST] - tref / 4, a.t_step)

    if a.lock_csv:
        with open(a.lock_csv, 'w') as fh:
            fh.write("k,t_ref_ns,t_div_minus_t_ref_ps,vctrl_v,f_err_ppm\n")
            for k in range(len(off)):
                fh.write(f"{k},{(pre[k] - a.t_rel) * 1e9:.4f},{off[k] * 1e12:.4f},{vc[k]:.6f},"
                         f"{1e6 * (f_osc[k] / f_target - 1):.2f}\n")

    # step response
    y = measure.step_response(er, ed, a.t_step, n=100)
    icp = a.icp
    if icp is None:
        icp, _, _ = size_loop.size(a.kvco, a.n)
    y_model = size_loop.sampled_step(icp, a.kvco, a.n, k=100)
    dev = 100 * np.abs(y / a.step - y_model).max()
    with open(a.csv, 'w') as fh:
        fh.write("k,y_ps,y_norm,y_model_norm\n")
        for k in range(len(y)):
            fh.write(f"{k},{y[k] * 1e12:.4f},{y[k] / a.step:.5f},{y_model[k]:.5f}\n")

    figs = [
        ('lock_phase_ps', lock_phase * 1e12), ('static_phase_ps', off[-LAST:].mean() * 1e12),
        ('lock_time_ns', lock_time * 1e9), ('settle_100ppm_ns', settle * 1e9),
        ('first_phase_error_ps', off[0] * 1e12), ('peak_phase_error_ps', np.abs(off).max() * 1e12),
        ('vctrl_final_v', vc_final), ('vctrl_expected_v', vc_expect),
        ('pfd_min_pulse_ps', widths.min() * 1e12), ('pfd_max_pulse_ps', widths.max() * 1e12),
        ('step_y_final_ps', y[-10:].mean() * 1e12), ('step_overshoot_pct', 100 * (y.max() / a.step - 1)),
        ('step_model_max_dev_pct', dev),
        ('bw_from_step_mhz', bw_from_step(y / a.step, tref) / 1e6),
        ('bw_model_from_step_mhz', bw_from_step(y_model, tref) / 1e6),
    ]
    for name, v in figs:
        print(f"{name} = {v:.4f}")
    return 0


if __name__ == '__main__':
    try:
        sys.exit(main())
    except measure.MeasureError as err:
        print(f"behav_post.py: error: {err}", file=sys.stderr)
        sys.exit(2)
