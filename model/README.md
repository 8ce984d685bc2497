# The phase-domain model

NumPy and SciPy, one equation a function. Units are SI; phases are radians of the reference.

| file | what it holds |
|---|---|
| `loop.py` | the third-order filter Z(s) (values read from `.subckt jarlo_lpf` of a netlist or from `xschem/jarlo_lpf.sch`, with rscale and cscale), the loop gain G(s) = I_cp·Kvco·Z(s)/(s·N), the sampled loop of a pump that acts once a reference period (exact discretisation of the pump-pulse, filter and oscillator chain: charge impulses into C1, the state advanced by expm(A·T) between edges), the closed loop, bandwidth and phase margin as the specification's section 3 defines them, the damping and natural frequency of the second-order equivalent and its settling |
| `coldstart.py` | the cold start: the logic's sequence from the window lengths in `rtl/jarlo_pkg.sv` (it fails naming any constant it lacks), then the sampled loop run from V_M with the oscillator off target: the lock flag (two clean lock windows) and the output within 100 ppm for good |
| `noise.py` | phase noise by source (the oscillator's sources shaped by 1 − H, the pump's and the reference's by H), the ring's noise from its impulse sensitivity and the noise current at the cycle's bias points, the divider's and the detector's own timing noise (each gate on the compared edge's path: its output noise at its switching point over its edge's slope, the gates independent, a white timing noise a reference cycle at the detector's input like the reference's), integrated jitter from 1 to 100 MHz, the reference spur 20·log10(Kvco·A1/(2·f_ref)) |
| `kick_bias.py` | the model bench's ring bias points: the run without kicks read where each impulse-sensitivity kick landed on its cycle, the kick's time less the delay that the earlier kicks left in the kicked run; the landings' phases, which the bench passes on to `run.py` for the bias points' weights |
| `trimq.py` | the gain count's quantization in the trim (design review DR-8): the logic reads each of its two gain counts within ±1 quarter cycle, so its dq lies within ±2 quarters of 4·dC; every code that the logic's division gives over that span, at each point. `run.py` models the loop at each of them (the pump measured at the code by the model bench, else scaled by code/trim), and its `bw_mhz` and `pm_deg` are the worst over every point and every such code (`bw_mhz_nominal` and `pm_deg_nominal` at the points' own trims; `dr8_bw_err_pct` the largest bandwidth error against a point's own trim) |
| `step.py` | the step response y_m(k) for the row model_match (below) |
| `run.py` | the model step of the model bench (`bench/model/model.tcl`): reads what the bench measured at its corner and prints every figure; `--png FILE` draws phase noise by source of the point with the most jitter |
| `tests/` | known answers (a second-order loop's closed forms, the filter impedance by hand, the sampled loop against a time-domain convolution and the alias sum, the impulse sensitivity of a known delay, where kicks land and their phase weights), both orders of unequal values, garbled inputs that must fail |

## Step response for model_match

    python3 -m model.step --kvco HZ_PER_V --icp A --n N --rscale R --cscale C --step-ps 20 [--netlist FILE] [--k 100]
        [--v-start V --v-lock V --offset0-ps PS --pre CYCLES]

prints y_m(k) in ps, one a line, k = 0…99 (k = 0 is the first reference edge at or after the step). Kvco is
the oscillator's local gain at the lock point in Hz/V, I_cp the pump current at the trim in A (mean of up and
dn), both measured at the loop bench's corner; the filter is the netlist's `jarlo_lpf` (default: the
schematic's values) at rscale and cscale. A value out of a plausible range (Kvco 1e7–1e11 Hz/V, I_cp
0.1 µA–10 mA, control voltages 0–1 V: a unit slip), an unstable loop, or model edges that the measurement
cannot pair (a cycle slip) exits 2 with a message.

Without the start options it is the response of a loop at rest (y_m(0) = 0, settling to the step). With them
it is the loop bench's comparison: the sampled loop run from the transistor run's start and measured as the
bench measures y(k):

- state about the lock point: at release the filter's three capacitors all hold V_start − V_lock (V_start the
  control voltage the tap precharged, V_lock the loop's mean control voltage at the end of its run); the
  ring's frequency offset is then Kvco·(V_start − V_lock) through the filter state, with no term of its own;
- edge 0 is the first reference edge after release, with the divider's edge offset0 from it (the divider's
  first edge after its reset); the pump acts from that edge on;
- the reference edges move by the step from edge `pre` on (the reference edges from edge 0 to the step);
- the model's reference and divider edge times go through the bench's own `step_response`
  (`bench/measure.py`: the nominal grid and the mean offset of the 20 cycles before the step), so y_m(k)
  includes whatever settling from the start is left in the window, as y(k) does.

What this assumes: the ring's gain is linear about the lock point (the local Kvco over the whole travel from
V_start, about 40–50 mV at N = 16); the pump current is constant over the window and the same up and down
(their mean; a static phase offset of the transistor loop is a constant that the measurement's d0 takes
out); each pump pulse is an impulse of charge into C1 (pulses of tens of ps against 4 ns, phase errors up to
about 150 ps at the start); no pump leakage; the release's charge kick on vctrl (about 10 mV on C1 and C3 at
tt, redistributed into C2 within a few ns: under 0.2 mV there) is left out. With V_start = V_lock and
offset0 = 0 the two responses agree (a test).
