"""The model step of the model bench (bench/model/model.tcl): one Python process for every point.

    python3 -m model.run MEASURED.json [--png FILE]

MEASURED.json is what the bench measured at its corner (every figure from its own simulations):

    {"corner": "ss", "temp": 125, "vdd": 0.665, "rscale": 1.2, "cscale": 1.2,
     "netlist": PATH (holds .subckt jarlo_lpf), "pkg": PATH (rtl/jarlo_pkg.sv),
     "points": [{"n": 16, "band": 28, "pick": "nearest" | "neighbour", "f_vm": Hz, "f_va": Hz, "f_vb": Hz,
                 "trim": code, "vlock": V, "kvco": Hz/V (local, at the lock point),
                 "icp_up": A, "icp_dn": A (at the trim, vcp at the lock point),
                 "spur_a1": V (optional), "noise": {...} (optional)}, ...],
     "noise_missing": ["reference source resistance", ...]}

A point's "edge_noise" holds {"divider": [[V rms, V/s], ...], "detector": [...]}: each gate on the compared
edge's path, its output noise at its switching point and its edge's slope (noise.edge_timing_sigma).
A point's "noise" holds spectral densities on "f" (Hz): "dac" and "ptat" (A^2/Hz into the ring's tail),
"k_i" (Hz/A, the ring's df/dI there), "pump" (A^2/Hz at the filter input, duty included), and optionally
"ring": {"h": [s/C at each bias point], "s": [[A^2/Hz at each f] at each bias point], "w": [the bias points'
phase weights], "nodes": 4}.

A point may hold "icp_trims": {"code": [icp_up, icp_dn], ...}, the pump measured at the other codes that
the gain count's quantization lets the logic pick there (model.trimq, design review DR-8); a code missing
from it takes the point's pump current scaled by code/trim (the pump's current is trim * I_u), and
dr8_icp_scaled counts such codes.

Prints `name = value` lines (the bench's figures): for every point under its own name, then the worst:
bw_mhz (the point and code farthest into its limits' window edges: the point's trim and every code its gain
count's +-2 quarters give, DR-8), pm_deg (least, over the same), lock_us (longest, at the point's trim),
jitter_ps (largest over ratios, an estimate), spur_dbc (largest), and the trim at every point; dr8_bw_err_pct
(the largest bandwidth error that the quantization leaves against the point's trim) and bw_mhz_nominal (the
worst at the points' trims alone). Exits 1 when a point cannot be modelled (ModelError), naming it.
"""

import argparse
import json
import sys

import numpy as np

from . import coldstart, noise, trimq
from .loop import Loop, ModelError, bandwidth, filter_from_netlist, phase_margin, second_order

BW_LIMITS = (7.0, 13.0)          # MHz: the specification's 10 MHz +-30 %, to pick the worst point
NEEDED_POINT = ('n', 'band', 'pick', 'f_vm', 'f_va', 'f_vb', 'trim', 'vlock', 'kvco', 'icp_up', 'icp_dn')


def check_points(points):
    if not points:
        raise ModelError("no points measured")
    for p in points:
        missing = [k for k in NEEDED_POINT if k not in p]
        if missing:
            raise ModelError(f"point {p.get('n')}/{p.get('band')}: no {', '.join(missing)} measured")
        for k in NEEDED_POINT[3:]:
            if not isinstance(p[k], (int, float)) or not np.isfinite(p[k]):
                raise ModelError(f"point n{p['n']} band {p['band']}: {k} = {p[k]!r} is not a number")
    return points


def name_of(p):
    return f"n{p['n']}_b{p['band']:02d}"


def out(name, value, fmt="{:.4f}"):
    print(f"{name} = {fmt.format(value)}")


