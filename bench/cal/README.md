# bench/cal: the logic meets the transistors (bench `cal`, row `cal_codes`)

`cal.tcl` (a command bench: `signoff sim signoff/jarlo.toml cal --corner tt`) at N = 16:

1. runs the loop bench's Tcl calibration (`jarlo::tcl_calibrate` in `bench/lib/jarlo.tcl`, the same steps as
   `bench/loop/loop.tcl` steps 1 and 2): band search on ring-only runs at V_M, gain at V_A and V_B, trim;
2. builds `rtl/jarlo_ctrl.sv` with Verilator into a d_cosim library (ngspice's `vlnggen`, in the run folder)
   through `jarlo_cal_top.v`, which gives d_cosim one input and one output vector and holds fdiv, late and
   the register port low; and runs one deck: the transistor ring (`spice/jarlo_ring.sp`, one
   INVx4_ASAP7_75t_R on each phase), the calibration counter on ck0 and ck90, the tap and the filter, with
   the logic driving band, tap, counter enable and clear through 20 ps dac bridges and reading the
   counter's outputs through adc bridges at VDD/2. Reset is released at 10 ns; the deck stops 40 ns after
   the loop's release (the end of trim). There is no pump, detector or divider in this deck: the pump is
   off and the other two are held until the release, and the divider's clock load on ck0 is absent;
3. prints each count the logic read (and the frequency it implies against the ring-only run's at the same
   band and tap voltage), the logic's band and trim, the Tcl calibration's, `cal_code_diff`
   (|band − band_tcl| + |trim − trim_tcl|, row `cal_codes`, at most 0) and `cal_us` (reset release to the
   loop's release).

It also writes ck0 and en and counts the ring's cycles in each window from ck0's edges (`cal_post.py`, with
its tests in `test_cal_post.py`), so each count the logic read is printed against the deck's own truth
(`cal_count_err_max_q`, quarters). The step cap is 3 ps (the ring-only runs' cap; 83 steps a period at
4 GHz).

## Result at tt (`signoff sim signoff/jarlo.toml cal --corner tt`, 24 minutes, 23 of them the d_cosim run)

| | band | trim | dC (cycles) |
|---|---|---|---|
| Tcl calibration (ring-only runs, 20 periods each) | 28 | 44 | 20.75 |
| the logic through d_cosim | 28 | 46 | 20.00 (3103 − 3023 quarters) |
| the deck's ck0 edges in the logic's windows | | (44 from this dC) | 20.87 |

Row `cal_codes` is not met (cal_code_diff = 2). The band search agrees (trials 32, 16, 24, 28, 30, 29; band
28 read exactly on target, 512 quarters). The trim differs because the counter's count and quadrants
missed the V_B window's elapsed cycles by 4.11 quarters, a whole cycle; over the 8 windows the error was
−1.01, −0.12, −0.03, +0.83, +1.21, −0.97, −0.62 and −4.11 quarters (`signoff/pending`: `calcnt-insitu`).
Reset release to the loop's release: 0.94 µs (235 reference edges, `cal_us`; `cal_release_ns` 938.0).
Probes on the side (not benches; `build/cal_probe`): the ring-only frequency at band 28 settles within
200 ns and stays there to 1 µs (3.93712 GHz at V_A); the tap and filter give the same frequency at V_B as an
ideal source (4.04600 GHz), also 32–224 ns after a step from V_A; the idle counter's load does not move the
ring (3.94250 against 3.94252 GHz).
