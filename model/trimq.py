"""Gain count quantization in the trim (DR-8)

The logic reads each of its two gain counts within +-1 quarter cycle, so its dq = C_B - C_A can lie anywhere
within +-2 quarters of the exact count, and each such dq gives its own code through the logic's division.
"""

import math

from .loop import ModelError

NEEDED = ('M_G', 'TRIM_K_X16', 'TRIM_MIN', 'TRIM_MAX')
COUNT_ERR_Q = 1


def trim_of_dq(pkg, n, dq):
    """The logic's trim code from a gain count of dq quarters."""
    if int(dq) != dq or dq < 1:
        raise ModelError(f"gain count {dq} quarters is not a positive integer")
    # restoring division of rtl/jarlo_ctrl.sv: round half up, 128 and above clamp to TRIM_MAX
    q = (int(n) * pkg['TRIM_K_X16'] + 2 * int(dq)) // (4 * int(dq))
    return max(pkg['TRIM_MIN'], min(pkg['TRIM_MAX'], q))


def exact_dq(pkg, f_va, f_vb, f_ref=250e6):
    """Unquantized gain count 4*dC in quarters."""
    return 4.0 * (f_vb - f_va) * pkg['M_G'] / f_ref


def dq_range(x):
    """Integer counts within +-2 quarters of the exact count x."""
    lo = max(1, math.ceil(x - 2 * COUNT_ERR_Q))
    hi = math.floor(x + 2 * COUNT_ERR_Q)
    if hi < lo:
        raise ModelError(f"gain count {x:.3f} quarters is not positive")
    return lo, hi


def trims(pkg, n, f_va, f_vb, f_ref=250e6):
    """{code: (dq_lo, dq_hi)} for every code the logic can pick at this point."""
    missing = [k for k in NEEDED if k not in pkg]
    if missing:
        raise ModelError("rtl/jarlo_pkg.sv has no localparam " + ", ".join(missing))
    lo, hi = dq_range(exact_dq(pkg, f_va, f_vb, f_ref))
    codes = {}
    for dq in range(lo, hi + 1):
        code = trim_of_dq(pkg, n, dq)
        first, last = codes.get(code, (dq, dq))
        codes[code] = (min(first, dq), max(last, dq))
    return codes
