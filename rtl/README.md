# The logic: `rtl/jarlo_ctrl.sv`

`rtl/jarlo_ctrl.sv` runs on the 250 MHz reference and holds the start-up sequencer, band search, gain trim,
lock and loss-of-lock detection, a watchdog on the reference and a small register block; its ports and modes
are the architecture's (Jarlo: architecture and budgets, sections "Blocks and ports" and "Calibration and
modes"), with two differences, both in the module's header:

- the reference port is `ref_clk`: `ref` is a keyword of SystemVerilog;
- one more output, `trim_clamp`, high when the last calibration's trim was clamped to TRIM_MIN–TRIM_MAX
  (8–127; design review of the first whole loop, WL-10). It is not a failure.

The trim is TRIM_BITS = 7 bits wide (`trim[6:0]`), as the pump's trim0…trim6.

Its window lengths and constants are in `rtl/jarlo_pkg.sv`, the one place the benches and the model read
them. The whole-loop bench (`bench/loop/loop.tcl`) still does the same band search and trim on short ring
runs and drives the codes as fixed sources. Bench `cal` (`bench/cal/`) runs this logic through d_cosim with
the transistor ring, counter, tap and filter at tt, N = 16, from reset to the loop's release. On commit
53cb3d7 it picked band 20 and trim 53, the Tcl calibration band 20 and trim 54 with a range of 53–55 that
the counter's quantization allows (row `cal_code_range` met, row `cal_codes` not; `bench/cal/README.md`).

## Sequence (reference cycles, from the package)

| state | cycles | what |
|---|---|---|
| reset | ≥ 30 µs after VDD | band 32, trim 40, `cp_en` low, detector and divider held, tap at V_M, lock 0, lol 1; reset is released through two flops |
| `S_BIAS` | M_BIAS = 25 | bias wait (tap at V_M precharging the filter) |
| `S_PRE` | M_PRE = 8 | tap at V_M; skipped into `S_VM` under override |
| band trial × 6 (7) | M_SET + M_B + 1 = 13 each | code applied and counter cleared, 4 cycles; count 8; read one edge after `cnt_en` falls |
| gain at V_A, V_B | M_PRE + M_G + 1 = 57 each | tap precharges to V_A (V_B) and the counter clears, 8; count 48; read |
| `S_VM` | M_PRE = 8 | tap back at V_M; the trim division (7 cycles) runs |
| release | one edge | tap off, `cp_en` high, `pfd_rst` and `div_rst` low on the same reference edge |
| `S_RUN` | — | lock after two clean lock windows (32 cycles, register 3) |

Hold `rst_n` low for at least 30 µs after VDD reaches 90 % of its final value. That is seven time constants
of the band DAC's and the PTAT block's gate filters (4.3 µs with resistors and capacitors at 1.2 times
nominal). The filters' start-up bypasses shorten the settling only for a supply ramp faster than their
150 ns power-on timers, which run from VDD itself. A calibration on an unsettled bias fails with `cal_fail`.
No bench simulates a start-up with this hold yet.

In the logic bench (reset released 2 ns before a reference edge), reset release to the loop's release takes
0.938 µs (234 cycles after that first edge) and to lock 1.194 µs (64 cycles more: two clean windows), at every
ratio and gain of the `sweep_*` runs (`cal_us_*`, `lock_us_*`).

## Rules it keeps

- Counts combine the counter's count and its start and end quadrants as `xschem/jarlo_calcnt.sch` states:
  the port `cnt` carries q10…q0 as they come (counting down from 0), count = (2048 − cnt) mod 2048, elapsed
  quarter cycles = 4·count + D(qs) − D(qe), D(p0, p90) = 2·p90 + (p0 == p90). A window edge close to a ring
  edge gives ±¼ cycle, never a whole cycle (DR-8).
