# bench/calcnt: the calibration counter `jarlo_calcnt`

`calcnt.tcl` writes one ngspice deck per corner, case and clock frequency from `calcnt_tb.sp.tpl`, runs them
(at most `-jobs` at once, from the run folder's `.spiceinit`) and checks every window.

    tclsh bench/calcnt/calcnt.tcl -corners "tt ss ff" -cases "sweep8 win48" -per 4 -jobs 2 -dir /tmp/jarlo_calcnt/run

- Clock: p0 and p90 from ideal full-swing sources (10 ps edges) near 3.5, 4.0, 4.5 and 5.0 GHz, each detuned so
  that a window holds a known fraction of a cycle (0.13, 0.38, 0.63, 0.88), so start and end phases differ.
- `sweep8`: windows of 8 reference periods (32 ns). The start phase of en against the p0 rise steps in 1/16
  cycle, k = 0..15, spread over the four frequencies (`-per` windows per frequency; `-per 4` covers all 16);
  every phase is offset by -10 ps, so k = 0 is the review case (en rising 10 ps before a p0 rise).
- `win48`: one 48-period window (192 ns) at 3.5 GHz and one at 5.0 GHz. With `-hold NS` (0 by default) the clock
  then stops, en stays low and no clr comes for NS ns before the outputs are read again; the step stays at
  4 ps there, so `retain` is the cheaper retention check.
- `retain`: a 6-cycle count at 4 GHz, then the clock stops and en stays low for `-retain` ns (2000); prints the
  time at which each output first crosses VDD/2 after the reads (`calcnt_retention_ns_<corner>_<port>`). The
  counter's TSPC stages are dynamic; this is their retention. The step cap is 100 ps in this deck only (ngspice
  caps the step at tstep otherwise, and the 6-cycle count is not frequency work).
- Each window: clr, en high for the window, the outputs read 1.0 ns and 1.7 ns after en falls (both reads
  must agree: static while en is low), then clr for the next window.
- Check: truth = (t_en_fall - t_en_rise) * f from the sources; estimate = cnt + (D(qs) - D(qe))/4 with
  cnt = (-q) mod 2048, q = q10..q0, quadrant index of (p0, p90) = (qs1, qs0) or (qe1, qe0):
  10 -> 0, 11 -> 1, 01 -> 2, 00 -> 3, and D(q) = (4 - q) mod 4. A window whose |estimate - truth| > 1/4 is an error.

Figures printed: `calcnt_errors` (windows out of +-1/4, plus failed decks), `calcnt_max_err_cycles_<corner>`,
`calcnt_level_margin_<corner>` (smallest |v - VDD/2| of any output at a read, as a fraction of VDD/2),
`calcnt_unstable` (windows whose two reads differ), `calcnt_hold_lost` (win48 windows whose count changed in the
hold), `calcnt_windows`, `calcnt_failed_decks`, `calcnt_bench_seconds`. A deck that does not finish its
`.control` block (ngspice can abort with exit code 0) counts as failed.

Cost: a 36 ns window (32 ns plus read and clear) takes about 70-110 s of one core for the 186-transistor
block at 4 ps steps (measured on the shared 8-core machine under load), so the full set (16 windows x 3 corners
plus 2 x 48-period windows x 3 corners) is about 45 minutes with two jobs, not 10: see the block's report.
