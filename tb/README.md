# tb: the logic's bench

`tb/run.sh [BUILD_DIR]` builds `rtl/jarlo_ctrl.sv` with Verilator (`-Wall`, flops starting at random values
from a fixed seed) against a model of the analog core, runs every case and prints each check as
`pass RUN: what` or `FAIL RUN: what`, then `checks = M` and `failures = N` (failed checks over every run). It
exits non-zero when the build fails; a run that crashes prints no `failures` line, which the sign-off tool
takes as a failure. Under the sign-off tool it is the command bench `logic` (row `logic_bench`), built in
`$SIGNOFF_DIR`. About 10 s of CPU.

## The core model (`core_model.h`)

A bench model, not the product: each block does what the architecture says it owes the logic, with nominal
numbers, on a 1 ps grid. Ring f(band, vctrl) = f0 + (f63 − f0)·band/63 + Kvco·(vctrl − VDD/2); divider with
the divider bench's first-edge delay (N − 1 cycles + 72 ps); detector with a 50 ps reset pulse and `late`
sampled Tref/4 after each output's own edge; pump trim·I_u (I_u = 2.417 µA, as `rtl/jarlo_pkg.sv` states); the third-order filter (R2 10 kΩ,
C2 17 pF, C1 0.22 pF, R3 7 kΩ, C3 0.11 pF); the tap through 330 Ω; the calibration counter's mechanism
(quadrant latched at en's edges, en re-timed onto a p0 fall chosen by that quadrant, p0 rises counted, outputs
counting down from 0). Assumed gains (not measured here):

| gain | f at V_M, band 0 | band 63 | Kvco | from |
|---|---|---|---|---|
| slow | 1.90 GHz | 4.60 GHz | 0.30 GHz/V | the ring at ss 125 °C (osc bench, second pass); the architecture's lowest Kvco |
| typ | 2.28 GHz | 5.51 GHz | 0.50 GHz/V | the ring at tt (osc bench, second pass); the architecture's middle Kvco |
| fast | 2.70 GHz | 6.50 GHz | 0.80 GHz/V | an assumption, about 18 % above typical; the architecture's highest Kvco |

With the package's trim constants (7 bits, 8–127) no sweep point clamps: the trims run from 33 (fast, N = 14)
to 112 (slow, N = 18); the trim range itself is the review's WL-10.

## Cases (one run each)

- `sweep_<gain>_n<N>`: N = 14…18 at each gain, auto-recalibrate on: one calibration; the band is the nearer
  of the closest measured counts on each side (from the logic's own counts) and, against the model, the
  nearest band within the counts' two-quarter blur; trim = round(K·N/dC) clamped, with `trim_clamp`; release
  on one reference edge; lock rises, lol falls with it and lock holds 1 µs; the ring ends within 100 ppm of
  N·fref. Prints `cal_us_*` (reset release to the loop's release, the end of trim), `lock_us_*` and
  `settle_us_*` (ring within 100 ppm for good).
- DR-9: `bad_ratio_locked` (20, back to 16, 13: ratio_err alone), `bad_ratio_at_reset` (31: runs at 16),
  `fail_band0` and `fail_band63` (band 0 or 63 measured, park at 32/40, cal_fail, lol held, no
  auto-recalibration; a recalibrate write searches again), `ndiv_bits_skewed` (16 → 15 one bit every 2 ns:
  no passing word taken, no ratio_err), `ndiv_one_sample` (17 for one sample is never applied),
  `reset_mid_calibration` (reset values during reset; one release after), `reference_stops` (lock falls with
  no reference edge, then one auto-recalibration), `ratio_change_locked`, `auto_recal_on` and
  `auto_recal_off` (a 200 MHz disturbance: one recalibration on lol's rise from lock, or none).
- DR-4 `dr4_fdiv_at_ref_edge`: while locked, fdiv forced at −3…+3 ps around the reference edge changing
  every cycle, exactly on it, 2 ps before, 2 ps after, alternating ±1 ps: no false slip; then a missing
  fdiv edge must be flagged.
- review2-1: `review2_1_closest_above_early` (band 32 0.1 % fast, the last two trials slow: band 32 chosen),
  `review2_1_band0_nearer` and `review2_1_band1_nearer` (every binary trial fast: band 0 measured; the nearer
  chosen, no cal_fail).
- DR-8 `dr8_edge_*`: a ring at whole multiples of fref, so that every window opens and closes exactly on a p0
  (or p90) edge, with the start and end latches resolving before or after the edge in all four
  combinations: every count within ±1 quarter.
- Registers: `reg_override` (band and trim override, a trim below 16 clamped and flagged), `reg_manual`
  (codes and override written in the bias wait: released 16 cycles after the write with those codes, no count
  window), `reg_recal_in_bias` (a recalibrate write without override keeps the bias wait), `reg_lock_window`
  (16, and 2 taken as 8), `reg_enable` (enable low holds the core as at reset; addresses 5 and 7 ignored).
- Every run: every count window the logic read is within ±1 quarter of the model's elapsed ring phase.

## Planted faults (`faults/`)

Each is a patch the sign-off tool applies to a copy of the project (`[[fault]]` in `signoff/jarlo.toml`);
row `logic_bench` must then fail. `band_last_two.patch`: band search ends on the nearer of the last two
trials. `auto_recal_level.patch`: auto-recalibration on lol's level.
