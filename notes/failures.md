# Design failures

Each failure met while building Jarlo: what failed, its cause, its fix. Block by block; the runs named are
the block benches under `bench/` and the whole-loop bench `bench/loop/loop.tcl`.

## Whole loop (bench/loop)
- **The whole core's operating point was singular (NaN on every node, even vss).** Cause: the TSPC nodes
  of the divider and the calibration counter float at DC, and the kit's BSIM-CMG through OSDI adds no gmin
  of its own; the ring alone and the blocks without the ring both solved. Fix: `.options rshunt=1e9` in the
  whole-loop deck (0.35 nA from a node at V_M, about 0.03 ps of static phase offset against the pump).
- **With the shunt, the operating point converged to nonsense in the calibration tap (−1e15 V).** Cause:
  the deck's `.ic` held vcp, vc2 and vctrl at V_M while the tap (sel = 2) drove the same nodes through its
  large switches. Fix: no `.ic` on the filter; the tap sets V_M in the operating point, as it does in the
  product during precharge.
- **The whole-loop run aborted in ngspice ("timestep too small") at a 5 ps step cap** — at tt at 68.9 ns (a
  divider edge meeting a reference edge), at ff at 0.09 ns (ring start-up), and with the default trtol at
  21–33 ns. The node ngspice names changed from try to try (ref, vdd, vcp, detector nodes). Tried without
  effect: trtol 1, xmu 0.4, gear, reltol 1e-4 and 2e-3, tighter abstol/chgtol, itl4 60, KLU, gshunt, 1–20 fF
  on ref, an ideal ref drive. Cause (design review of the first whole loop, WL-1): a Newton blow-up, not a
  stiff circuit. ngspice 45 gives OSDI devices no voltage limiting (the kit's bsimcmg.osdi exports no limit
  table); one iterate puts tens of volts on a small node (the detector's stack node, the INVx4's internal
  nodes), BSIM-CMG returns NaN, and every retry at delta/8 starts from that NaN. Fix: every bench loads the
  kit's model through `sim/osdi_limit.c` (built by `make osdi`), which clamps each instance's node voltages
  to −0.35…1.1 V for its evaluation and flags that iteration as not converged, so a clamped iterate is never
  accepted; trtol back to its default. `bench/test_osdi_limit.py` shows the converged answers are the kit
  model's (ring frequency within 1e-5; detector, pump and filter edges within 0.01 ps from one operating
  point). In that test's cold operating point the limited model clamps iterates of up to 6 V that the kit
  model happens to survive, and the two stop at points 75 µV apart (the solver's tolerance), which moves
  later edges by 0.03 ps: hence the shared starting point. A plain `op` of the same deck fails with the
  kit's model (gmin and source stepping fail) and converges with the limited one.
- **The idle calibration counter cost a third of the whole-loop run** (every OSDI instance is evaluated at
  every iteration, idle or not). A clock gate halved its share; then (WL-8) it left the whole-loop deck: the
  loop bench measures the counter alone at the corner (its idle power and the charge its clock pins draw)
  and the whole-loop deck carries those pins as capacitors and adds the power.
- **The first 1 µs whole-loop runs with the limited model were stopped by the bench's 25-minute limit** (set
  for the aborting deck of the first landing) with ten other simulations sharing the 8 cores. Limit raised
  to 90 minutes and the loop bench listed first in the configuration, so its runs start first.
- **The ring-frequency decks of the loop bench's calibration lost their operating point at ff −40 °C** once
  the ring carried its WL-6 tap buffers and the stacked latch ("Transient op failed", gmin and source
  stepping fail). Fix: a 100 GΩ shunt from every node (`.options rshunt`), as the whole-loop deck has
  (1 GΩ there); 1 GΩ had moved the ring's frequency by −0.07 % in the osc bench's comparison.
