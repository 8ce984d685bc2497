"""Tests of the ring's taps (WL-6) on the expanded netlist of jarlo_core (ngspice `listing e`): the four ring
nodes carry the same devices, the driver-facing outputs p0 p90 p180 p270 drive nothing inside the core, and
the divider and the calibration counter hang on the tap buffers t0 and t90. Needs `make netlist` first."""

import os
import re
import subprocess
from collections import Counter

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
NETLISTS = os.path.join(ROOT, 'build', 'xschem')
PDK = os.environ.get('PDK_ROOT', '/opt/pdk')
KIT_OSDI = os.path.join(PDK, 'asap7', 'models', 'osdi', 'bsimcmg.osdi')
LEAVES = ['jarlo_pfd', 'jarlo_cp', 'jarlo_lpf', 'jarlo_caltap', 'jarlo_vcell', 'jarlo_banddac', 'jarlo_ptat',
          'jarlo_obuf', 'jarlo_tbuf', 'jarlo_presc', 'jarlo_divcnt', 'jarlo_calcnt']
PORTS = ("vdd vss ref band0 band1 band2 band3 band4 band5 trim0 trim1 trim2 trim3 trim4 trim5 trim6 p0 p1 p2 s0 s1 "
         "sel0 sel1 cp_en pfd_rst div_rst cnt_en cnt_clr ck0 ck90 ck180 ck270 fdiv late vctrl cnt0 cnt1 cnt2 cnt3 "
         "cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 qs0 qs1 qe0 qe1")


@pytest.fixture(scope='module')
def devices(tmp_path_factory):
    for n in LEAVES:
        assert os.path.exists(os.path.join(NETLISTS, n + '.spice')), f"{n}.spice is missing (make netlist)"
    d = tmp_path_factory.mktemp('taps')
    inc = ''.join(f".include {os.path.join(NETLISTS, n + '.spice')}\n" for n in LEAVES)
    inc += ''.join(f".include {os.path.join(ROOT, 'spice', s)}\n" for s in ('jarlo_ring.sp', 'jarlo_div.sp',
                                                                             'jarlo_core.sp'))
    deck = (f"* taps\n.include {PDK}/asap7/models/ngspice/7nm_TT.pm\n.param wire=1 rscale=1 cscale=1\n{inc}"
            f"Xcore {PORTS} jarlo_core\n.control\nlisting e\n.endc\n.end\n")
    (d / 'taps.sp').write_text(deck)
    (d / '.spiceinit').write_text(f"set num_threads=1\nosdi {KIT_OSDI}\n")
    r = subprocess.run(['ngspice', '-b', 'taps.sp'], cwd=d, capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    devs = []
    for m in re.finditer(r"^\s*\d+\s*:\s*n\.(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", out, re.M):
        name, dn, g, s, b, model, rest = m.groups()
        nfin = re.search(r"nfin=(\d+)", rest)
        mm = re.search(r"\bm=(\d+)", rest)
        devs.append(dict(name=name, d=dn, g=g, s=s, model=model, nfin=int(nfin[1]) if nfin else 1,
                         m=int(mm[1]) if mm else 1))
    assert len(devs) > 300, "ngspice listed too few transistors:\n" + out[-2000:]
    return devs


def loads(devs, node):
    """What a node carries: (terminal, model, nfin, m) of every device terminal on it."""
    return Counter((t, x['model'], x['nfin'], x['m']) for x in devs for t in ('d', 'g', 's') if x[t] == node)


def test_ring_nodes_carry_equal_loads(devices):
    ring = 'xcore.xloop.xring.'
    four = [loads(devices, ring + n) for n in ('n0', 'n90', 'n180', 'n270')]
    assert four[0] and all(x == four[0] for x in four[1:]), four


def test_driver_outputs_drive_nothing_in_the_core(devices):
    for p in ('ck0', 'ck90', 'ck180', 'ck270'):                # jarlo_core's ports: top-level nets here
        on = loads(devices, p)
        assert on and all(t == 'd' for t, *_ in on), (p, on)  # only the output buffer's drains


def test_divider_and_counter_on_the_taps(devices):
    t0 = {x['name'].split('.')[1] for x in devices if x['g'] == 'xcore.t0'}
    t90 = {x['name'].split('.')[1] for x in devices if x['g'] == 'xcore.t90'}
    assert t0 == {'xloop', 'xcnt'}                            # the prescaler (in xloop.xdiv) and the counter
    assert any('.xdiv.' in x['name'] for x in devices if x['g'] == 'xcore.t0')
    assert t90 == {'xcnt'}
    for t in ('t180', 't270'):                                # dummies: nothing on their outputs
        on = loads(devices, 'xcore.xloop.' + t)
        assert on and all(tt == 'd' for tt, *_ in on), (t, on)
