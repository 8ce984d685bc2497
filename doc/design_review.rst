Second review of the plan: the cases that held
==============================================

Four cases were raised by reading the plan and the specification (no simulation). Each was checked against
the plan and against what this project has built; all four held for the plan as written. Each line below
says what the case is, what was run, and where it stands. Not-built parts carry the rule in their
description and the case on ``signoff/pending``.

1. Band search ending one step off, and a missed failure when every band is too fast
-------------------------------------------------------------------------------------

*Held.* "Nearer of the last two candidates" can end a whole step from the nearest band (trials 32 fast,
then 16…31 slow: it picks 31 when 32 was 0.1 % away), and with every band too fast band 0 is never measured,
so the failure test at band 0 cannot fire. The rule is now: keep the closest measured code on each side of
the target and end on the nearer; measure band 0 when band 1 is still too fast, and judge failure on those
measured counts. It is in the logic's description (``rtl/README.md``) and is what the whole-loop bench's
calibration does (``bench/loop/loop.tcl``). The logic itself is not built yet: ``review2-1`` on the pending
list.

2. The band DAC's noise filter still charging when band search starts
---------------------------------------------------------------------

*Held.* The DAC's mirror-gate RC (200 kΩ, 200 fF: corner 4 MHz at tt, below the loop's 6.5 MHz) settles to
0.1 % only 519 ns after VDD rises at ss 125 °C (``bench/osc/powerup.tcl``), against about 100 ns of bias wait
in the plan: a band count taken earlier reads the ring slow. Not fixed yet: the filter needs a reset-time
bypass (its resistor shorted during the bias wait) or a longer wait, and the transistor start-up bench from
VDD rising is not built (the power-up run at ff −40 °C aborted in ngspice). ``review2-2`` on the pending list;
the rule is in the logic's description.

3. ``late`` blind to a divider that leads
-----------------------------------------

*Held* for the plan's detector (up or dn sampled at ref + Tref/4). ``jarlo_pfd`` starts a delay of about
Tref/4 at each output's own rising edge (up at ref, dn at fdiv) and ORs the two samples, so a lead and a lag
are flagged alike. Its first delay was an RC ramp, 1.5 ns at ss (rscale and cscale both 1.2), so 1.2 ns was not
flagged there. The ramp is now a capacitor C_L discharged by the detector's reference-locked bias
I_u = f_ref C_sc (VDD - V_GS0) into a detector of the diode's kind, so the delay is about (C_L/C_sc) T_ref at
every corner. The detector's block bench (``bench/pfd/pfd_block.tcl``, ``signoff sim -j 1 signoff/jarlo.toml
pfdblk --corner C``) flags 1.2 ns leads and lags and not 0.5 ns ones at tt, ss and ff, each at -40 and 125 °C
(row ``pfd_late``): fixed.

4. Count and latched quadrant a whole cycle apart
-------------------------------------------------

*Held* for a counter whose enable is re-timed by one flop on p0 while separate latches take (p0, p90).
``jarlo_calcnt`` now lets the latched quadrant choose the re-timing edge (p0 rising or falling, whichever is
farther from ``en``), so the count and the quadrants come from one sampling event. The counter bench
(``bench/calcnt/calcnt.tcl``) sweeps ``en`` across the ring cycle in 1/16 steps, with the review's case
(``en`` 10 ps before a p0 edge) as step 0: before the counter's clock gate was added, 30 of 30
eight-period windows at tt, ss and ff (3.5–5 GHz) and both 48-period windows at ss landed within ±¼ cycle;
after it, 8 of 8 windows at tt and ss (the bench run directly) and 4 of 4 at each of tt, ss and ff through the
sign-off tool (`signoff sim signoff/jarlo.toml calcnt --corner C`).
The case is kept as the configuration's row ``calcnt_quadrant`` (``signoff/jarlo.toml``): fixed.
