"""Cold start of Jarlo: reset release to lock, from the logic's window lengths and the sampled loop's settling.

The sequence of rtl/jarlo_ctrl.sv, as rtl/jarlo_pkg.sv states it (its comments and constants, the one place
the logic states its window lengths), in reference cycles:

    bias wait                                   M_BIAS
    tap precharge of the filter at V_M          M_PRE
    band search, each trial                     M_SET (code applied, counter cleared, ring settles) + M_B
                                                (count) + 1 (read one edge after the window closes);
                                                BAND_STEPS binary trials and one more (band 0) when every
                                                trial was too fast: the worst case is taken
    gain at V_A and at V_B                      2 * (M_PRE (tap precharge) + M_G (count) + 1 (read))
    back to V_M, trim division                  M_PRE; the loop is released on the edge that ends them

Then the loop runs from V_M at zero phase error with the oscillator off target by f(V_M) - N*f_ref. Lock is
the later of:
  - the lock flag: two consecutive windows of LOCK_WIN cycles, counted from release, with `late` low
    throughout (late: |phase error| beyond a quarter reference period) and no slip;
  - the output frequency within 100 ppm of N*f_ref for good (instantaneous frequency, 16 points a
    reference period, from the sampled loop's exact state between edges).
model.lock_us is that time plus the calibration's, in microseconds.
"""

import re

import numpy as np

from .loop import ModelError

# Constants of rtl/jarlo_pkg.sv that the cold start needs, with what each is.
NEEDED = {
    'M_BIAS': "bias wait after reset",
    'M_PRE': "tap precharge of the filter (at V_M, before each gain count, and back at V_M)",
    'M_SET': "band code applied to count window start",
    'M_B': "band-search count window",
    'BAND_STEPS': "binary trials of the band search",
    'M_G': "gain count window",
    'LOCK_WIN': "lock qualifying window",
}
READ = 1                 # a count is read one edge after its window closes (rtl/jarlo_pkg.sv)
PPM = 100e-6


def read_pkg(text, needed=None, source="rtl/jarlo_pkg.sv"):
    """{NAME: int} of `localparam int NAME = VALUE;` lines; ModelError naming every missing one."""
    d = {}
    for name, value in re.findall(r'localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;', text):
        if name in d:
            raise ModelError(f"{source}: localparam {name} appears twice")
        d[name] = int(value)
    missing = [n for n in (needed or []) if n not in d]
    if missing:
        raise ModelError(f"{source} has no localparam " + ", ".join(
            f"{n} ({NEEDED.get(n, 'needed')})" for n in missing))
    for n in (needed or []):
        if d[n] < 0:
            raise ModelError(f"{source}: {n} = {d[n]} is negative")
    return d


def calibration_cycles(pkg):
    """Reference cycles from reset release to the loop's release (worst case of the band search)."""
    p = read_pkg_dict(pkg)
    return (p['M_BIAS'] + p['M_PRE'] + (p['BAND_STEPS'] + 1) * (p['M_SET'] + p['M_B'] + READ)
            + 2 * (p['M_PRE'] + p['M_G'] + READ) + p['M_PRE'])


def read_pkg_dict(pkg):
    missing = [n for n in NEEDED if n not in pkg]
    if missing:
        raise ModelError("rtl/jarlo_pkg.sv has no localparam " + ", ".join(
            f"{n} ({NEEDED[n]})" for n in missing))
    return pkg


def acquisition(loop, df_out, lock_win, cycles=1500, sub=16):
    """Settling after release, the oscillator df_out (Hz) off N*f_ref at V_M, zero phase error.

    In the loop's linear model, the oscillator's offset is a reference whose phase ramps by
    2*pi*(-df_out/N)/f_ref a cycle against a loop locked at f(V_M); the frequency error is
    Kvco*v3(t) - (-df_out) over the target. Returns a dict: cycles to 100 ppm for good, cycle of the lock flag,
    the largest phase error (rad) and whether `late` or a slip would fire."""
    if not np.isfinite(df_out):
        raise ModelError(f"frequency offset {df_out!r} is not a number")
    lock_win = int(lock_win)
    if lock_win < 1:
        raise ModelError(f"LOCK_WIN = {lock_win} must be at least 1")
    k = np.arange(cycles)
    need = -df_out                                   # the control must move the output by this (Hz)
    r = 2 * np.pi * (need / loop.n) * loop.t * k
    e, xs = loop.simulate(r, sub=sub)
    ferr = (loop.kvco * xs[:, 2] - need) / (loop.n * loop.f_ref)
    bad = np.nonzero(np.abs(ferr) > PPM)[0]
    t_ppm = 0.0 if len(bad) == 0 else (bad[-1] + 1) / sub          # in reference cycles
    if len(bad) and bad[-1] >= len(ferr) - sub * 10:
        raise ModelError(f"the output is not within 100 ppm after {cycles} cycles")
    late = np.abs(e) > np.pi / 2
    # lock: end of the second consecutive clean window, windows counted from release
    nwin = cycles // lock_win
    clean = [not late[i * lock_win:(i + 1) * lock_win].any() for i in range(nwin)]
    t_lock = None
    for i in range(1, nwin):
        if clean[i] and clean[i - 1]:
            t_lock = (i + 1) * lock_win
            break
    if t_lock is None:
        raise ModelError(f"the lock flag does not rise within {cycles} cycles")
    return {'cycles_100ppm': float(t_ppm), 'cycles_lock_flag': float(t_lock),
            'max_phase_err_rad': float(np.abs(e).max()), 'late_fired': bool(late.any()),
            'slip': bool(np.abs(e).max() > np.pi)}


def lock_time_us(loop, df_out, pkg):
    """model.lock_us of one point and its parts (dict)."""
    p = read_pkg_dict(pkg)
    acq = acquisition(loop, df_out, p['LOCK_WIN'])
    if acq['slip']:
        raise ModelError(f"phase error reaches {acq['max_phase_err_rad']:.2f} rad after release: the loop "
                         "slips a cycle, which the linear model cannot follow")
    cal = calibration_cycles(p)
    run = max(acq['cycles_100ppm'], acq['cycles_lock_flag'])
    return dict(acq, cal_cycles=cal, lock_us=(cal + run) * loop.t * 1e6)