- **The whole loop's ring locked to the simulator's step grid, and the loop's lock, settling and step
  response followed the grid, not the pump** (every whole-loop run up to the sign-off run of commit 7f64104).
  Seen first as the divider settling a few ps away from where it sat before the 20 ps reference step (static
  offset 1.1 ps before, 6.0 ps after at tt on the first design; y(k) flat at 1.69 at tt in the sign-off run),
  and as the divider's period staying at 4.0000 ns for 130 ns at ff while the control voltage fell by 60 mV.
  Cause: the deck's 5 ps step cap gave 50 steps a ring period, and 250 ps is 50 × 5 ps; trap's phase error at
  that step (about 0.085 % per ps² of cap on this ring) let the ring snap to whole steps, as the kit notes warn
  for a cap tied to the period. Shown on the ring and divider alone at ff, band 25, a fixed 0.2125 V, 120 ns
  (one-off ngspice runs of 2026-12-21 on decks cut from the loop bench's ff deck, not kept): the divided period is 4.0000 ns at a 5 ps cap with or
  without the reference source, 4.0885 ns at 3.1 ps, 4.1014 ns at 2.59 ps and 4.1250 ns at 1 ps; the same
  ring fed the loop's recorded control voltage ran at 4.04–4.11 ns where the loop's ran at 4.0000 ns. A 3 ps
  cap (83.33 steps: the pattern repeats every 3 periods) still pulled: the whole loop locked (1.21 ps at tt,
  4.09 ps at ff), but its offset held on ps-wide plateaus after the step and jumped by 1–2 ps between them
  (y(k) flat at 0.77 for 8 cycles at ff), and step_error_pct came to 21.6 % at tt and 29.0 % at ff. Fix: the
  loop deck, the calibration's ring runs (`jarlo::ring_freq`) and the cal bench step at most 2.9 ps (86.2
  steps a period at 4 GHz; the eight ring edges of a half reference period fall 0.21 of a step apart, so the
  error's first four harmonics cancel instead of adding), one cap for all three so that the ring calibration
  measured is integrated as the loop's is. The lock figures of earlier runs (3.34, 1.94, 2.47 ps at tt, ss,
  ff) were made on the grid-locked ring and are not figures of the loop.
