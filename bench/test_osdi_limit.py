"""Limited BSIM-CMG against the kit's model."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get('PDK_ROOT', '/opt/pdk')
KIT_OSDI = os.path.join(PDK, 'asap7', 'models', 'osdi', 'bsimcmg.osdi')
LIM_OSDI = os.path.join(ROOT, 'build', 'osdi', 'bsimcmg_lim.osdi')
NETLISTS = os.path.join(ROOT, 'build', 'xschem')
VDD = 0.7

HEADER = f"""* typical corner, as the sign-off tool's header
.include {PDK}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd={VDD}
.param rscale=1.0 cscale=1.0 wire=1.0
"""


def leaves(*names):
    return ''.join(f".include {os.path.join(NETLISTS, n + '.spice')}\n" for n in names)


# Ring at band 27, control at V_M, each phase loaded by 1 fF
RING = HEADER + leaves('jarlo_vcell', 'jarlo_banddac', 'jarlo_ptat', 'jarlo_obuf', 'jarlo_tbuf') + f"""
.include {os.path.join(ROOT, 'spice', 'jarlo_ring.sp')}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vvc vc 0 {VDD / 2}
Vb0 b0 0 {{vdd}}
Vb1 b1 0 {{vdd}}
Vb2 b2 0 0
Vb3 b3 0 {{vdd}}
Vb4 b4 0 {{vdd}}
Vb5 b5 0 0
Xring vdd vss vc b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 t0 t90 t180 t270 jarlo_ring
Cl0 p0 0 1f
Cl1 p90 0 1f
Cl2 p180 0 1f
Cl3 p270 0 1f
.ic v(xring.n0)=0 v(xring.n180)={VDD} v(xring.n90)={VDD} v(xring.n270)=0
* reltol 1e-4 for both runs: at ngspice's 1e-3 the two models' converged steps differed by 1.13e-5 in the
* frequency of the ring with its filtered band bias (the solver's tolerance, not the limiting)
.options method=trap reltol=1e-4
.tran 1p 12n 0 3p
.control
run
meas tran ta when v(p0)={VDD / 2} rise=20
meas tran tb when v(p0)={VDD / 2} rise=40
.endc
.end
"""

# Detector, pump at trim 40 and filter; reference edges at 1 ns + k * 4 ns, the divider 30 ps late for the
# first 3 cycles, then 30 ps early
PFD = HEADER + leaves('jarlo_pfd', 'jarlo_cp', 'jarlo_lpf') + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vref ref 0 PULSE(0 {{vdd}} 1n 20p 20p 1.98n 4n)
Vdiv fdiv 0 PWL(0 0 1.03n 0 1.05n {{vdd}} 3.03n {{vdd}} 3.05n 0 5.03n 0 5.05n {{vdd}} 7.03n {{vdd}} 7.05n 0
+ 9.03n 0 9.05n {{vdd}} 11.03n {{vdd}} 11.05n 0 12.97n 0 12.99n {{vdd}} 14.97n {{vdd}} 14.99n 0
+ 16.97n 0 16.99n {{vdd}} 18.97n {{vdd}} 18.99n 0)
Vrst rst 0 0
Ven en 0 {{vdd}}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {{vdd}}
Vt4 t4 0 0
Vt5 t5 0 {{vdd}}
Vt6 t6 0 0
Xpfd vdd vss ref fdiv rst up upb dn dnb late jarlo_pfd
Xcp vdd vss up upb dn dnb en t0 t1 t2 t3 t4 t5 t6 vcp jarlo_cp
Xlpf vcp vc2 vctrl vss jarlo_lpf
.ic v(vcp)={VDD / 2} v(vc2)={VDD / 2} v(vctrl)={VDD / 2}
.options method=trap rshunt=1e9
.tran 1p 20n 0 2p
.control
run
meas tran up_r1 trig v(ref) val={VDD / 2} rise=1 targ v(up) val={VDD / 2} rise=1
meas tran up_f1 trig v(ref) val={VDD / 2} rise=1 targ v(up) val={VDD / 2} fall=1
meas tran dn_r1 trig v(ref) val={VDD / 2} rise=1 targ v(dn) val={VDD / 2} rise=1
meas tran dn_f1 trig v(ref) val={VDD / 2} rise=1 targ v(dn) val={VDD / 2} fall=1
meas tran up_r4 trig v(ref) val={VDD / 2} rise=4 targ v(up) val={VDD / 2} rise=4
meas tran up_f4 trig v(ref) val={VDD / 2} rise=4 targ v(up) val={VDD / 2} fall=4
meas tran dn_r4 trig v(ref) val={VDD / 2} rise=4 targ v(dn) val={VDD / 2} rise=4
meas tran dn_f4 trig v(ref) val={VDD / 2} rise=4 targ v(dn) val={VDD / 2} fall=4
meas tran vc_end find v(vctrl) at=19.9n
.endc
.end
"""

# Transistor whose gate ramps 40 mV in 100 ns: 0.4 uV a 1 ps step, below the bypass tolerance, so most steps
# are bypassed while the drain current grows by half and more and the gate's charge current flows all along
RAMP_TIMES = (3, 15, 27, 39, 51, 63, 75, 87, 99)
RAMP = HEADER + """
Vdd vdd 0 {vdd}
Vg g 0 PWL(0 0.3 1n 0.3 101n 0.34)
Nm vdd g 0 0 nmos_lvt l=20n nfin=2
.options method=trap reltol=1e-4
.tran 1p 101n 0 1p
.control
run
""" + ''.join(f"meas tran id{t} find i(vdd) at={t}n\n" for t in RAMP_TIMES) + """\
meas tran ig_avg avg i(vg) from=5n to=101n
.endc
.end
"""


def run(tmp_path, name, deck, osdi, env=None, init=''):
    folder = tmp_path / name
    folder.mkdir()
    (folder / '.spiceinit').write_text(f"set num_threads=1\n{init}osdi {osdi}\n")
    (folder / 'd.sp').write_text(deck)
    r = subprocess.run(['ngspice', '-b', 'd.sp'], cwd=folder, capture_output=True, text=True,
                       env={**os.environ, **(env or {})}, timeout=1800)
    return r.returncode, r.stdout + r.stderr


def run_both(tmp_path, tag, deck):
    """The deck with the kit's model and with the limited one (its counts shown): both outputs."""
    out = {}
    for name, osdi, env in (('kit', KIT_OSDI, None), ('lim', LIM_OSDI, {'JARLO_OSDI_LIMIT_SHOW': '1'})):
        print(f"{tag}: running with the {name} model", flush=True)
        rc, text = run(tmp_path, f"{tag}_{name}", deck, osdi, env)
        assert rc == 0, text[-2000:]
        out[name] = text
    return out['kit'], out['lim']


def values(text, names):
    bad = [line for line in text.splitlines()
           if re.search(r'(?i)^\s*error|timestep too small|simulation\(s\) aborted|failed', line)]
    assert not bad, bad[:3]
    out = {}
    for n in names:
        found = re.findall(rf'(?m)^{n}\s*=\s*([-+0-9.eE]+)', text)
        assert found, f"no value of {n} in the ngspice output"
        out[n] = float(found[-1])
    return out


def bypassed(text):
    """Share of the limited model's evaluations that were bypassed, from its count line."""
    m = re.search(r'osdi_limit: (\d+) evaluations, (\d+) bypassed', text)
    assert m, "no count line from the limited model (JARLO_OSDI_LIMIT_SHOW)"
    return int(m[2]) / max(int(m[1]), 1)


def need_files():
    for path in [KIT_OSDI, LIM_OSDI] + [os.path.join(NETLISTS, n + '.spice') for n in
                                        ('jarlo_vcell', 'jarlo_banddac', 'jarlo_ptat', 'jarlo_obuf', 'jarlo_tbuf',
                                         'jarlo_pfd', 'jarlo_cp', 'jarlo_lpf')]:
        assert os.path.exists(path), f"{path} is missing (make osdi netlist)"


def test_ring_frequency_equal(tmp_path):
    need_files()

    # Start both from the limited model's operating point, because the kit's model alone finds none from a
    # cold start on this ring ("timestep too small" in its transient operating point)
    print("ring: operating point with the limited model", flush=True)
    rc, text = run(tmp_path, 'ring_op', op_deck(RING, '.tran 1p 12n 0 3p'), LIM_OSDI)
    assert rc == 0, text[-2000:]
    start = nodesets(tmp_path / 'ring_op' / 'nodes.ic', skip={'xring.n0', 'xring.n90', 'xring.n180', 'xring.n270'})
    kit, lim = run_both(tmp_path, 'ring', RING.replace('.options method=trap', start + '.options method=trap'))
    f = {}
    for name, text in (('kit', kit), ('lim', lim)):
        v = values(text, ['ta', 'tb'])
        f[name] = 20 / (v['tb'] - v['ta'])
    share = bypassed(lim)
    print(f"ring: {f['kit']:.9e} Hz kit, {f['lim']:.9e} Hz limited, {share:.1%} bypassed", flush=True)
    assert 2e9 < f['kit'] < 7e9, f
    assert f['lim'] == pytest.approx(f['kit'], rel=1e-5)
    assert share > 0.3, share


def op_deck(deck, tran):
    """The deck cut to its operating point (a 2 ps transient in place of `tran`), writing its node voltages."""
    return deck.replace(tran, '.tran 1p 2p 0 1p').split('.control')[0] + '.control\nrun\nwrnodev nodes.ic\n.endc\n.end\n'


def nodesets(ic_file, skip):
    """`.ic v(node) = value` lines written by ngspice's wrnodev, as .nodeset lines (the nodes in skip left out)."""
    out = []
    for line in ic_file.read_text().splitlines():
        m = re.match(r'\.ic v\(([^)]+)\)\s*=\s*(\S+)', line)
        if m and m[1] not in skip:
            out.append(f".nodeset v({m[1]})={m[2]}")
    assert len(out) > 20, f"too few node voltages in {ic_file}"
    return '\n'.join(out) + '\n'


def test_detector_pump_filter_equal(tmp_path):
    need_files()

    # Compare the cold operating points (the filter held at V_M by .ic) within the solver's tolerance: from a
    # cold start this deck's Newton iterates reach several volts, which the limited model clamps, so the two
    # searches take different paths and stop at points that agree only to reltol 1e-3, about 0.7 mV here.
    op = {}
    for name, osdi in (('kit_op', KIT_OSDI), ('lim_op', LIM_OSDI)):
        print(f"detector: operating point with the {name[:3]} model", flush=True)
        rc, text = run(tmp_path, name, op_deck(PFD, '.tran 1p 20n 0 2p'), osdi)
        assert rc == 0, text[-2000:]
        op[name] = {m[1]: float(m[2]) for m in
                    re.finditer(r'(?m)^\.ic v\(([^)]+)\)\s*=\s*(\S+)', (tmp_path / name / 'nodes.ic').read_text())}
    assert op['kit_op'].keys() == op['lim_op'].keys() and len(op['kit_op']) > 20
    worst = max(abs(op['kit_op'][n] - op['lim_op'][n]) for n in op['kit_op'])
    assert worst <= 0.7e-3, worst

    # Start both transients from the kit's operating point, so the edges differ by the models alone
    start = nodesets(tmp_path / 'kit_op' / 'nodes.ic', skip={'vcp', 'vc2', 'vctrl'})
    names = ['up_r1', 'up_f1', 'dn_r1', 'dn_f1', 'up_r4', 'up_f4', 'dn_r4', 'dn_f4', 'vc_end']
    kit, lim = run_both(tmp_path, 'detector', PFD.replace('.options method=trap', start + '.options method=trap'))
    k, got = values(kit, names), values(lim, names)
    share = bypassed(lim)
    worst = max(abs(got[n] - k[n]) for n in names[:-1])
    print(f"detector: worst edge difference {worst * 1e12:.4f} ps, {share:.1%} bypassed", flush=True)

    # check both orders of the inputs: the divider lags in cycle 1 (up first) and leads in cycle 4 (dn first)
    assert k['up_r1'] < k['dn_r1'] and k['dn_r4'] < k['up_r4'], k
    for n in names[:-1]:
        assert abs(got[n] - k[n]) <= 0.01e-12, (n, k[n], got[n])
    assert abs(got['vc_end'] - k['vc_end']) <= 1e-6
    assert share > 0.3, share


def test_slow_ramp_not_hidden(tmp_path):
    need_files()
    kit, lim = run_both(tmp_path, 'ramp', RAMP)
    names = [f"id{t}" for t in RAMP_TIMES] + ['ig_avg']
    k, got = values(kit, names), values(lim, names)
    share = bypassed(lim)
    first, last = f"id{RAMP_TIMES[0]}", f"id{RAMP_TIMES[-1]}"
    worst = max(abs(got[n] / k[n] - 1) for n in names[:-1])
    print(f"ramp: drain current {-k[first]:.4e} A to {-k[last]:.4e} A, worst relative difference {worst:.2e}, "
          f"gate current {k['ig_avg']:.4e} A kit, {got['ig_avg']:.4e} A limited, {share:.1%} bypassed", flush=True)

    # check that the ramp shows and that bypass was at work on it
    assert k[last] / k[first] > 1.5, k
    assert -k['ig_avg'] > 1e-11, k
    assert share > 0.5, share

    # Results frozen at the last evaluation would be off by up to gm x tolerance, 2.5e-5 of this current, and
    # frozen charges would put the gate's charge current off by a factor
    for n in names[:-1]:
        assert got[n] == pytest.approx(k[n], rel=1e-6), (n, k[n], got[n])
    assert got['ig_avg'] == pytest.approx(k['ig_avg'], rel=1e-4)


# The pump's points as the model bench ran them (label, trim code, vcp): trims and vcp altered between runs
PUMP_POINTS = [('PUMP_14_20', 51, '0.3782'), ('PUMP_15_25', 56, '0.3708'), ('PUMP_16_30', 61, '0.3805'), ('PUMP_17_36', 66, '0.3127'), ('PUMP_17_35', 66, '0.4078'), ('PUMP_18_41', 72, '0.3596')]


def pump_runs(points):
    lines = []
    for label, code, vcp in points:
        lines += [f"alter vtrim{k} dc = {VDD if code >> k & 1 else 0}" for k in range(7)]
        lines += [f"alter vvcp dc = {vcp}", "tran 2p 6.5n",
                  "meas tran iup avg i(vvcp) from=1.4n to=2.0n",
                  "meas tran idn avg i(vvcp) from=5.4n to=6.0n",
                  "meas tran i0 avg i(vvcp) from=0.4n to=0.9n",
                  f"echo {label} $&iup $&idn $&i0"]
    return "\n".join(lines) + "\n"


PUMP_EDGES = f"""* typical devices at 125 C with high resistors
.include {PDK}/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 125
.param vdd={VDD}
.param rscale=1.2 cscale=1.0 wire=1.0
""" + leaves('jarlo_cp') + """
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddl vddl 0 {vdd}
Vup up 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)
Vupb upb 0 PWL(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd})
Vdn dn 0 PWL(0 0 5n 0 5.02n {vdd} 6n {vdd} 6.02n 0)
Vdnb dnb 0 PWL(0 {vdd} 5n {vdd} 5.02n 0 6n 0 6.02n {vdd})
Ven en 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vtrim6 trim6 0 0
Vvcp vcp 0 0.35
Xcp vdd vss up upb dn dnb en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vcp jarlo_cp
.options method=trap gshunt=1e-10
.control
""" + pump_runs(PUMP_POINTS) + """.endc
.end
"""


def test_pump_edges_with_bypass(tmp_path):
    # The model bench's pump deck at tt 125 C rscale 1.2, with the benches' ngbehavior, stalled in its fifth
    # run at the up pulse's edge ("timestep too small" on a trim source's branch) before bypass was kept off
    # below its shortest step
    need_files()
    print("pump: running with the limited model", flush=True)
    rc, text = run(tmp_path, 'pump_lim', PUMP_EDGES, LIM_OSDI, {'JARLO_OSDI_LIMIT_SHOW': '1'},
                   init="set ngbehavior=hsa\n")
    assert rc == 0, text[-2000:]
    got = values(text, ['iup', 'idn'])
    share = bypassed(text)
    print(f"pump: up {got['iup']:.4e} A, dn {got['idn']:.4e} A, {share:.1%} bypassed", flush=True)
    assert 50e-6 < got['iup'] < 300e-6 and -300e-6 < got['idn'] < -50e-6, got
    assert share > 0.3, share


def test_wrong_kit_path_fails(tmp_path):
    need_files()
    rc, text = run(tmp_path, 'nokit', RING, LIM_OSDI, env={'JARLO_KIT_OSDI': '/nonexistent/nokit/bsimcmg.osdi'})
    assert 'osdi_limit: cannot open the kit' in text
    assert rc != 0 or re.search(r'(?i)error', text)
