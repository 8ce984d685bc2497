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

The step cap is 3 ps (the ring-only runs' cap; 83 steps a period at 4 GHz).
