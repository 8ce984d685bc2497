# The logic (description; `rtl/jarlo_ctrl.sv` is not built yet)

`rtl/jarlo_ctrl.sv` runs on the 250 MHz reference and holds the start-up sequencer, band search, gain trim,
lock and loss-of-lock detection and a small register block; its ports and modes are the architecture's
(Jarlo: architecture and budgets, sections "Blocks and ports" and "Calibration and modes"). Its window
lengths and constants are in `rtl/jarlo_pkg.sv`, the one place the benches and the model read them.
Until it exists, the whole-loop bench (`bench/loop/loop.tcl`) does the same band search and trim on
short ring runs and drives the codes as fixed sources.

Rules the logic must keep, added after the second review of the plan:

- Band search keeps, over its six binary trials at V_M, the closest measured code on each side of the
  target count N·M_B (one too fast, one too slow) and ends on the nearer of those two, not on the nearer
  of the last two candidates. When every trial was too fast and band 1 is still too fast, band 0 is
  measured too (12 cycles, which fit the window); when every trial was too slow, band 63 is the last trial.
  Failure (cal_fail) is judged on those measured counts: band 0 still too fast, or band 63 still too slow.
- Band search starts only after the band DAC's bias has settled to 0.1 % (the review's cold-start case:
  the DAC's noise filter must not still be charging during the first band count). The bias wait M_BIAS
  must cover the settling that the DAC's start-up bench measures, or the filter's resistor is shorted
  during the wait.
- Lock uses `late` from the detector, which flags a phase error beyond about a quarter reference period in
  either direction (a divider that leads as well as one that lags).
- The gain count combines the calibration counter's count and its start and end quadrants as the counter's
  description states (`xschem/jarlo_calcnt.sch`), so a window edge close to a ring edge gives ±¼ cycle,
  never a whole cycle.
