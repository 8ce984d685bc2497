# bench/cal: the logic meets the transistors (bench `cal`, row `cal_codes`)

`cal.tcl` (a command bench: `signoff sim signoff/jarlo.toml cal --corner tt`) at N = 16:

1. runs the loop bench's Tcl calibration (`jarlo::tcl_calibrate` in `bench/lib/jarlo.tcl`, the same steps as
   `bench/loop/loop.tcl` steps 1 and 2): band search on ring-only runs at V_M, gain at V_A and V_B, trim;
2. builds `rtl/jarlo_ctrl.sv` with Verilator into a d_cosim library (ngspice's `vlnggen`, in the run folder)
   through `jarlo_cal_top.v`, which gives d_cosim one input and one output vector and holds fdiv, late and
   the register port low; and runs one deck: the transistor ring (`spice/jarlo_ring.sp`, one
   INVx4_ASAP7_75t_R on each phase), the calibration counter on the tap buffers t0 and t90, the tap and the filter, with
   the logic driving band, tap, counter enable and clear through 20 ps dac bridges and reading the
   counter's outputs through adc bridges at VDD/2. Reset is released at 10 ns; the deck stops 40 ns after
   the loop's release (the end of trim). There is no pump, detector or divider in this deck: the pump is
   off and the other two are held until the release, and the divider's clock load on t0 is absent;
3. prints each count the logic read (and the frequency it implies against the ring-only run's at the same
   band and tap voltage), the logic's band and trim, the Tcl calibration's, `cal_code_diff` (row
   `cal_codes`, at most 0) and `cal_us` (reset release to the loop's release).

The Tcl calibration takes its gain count from the ring's measured frequencies, exactly. The logic reads
each of its two gain counts within ±1 quarter cycle (the counter's quadrant latch, design review DR-8), so
its count can lie anywhere within ±2 quarters of the exact one, and at N = 16 one quarter moves the trim by
about 0.6 code. The Tcl calibration therefore also gives `cal_trim_tcl_lo` and `cal_trim_tcl_hi`, the codes
that the logic's division gives over that span (`jarlo::trim_range`). `cal_code_diff` (row `cal_codes`)
stays |band − band_tcl| + |trim − trim_tcl|, and `cal_code_outside` (row `cal_code_range`) is |band −
band_tcl| plus how far the logic's trim lies outside that range. Also printed are the gain count in quarters as the logic read it
(`cal_dq_logic_q`), as the deck's t0 edges give it (`cal_dq_deck_q`) and as the ring-only runs give it
(`cal_dq_tcl_q`). The model bench carries the same range into its bandwidth and phase-margin rows.

It also writes t0 (the counter's clock) and en and counts the ring's cycles in each window from t0's edges (`cal_post.py`, with
its tests in `test_cal_post.py`), so each count the logic read is printed against the deck's own truth
(`cal_count_err_max_q`, quarters). The step cap is 3 ps (the ring-only runs' cap; 83 steps a period at
4 GHz).

## Result at tt

`signoff sim signoff/jarlo.toml cal --corner tt` on commit 53cb3d7 (fourth-pass ring with the bypass), 23
minutes, 22 of them the d_cosim run (1,340 s):

| | band | trim | dq (quarters) |
|---|---|---|---|
| Tcl calibration (ring-only runs, 20 periods each) | 20 | 54 (range 53–55) | 90.76 |
| the logic through d_cosim | 20 | 53 | 92 (3117 − 3025) |
| the deck's t0 edges in the logic's windows | | | 90.99 |

Row `cal_code_range` met (`cal_code_outside` = 0 on the figures of this run); row `cal_codes` not met
(`cal_code_diff` = 1, printed then as `cal_trim_diff_nominal`). Band trials 32, 16, 24, 20, 22, 21
(band 20 read 512 quarters against 512, band 21 519). The gain counts lie −0.83 and +0.18 quarter from the
deck's elapsed t0 cycles, so the logic's dq is 1.01 quarter above the deck's. The band-16 count reads 1.46
quarters above the deck's (`cal_count_err_max_q`), beyond the counter's ±1, on the first trial after the jump
from band 32; the other five band counts lie within ±0.52. At band 20 the frequencies the logic's counts imply lie
within 0.02 % of the ring-only runs' at V_A, V_M and V_B. Reset release to the loop's release takes 0.94 µs (`cal_us`;
`cal_release_ns` 938.03).

Earlier runs: before the 7-bit trim was merged (TRIM_K_X16 = 913) the bench picked band 42 and trim 58 as
the Tcl calibration did. On the third- and fourth-pass rings (runs of ed1442e, 0eaab56, 59e1379 and 302a2d8)
the logic's trim was one code from the Tcl calibration's nominal trim each time (row `cal_codes` 1).

An earlier run, before the tap buffers (the counter clocked by the output buffers' p0 and p90, the ring as
it was before the merge of the quad work), picked band 28 as its Tcl calibration but trim 46 against 44:
3 of its 8 counts missed by more than ±1 quarter (1.01, 1.21 and 4.11 quarters, the last a whole cycle in
the V_B window) and 5 of 16 latched quadrants disagreed with the phase at en's crossing (`notes/failures.md`).
