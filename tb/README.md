# tb: the logic's bench

`tb/run.sh [BUILD_DIR]` runs four check groups on `rtl/jarlo_ctrl.sv` and prints each check as `pass RUN: what`
or `FAIL RUN: what`, then `failures = N`, the failed checks of all four. Under the sign-off tool it is the command
bench `logic` (row `logic_bench`), built in `$SIGNOFF_DIR`. It exits non-zero, with no `failures` line, when a
tool is missing, when the Icarus Verilog on PATH is older than 13, when a build fails or when a run ends without
its tally (a crash), and the sign-off tool takes that as a failure. The whole bench takes about 20 s of CPU,
almost all of it the Verilator build.

| group | tool | what is checked | counted in `failures` |
|---|---|---|---|
| lint | Verilator `--lint-only -Wall` | no warning | one check |
| synth | Yosys `read_slang`, `synth` | no latch in the netlist | one check |
| bench (`logic_tb.cpp`) | Verilator, flops starting at random values from a fixed seed | the cases below, against the core model | `tb_failures` (497 checks) |
| reset (`reset_tb.sv`) | Icarus Verilog 13, `-g2012`, four-state | no output x or z after reset release | `reset_failures` (one check an output, 15), plus one if `iverilog -Wall` warns |

## Reset test (`reset_tb.sv`)

The Verilator bench is two-state, so an output that the logic leaves unknown reads as 0 or 1 there. The reset
test compiles `rtl/jarlo_pkg.sv`, `rtl/jarlo_ctrl.sv` and the testbench with `iverilog -g2012` and runs them in
`vvp`, where x and z stay visible.

Every input is held at a known value: `ndiv` 16, no register write, `cnt` 1920 (a count of 128, the band
target at N = 16), `qs` and `qe` 0, `late` low. `fdiv` stays low while `div_rst` is high, then follows the
reference 10 ps behind it, as a locked divider would. The reference runs at 250 MHz with rising edges at
1 ns + k·4 ns. `rst_n` is held low for 4 reference cycles and released at 16 ns, 1 ns before a rising edge.
Every output is sampled 1 ns after each rising and falling reference edge for 200 cycles after release (400
edges, up to 815 ns). An output that is x or z at any of them fails, and its line names the output and the
first edge at which it was unknown, for example `FAIL reset: ratio_err unknown at 17.000 ns, at 400 of 400
edges`.

With constant counts every band trial reads exactly the target, which counts as too slow, so in those 200
cycles the logic runs the bias wait and precharge, climbs through six band trials to band 63, parks at band 32
with `cal_fail` and releases the loop at 497 ns. The slip counter and watchdog then run on `fdiv` for the
last 80 cycles.

The RTL compiles in Icarus 13 as it is, with no warning under `-Wall` (package import in the module header,
the enum state, size casts, automatic functions, `always_ff` and `always_comb`). Only the timescale warning is
turned off, because the RTL has no delays. `tb/run.sh` and `.ci/run` require Icarus Verilog 13 or newer from PATH
(`/usr/local/bin` on this machine). Debian trixie offers 12.0 only (`iverilog` 12.0-2+b1, `/usr/bin` here),
so it is never installed in its place.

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
- Registers: `reg_override` (band and trim override, a trim below 16 clamped and flagged), `reg_lock_window`
  (16, and 2 taken as 8), `reg_enable` (enable low holds the core as at reset; addresses 5 and 7 ignored).
- Every run: every count window the logic read is within ±1 quarter of the model's elapsed ring phase.

## Planted faults (`faults/`)

Each is a patch the sign-off tool applies to a copy of the project (`[[fault]]` in `signoff/jarlo_design.toml`);
row `logic_bench` must then fail.

| patch | fault | caught by |
|---|---|---|
| `band_last_two.patch` | band search ends on the nearer of the last two trials | the Verilator bench |
| `auto_recal_level.patch` | auto-recalibration on lol's level | the Verilator bench |
| `ratio_err_no_reset.patch` | `ratio_err` left out of its register's reset | the reset test: `ratio_err` unknown from the first edge after release (1 failure); the Verilator bench passes it (0 of 497), its flops starting at random values |