- Band search: binary trials at V_M from band 32; a count above N·M_B (in quarters: 4·N·M_B) is too fast.
  It keeps the closest measured count on each side of the target (one too fast, one too slow) and ends on
  the nearer of those two (a tie goes to the slower code), not on the nearer of the last two candidates.
  When every trial was too fast and band 1 is still too fast, band 0 is measured too; when every trial was
  too slow, band 63 is the last trial. Failure is judged on those measured counts: band 0 still too fast, or
  band 63 still too slow.
- Gain: C_A at V_A, C_B at V_B over M_G; dC = C_B − C_A in quarters must lie within DC_MIN_Q…DC_MAX_Q
  (3–136 cycles: a quarter of the architecture's lowest Kvco and four times its highest) or calibration
  fails; trim = round(TRIM_K_X16·N/(4·dC)) by a restoring division (7 quotient bits; 128 or more is full
  scale), clamped to TRIM_MIN–TRIM_MAX with `trim_clamp`.
- Failure (band search or dC): park at band 32, trim 40, raise `cal_fail`, release the loop there, and hold
  lol high (lock is not judged). Auto-recalibration stays blocked until a recalibrate write or a new valid
  ratio, which start a calibration and clear `cal_fail`.
- Ratio: ndiv passes two flops and is taken after two equal samples. A valid new ratio recalibrates (from
  the precharge, also in the middle of a calibration); one outside 14–18 is not applied (the loop stays at
  the last valid ratio, 16 after reset) and raises `ratio_err` only, which clears when a valid ratio is taken.
- Lock uses `late` from the detector (a phase error beyond about a quarter reference period either way) and
  slips: a 3-bit Gray counter clocked by fdiv, read through two flops on the falling reference edge (2 ns
  from the locked edge, DR-4); a reference cycle whose reading did not advance by exactly one is a slip.
  lock rises after two windows in a row with no slip and `late` low. Once locked, lol rises (and lock falls)
  on a slip, on `late` in two windows in a row, or on the watchdog.
- Watchdog: fdiv samples a 2-bit Gray count of the reference through two flops; WD_CYC = 4 fdiv cycles with
  no change set `wd_stop`, which clears lock and raises lol at once, with no reference edge. It stays set
  until the reference domain has seen it (a handshake), so lock cannot glitch high when the reference
  returns; the reference domain takes it as a loss of lock.
- Auto-recalibration (control bit 2) fires only when lol rises from lock, never on lol's level.
- Registers (write only; other addresses ignored): 0 control (bit 0 enable, reset 1; bit 1 recalibrate, a
  strobe; bit 2 auto-recalibrate, reset 0; bit 3 override, reset 0), 1 band override, 2 trim override
  (below TRIM_MIN clamped and flagged), 3 lock window (reset 32; below 8 taken as 8). Override codes are applied by the
  next calibration; enable low holds the core as at reset, and enable high again runs the whole start-up.
- Band search starts only after the band DAC's bias has settled to 0.1 %, so that the first band count
  does not see a gate filter still charging. This holds with the reset hold above, not through the bias
  wait M_BIAS. With reset released as VDD rises, the rule is not met today, even after a fast ramp: the
  PTAT block's hot term is still settling when the first band count starts (`ptat-hot-term` on
  `signoff/pending`).

## Checks

`tb/run.sh` (command bench `logic`, row `logic_bench`; `tb/README.md`): Verilator `--lint-only -Wall` clean; Yosys
`read_slang` and `synth` with no latch (1,813 generic cells); the Verilator bench's cases against the core model;
and the reset test in Icarus Verilog 13, which fails on any output that is x or z in the 200 reference cycles after
reset release. `signoff sim signoff/jarlo.toml logic --corner tt` on commit e335a0c: logic_bench met, 0 failures
(497 bench checks and 15 reset checks), 22 CPU s. The first two planted faults (`tb/faults/`) are caught: `signoff
run signoff/jarlo.toml --only faults` (15 and 88 failed checks). The third, `ratio_err` left out of its reset,
fails the reset test alone (1 failure) when the patch is applied to a clean copy of e335a0c and `tb/run.sh` is run
there. The sign-off tool has not run it yet.
