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
   band and tap voltage), the logic's band and trim, the Tcl calibration's, `cal_code_diff`
   (|band − band_tcl| + |trim − trim_tcl|, row `cal_codes`, at most 0) and `cal_us` (reset release to the
   loop's release).

It also writes t0 (the counter's clock) and en and counts the ring's cycles in each window from t0's edges (`cal_post.py`, with
its tests in `test_cal_post.py`), so each count the logic read is printed against the deck's own truth
(`cal_count_err_max_q`, quarters). The step cap is 3 ps (the ring-only runs' cap; 83 steps a period at
4 GHz).

## Result at tt (`signoff sim signoff/jarlo.toml cal --corner tt`, 35 minutes, 30 of them the d_cosim run)

This run was made before the 7-bit trim was merged (TRIM_K_X16 = 913, trim 16–63); it has not been rerun
since. From its own counts, the merged constants (TRIM_K_X16 = 1224, 8–127) give trim 78 from the logic's dC
and 78 from the Tcl calibration's (arithmetic on this run's counts, not a run).

With the ring's own tap buffers clocking the counter (t0, t90; review WL-6), as `jarlo_core` has it:

| | band | trim | dC (cycles) |
|---|---|---|---|
| Tcl calibration (ring-only runs, 20 periods each) | 42 | 58 | 15.64 |
| the logic through d_cosim | 42 | 58 | 15.75 (3096 − 3033 quarters) |
| the deck's t0 edges in the logic's windows | | | 15.78 |

Row `cal_codes` met: `cal_code_diff` = 0. Band trials 32, 48, 40, 44, 42, 43 (band 42 read 510 quarters
against 512, band 43 516). Every count the logic read lies within ±1 quarter of the deck's elapsed t0
cycles (−0.59, −0.56, +0.72, +0.79, −0.81, −0.04, +0.40, +0.29; `cal_count_err_max_q` = 0.81). Reset release
to the loop's release: 0.94 µs (`cal_us`; `cal_release_ns` 938.0). The trim, 58 of 63, was near the top of that
range at tt (review WL-10).

An earlier run, before the tap buffers (the counter clocked by the output buffers' p0 and p90, the ring as
it was before the merge of the quad work), picked band 28 as its Tcl calibration but trim 46 against 44:
3 of its 8 counts missed by more than ±1 quarter (1.01, 1.21 and 4.11 quarters, the last a whole cycle in
the V_B window) and 5 of 16 latched quadrants disagreed with the phase at en's crossing (`notes/failures.md`).
