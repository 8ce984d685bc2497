# Design failures

Each failure met while building Jarlo: what failed, its cause, its fix. Block by block; the runs named are
the block benches under `bench/` and the whole-loop bench `bench/loop/loop.tcl`.

## Whole loop (bench/loop)
- **The whole core's operating point was singular (NaN on every node, even vss).** Cause: the TSPC nodes
  of the divider and the calibration counter float at DC, and the kit's BSIM-CMG through OSDI adds no gmin
  of its own; the ring alone and the blocks without the ring both solved. Fix: `.options rshunt=1e9` in the
  whole-loop deck (0.35 nA from a node at V_M, about 0.03 ps of static phase offset against the pump).
- **With the shunt, the operating point converged to nonsense in the calibration tap (−1e15 V).** Cause:
  the deck's `.ic` held vcp, vc2 and vctrl at V_M while the tap (sel = 2) drove the same nodes through its
  large switches. Fix: no `.ic` on the filter; the tap sets V_M in the operating point, as it does in the
  product during precharge.
- **A check that took every "Error" in the ngspice log as a failure also caught a real abort hidden behind
  exit code 0.** Kept as it is: ngspice 45 exits 0 after "Timestep too small" and after a failed operating
  point, so the log is the only witness.

## Behavioural loop (bench/behavioural)
BEHAV

## Pump, filter and calibration tap (xschem/jarlo_cp, jarlo_lpf, jarlo_caltap; bench/cp)
CPTAP