- **With the third-pass band bias the kicked ring's operating point failed at ff −40 °C, and the runs hung**
  (sign-off run of commit ad9a9ae, 2026-12-21: the osc bench's band 0 at VC_LO and V_M fell back to ngspice's
  transient operating point after gmin and source stepping failed, and ran for over 15 minutes; the loop
  bench's calibration deck, band 32 at V_M, did the same in a one-off run). Cause: with 100 GΩ of shunt the
  ring's nodes held by the kick (`.ic`) and the band bias's start-up loop leave the operating point
  ill-conditioned at the fast, cold corner; a plain `op` without the kick converged at once. Fix: 10 GΩ from
  every node in every ring deck (osc, drift, model, bias and ring-sweep benches and the calibration's
  `jarlo::ring_freq`; the whole-loop and cal decks already had 1 GΩ): bands 0–63 from VC_LO to VC_HI at ff
  −40 °C, rscale 0.8 and 1.2, solve in 0.4 s (one-off runs). Its cost in frequency was put at −0.007 % from a
  measurement on the ring before its third-pass band bias; on the present ring it is −0.077 % (next entry).
- **The cal bench's and the whole loop's ring ran 0.8 % slower than the ring that calibration measured**
  (sign-off run of commit ad9a9ae: cal_codes 1, the logic's band 21 against the Tcl calibration's 20; every
  count the logic read implied 0.65–0.89 % less than the Tcl calibration's ring-only run of the same band).
  The last session put it down to the counter's load on the taps; that was a guess, and wrong. Cause: the
  shunt. The loop and cal decks kept `rshunt=1e9`, the ring decks had 100, then 10 GΩ, and the third-pass
  band bias has nodes of high impedance that a shunt loads. The ring alone at tt, band 20, V_M, runs at
  3.9405, 3.9699, 3.9727 and 3.9730 GHz with 1, 10, 100 and 1000 GΩ; with 1 GΩ and the counter on its taps,
  3.9405 GHz; with 1 GΩ and the tap and filter holding V_M (0.35002 V), 3.9406 GHz (one-off runs of
  2026-12-21 on decks cut from that run's). So neither the counter nor the tap moved it. In the whole loop
  the same 0.8 % raised the lock point by about 60 mV (at tt it sat 110.8 mV above V_M, the rest from band 20
  lying 27 MHz under 4 GHz at V_M), and the loop bench's gain and pump at the lock point were measured on a
  ring unlike the loop's. Fix: 10 GΩ in the loop and cal decks too, so that every ring deck carries one shunt
  (100 GΩ does not solve the loop's operating point at ff; 10 GΩ solves it at tt, ss and ff); what remains,
  −0.077 % against 1 TΩ, is the same in every bench.
- **At −40 °C the kicked ring took 3–4 ns to start, and the osc bench reran a fifth of its points there**
  (sign-off run of ad9a9ae: 33 reruns among the 195 runs at tt −40 °C rscale 1.2, each a whole run again).
  Cause: the kick holds the ring's nodes at the rails (0 and VDD), which latches the cells' cross-coupled
  loads; at low band current and −40 °C the ring leaves that state slowly (band 0 at VC_LO, ss −40 °C rscale
  1.2: fifth rising crossing of p0 at 6.59 ns).
  First fix, withdrawn: a kick of 0.71 and 0.29 VDD about mid-supply started those rings at once (fifth
  crossing at 1.95 ns, the period over crossings 21–41 unchanged) and the osc bench of the sign-off run of
  commit ed1442e ran with no late starts. But in the same run the quad bench failed: with mismatch seed
  jarlo-quad-13 at ss the ring stayed latched from that kick (p0 at 8 µV for 11 ns; from the rail kick it
  runs, fifth crossing at 1.14 ns). So the ring has a latched state that a start from mid-supply can fall
  into: a start-up risk of the design, which the start-up bench from VDD rising (row coldstart) must cover.
  Fix: the same mid-supply amplitudes with the rail kick's polarity (n0 and n270 at 0.29 VDD, n180 and n90 at
  0.71 VDD): band 0 at VC_LO, ss −40 °C rscale 1.2, starts at once (fifth crossing at 1.75 ns, period 402.7 ps
  as from the rail kick), and seeds jarlo-quad-01 to -13 at ss start within 1.2 ns, seed 13 included (one-off
  runs of 2026-12-21). The osc bench also allows for a late start instead of rerunning a whole point: each
  run is lengthened by 1.3 times the start delay of the nearest band measured at the same window point,
  beyond the one period the run already allows.
- **The model bench stopped at ss −40 °C rscale 0.8 on a noise deck** (sign-off run of ad9a9ae: N = 18's band
  22, the band DAC, PTAT and pump deck; dynamic and true gmin stepping and source stepping all failed at
  gshunt 1e-10 S, and the bench failed with no figures). Fix: a noise deck whose operating point is not found
  is written again at gshunt 1e-9 S (1 GΩ from every node, noiseless) and rerun, and the bench prints how many
  were (noise_gshunt_reruns). At 1e-9 S every ss noise deck of that run solves, the failing one included;
  1e-11 S failed another (ss −40 °C rscale 1.2, N = 16), so 1e-9 S is the rerun's value (one-off runs of
  2026-12-21).

## Logic flow (flow/, the stock OpenROAD flow on rtl/jarlo_ctrl.sv)

- **Power per corner was looked for in the flow's final metrics** (`6_report.json`): with `CORNERS = slow
  fast` it holds one `finish__power__total`, not one a corner, so the report parser stopped with "no
  finish__power__total__corner:slow" on the first run. Fix: the power is read from each corner's table in
  `6_finish.rpt`'s `report_power` section, whose parts must sum to its total.
- **The first layout picture showed no wiring**: drawn with the platform's layer properties on white, the
  front-end layers' fills covered the rows and the metals were pale outlines. Fix: `flow/layout_png.py` shows
  the routing layers M1–M6 and their vias, one colour a metal, on black.
- **The fast corner's SIMPLE library is a later release than the slow one's** (`..._FF_nldm_250407` against
  `..._SS_nldm_211120`): with both corners loaded OpenSTA warns (STA-1111) that the XOR2, XNOR2 and HAxp5
  arcs of the fast library are not found in the slow one. Not a failure of the design: loading one corner at a
  time on the final netlist and parasitics gave the same setup slack at slow (1191.27 ps) and 23.98 ps of hold
  at fast against the flow's 23.50 ps (the flow run of `flow/README.md`). Kept as a note, since the bench
  reads the flow's two-corner report.