def read_columns(path, count=1):
    """An ngspice wrdata file of `count` vectors on one scale, checked (numeric, finite, the scale increasing and
    the same in every vector's first column): (x, y) for one vector, (x, y of shape (len(x), count)) for more."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ModelError(f"{path}: cannot read: {err}") from None
    if d.shape[1] != 2 * count or len(d) < 4 or not np.all(np.isfinite(d)):
        raise ModelError(f"{path}: not {count} vector(s) of finite values")
    x = d[:, 0]
    if np.any(np.diff(x) <= 0) or np.any(d[:, 2::2] != x[:, None]):
        raise ModelError(f"{path}: its scale columns are not one increasing scale")
    return x, (d[:, 1] if count == 1 else d[:, 1::2])


def spur_current(files, offsets, window, f_ref=250e6):
    """(|I1| in A, static offset in s): the f_ref component of the pump current at the fdiv offset where the
    net charge a cycle is zero, interpolated between two runs at unequal offsets."""
    if len(files) != 2 or len(offsets) != 2 or offsets[0] == offsets[1]:
        raise ModelError("spur: two runs at two different offsets are needed")
    dc, c1 = [], []
    for path in files:
        t, i = read_columns(path)
        m = (t >= window[0] - 1e-15) & (t <= window[1] + 1e-15)
        t, i = t[m], i[m]
        span = t[-1] - t[0]
        if abs(span * f_ref - 1) > 1e-3:
            raise ModelError(f"{path}: the window spans {span * f_ref:.4f} reference periods, not 1")
        dc.append(np.trapezoid(i, t) / span if hasattr(np, 'trapezoid') else np.trapz(i, t) / span)
        w = np.exp(-2j * np.pi * f_ref * t)
        c1.append(2 / span * (np.trapezoid(i * w, t) if hasattr(np, 'trapezoid') else np.trapz(i * w, t)))
    if dc[1] == dc[0]:
        raise ModelError("spur: the net charge does not change with the offset")
    a = -dc[0] / (dc[1] - dc[0])
    return float(abs(c1[0] + a * (c1[1] - c1[0]))), float(offsets[0] + a * (offsets[1] - offsets[0]))


def noise_inputs(p):
    """The point's noise densities from the bench's .noise files (onoise_spectrum of 1 V/A sensed currents)."""
    nf = p['noise_files']
    nz = {'k_i': float(p['k_i'])}
    for k in ('dac', 'ptat', 'pump'):
        f, v = read_columns(nf[k])
        nz['f'] = f if 'f' not in nz else nz['f']
        if len(f) != len(nz['f']) or np.any(np.abs(f / nz['f'] - 1) > 1e-6):
            raise ModelError(f"{nf[k]}: its frequencies differ from the other noise files'")
        nz[k] = v ** 2
    duty = float(p['pump_duty'])
    if not 0 < duty < 0.5:
        raise ModelError(f"pump duty {duty} (both sources on a share of the period) is not plausible")
    nz['pump'] = nz['pump'] * duty
    if 'isf' in p:
        isf = p['isf']
        tr, vr = read_columns(isf['ref'])
        tk, vk = read_columns(isf['kick'])
        er, ek = noise.rising_edges(tr, vr, isf['level']), noise.rising_edges(tk, vk, isf['level'])
        h = noise.impulse_sensitivity(er, ek, isf['times'], isf['q'])
        # weight each bias point by the phase where its kick landed (model.kick_bias)
        phases = isf['phases']
        if not isinstance(phases, list) or len(phases) != len(h):
            raise ModelError(f"ring noise: not one landing phase a kick ({len(h)} kicks)")
        rows = []
        for path in isf['noise_files']:
            f, v = read_columns(path)
            if len(f) != len(nz['f']) or np.any(np.abs(f / nz['f'] - 1) > 1e-6):
                raise ModelError(f"{path}: its frequencies differ from the other noise files'")
            rows.append(v ** 2)
        if len(rows) != len(h):
            raise ModelError(f"ring noise: {len(rows)} bias points for {len(h)} kicks")
        nz['ring'] = {'h': h, 's': rows, 'w': noise.phase_weights(phases), 'nodes': 4}
    if 'ref_sigma_t' in p:
        nz['ref_sigma_t'] = float(p['ref_sigma_t'])
        if not 0 <= nz['ref_sigma_t'] < 10e-12:
            raise ModelError(f"reference edge timing noise {nz['ref_sigma_t']} s is not plausible")
    if 'edge_noise' in p:
        # the divider's and the detector's own timing noise: white, a reference cycle, at the detector's input
        for k in ('divider', 'detector'):
            sig = noise.edge_timing_sigma(p['edge_noise'][k])
            if not sig < 10e-12:
                raise ModelError(f"{k} edge timing noise {sig} s is not plausible")
            nz[k + '_sigma_t'] = sig
    if not nz['k_i'] > 0:
        raise ModelError(f"df/dI = {nz['k_i']} is not positive")
    return nz


def model_point(p, flt, pkg, temp_c, f_ref=250e6):
    icp = 0.5 * (abs(p['icp_up']) + abs(p['icp_dn']))
    lp = Loop(icp=icp, kvco=p['kvco'], n=int(p['n']), flt=flt, f_ref=f_ref)
    if not lp.stable():
        raise ModelError(f"point {name_of(p)}: the sampled loop is unstable")
    bw, peak = bandwidth(lp)
    fu, pm = phase_margin(lp, sampled=True)
    _, pm_ct = phase_margin(lp, sampled=False)
    wn, zeta = second_order(lp)
    r = dict(loop=lp, icp=icp, bw=bw, peak=peak, fu=fu, pm=pm, pm_ct=pm_ct, wn=wn, zeta=zeta)
    if pkg is not None:
        r['lock'] = coldstart.lock_time_us(lp, p['f_vm'] - p['n'] * f_ref, pkg)
    if 'noise' in p:
        r['noise'] = point_noise(lp, p['noise'], temp_c, p['n'] * f_ref)
    return r


def dr8_point(p, r, flt, pkg, f_ref=250e6):
    """The codes the logic can pick at this point (model.trimq) and the loop at each: [(code, icp, bw, pm,
    scaled)], the point's own trim included (scaled: the pump current was scaled from the trim's, not
    measured at the code)."""
    codes = trimq.trims(pkg, p['n'], p['f_va'], p['f_vb'], f_ref)
    meas = p.get('icp_trims', {})
    rows = [(int(p['trim']), r['icp'], r['bw'], r['pm'], False)]
    for code in sorted(codes):
        if code == int(p['trim']):
            continue
        if str(code) in meas:
            up, dn = meas[str(code)]
            icp, scaled = 0.5 * (abs(up) + abs(dn)), False
        else:
            icp, scaled = r['icp'] * code / int(p['trim']), True
        lp = Loop(icp=icp, kvco=p['kvco'], n=int(p['n']), flt=flt, f_ref=f_ref)
        if not lp.stable():
            raise ModelError(f"point {name_of(p)}: the sampled loop is unstable at code {code}")
        bw, _ = bandwidth(lp)
        _, pm = phase_margin(lp, sampled=True)
        rows.append((code, icp, bw, pm, scaled))
    return rows


def point_noise(lp, nz, temp_c, f_out):
    """{source: L(f) at the output} on noise.offsets(), and the offsets."""
    f = noise.offsets()
    srcs = {}
    k_i = nz['k_i']
    for s in ('dac', 'ptat'):
        if s in nz:
            srcs[s] = noise.shape_vco(lp, f, noise.l_current_source(f, k_i, noise.interp_psd(nz['f'], nz[s], f, s)))
    if 'ring' in nz:
        rg = nz['ring']
        s_tau = np.array([noise.interp_psd(nz['f'], row, f, 'ring') for row in rg['s']])
        srcs['ring'] = rg.get('nodes', 4) * noise.shape_vco(lp, f, noise.l_ring_isf(f, f_out, rg['h'], s_tau, rg.get('w')))
    if 'pump' in nz:
        srcs['pump'] = noise.l_pump(lp, f, noise.interp_psd(nz['f'], nz['pump'], f, 'pump'))
    if 'ref_sigma_t' in nz:
        srcs['reference_rs'] = noise.l_reference_timing(lp, f, nz['ref_sigma_t'])
    for k in ('divider', 'detector'):
        if k + '_sigma_t' in nz:
            srcs[k] = noise.l_reference_timing(lp, f, nz[k + '_sigma_t'])
    for r in ('r2', 'r3'):
        srcs['filter_' + r] = noise.shape_vco(lp, f, noise.l_filter_resistor(lp, f, r, temp_c))
    return f, srcs


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.run", description=__doc__.split('\n')[0])
    ap.add_argument('measured')
    ap.add_argument('--png', help="phase noise by source of the worst-jitter point, as a PNG")
    a = ap.parse_args(argv)
    try:
        with open(a.measured, encoding='utf-8') as fh:
            m = json.load(fh)
        points = check_points(m.get('points'))
        with open(m['netlist'], encoding='utf-8') as fh:
            flt = filter_from_netlist(fh.read(), m['rscale'], m['cscale'], source=m['netlist'])
        with open(m['pkg'], encoding='utf-8') as fh:
            pkg_text = fh.read()
        pkg_all = coldstart.read_pkg(pkg_text, ['TRIM_MIN', 'TRIM_MAX', 'M_G', 'TRIM_K_X16'])
        try:
            pkg = coldstart.read_pkg(pkg_text, list(coldstart.NEEDED))
        except ModelError as err:
            pkg = None
            print(f"model.run: cold start not computed: {err}", file=sys.stderr)
        res = []
        for p in points:
            try:
                if 'spur_files' in p:
                    i1, off = spur_current(p['spur_files'], p['spur_offsets'], p['spur_window'])
                    p['spur_i1'], p['static_offset'] = i1, off
                    p['spur_a1'] = i1 * abs(flt.z(2j * np.pi * 250e6))
                if 'noise_files' in p:
                    p['noise'] = noise_inputs(p)
                r = model_point(p, flt, pkg, m['temp'])
                r['dr8'] = dr8_point(p, r, flt, pkg_all)
                res.append((p, r))
            except ModelError as err:
                raise ModelError(f"point {name_of(p)}: {err}") from None
    except (ModelError, OSError, KeyError, ValueError) as err:
        print(f"model.run: {err}", file=sys.stderr)
        return 1

    tmin, tmax = pkg_all['TRIM_MIN'], pkg_all['TRIM_MAX']
    quarter = (tmax - tmin) / 4
    print(f"filter_r2_kohm = {flt.r2 / 1e3:.4f}")
    print(f"filter_c2_pf = {flt.c2 * 1e12:.4f}")
    for p, r in res:
        nm = name_of(p)
        out(f"bw_mhz_{nm}", r['bw'] / 1e6)
        out(f"pm_deg_{nm}", r['pm'])
        out(f"pm_ct_deg_{nm}", r['pm_ct'])
        out(f"fu_mhz_{nm}", r['fu'] / 1e6)
        out(f"peak_db_{nm}", 20 * np.log10(r['peak']))
        out(f"zeta_{nm}", r['zeta'])
        out(f"fn_mhz_{nm}", r['wn'] / (2 * np.pi) / 1e6)
        print(f"pick_{nm} = {1 if p['pick'] == 'nearest' else 2}")
        print(f"trim_{nm} = {int(p['trim'])}")
        out(f"trim_from_end_{nm}", min(p['trim'] - tmin, tmax - p['trim']), "{:.0f}")
        out(f"icp_ua_{nm}", r['icp'] * 1e6, "{:.3f}")
        out(f"icp_mismatch_pct_{nm}", 100 * (abs(p['icp_up']) - abs(p['icp_dn'])) / r['icp'], "{:.2f}")
        out(f"kvco_ghz_per_v_{nm}", p['kvco'] / 1e9)
        out(f"kvco_secant_ghz_per_v_{nm}", (p['f_vb'] - p['f_va']) / (0.3 * m['vdd']) / 1e9)
        out(f"vlock_from_vm_mv_{nm}", 1e3 * (p['vlock'] - 0.5 * m['vdd']), "{:.1f}")
        out(f"f_vm_off_pct_{nm}", 100 * (p['f_vm'] / (p['n'] * 250e6) - 1), "{:.3f}")
        # DR-8: the codes that the gain count's +-2 quarters give here, and the loop at the extremes
        d8 = r['dr8']
        lo, hi = min(d8, key=lambda x: x[0]), max(d8, key=lambda x: x[0])
        print(f"dr8_trim_lo_{nm} = {lo[0]}")
        print(f"dr8_trim_hi_{nm} = {hi[0]}")
        out(f"dr8_bw_lo_mhz_{nm}", lo[2] / 1e6)
        out(f"dr8_bw_hi_mhz_{nm}", hi[2] / 1e6)
        out(f"dr8_bw_err_pct_{nm}", 100 * max(abs(x[2] / r['bw'] - 1) for x in d8), "{:.3f}")
        out(f"dr8_pm_deg_{nm}", min(x[3] for x in d8))
        if 'lock' in r:
            lk = r['lock']
            out(f"lock_us_{nm}", lk['lock_us'])
            out(f"settle_cycles_{nm}", lk['cycles_100ppm'], "{:.1f}")
            out(f"lockflag_cycles_{nm}", lk['cycles_lock_flag'], "{:.0f}")
            out(f"acq_max_err_ps_{nm}", lk['max_phase_err_rad'] / (2 * np.pi) * 4000, "{:.1f}")
        if 'spur_a1' in p:
            out(f"static_offset_ps_{nm}", p['static_offset'] * 1e12, "{:.3f}")
            out(f"spur_a1_uv_{nm}", p['spur_a1'] * 1e6, "{:.4f}")
            out(f"spur_dbc_{nm}", noise.spur_dbc(p['kvco'], p['spur_a1'], 250e6), "{:.2f}")
        if 'noise' in r:
            f, srcs = r['noise']
            f_out = p['n'] * 250e6
            for s, l in srcs.items():
                out(f"jitter_{s}_ps_{nm}", 1e12 * noise.jitter_s(f, l, f_out))
            out(f"jitter_ps_{nm}", 1e12 * noise.jitter_s(f, sum(srcs.values()), f_out))
            if 'ref_sigma_t' in p:
                out(f"ref_edge_noise_fs_{nm}", p['ref_sigma_t'] * 1e15, "{:.2f}")
            for k in ('divider', 'detector'):
                if k + '_sigma_t' in p['noise']:
                    out(f"{k}_edge_noise_fs_{nm}", p['noise'][k + '_sigma_t'] * 1e15, "{:.2f}")
    # worst figures (judged): over every point and every code its gain count's quantization gives (DR-8)
    def bw_margin(bw):
        x = bw / 1e6
        return min(x - BW_LIMITS[0], BW_LIMITS[1] - x)
    cases = [(p, x) for p, r in res for x in r['dr8']]
    worst_bw = min(cases, key=lambda c: bw_margin(c[1][2]))
    out("bw_mhz", worst_bw[1][2] / 1e6)
    print(f"bw_worst_n = {worst_bw[0]['n']}")
    print(f"bw_worst_band = {worst_bw[0]['band']}")
    print(f"bw_worst_trim = {worst_bw[1][0]}")
    out("bw_min_mhz", min(x[2] for _, x in cases) / 1e6)
    out("bw_max_mhz", max(x[2] for _, x in cases) / 1e6)
    out("pm_deg", min(x[3] for _, x in cases))
    out("bw_mhz_nominal", min((r['bw'] for _, r in res), key=bw_margin) / 1e6)
    out("pm_deg_nominal", min(r['pm'] for _, r in res))
    out("dr8_bw_err_pct", max(100 * abs(x[2] / r['bw'] - 1) for _, r in res for x in r['dr8']), "{:.3f}")
    print(f"dr8_icp_scaled = {sum(1 for _, x in cases if x[4])}")
    if pkg is not None:
        out("lock_us", max(r['lock']['lock_us'] for _, r in res))
        out("cal_cycles", res[0][1]['lock']['cal_cycles'], "{:.0f}")
    spurs = [noise.spur_dbc(p['kvco'], p['spur_a1'], 250e6) for p, _ in res if 'spur_a1' in p]
    if spurs:
        out("spur_dbc", max(spurs), "{:.2f}")
    jit = [(p, r) for p, r in res if 'noise' in r]
    if jit:
        worst = max(jit, key=lambda pr: noise.jitter_s(pr[1]['noise'][0], sum(pr[1]['noise'][1].values()),
                                                        pr[0]['n'] * 250e6))
        f, srcs = worst[1]['noise']
        out("jitter_ps", 1e12 * noise.jitter_s(f, sum(srcs.values()), worst[0]['n'] * 250e6))
        print(f"jitter_sources_missing = {len(m.get('noise_missing', []))}")
        for k, miss in enumerate(m.get('noise_missing', [])):
            print(f"# jitter estimate leaves out: {miss}")
        if a.png:
            plot(a.png, f, srcs, worst[0], m)
    out("trim_min_seen", min(p['trim'] for p, _ in res), "{:.0f}")
    out("trim_max_seen", max(p['trim'] for p, _ in res), "{:.0f}")
    out("trim_points_within_quarter", sum(1 for p, _ in res
                                          if min(p['trim'] - tmin, tmax - p['trim']) < quarter), "{:.0f}")
    out("points", len(res), "{:.0f}")
    return 0


def plot(path, f, srcs, p, m):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for s, l in srcs.items():
        ax.semilogx(f, 10 * np.log10(np.maximum(l, 1e-30)), label=s)
    ax.semilogx(f, 10 * np.log10(sum(srcs.values())), 'k', lw=2, label='total')
    ax.set_xlabel('offset (Hz)')
    ax.set_ylabel('L(f) (dBc/Hz)')
    ax.set_title(f"Jarlo phase noise by source, {m['corner']} {m['temp']} C rscale {m['rscale']}, "
                 f"N {p['n']} band {p['band']} (model estimate)"
                 + ("\nnot included: " + ", ".join(m['noise_missing']) if m.get('noise_missing') else ""), fontsize=8)
    ax.grid(True, which='both', alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc='lower left')
    fig.tight_layout()
    fig.savefig(path)


if __name__ == '__main__':
    sys.exit(main())
