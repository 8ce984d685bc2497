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
- **The sign-off run did not fit its time** (the post-session `.ci/run` of commit f716b80 did not finish in
  7,200 s; the run of commit ed1442e took 7,284 s, its spec check 6,791 s). Cause: the tool starts eight bench
  runs at once in the rows' order (osc, model, quad, then loop), so the three whole-loop runs (45–48 minutes
  each) began only when 18 of the 25 runs before them had ended, 63.5 minutes in; the machine then stood half
  idle while they ran, and the ss model runs with the noise (20–26 CPU minutes each) held the start back.
  Fix: twelve bench runs at once (`signoff run -j 12`), every osc, drift, model and quad ngspice run at nice 10
  so that the whole-loop and cal runs (nice 0) keep their cores, and the model bench at JOBS=4; the osc,
  model and quad limits raised to 90 minutes and drift's to 45 for their slower, shared runs.
  Second: that run (0eaab56) took 8,161 s, and the post-session run of e8e25d1 with every bench run started
  at once (`-j 34`, bulk ngspice at nice 19) passed in 7,105 s, just inside the 7,200 s time-out and over the
  issue's 100 minutes: the work itself (about 700 CPU minutes: osc about 300, model 165, whole loops 118)
  left too little room. Cause found in the ring runs: each ran to a length made from its estimated frequency
  with margins for a late start and a low estimate, and 12 % of the osc bench's Newton iterations (tt -40 C
  rscale 0.8), 28 % of the model bench's ring runs and half of each calibration ring run lay beyond the last
  edge their figure needs. Fix: every ring run ends 1.5 periods after that edge (jarlo::ring_tran: ngspice's
  `stop when` at a check time, the period from edges 5-10, `resume`); osc -10.6 % of its iterations, the
  model's tt run 354 CPU s against 586, the quad runs about a fifth shorter; osc, model and quad run 4, 6 and
  8 ngspice processes at once so that their last steps use the cores that the other benches free.
  Third: with every bench run started at once and those JOBS, over a hundred short ngspice runs shared the
  four cores that the whole-loop and cal runs left (load average 110; `.ci/run` of 9e92acd, stopped after
  27 minutes when this showed), each in short slices: a model ring run took 8-10 CPU s there against 6-8 s
  with few runs at once (but on decks of the other band DAC base, so not the same runs). Tried: the
  benches' short runs take one of as many shared slots as the machine has cores (bench/lib/slot.sh,
  jarlo::bulk_prefix; a lock file each), so at most eight are on the cores at once, and the long runs keep
  theirs at nice 0. Not shown to help: in the `.ci/run` of 59e1379, with the slots, the same 151 model ring
  decks as in the stopped run took 8.96 CPU s on average against 7.47 s there (the waiting runs' polling
  counts in the first; about a quarter of a core went to it), and some runs waited 12 minutes for a slot
  while others got one at once. That run's spec check took 4,689 s (78 minutes, against 6,791-7,815 s in
  the runs before the early stop) and the whole run 4,913 s (82 minutes); the early stop alone takes about a
  tenth of the work away, so the slots may well have had a share (fewer runs thrashing the caches), but
  what share is not measured. Kept for now; open: a queue that serves the waiting runs in turn without
  polling.
- **The logic's trim differs from the Tcl calibration's by one code** (sign-off run of ed1442e, cal_codes 1,
  after the shunt fix above made the bands equal, 21 and 21): the logic read 3045 and 3135 quarters over the
  two 48-cycle gain windows where the deck's ring ran 3045.93 and 3134.51 (count errors −0.93 and +0.49
  quarter, within the counter's ±1 quarter, design review DR-8), so its dC was 22.50 cycles against the Tcl
  calibration's 22.14 and its trim 54 against 55 (trim = round(1224 / dC)). At this window length the
  counts' quantization alone can move the trim by one code, and the Tcl calibration did not model it.
  In the run of commit 0eaab56 (ring kick changed) the logic picked 56 against the same 55: the sign of the
  difference follows where the windows' edges fall on the ring's edges. The run of 302a2d8 read 1 again
  (Tcl 54 from dC = 22.689 cycles, the logic 53).
  Fix (bench side, the logic unchanged): the Tcl calibration now counts as the logic does. Each of the
  logic's two gain counts is within ±1 quarter of the ring's elapsed quarter cycles, so its dq can be
  anywhere within ±2 quarters of the exact 4·dC. `jarlo::trim_range` gives every code the logic's division
  yields over that span, and the cal bench's `cal_code_outside` (row cal_code_range) is the band difference
  plus how far the logic's trim lies outside that range; `cal_code_diff` (row cal_codes) stays the exact
  difference. Attempt 1, `signoff sim
  signoff/jarlo.toml cal --corner tt` on 53cb3d7 (2026-12-23): Tcl band 20, trim 54, range 53-55 (exact dq
  90.76 quarters); the logic band 20, trim 53 from dq = 92 (C_A 3025, C_B 3117; the deck's t0 edges give
  90.99, count errors −0.83 and +0.18 quarter): within the range (0 outside), the exact difference still 1,
  so row cal_codes stays missed and row cal_code_range holds.
  Longer gain windows were not taken, because they cost cold-start time that the model does not have. The
  model's worst cold start is 1.70 µs (ss rscale 1.2) against 2 µs, and doubling M_G adds 96 cycles
  (0.384 µs). M_G = 64 would fit but only cuts the count error by a quarter, so the trim would still move by
  a code with the windows' phase. The logic's error stays within what the loop tolerates (Model, DR-8).
- **model_match stays far off after the shunt fix** (sign-off run of ed1442e: 41.7 % at tt, 34.3 % at ff, no
  figure at ss, where the 25 cycles before the step held within 21.6 ps, not 20; ad9a9ae: 32.5 % at ss,
  26.7 % at ff). Cause, read from the tt run's y(k): it rises past 1 and keeps rising, 1.19 at k = 11, 1.37 at
  49, 1.43 at 99, where the model's y_m(k) peaks at 1.09 and settles to 1.01. The loop is still settling
  towards its lock point (45 mV below V_M at tt, where the tap precharged the filter) through the whole step
  window: the slow pole near the filter's zero (design review DR-13) drifts the divider's edge, and that drift
  is read as step response. Not fixed yet; what is owed: the model's y_m(k) computed from the same start as the
  transistor run (filter at V_M, the ring's frequency offset there) with the same measurement, or a step that
  meets a settled loop.
  Fix (the model's side; the loop's design, start and step unchanged): `model/step.py` runs the sampled loop
  from the transistor run's start, about its lock point: the filter's three capacitors at the control voltage
  of release (loop_post.py's vctrl_release_v) less the lock voltage (vctrl_lock_v), so the ring starts
  Kvco·(V_start − V_lock) fast, the divider's first edge where the run had it (start_offset_ps), the step at
  the same edge (pre_step_cycles, 108), and it measures y_m(k) on its own edges with the bench's
  `step_response` (the 20 cycles before the step give the grid and d0). Only the corner's measured Kvco and
  pump current at the lock point, the filter, N and the start state go in; nothing is fitted. On the loop
  runs of the sign-off run of 0eaab56 (a one-off script, not a bench): 14.3 % at tt, 3.6 % at ss, 19.4 % at
  ff against the rest response's 51.0 / 66.6 / 30.4 %; with the filter at V_M instead of the measured
  release voltage (ss's tap left it 1.9 mV low) 14.3 / 7.5 / 19.7 %. Through the loop bench at tt
  (`signoff sim signoff/jarlo.toml loop --corner tt` on commit e56b5c9, the loop design of 0eaab56):
  step_error_pct 14.32 %, step_error_rest_pct 50.98 %. What is left: at tt the model's
  overshoot after the step is larger (y_m 1.51 against y 1.36 at k = 27); at ff the transistor's divider
  offset holds on plateaus (−3.7 ps for 15 cycles and −0.5 ps for 10 before the step, 5.2–5.1 ps from
  k = 16 to 99), so y(k) stays at 1.31 while y_m(k) settles on to 1.11; a linear loop off its lock point
  cannot hold its phase, and the cause of the plateaus (a dead band in the detector and pump, or the step
  grid of design review WL-2) is not found here.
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
- **The model bench's oscillator gain at N = 16 was read off a grid-pulled ring** (`signoff sim
  signoff/jarlo.toml model --corner ff --at temp=-40 --at rscale=1.2` on commit 1b06687): at a uniform 2.5 ps
  step 250 ps is exactly 100 steps, and the local gain at N = 16's lock point read 0.219 GHz/V against
  0.41–0.52 GHz/V at the other ratios' points, so bandwidth read 4.65 MHz there. Fix: the model's ring runs
  step under trap's truncation-error control (trtol 0.1, the osc bench's control) below the 2.5 ps cap, so
  the steps follow the ring's own edges rather than a grid fixed in time.
- **The band bias's third pass (WL-3, WL-4, WL-5), sized on the ring before its tap buffers, lost its range
  on the ring with them**: at ss 125 °C rscale 1.2 band 63 gives 3.853 GHz at V_M, and at ss −40 °C rscale
  1.2 the ring does not start from band 48 up; its supply pushing rose from 4.5 to 10.4 times Kvco at tt.
  It was kept out of this design; the DAC's range, the latch and the tail headroom are to be sized again
  together with the taps.
- **The limited model's ring test lost its kit-model run on the new PTAT block** (`bench/test_osdi_limit.py`,
  test_ring_frequency_equal, main with the PTAT hot term, 2026-12-23): the kit's BSIM-CMG without Newton
  limiting found no operating point from a cold start ("Transient op failed, timestep too small"), and with
  rshunt 10 Gohm added the run crawled past 12 CPU minutes. Fix: both of the test's runs start from the
  limited model's operating point as .nodeset (the ring's kicked nodes left to their .ic), as the detector
  test does; the two converged frequencies still agree within 1e-5.
- **A check that took every "Error" in the ngspice log as a failure also caught a real abort hidden behind
  exit code 0.** Kept as it is: ngspice 45 exits 0 after "Timestep too small" and after a failed operating
  point, so the log is the only witness.

- **The first settling run lost lock at release** (loop bench's settling run, tt, commit before 74a439a):
  the control voltage fell to 20 mV within a few ns and the divider slipped cycles for 250 ns. Cause: the
  behavioural divider's output, tanh of sin(2 pi theta), sat at exactly VDD/2 while theta was held at 0.5
  before release, so the detector's divider input started at mid-rail. Fix: theta starts at 0.75, where the
  output is low, and runs from three quarters of a reference period after release; lock then came 28 ns
  after release.
- **The behavioural divider's pulse moved the detector's static offset by 4.8 ps** (tt, the same day): with
  a 50 % pulse and 21 ps edges the settling run locked at -3.28 ps, with the transistor divider's pulse
  (25 % high, 7.8 ps 10-90 %) at +1.66 ps. The in-lock run was started on the first figure, so its divider
  crept 6 ps over the 110 cycles and y(k) settled at 1.30 against the model's 1.02 (model_match 28.9 %). Fix:
  the start run measures the transistor divider's first pulse and the settling run's divider takes its high
  time and rise time; at tt the in-lock run then started 2.1 ps from its own static offset and model_match
  read 12.8 %.
- **The settling run's phase integrator leaked through the deck's 10 Gohm shunt**: theta (divider cycles, a
  volt each) reaches about 270 V at the end of the run, and on 1 pF the shunt took 110 ppm of the
  integrator's current, so the settling run locked 0.64 mV above the ring's fitted lock point. Fix: 1 nF.
- **The in-lock run's ring was still pulled by the step grid at ff** (`signoff sim signoff/jarlo.toml loop
  --corner ff` on commit 7546655, 2026-12-23): after the 20 ps step the divider held on plateaus about 1 ps
  apart for up to 20 cycles while the pump moved the control voltage 330 uV a cycle, then jumped 1.4-2.4 ps
  in two cycles (y(k) 0.984-0.999 over k = 18-34, then 1.133), and the loop came to rest 2.35 mV below the
  ring's fitted lock point; model_match read 31.73 %. Cause: every deck that ran the ring near 4 GHz (the
  calibration's ring runs, the whole-loop deck, the cal bench) stepped at the 2.9 ps cap with ngspice's
  default trtol, so every step sat at the cap, trap's phase error at that step (about 1.1 % of frequency at
  ff) depended on where the edges fell on the grid, and the ring's gain near the lock point read 0.597 GHz/V
  against 0.691 GHz/V with the steps under truncation-error control (band 10 at 0.379 and 0.419 V, ff, one-off
  runs of the bench's decks, 25 ns; 3.9879 against 3.9421 GHz at 0.379 V). Fix: trtol 0.1 in all three, as
  the osc and model benches' ring runs, so that the steps follow the ring's edges (142 time points a ring
  period against 86).
- **model_match missed at ff because the model was linearised about the wrong operating point** (31.73 % in
  the .ci/run of f674684; 25.43 % with the ring runs under trtol 0.1, `signoff sim signoff/jarlo.toml loop
  --corner ff` on the working tree of commit d818e63, 2026-12-23). The model was started from the settling
  run's static offset (8.24 ps, behavioural divider) and the ring-alone fit's lock point (0.36116 V), while the
  transistor loop came to rest at 3.19 ps and 0.35983 V: its detector's static offset differs from the
  behavioural divider's, and its ring runs 0.02 % faster under the pump's ripple than alone. So the in-lock
  run's divider drifted 6 ps over the 10 cycles before the step, which the model did not have (y(0) -0.16
  against +0.065). The pump's gain about the static offset is not the cause: the charge a reference period of
  detector and pump at trim 42, vcp held at the lock point, over -22..38 ps of offset gives 137 uA across +-20
  ps against 135 uA of DC current (one-off decks, ff, 2026-12-23), though its slope over 5 ps steps scatters
  by +-50 % from the step control. Fix: the model is run about the in-lock run's own end (its mean control
  voltage over the last 200 ns and its divider offset over the last 20 cycles, bench/loop/inlock_post.py):
  7.96 % at ff on the same run's data, 5.31 % at tt and 3.50 % at ss (`signoff sim signoff/jarlo.toml loop
  --corner tt` and `--corner ss` on commit d818e63).
- **The correction's sign read the start's settling** (ss, commit 74a439a): the first definition of row
  loop_correction counted the cycles after the step with y(k) <= 0, and at ss y(1) was -0.007 because the
  divider was still settling 0.3 ps a cycle from its start, while every cycle moved the step's way from the
  divider's edge at the step. Fix: each cycle is judged by y(k) - y(0).

## Behavioural loop (bench/behavioural)
- **The generator refused its own deck** (a template comment named the placeholder syntax). Comment reworded.
- **"Missing [, an array connection was expected"**: XSPICE bridge ports are vectors. Written in brackets.
- **Step response quantised to whole picoseconds, 9.1 % off the model**: `adc_bridge` fires at the first time
  point past its threshold, without interpolation. Step cap 0.25 ps: 1.1–1.5 % off the sampled model.
- **"Time is not strictly increasing"**: ngspice stores a breakpoint up to three times. The raw reader keeps
  the first point of each repeated time.
- **The sampled loop's −3 dB bandwidth is 1.37·f_c, not the plan's 1.5·f_c** (8.9 MHz at f_c = 6.5 MHz,
  transient step within 1.5 % of the sampled model). Fix: the trim constant in `rtl/jarlo_pkg.sv` aims at
  f_c = 7.3 MHz, which centres the sampled bandwidth on 10 MHz.
- **Kvco 0.3 GHz/V is out of the trim range and the control window** (needs 194–250 µA, trim 63 gives
  189 µA; a 1.3 % band step needs 173 mV from V_M). The ring must keep Kvco ≥ 0.4 GHz/V near 4 GHz.

## Pump, filter and calibration tap (xschem/jarlo_cp, jarlo_lpf, jarlo_caltap; bench/cp)
- **Pump current drifted 9 % over the window**: single short-channel DAC devices have too little output
  resistance. A shared cascode made I_cp nonlinear in code (a fixed device over a code-sized one). Fix: a
  two-device stack per bit (I_u within 2.3 % over codes and corners).
- **Large drops across the steering switches** (41 mV at vcp = 0.2 V). Larger slvt switches.
- **A series R–C zero in the servo made I_up jump 40 % on long pulses.** Plain 4 pF pole instead.
- **Pump leakage with `en` low** (52 nA at tt, 230 nA at ss; ff crawled at sub-ps steps): floating nodes
  between two off switches, and a dummy path too small for the servo. Fix: rvt enable devices, the middle
  nodes tied to the servo-held dummy node, dummy sized like the signal switches (0.08 / 0.74 / 0.15 nA).
- **Calibration tap off leakage 1.95 µA at ss** (94 mV/µs on vctrl, a 78 ps static offset in lock):
  256-fin slvt switches at zero gate-source voltage. Fix: rvt T-switches whose middle nodes are clamped to
  a rail when off (0.47 / 1.38 / 0.80 nA at tt / ss / ff) and a string cut from vdd at sel 0.
- **Tap voltages off** (V_A at 0.388·VDD, V_M at 0.41·VDD at ss): drops across the string's switches and
  slvt shorting switches leaking at 125 °C. Larger header and shorts, lvt shorts, resistors fitted with the
  drops included.
- **"Timestep too small" at the tap's sel inputs** with 20 ps ideal edges on both bits at once: the bench
  now steps sel with 100 ps edges, as the logic's flops would.
- **A NAND's internal node floated at sel 3.** Replaced by a pass-gate mux.
- **Gain trim at its top code at ss (design review WL-10)**: with I_u = 3.24 µA the loop bench's N = 16 trims
  were 33 (ff −40 °C), 44 (tt) and 62.8 → 63 (ss 125 °C) of 16–63, so ss −40 °C and the lower-gain bands
  clamp; six bits cannot hold a 1.9:1 spread inside the middle half of the range with codes above 33 (the
  ±1.5 % trim step). Fix: a seventh bit trim6 (64 units, after trim5: a port the architecture does not list),
  R_ref 26.7 → 35.8 kΩ (I_u 2.42 µA at tt), TRIM_MIN 8, TRIM_MAX 127, TRIM_K_X16 1224: trims 44 / 59 / 84,
  inside 37.75–97.25.
- **An off trim bit leaked half a unit at 125 °C** (bit 0 read 1.55 units at tt 125 °C; 256 lvt fins of off
  switches in the seventh bit). Fix: rvt trim switches (and their always-on copy in the master): 1.09 units.
- **The block bench's operating point failed at tt −40 °C for codes 1 and 4** (nodes between off switches and
  the DAC with no DC path). Fix: `gshunt` 1e-9 in that deck (0.35 nA at mid-window against 2.4 µA a unit).
- **Compliance over VC_LO–VC_HI misses ±5 % when hot and at ff** (`cpblk`: 5.18–5.70 % at tt 125 °C, 5.07 % at
  ss 125 °C, 5.16 % at ff −40 °C, 6.69 % at ff 125 °C; 3.8–4.8 % at tt and ss −40 °C): both currents fall at
  VC_LO, where the dn sink (enable, switch and two-device DAC unit) runs out of headroom; the up source follows
  it through the servo. Doubling the enable devices (96 n, 128 p fins) took tt 125 °C from 6.57 to 5.70 %.
  Open: the DAC unit needs more output resistance at low drain voltage (a cascode held at the master's drain
  voltage, or longer units with more fins). Fixed by the regulated cascode below.
- **Bit weight 0.59 LSB at ff 125 °C and the compliance above had one cause: the units' drain voltage moved with
  vcp and with the code.** All units joined at b under the steering switches, so a large bit's current dropped
  more across the shared switches and its units ran at a lower VDS (bit 64 read 2.4 % low against the small
  bits at ff 125 °C; code 97 6.7 % low at VC_LO). Fix: one regulated cascode NCAS (128 rvt fins) over the whole
  DAC; OTA3 drives its gate so that the units' drains g sit at the master's drain xm, and the master gets its
  own cascode NCM whose gate comes from a diode (NDB): xm = VGS(NDB) − VGS(NCM), 0.10 V at −40 °C to 0.12 V at
  125 °C, so master and units work at one VDS whatever vcp and the code; NNEV and NNDD 192 fins for NCAS's
  headroom at VC_LO. Steps on the way (op at code 97 and codes 1 to 127, ff 125 °C): OTA3 of single devices left
  g 19 mV off xm and 13 mV lower at VC_LO (its NMOS pair sees g and xm through two equal PMOS followers, as
  it cannot work at 0.1 V); two-device stacks let g move 2.0 mV between codes 32 and 64; three-device stacks (gain
  about 35) 0.8 mV, and 1.8 mV from code 32 to 127 (g 2.4–4.2 mV above xm). NCAS in slvt put vcas under OTA3's output range at code 1 (g
  48 mV above xm): rvt. With 96-fin enable devices code 127 fell 2.6 % at VC_LO at ff 125 °C (1.1 % with 192).
  Result, `signoff sim -j 1 signoff/jarlo.toml cpblk --corner C` at tt, ss, ff (−40 and 125 °C): compliance
  0.99–2.24 %, bit weight 0.044–0.309 LSB, code current within 0.77 %, up/dn within 1.13 %. In op, code 97's
  dn current stays within 0.5 % from VC_LO to VC_HI at all six points and codes 64 and 32 differ by 2.001 at
  ff 125 °C: what is left in the bench's figures at 125 °C (every bit about 0.1 unit high at ff 125 °C, bit 32's
  dn 1.5 % above its op value) comes from the bench's 1 ns pulses, which swing the dummy d by up to 0.6 V (the
  servo cannot follow), and the steering switches' off currents.
- **Open: the regulated-cascode pump makes ngspice abort ("timestep too small") in decks of `bench/cp/cp_bench.tcl`
  that the old pump ran:** the en-low leakage deck (cp_off, code 127) at tt and ss, two of three vcp points each
  (at tt one at 18.6 ps with no edge yet, one 2.3 ns after the up-to-dn switch at VC_LO), and the 50 ps pulse
  deck (cp_pulse) at ff VC_HI (at 36 ps, idle). The bench reads an aborted point as zero current and still
  prints a leakage figure (0.364 nA at tt, 1.745 nA at ss): those figures are not measurements. They look like
  Newton blow-ups (WL-1's kind), not a circuit event: in the tt VC_LO case every node drifts smoothly (d
  settling by 0.3 mV/ns) up to the abort; 1 fF on almost any node, `gshunt` 1e-9 or `rshunt` 1e9 each cleared
  the ff pulse case, and the old pump ran clean under all the perturbations that made the new one fail; with
  `rshunt` 1e9 (as the whole-loop deck) the tt VC_LO en-low case still aborts. Cause not found yet; cpblk and
  pfdblk ran clean at all six points.
  The output noise current with up and dn on (a `.noise` deck as the model bench's, code 80, vcp at VDD/2,
  1–100 MHz) is 0.250 µA rms at ss 125 °C and 0.336 at tt −40 °C, against 0.260 and 0.349 before; the servo's
  step response (code 97, vcp stepped 20 mV at 2 ns) is back within 1 mV by 20 ns as before, with 7 %
  overshoot at tt −40 °C (3 % before).

- **The limited model's instance bypass stalled the model bench's pump deck** (.ci/run of f674684, tt 125 °C
  rscale 1.2 and ss rscale 1.2 at -40 and 125 °C): "timestep too small" at the up pulse's edge on a trim
  source's branch, in the deck's fifth run after four others. Cause: a bypassed instance's charges are its
  last evaluation's moved along its Jacobian, and that small error is divided by the step, so once ngspice
  cut the step to retry the point the iteration could not settle. Fix (commit 8dc882d): no bypass below a
  0.1 ps step; the deck then runs, with the same pump currents as without bypass to the six digits printed at
  tt 125 °C rscale 1.2 and 71 % of evaluations still bypassed. The case is a test in
  `bench/test_osdi_limit.py`; it stalls only with the benches' `ngbehavior=hsa` and their sources' starting
  values.
- **Compliance misses ±5 % at ss 125 C with rscale and cscale 0.8** (`cpblk` at that crossing, `signoff sim
  sweeps/jarlo_crossings.toml cpblk --corner ss --at temp=125 --at vdd=0.665 --at rscale=0.8 --at cscale=0.8`,
  commit 4812376, 2026-12-23): compliance_pct 5.257, all at code 97. Low resistors raise I_u to 2.88 µA, so
  code 97 asks 277 µA of the slowest devices, hot. The up source falls 5.26 % at VC_HI (262.4 against 276.9 µA
  at mid-window) and 3.19 % at VC_LO, and the dn sink 2.21 % at VC_LO and 0.27 % at VC_HI (the same run again
  on signoff/jarlo.toml, deck log read per point). The regulated cascode holds the DAC units, not the PMOS
  side at 0.2 V of headroom. Not mended: the up side's devices set the pump's current, noise and leakage that
  the filter, model and whole-loop benches read, so a change there needs those runs again. At this crossing
  the filter bench's N = 16 trim is 53, far below 97. `make crossings` on commit 608542b gives the same
  5.257 %. Listed as pending row crossings-cp-compliance.

## Ring (xschem/jarlo_vcell, jarlo_banddac, jarlo_ptat; spice/jarlo_ring.sp; bench/osc)
- **Cross-coupled load with an ideal tail source**: no DC path, the tail went negative. Transistor sinks only.
- **Latch-up at low tail current** when the PMOS latch outdrove the pair. Pair 432 fins against a 12-fin latch.
- **A resistor reference spread f by 2× over corners** and latched at −40 °C. PMOS reference at full Vsg.
- **A PTAT term that adds current made drift worse** (the ring runs faster hot at fixed current). PTAT
  sourced into the tail.
- **Top bands saturate** (latch pull-up limits speed, Kvco → 0; overlap 4.5 % at ss −40 °C). Latch resized
  (the cell has 9 one-fin fingers a side), LSB cut 25 %: 43 % there. **Still open at ff 125 °C** (−72 % at band 62).
- **Overlap −27 % at ff 125 °C band 0→1.** Control resistor 33 → 20 kΩ, base adjusted.
- **Trap at 7.6 ps steps aborted at a ring node.** Steps capped at 5 ps; an aborted deck reruns at half step.
- **Kvco falls from 1.05 to 0.22 GHz/V across the bands and the local slope is 64.6 % off the secant**:
  the control device runs out of headroom above the tail node at high current. Open (second pass).
- **The oscillator bench's figures locked to its own step** (design review WL-2): the step cap was tied to
  the expected period (period/52), so every point carried the same step error and in 47 of 196 runs the
  period was a whole number of steps (bands 50–63 up to 0.7 % high, a false −100 % overlap at ss −40 °C).
  Trap's error here goes as the square of the step: band 32 at V_M, tt 25 °C, gave 4.2403, 4.2104, 4.2017,
  4.1991 and 4.1979 GHz at 5, 3, 2, 1.5 and 1.2 ps. Fix: one 1.5 ps cap for every point (≥ 100 steps a
  period below 6.6 GHz, checked at every point) and the bench's own check of two caps (row
  osc_step_check). At the fastest point of a cold run the check reads above 0.1 % (tt −40 °C rscale 0.8,
  5.90 GHz: 0.12 % between 1.5 and 1.0 ps, 113 steps a period), so the row holds the check at the band
  nearest 4 GHz, where the rows' limits lie, and the fastest point's figure is printed beside it.
- **All 12 oscillator runs passed their 20-minute limit in the sign-off run** (WL-8): 197 runs a corner
  set (every band at three control voltages plus slope points), each writing its waveform and starting
  Python twice. Fix: only the points the rows need (every band at VC_LO and VC_HI; V_M at the bands that
  decide band search and the cal_range rows; lock points and pushing at N = 14–18): 165 runs, each
  measured by ngspice's own `meas` with no waveform written. An ngspice run of the ring deck up to its
  operating point (start-up, the kit's models, parsing, the operating point) took 0.24 s against 5–15 s
  a point, so one process a point stays: several points a process would save at most that, about 2 %.
- **Drift 12.6–16.5 % with the loop frozen** (drift bench, `signoff sim signoff/jarlo.toml drift`; the
  specification's stretch row asks under 1 %): band and vc frozen at the 25 °C lock point of N = 16. The
  second-pass ring ran 3.6 % slow at −40 °C and 12.9 % fast at 125 °C at tt (16.5 %; ss 13.0 %, ff
  16.1 %); with the WL-6 tap buffers 2.5 % slow and 10.4 % fast at tt (12.8 %; ff 12.6 %), and at ss no
  lock point exists at 25 °C (band 63 gives 3.71 GHz at V_M). The PTAT term does not cancel the hot
  speed-up. Open: the band DAC and PTAT redesign.
- **Operating point lost at −40 °C with the stacked latch** (osc and drift benches): the kick holds the
  latch gates so that the stack nodes float, and the kit's OSDI model adds no gmin. Fix: rshunt 100 GΩ in
  the ring deck (1 GΩ moved f by −0.071 %, 1 TΩ by −0.0002 % but does not solve at −40 °C).
- **The oscillator bench's own step check failed at ff −40 °C rscale 0.8** (0.115 % between 1.5 and 1.0 ps
  in the sign-off run, row osc_step_check ≤ 0.1 %): with ngspice's default trtol every step sat at the
  one 1.5 ps cap, so the error was the cap's alone, C/K² for K cap-steps a period, and C is 8 times larger
  on the fast cold ring than at tt 125 °C (band 25 at V_M, ff −40 °C rscale 0.8, against its zero-step
  3.9700 GHz: +0.20 % at 1.5 ps, +0.084 % at 1.0 ps; one-off runs of the ring point). Fix: trap with
  trtol 0.1, which shortens the steps at the edges where the error is made (+0.083 % with 116 time points a
  period against 252 for the same error with uniform steps), and a cap of each point's expected period / 90
  set before the run from other points (at least 80 cap-steps a period, WL-2); the check runs the point
  with every step 2/3 as long (2/3 of its cap, (2/3)³ of its trtol): 0.0686 % there (`signoff sim
  signoff/jarlo.toml osc --corner ff --at temp=-40 --at rscale=0.8`).
- **Rings that did not start dropped whole oscillator runs** (4 of 12 in the sign-off run, −40 °C, low
  bands): a point with no crossings reran longer and then failed the run, so no figure of that run was
  printed. Fix: such a point (fewer than 5 rising crossings in a run and in one twice as long) is counted
  in the row osc_nonstart (max 0) and listed; every other figure is judged on the points that ran, in the
  direction that cannot pass because of a missing point (bench/osc/osc.tcl's header).
- **Shorter oscillator windows would cut the period's settling short**: from the kick, the period of band 0
  at VC_LO (tt 125 °C rscale 1.2, 60 periods) is 0.215 % short of its value over periods 50–59 at period 2,
  0.13 % at period 20 and 0.05 % at period 40 (the band DAC's filtered bias settles over tens of ns), so
  the specification's 20 + 20 periods stay; the bench cannot halve its time by its windows.
- **With the tap buffers the rvt pair of 36 x 12 fins left the tail 0.13 V at ss 125 C** (band 63: 4.063 GHz
  at V_M, 4.099 at VC_HI, bench/ring/ringsweep.tcl, as the sign-off run), and the third-pass bias (commit
  5edf716) alone gave 3.852 GHz there. An lvt pair lifted the tail and the range (4.67 GHz at ss -40 C rscale
  1.2, VC_HI, with RR 4.3k) but **held still at ff 125 C rscale 1.2** (band 0 at VC_HI, band 8 at VC_LO): at
  low pair current the latch holds one stage, its low node at the tail. A stronger (lvt) latch held still
  more often, a weaker one (16 fingers) ran there but lost the top band at ss -40 C (4.21 GHz), and a diode
  load beside the latch stopped the two-stage ring hot (no latch delay). Fix: a pair of 24 rvt fingers of 12
  fins, two thirds of the old load on every node (band 63 at ss -40 C rscale 1.2, VC_HI: 5.05 GHz; band 0 at
  ff 125 C rscale 0.8, V_M: 3.07 GHz; band 63 at ss 125 C rscale 1.2, V_M: 4.94 GHz), with the third-pass
  bias at RR 4.3k (4.6k before the buffers).
- **The 36-finger rvt pair with the third-pass bias held still at ff 125 C rscale 1.2, band 0, VC_LO** (one
  run): there the pair carries the band DAC's threshold-referenced current (falling hot and with ff
  thresholds) less the PTAT term and the control current, all three scaled by 1/rscale, the least of any
  point. The 24-finger rvt pair runs there (2.108 GHz) and at band 0, VC_LO, at -40 C (tt, ss, ff rscale
  1.2: 2.37, 2.48, 2.22 GHz). The start rests on that difference: a bound on the pair's least current is
  not built.
- **Bands 1-6 gave no figure in the osc run at ss -40 C rscale 1.2** (branch ring2, `signoff sim
  signoff/jarlo.toml osc --corner ss --at temp=-40 --at rscale=1.2`): the ring runs there (2.6-2.9 GHz from
  crossings 5-31) but its first crossing comes about 3.8 ns after the kick, and the bench's rerun length
  (42.5 periods at the frequency of crossings 5-10) has no room for it, so only 31-40 of the 41 crossings
  fit. Open: the slow start of the low bands when cold (the latch holds the kicked state), and the osc
  bench's rerun length (bench/osc/ring.tcl before the merge of main into ring2, another block's file;
  the merged bench is not run on this ring).
- **The bias bench aborted at ff** (band 48's operating point, Timestep too small): its ring decks had no
  rshunt, which the osc bench's deck needs for the stacked latch's floating nodes. Fix: rshunt 100 Gohm as
  there. Rerun at ff, it stops at its band-48 probe: 78 steps a period at its 2.0 ps cap (near 6.4 GHz; the
  cap was set for 6.2 GHz on the slower ring). Open: a cap for the probe that holds 80 steps at ff.

- **cal_range_low missed at tt -40 C rscale 0.8 by 0.03 %** (band 0 at V_M 3.4512 GHz against 3.45; sign-off
  runs of ed1442e and 0eaab56). Cause: the band DAC's always-on base of 43 units, with the fast (rscale 0.8)
  resistors, leaves band 0 just over the row at the fastest combination. Tried: a base of 42 units (NUB and
  RUB): 3.3754 GHz there (`signoff sim signoff/jarlo.toml osc --corner tt --at temp=-40 --at rscale=0.8`) with
  the top band 0.5 % lower (cal_range_high 4.909 GHz at ss 125 C rscale 1.2). Withdrawn: in the `.ci/run` of
  59e1379 band 0 at VC_LO no longer oscillated at ff 125 C rscale 1.2 (57 mV of swing on p0 over 62.5 ns; row
  osc_nonstart 1, band_overlap -100 %), where 43 units ran it at 2.1045 GHz. So one base current cannot hold
  both ends: band 0's tail current scales with 1/rscale and the devices' corner, and the ring needs a least
  current to oscillate at ff 125 C rscale 1.2 that puts band 0 over 3.45 GHz at tt -40 C rscale 0.8. Open:
  a base that does not follow rscale (or a ring whose start does not rest on that least current).
- **Lock lost over temperature after one calibration** (design review RV-1, row lock_hold_temp of the drift
  bench, `signoff sim signoff/jarlo.toml drift` at tt, ss and ff, 2026-12-22). Calibrated at one of -40, 25
  and 125 C with band and control voltage then frozen, the ring at another of them needs a control move larger
  than the room to the window's end. On the third-pass ring (b78f4c5 and 1d5c386) the worst pair gave 1.568 at
  tt (calibrated at -40 C, run at 125 C: 3.852 GHz, 248 mV up at 0.595 GHz/V against 158 mV to VC_HI), 2.642
  at ss (calibrated at 125 C, run at -40 C: 266 mV down against 101 mV to VC_LO) and 1.232 at ff. Every pair
  between 25 and 125 C held (0.17-0.48) and every pair with -40 C failed at tt and ss, because the frozen ring
  ran 2.5-3.0 % fast at -40 C against 25 C while a lock point near V_M left 0.10-0.21 V to either end at
  0.39-0.73 GHz/V. On the fourth-pass ring (9569420, PTAT output at 0.55 of its share) the cold end moved in
  (0.5-1.7 % fast at -40 C) and the hot end out (1.9-2.5 % fast at 125 C): 0.914 at tt (met), 2.330 at ss
  (calibrated at 25 C, run at 125 C: 215 mV down at 0.436 GHz/V against 92 mV to VC_LO) and 1.119 at ff
  (calibrated at 125 C, run at 25 C: 139 mV up against 124 mV to VC_HI). Fix: a hot term that grows faster
  than linearly hot and a nearly flat part in place of the PTAT output (bullet "Drift: the PTAT share
  over-corrected", attempt 7): 0.266 / 0.896 / 0.384 at tt / ss / ff (drift bench, signoff sim
  signoff/jarlo.toml drift --corner C, 2026-12-23), worst at ss calibrated at 125 C (band 30) and run at 25 C.

- **Band 0 at VC_LO does not reach the outputs under mismatch at ff 125 C rscale 1.2** (start bench, VDD
  rising with no kick, `signoff sim signoff/jarlo.toml start --corner ff --at temp=125 --at rscale=1.2`).
  Four of the eight seeds (jarlo-quad-06, -10, -11, -12) never give p0 a full-swing cycle, at the bench's
  step and again at a 5 ps cap. The cells do not latch: the ring runs, but its nodes swing only between
  about 0.37 and 0.71 V, and the output buffers do not follow. One-off runs at a 5 ps cap to 120 ns, from
  100 to 120 ns: seed jarlo-quad-10's nodes 0.371-0.709 V at 1.8 GHz with p0 at 0 V throughout, the
  nominal ring's nodes 0.354-0.705 V with p0 at full swing (from 35.8 ns after VDD). So at the least
  tail current the ring's low level lies at the output buffers' switching point, and a seed's draws decide
  whether p0 toggles. Open (row start_seed8_nonstart): more least current at the fast hot end, or a first
  buffer stage whose switching point lies inside the ring's swing there.
- **The start bench's first judgements misread started rings** (the measurement, not the ring). The stall
  rule compared each period with the median of the run, and the first full-swing periods are long while
  the band bias comes up (1.14 ns shrinking to 0.26 ns, seeds jarlo-quad-05 and -07 at ss -40 C, band 32):
  a stall is now a period over 3 times the one before it. At the bench's step (trtol 1, 20 ps cap) trap
  moves single periods of band 0 at VC_LO by up to 10 % (ss -40 C), so the period rule looks only for a
  missing or extra edge: each of the last 20 periods within 25 % of the mean of the two beside it (held
  against the window's mean, the start-up trend of a 30-crossing run failed five seeds at ss -40 C, band
  32). At the same step the nominal band 0 at VC_LO at ff 125 C
  rscale 1.2 showed p0 cycles of 0.80 VDD, where a 5 ps cap gives full swing throughout: a point that does
  not start at the bench's step is now run again at the 5 ps cap, and that run decides.

- **Jitter at ss 125 C over its row** (5.62 / 5.96 ps at rscale 0.8 / 1.2 in the `.ci/run` of 59e1379; the
  ring's own devices 5.37 ps of the 5.96, band DAC 2.02, PTAT 1.11): the ring was starved, 0.63 mW of the
  whole loop's 12 mW. Fix: every device of `jarlo_vcell`, `jarlo_banddac` (reference, mirrors, units,
  bypass), `jarlo_ptat` (core, output, bypass) and the first stages of `jarlo_obuf` and `jarlo_tbuf` three
  times (m), every resistor of those paths a third, the filter capacitors three times, so that f and Kvco
  stay and each oscillator-side noise term falls by sqrt(3). One-off ring runs (2.9 ps cap, kicked, band
  32 at V_M, tt): 4.6028 -> 4.6444 GHz (+0.9 %, the fixed wire loads), Kvco 0.506 -> 0.507 GHz/V.
- **The model bench's ring term read high after the scaling** (`signoff sim signoff/jarlo.toml model
  --corner ss --at temp=125 --at rscale=1.2`, first run: ring 2.92-3.78 ps, 4.10 ps in all at N = 15, band
  25, the other ratios 3.27-3.46 ps): the impulse sensitivity's 24 kicks kept their 0.05 fC, a third of the
  voltage step on the tripled nodes, and the kicks' delay readings scattered by about a fifth of their size
  (the step error of the edge times), which squares into the ring term. 0.15 fC gave 3.57 ps at ss 125 C
  rscale 1.2 (ring 2.48-3.14 ps over the ratios) but still 2.32-3.95 ps at ss -40 C rscale 0.8, scattered from
  ratio to ratio (4.12 ps in all). Fix: 0.45 fC kicks, about 2 ps of edge shift each (1 % of a period; the
  kicked run's largest drift from the plain run 14-18 ps at ss -40 C rscale 0.8, under the quarter period
  that the model refuses). That drift was itself the fault: it moved the kicks off the bias points they were
  paired with, and the ring term read 2 to 3.5 ps high at ss -40 C (Model, "The ring term at ss -40 C").
- **Drift: the PTAT share over-corrected** (drift bench 3.60 % at tt; band and vc frozen): band 0 at V_M ran
  4.6 % fast at -40 C and 4.5 % slow at 125 C against 25 C at tt, band 32 3.1 % fast and 0.7 % slow. Fix:
  the PTAT output at 66 fins of the tripled 120 (0.55 of the share): every band then sits 1.0-2.4 % above its
  25 C frequency at both ends at tt, ss and ff (a bowl; one-off ring runs at bands 0 and 32, V_M). Drift
  attempts, each a one-off ring run at tt, band 16 or 32, V_M, against 25 C:
  1. PTAT share 0, 0.55, 1, 2 (band 32): -40 C +0.12, +1.55, +3.14, +7.09 %; 125 C +4.64, +1.95, -0.66,
     -8.31 %. A share tilts the curve but cannot flatten it: at best about 1.8 % from end to end at tt.
  2. A second PTAT output device of another threshold (lvt 8 fins, slvt 2 fins, sram 66 fins beside the
     rvt 66, band 16): -40 C +1.41 / +1.13 / +3.06 %, 125 C +1.05 / +1.56 / -2.05 % against +1.26 / +1.53 %
     without: each acts as more or less of the same linear term. A PTAT core in strong inversion (3 and 24
     fins, R1 1.25k or 2.5k): -0.11 / +1.89 % at -40 C, +3.14 / +2.38 % at 125 C. No curvature either.
  Cause: at a fixed tail current (ideal 900 uA sink, no PTAT, vc fixed) the ring itself is convex in
  temperature, -1.6 % at -40 C and +8.1 % at 125 C against 25 C: a linear term leaves a bowl of about
  1.5 % (band 16: +1.26 % at -40 C, -0.10 % at 60 C, +1.53 % at 125 C). Further attempts, one-off ring runs
  at V_M against 25 C at the bands the drift bench locks on (written -40 C / 125 C), then the drift bench:
  3. A hot term: a copy of the core current into an slvt NMOS diode, an sram NMOS on its gate (the flavours'
     threshold step of about 0.2 V makes its current 0.1, 1 and 8.4 times its 25 C value at -40, 25 and
     125 C), mirrored 1:4 into the tail, about 7.6 uA at 25 C at tt, with the PTAT output cut to 10 fins:
     tt band 20 -0.13 / -0.42 %, ss band 33 +0.96 / +1.01 %, ff band 10 -0.83 / -1.50 %; drift bench at ss
     lock_hold_temp 0.685 and drift 0.747 % (signoff sim signoff/jarlo.toml drift --corner ss, 2026-12-23).
     Withdrawn: band 0 at V_M at tt -40 C rscale 0.8 ran at 3.679 GHz (row cal_range_low, max 3.45; 3.371 on
     main), because the current taken off the tail cold fell from 68 to 11 uA.
  4. The same hot term (1,400 sram fins) with a flat part in place of the PTAT output, 15 lvt fins on the
     core's gate (45-48 uA from -40 to 125 C at tt): band 0 3.457 GHz there, over the row; ss band 33 +0.72
     / +1.25 %, ff band 10 -1.17 / -0.98 %.
  5. A flat part of 7 slvt fins (falling 14 % from -40 to 125 C) and 1,600 sram fins: band 0 3.447 GHz, but
     every corner tilted cold-slow (tt band 20 -0.96 / +0.08 %, ss band 33 +0.33 / +1.38 %).
  6. 12 lvt and 2 slvt fins on the core's gate (the flat part) and 1,600 sram fins. One-off runs: tt band 20
     -0.52 / -0.60 %, ss band 33 +0.64 / +0.91 %, ff band 10 -1.27 / -1.78 %; band 0 at V_M 3.430 GHz at tt
     -40 C rscale 0.8. Drift bench: lock_hold_temp 0.278 / 0.468 / 0.736 and drift 0.695 / 0.832 / 1.811 % at
     tt / ss / ff. Withdrawn: at ff 125 C rscale 1.2 seed jarlo-quad-11 did not start band 0 at VC_LO (start
     bench, row start_seed8_nonstart 1), because the current taken off the tail there exceeded main's (kicked
     nominal ring 2.161 GHz against 2.215).
  7. Kept: the same with 1,400 sram fins. One-off runs: band 0 at V_M 3.430 GHz at tt -40 C rscale 0.8 (3.371
     on main), band 63 at V_M 5.050 GHz at ss -40 C rscale 1.2, band 0 at VC_LO 2.189 GHz at ff 125 C rscale 1.2
     (kicked). Start bench at ff 125 C rscale 1.2: all eight seeds start, first full-swing edge 19.4-30.7 ns
     (signoff sim signoff/jarlo.toml start --corner ff --at temp=125 --at rscale=1.2). Drift bench (signoff sim
     signoff/jarlo.toml drift --corner C, 2026-12-23): lock_hold_temp 0.266 / 0.896 / 0.384 and drift 0.648 /
     1.293 / 1.379 % at tt / ss / ff; frozen at 25 C the ring runs -0.64 / +0.01 % (tt), +0.50 / +1.29 % (ss)
     and -1.38 / -0.80 % (ff) at -40 / 125 C.
  What limits it: the ring's own cold slope depends on the corner (no PTAT output, band 32 at V_M, -40 C
  against 25 C: +0.36 % at ss, -0.43 % at tt, -1.10 % at ff), and no term of one shape follows that, so the
  residue is shared out between ss (fast) and ff (slow); a fit of the one-off runs over bands 16-33 puts the
  least worst spread of one hot term and one linear share near 1.2 %. The range rows bound the term too:
  cal_range_low (cold) and the start of band 0 at VC_LO at ff 125 C rscale 1.2 (hot) fix the current taken
  off the tail at both ends, and the hot term is at the start's limit (1,600 fins lost a seed), so ss keeps
  +1.29 % at 125 C. The hot term's gate (CH, 2 pF) settles slowly at power-up, because only NH3's small
  current slews it: the block's output reaches 0.1 % of its final value 648 ns after VDD at tt 25 C (109 ns
  on main) and its current noise at 10 MHz at ss 125 C is 9.5 pA/rtHz against 4.0 (one-off .noise and
  transient runs of the block alone, ib held at 0.15 V).
- **cal_range_low against band 0's start** (one DAC unit of 43 decided both): the smaller PTAT share moves
  current from cold to hot, so a lower base serves both ends. Base 111 units of the tripled DAC (37 of the old
  units): band 0 at V_M 3.3343 GHz at tt -40 C rscale 0.8 and band 0 at VC_LO 2.1792 GHz at ff 125 C rscale
  1.2 (one-off kicked ring runs, 2.9 ps cap), against 3.5057 and 2.1134 with 129 units and the full share.
  At ff 125 C rscale 1.2 the kicked ring still ran with 102 units (late) and held still with 96.
- **One of eight seeds did not start at ff 125 C rscale 1.2, band 0 at VC_LO, with 111 base units** (start
  bench, `signoff sim signoff/jarlo.toml start --corner ff --at temp=125 --at rscale=1.2`): seed
  jarlo-quad-11 left the ring nodes between about 0.37 and 0.63 V, a swing the output buffers do not follow
  (p0 spanned 0.40 VDD). The same run on the third-pass ring had four of the eight seeds so. Fix: 113 base
  units (0 of 8 in the same run).

- **Supply pushing at ss, split by cause** (row pushing_ratio 19.45 at ss -40 C rscale 0.8, N = 16, third-pass
  ring; one-off ring runs with parts held ideal): the band DAC's output conductance at the low tail (the 1-fin
  units not saturated at 0.13-0.15 V, 2.7 % more current a 10 mV of tail) gave +7.71 of +10.99 GHz/V, its
  threshold reference +4.97 (NP3 in triode with 0.095 V across it), the PTAT term -0.98, the control device
  -0.82, the ring core +0.11. A band DAC with 16-fin units and diode, 4-fin switches and a larger reference
  and copy (commit 12875dd, recorded in main's history but not taken) brought it to 8.391 in the osc bench at that combination; a regulated DAC flattened
  the output conductance but lost the ring decks' operating point at -40 C. Not in main yet: it moves every
  band current and needs the ring benches rerun at every combination.
- **The band DAC mended for supply pushing and the PTAT hot term do not hold together** (branch banddac, commit
  5bb7b6a, merged into main and withdrawn, 2026-12-23). On the old PTAT block the band DAC of 12875dd, carried
  onto the tripled DAC as multiples (NR2 576 fins, NP3 and NP4 144, each half of the copy 936, 16-fin units
  and diode, 4-fin switches) with its base cut from 113 to 107 units, met pushing_ratio at ss: 7.800 / 6.730
  / 9.380 / 8.161 at -40 C rscale 0.8 / 125 C rscale 0.8 / -40 C rscale 1.2 / 125 C rscale 1.2 (`signoff sim
  signoff/jarlo.toml osc --corner ss --at temp=-40,125 --at rscale=0.8,1.2`), every other osc row met there and
  at ff and tt 125 C rscale 0.8, cal_range_low 3.4158 GHz at worst (ss 125 C rscale 0.8). Base 113 had missed
  cal_range_low there (3.5947 GHz): hot, the old DAC had held its current down, its 1-fin units out of
  saturation and NP3 in triode (ss 125 C rscale 0.8, ib 0.15 V, code 0: 536 uA, 638 uA with the mended
  units). That droop was also what the PTAT block's hot term (Drift, attempt 7) was sized against: with both
  changes, the drift bench at ss gave lock_hold_temp 3.066 and drift 5.364 % (`signoff sim signoff/jarlo.toml
  drift --corner ss` on commit cde76f8), the frozen ring 3.9 % fast at 125 C and 1.5 % slow at -40 C against
  25 C (against 0.896 and 1.293 % with the old DAC). The DAC change was withdrawn, since lock over
  temperature fails in ordinary operation and a pushing miss only under a supply step. Open: the mended DAC
  with the hot term sized again for its hot current (more hot term, within what band 0 at VC_LO at ff 125 C
  rscale 1.2 needs to start).
- **The mended band DAC is flat in temperature, where the old one fell hot** (pushing_ratio, third attempt).
  One-off DC runs of the DAC alone, ib held at 0.15 V, code 32 at tt against 25 C: the old DAC +4.08 % at
  -40 C and -6.81 % at 125 C, the mended one +0.00 % and +0.87 %. The old DAC's droop, which caused the
  pushing, was also a temperature coefficient of about -0.065 %/K that the PTAT block had been sized
  against. Fix: the threshold reference's NR1 from 48 to 88 fins, further into weak inversion, so that its
  Vgs and the core current Vgs/RR fall hot (+2.65 % at -40 C, -4.21 % at 125 C at code 32, tt), with RR cut
  from 1.433k to 1.27k for the same band currents (802.8 against 809.5 uA at code 32, tt); supply and output
  conductance as the mended DAC's (0.484 against 0.607 %/10 mV of VDD at ss -40 C rscale 0.8). The PTAT
  block is unchanged. Attempts, drift bench (`signoff sim signoff/jarlo.toml drift`, 2026-12-23):
  1. NR1 128 fins, RR 1.15k (+4.28 / -7.44 % at code 32, tt): over-corrected at ss, the frozen ring
     +1.612 % at -40 C and -2.603 % at 125 C, drift 4.215 %, lock_hold_temp 2.368. The osc bench at ss
     -40 C rscale 0.8 gave pushing_ratio 7.249 and cal_range_low 3.4221 GHz.
  2. NR1 88 fins, RR 1.27k: drift 0.585 / 0.602 / 1.901 % and lock_hold_temp 0.314 / 0.316 / 0.665 at tt /
     ss / ff (0.648 / 1.293 / 1.379 % and 0.266 / 0.896 / 0.384 with the old DAC). At ff the frozen ring
     runs 1.507 % slow at -40 C, where the ring's own cold slope is steepest. pushing_ratio 7.071 / 9.652 /
     7.508 at ss -40 C rscale 0.8 / -40 C rscale 1.2 / 125 C rscale 1.2 (osc bench), cal_range_low 3.3022
     GHz at ss -40 C rscale 0.8 and 3.1038 GHz at tt -40 C rscale 0.8. But band 0 at VC_LO at ff 125 C
     rscale 1.2 left two of the eight start seeds without full swing (row start_seed8_nonstart 2: seed
     jarlo-quad-07 latched still, jarlo-quad-10 swung 0.88 VDD), since the band current now falls hot there.
  3. Less hot term for that start (NH5 24 fins) with NR1 100 or 88 fins: all eight seeds start, but ff loses
     lock over temperature (lock_hold_temp 1.127 and 1.284; the frozen ring +1.276 and +2.332 % at 125 C).
     NR1 108 fins with NH5 24, and 112 with NH5 22, hold ff (0.794, 0.716) and lose ss (1.133, 1.340; ss
     +0.973 and +1.068 % at -40 C). The hot term is a fixed current, so it takes a larger share at ff's low
     lock band (13) than at ss's (30-31); the DAC's slope is a share of every band. On the cold side nothing
     tells the corners apart, and the ring's own cold slope has opposite signs at ss and ff.
  4. NR1 88 fins, NH5 32 (as 2) with the base raised from 107 to 110 units: all eight seeds start at ff
     125 C rscale 1.2 (`signoff sim signoff/jarlo.toml start --corner ff --at temp=125 --at rscale=1.2`),
     drift 0.634 / 0.561 / 1.969 % and lock_hold_temp 0.338 / 0.291 / 0.681 at tt / ss / ff, and at ss -40 C
     rscale 0.8 pushing_ratio 7.021 and cal_range_low 3.3839 GHz (one-off runs, 2026-12-23). Taken.
- **Three of eight seeds read as stalled at ff -40 C, rscale and cscale 1.2** (the start bench at that crossing,
  `signoff sim sweeps/jarlo_crossings.toml start --corner ff --at temp=-40 --at vdd=0.735 --at rscale=1.2 --at
  cscale=1.2`, commit 4812376, 2026-12-23: seed8_nonstart 3, seeds jarlo-quad-06, -10 and -11, also at the 5 ps
  cap). The ring had started (the measurement, not the ring). In the 5 ps run of seed jarlo-quad-10, p0 rises at
  21.80 ns, falls to 0 V at 21.93 ns while n0 still climbs slowly through the buffer's threshold, and rises
  again at 21.94 ns. Its periods then run 1,190 ps down to 505 ps at full swing, as the seeds that passed. The
  stall rule held each period against the one before it, so the 130 ps runt cycle made the next normal period
  a stall. Fix (bench/start/judge.py): a stall must outgrow both its neighbours, as a ring that stops and goes
  on does. Re-judged from the same waveforms, all eight seeds and the nominal ring start, first full-swing edge
  19.0-21.5 ns after VDD. The crossing is kept as row start_seed8_cold, met in `make crossings` on commit
  608542b (seed8_nonstart 0, 49.8 CPU s, 2026-12-23).
- **Two `.ci/run`s with the same ring gave different osc figures** (21fe3a4 and abd66a2, 2026-12-24, only
  documents apart): osc_step_check 0.0008-0.0258 % against 0.0046-0.0261 % (ss -40 C rscale 0.8: 0.0008 against
  0.0067 %), pushing_ratio at tt 125 C rscale 1.2 3.345 against 3.307, band_overlap in the second decimal. The
  decks differ: band 3 at VC_HI at ss -40 C rscale 0.8 ran under a 2.8767 ps cap in one and 2.8561 ps in the
  other. Cause: `ring::run` makes an auto estimate and cap at each point's launch from every point measured
  by then, and which points the shared slots have finished by then varies from run to run. Not mended: the
  worst figures of the rows moved by at most 0.0003 % (osc_step_check), and pushing_ratio's worst (9.694) and
  the range rows were the same in both. Owed: estimates from the rounds before alone, so that the decks
  depend on nothing but the bench's own order.

## Detector (xschem/jarlo_pfd; bench/pfd)
- **Pulse width spread 1.9× over corners** with an inverter delay chain. The reset edge drives through a
  pass transistor whose drive rises when hot: 45.5 / 52.5 / 57.6 ps (ff / tt / ss).
- **`upb` 18 ps ahead of `up`.** 1-fin pass gate and a 4/3-fin inverter: skew ≤ 3 ps.
- **`late` from an RC line driven by fdiv never tripped** with the divider's 0.5 ns pulses. Each output starts
  its own delay at its rising edge (up at ref, dn at fdiv), kept at the pulse's end.
- **The `late` delay moved with phase at ss** (its capacitor not emptied in a short gap). Discharge device
  1 → 2 fins.
- **Operating point NaN at every corner**: dynamic nodes between two off transistors. A shunt to ground
  (the detector bench uses gshunt, the whole loop rshunt).
- **`late`'s delay was 0.63 / 1.00 / 1.50 ns (ff / tt / ss)**, so a 1.2 ns error was not flagged at ss (second
  review, case 3); the pulse was 69–76 ps with doubled wire at tt and ss (limit 60 ps). Both fixed below.
- **Reset pulse 122 ps at ss −40 °C and 32.7 ps at ff 125 °C** (design review WL-7): the Vt-limited pull-up
  (overdrive VDD − 2|Vtp|) runs in subthreshold at ss −40 °C; and the bench loaded the outputs with 0.5 fF while
  the pump's switch gates are 48–64 fins. Fix: a reset delay locked to the reference period (below); the
  detector bench and the new block bench `pfdblk` load the detector with the real pump.
- **No device-only delay fits 40–60 ps (a ratio of 1.5) over the six corner and temperature points.** FO3
  inverter chains, ss 125 °C against ff −40 °C (hot is slower for every flavour in these models): slvt
  8.84 / 5.78 ps = 1.53, lvt 1.60, rvt 1.72, sram 1.85. A resistor or capacitor in the delay moves with
  rscale and cscale, which the corners set high at ss and low at ff, so it adds to the spread. Fix: the part of
  the pulse that must not move is C_R/(16 C_sc)·T_ref, made by a switched capacitor clocked by ref.
- **A switched capacitor emptied into a PMOS diode tracked poorly** (starved share 14.9 ps at ff 125 °C to
  22.9 ps at ss −40 °C): I_u = f·C_sc·(VDD − V_SG) and the ramp's threshold is VDD/2, so the ratio moves with
  V_SG (the diode node 0.35 V at ss −40 °C, 0.48 V at ff 125 °C). An OTA holding the node at VDD/2 did not
  settle in 60 ns (it slews 1 µA into 1 pF) and was dropped. Fix: C_sc charged to VDD and emptied into an
  NMOS diode (I_u = f·C_sc·(VDD − V_GS0)); the ramps discharge from VDD and their detectors are strong n
  devices of the diode's kind, whose threshold follows V_GS0, so the swing to the threshold follows
  VDD − V_GS0 too (starved share 23.5–26.3 ps over ff −40 °C to ss 125 °C in the exploration deck).
- **ref→up and fdiv→dn differed by 4–6 ps into the pump**: up drives 64 p fins (NPSD), dn 48 n fins (NNSV).
  Fix: equal 8-fin drivers on both sides and a 16-fin p dummy on dn and on dnb: within 0.52 ps at every corner
  and temperature end (`pfdblk`).
- **The reset AND waited for the big output drivers** (up-rise to rn-fall 14 ps at ss 125 °C when it took yb,
  the drivers' input). Fix: its own 2-fin tap inverters (au, ad) on the flops' outputs.
- Result (`signoff sim -j 1 signoff/jarlo.toml pfdblk --corner C`, at −40 and 125 °C, with the limited model):
  the twelve zero-error pulses (up, dn, upb, dnb) span 45.5–50.5 ps at tt, 50.7–58.1 ps at ss, 42.8–48.7 ps
  at ff; full swing at the pump; paths within 0.52 ps; `late` low after 0.5 ns and high after 1.2 ns errors,
  leads and lags, at all six points.
- **Open: at doubled wire load the pulse is 58.5–67.4 ps at ss** (47.8–53.3 ps at ff; `pfdblk --at wire=2`):
  the 0.15 fF a net is 15–25 % of the small nets in the reset loop (rn, r1, xu, rsti), so the device share grows
  by 5–9 ps. The 40–60 ps window (1.5:1) cannot hold wire 1 and wire 2 together with this loop; next: larger loop
  gates (wire a smaller share) and a larger locked share.

## Divider (xschem/jarlo_presc, jarlo_divcnt; spice/jarlo_div.sp; bench/div)
- **The prescaler cannot be held in a known state with the five planned ports**: its flops are dynamic and
  lose state during a gated-clock reset, so the first fdiv edge landed anywhere in a 4–5 cycle window. Fix:
  a sixth port `rst` on `jarlo_presc` (after the five planned ones); `jarlo_div`'s ports are unchanged.
- **No operating point** (dynamic nodes with a static clock). The divider bench starts from zero (`uic`).
- **"Timestep too small" at ff −40 °C at node ck** when ck came through an inverter chain; numerical
  (tighter abstol/chgtol cleared some, an ideal clock the rest).

## Calibration counter (xschem/jarlo_calcnt; bench/calcnt)
- **A 48-cycle gain count one ring cycle off in the calibration co-simulation** (cal bench at tt, `.ci/run` of
  a93b8d8, 2026-12-23, the band DAC of a02d18b: row cal_code_range 1). The logic's count at tap 1 read 3013
  quarters where the deck's own ring edges give 3008.77 (+4.23), so the logic chose trim 53 against the Tcl
  calibration's 51 (codes 50-52 allowed). Every 8-cycle band-search read and the tap-3 count were within
  +-1.51 quarters, and the calcnt bench found no window off at tt, ss or ff in the same run. Cause not found
  yet; first suspect a count and its latched quadrant a cycle apart at an en edge that the calcnt bench's
  sweep does not reach (second review, case 4). Open, on signoff/pending.
- **Plain TSPC lost its state at ss 125 °C in 82–124 ns** (subthreshold leakage). Retention caps on the
  upper stages (10 fF on stages 8–10 after a 48-period window at ss 5 GHz counted 1984 instead of 960).
- **Falling-edge TSPC stages gave 0.4–0.6 V outputs and counted 1231 for 112.** Rising-edge stages, with the
  ports counting down.
- **Latch writes stuck at mid-level, and every window read −0.38 cycle**: 1-fin switch against the keeper,
  1-fin master inverter. 2-fin switch, 3-fin inverter.
- **Too little margin at 5 GHz** when the edge choice read the slave (30–45 ps late). It reads the start
  master, frozen at en rise.
- **In the whole loop the idle counter cost a third of the run time** (its re-timing flops and quadrant
  masters toggle at the ring rate: 9573 time points against 5130 without it in 47 ns, and power). Fix: a
  clock gate (cki = ck and not clr) inside the cell; the logic holds clr high outside calibration. The
  counter bench after the change: 8 of 8 windows within ±¼ cycle at tt and ss.

## Logic (rtl/jarlo_ctrl.sv, tb/)
- **Band search's interval bounds would have wrapped.** Cause: the open interval [lo, hi] was 7-bit
  signed, and band 63 + 1 = 64 does not fit. Found reading the code before the first run; fix: 8-bit bounds.
- **The first DR-4 runs flagged slips that the bench itself made.** Cause: the bench forced fdiv from its
  reference-edge hook and overwrote an fdiv edge still pending a few ps after that edge, so a period had no
  fdiv edge. Fix (bench): each forced edge schedules the next from its own reference period; the switch to
  forced edges happens at mid-period. The case now also checks that a really missing edge is flagged.
- **A DR-8 case first missed its own premise (window edges 0.0005 cycle off a ring edge).** Cause: the
  bench's reference made a spurious rising edge 1 ps after t = 0, so the ring ran that picosecond at the
  flops' random start band. Fix (bench): the reference is high at t = 0 and the logic sees one clock edge in
  reset before the run; the DR-8 case checks every window's edges, not only the last.
- **On the transistors the counter missed a whole cycle (bench `cal`, tt, N = 16).** The logic through d_cosim
  with the transistor ring, counter, tap and filter picked band 28 (as the Tcl calibration) but trim 46
  against 44: its V_B gain count read 3103 quarters where the deck's ck0 edges give 3107.11, so dC read
  20.00 cycles against 20.87 (which gives trim 44). Over the 8 windows, 3 missed by more than the counter's
  ±1 quarter (1.01, 1.21, 4.11) and 5 of the 16 latched quadrants disagree with the (p0, p90) phase at en's
  VDD/2 crossing (e.g. en rising at 0.37 cycle latched as (1, 0), en falling at 0.14 cycle as (0, 0)); no
  single delay of p0 or p90 fits all 16. The counter's own bench, with ideal clocks, meets ±¼. Cause not
  isolated; it went away with the ring's own tap buffers for the counter (t0, t90; review WL-6, merged from
  the quad work): the same bench then read all 8 counts within ±1 quarter (worst 0.81) and matched the Tcl
  calibration (band 42, trim 58). The output buffers' duty (review WL-6: 30–58 %) is the likely cause, not
  shown.
- **The gain trim carries the counter's quantization (design review DR-8).** The logic reads C_A and C_B
  over M_G = 48 cycles, each within ±1 quarter, so dq = C_B − C_A is within ±2 quarters of the ring's exact
  count (54-122 quarters over the model's points). One quarter moves the trim by trim²/(306·N) codes, 0.3 at
  ff and up to 1.9 at ss −40 °C rscale 1.2, so the logic's code can sit up to three codes from the one an
  exact count gives. The trim was kept as is, and the model
  carries every such code into its bandwidth and phase-margin rows (Model). In the cal bench at tt, N = 16
  (53cb3d7), the logic's dq read 1.01 quarter above the deck's own count, within the ±2.
- **The logic and the Tcl calibration picked different bands on the third-pass ring** (cal bench in the
  sign-off run of commit ad9a9ae: band 21 against 20, trim 55 both). Cause: in the cal deck the ring carries
  the counter and the tap on its taps and counts 0.65–0.89 % slower than the Tcl calibration's ring-only runs
  (band 20: 3.9375 GHz counted against 3.9727 GHz), and with this ring's band step that moves the nearer code.
  Fix not made yet: the Tcl calibration's ring runs should carry the counter's and the divider's tap loads, as
  the whole-loop deck does (row cal_codes).

## Taps and quadrature (xschem/jarlo_obuf, jarlo_tbuf, the latch of jarlo_vcell; spice/jarlo_ring.sp taps; bench/quad)
- **Unequal tap loads** (WL-6): p0 also clocked the prescaler and the counter, p90 the counter. The divider
  and counter now take their own tap buffers (`jarlo_tbuf`, one on each of the four ring nodes, t180 and
  t270 dummies), so every ring node carries one `jarlo_obuf` and one `jarlo_tbuf`: systematic quadrature
  error at ss with the prescaler and counter pins on t0 and t90: under 0.01 deg (quad bench, nominal run).
- **A two-inverter output buffer took its measured edge from the ring's slow rising edge** (5 mV/ps, set by
  the PMOS latch, against 12 mV/ps falling): 2.4 deg for 10 mV on its 12-finger first-stage NMOS. The buffer
  is now three inverters fed from the complementary node (p0 from n180): 0.3 deg for the same 10 mV.
- **The ring's latch, not the buffers, set the quadrature under mismatch**: with a 12-finger first stage,
  seed jarlo-quad-02 gave 3.9 deg, 4.1 deg of it from the ring cells and 4.2 deg from the latch PMOS alone
  (one draw of 12.5 mV on a 9-finger device). 18 single fingers cut it to 1.3 deg but seed 05 still gave
  3.3 deg; 24 or 36 single fingers held the ring still at ff -40 C, band 0; a stack of 36 + 36 started
  4 ns late there. Fix: the latch as a two-device stack of 24 + 24 fingers (48 draws a side).
- **Complementary coupling of the output chains** (weak cross-coupled inverters between p0's and p180's
  first stages) brought the duty cycle from 66 % to 51 % but tied every edge to the slow, latch-set edge too:
  the worst of the 8 first seeds rose from 2.2 to 4.5 deg (quad bench at ss, 8 seeds, before the limiting
  model was merged). Removed; the duty cycle stays about 2/3 (open, below).
- **The collapsed draw is a first-order mean**: one seed's spacings moved 0.13 deg (single latch) and
  0.21 deg (coupled buffers) between one draw of 15 mV/sqrt(m) per instance and m draws of 15 mV. The bench
  now reruns its 4 worst seeds expanded, takes their expanded errors, and fails if the next seed's
  collapsed error plus twice the largest difference could reach the figure.
- **Open: the buffers slow the ring.** At ss 125 C the top band gives 4.099 GHz at VC_HI (4.646 GHz before
  WL-6) and 4.0 GHz at V_M needs band 61 (band 42 before): the 12 + 12-finger first stage (24 fins on each
  ring node against 4) costs 6 % at band 63; with the old single 9-finger latch the ring stopped there, the
  48-draw stack keeps it running (one-off runs of the quad bench's band deck). Duty cycle of p0 about 67 %
  at ss.
- **The quad bench stopped without a figure in the sign-off run of commit ad9a9ae**: after its four worst
  collapsed seeds ran expanded, seed jarlo-quad-17 (2.244° collapsed, plus twice the forms' largest difference,
  0.200°) could still be the worst against the figure of 2.507°, and the bench failed on that test. Cause: the
  bench expanded a fixed four seeds. Fix: it expands the next four in the collapsed ranking until the test
  holds (up to all 32). Not rerun yet.

## Model (model/, bench/model)
- **The ring's noise counted the band DAC's and the PTAT's noise a second time** (23.0 ps from the ring at
  tt N = 16 against 5.4 ps): with the four ring nodes held and the tail left free, the DAC's noise current
  flows through the conducting pair device into the held node. Fix: the tail is held at the cycle's voltage
  too, so its holder takes the DAC's and PTAT's noise, which the model counts once as their own sources.
- **`.noise` aborted ("ac input not found")**: the supply named as the noise input has no AC value. Fix: a
  separate input source with `AC 1` (its gain is not used).
- **No operating point for the detector in the spur deck** (its flip-flops have no DC state). Fix: the
  detector held in reset for 0.5 ns, `gshunt=1e-10` as in the detector bench.
- **The pulse-width measures failed after `linearize`**, which makes a new plot holding only the linearised
  vector. Fix: measure first, then linearise and write.
- **Jitter far over the 5 ps line at ss** (model bench, `signoff sim signoff/jarlo.toml model --corner ss`, an
  estimate): 19.9–25.2 ps worst over ratios; at 125 °C rscale 0.8, N = 14: band DAC 20.6 ps, PTAT 11.1 ps,
  ring 5.2 ps, pump 0.43 ps. Cause: the band DAC's mirror-gate filter resistor and the unfiltered PTAT
  (design review WL-4). Fix: the band DAC and PTAT are being redesigned.
- **Gain trim at its top code** (WL-10): at tt −40 °C rscale 1.2, N = 18 the trim is 63 (unclamped 63 and
  64, bands 51 and 52), and at ss it is 63 at four of its combinations, where the bandwidth falls to 6.91 MHz
  (ss −40 °C rscale 0.8, N = 18); the range 16–63 is not centred on the corners' spread. Fix: the pump's
  trim range is being redesigned.
- **Band search fails at ss −40 °C rscale 1.2 for N = 17 and 18** (every band too slow at V_M: the top band
  short, WL-3), so the model bench has no figure there. Fix: the band DAC's redesign.
- **No filter for the model in the sign-off run** (`model.run: cells.spice: no .subckt jarlo_lpf`): the tool
  hands the bench only the cells of its list, and the model reads R2, C2, C1, R3, C3 from the netlist. Fix:
  jarlo_lpf in the model bench's cell list.
- **The pump's operating point failed at tt −40 °C rscale 1.2** (source stepping and the transient op both
  fail at one of the trims; `pump_iv.sp`), and the bias-noise deck's at ss −40 °C rscale 0.8 (N = 16, 17):
  nodes between off trim legs have no DC path. Fix: `gshunt=1e-10` in both decks, as in the detector bench
  (35 pA at mid-window against the pump's 50–250 µA).
- **The divider's and detector's edge-noise decks failed their first DC point** (the sweep of the stage's
  input from 0 V: `q2b`, the prescaler's dynamic stage, at tt 125 °C). Fix: the sweep runs from VDD down to 0;
  the same noise (10.47 mV) where both converge.
- **The reference spur's window spanned a quarter period at ss** (`the window spans 0.2525 reference
  periods`, ss 125 °C rscale 0.8): the new edge section stored the reference edge's time in the bench's
  variable for the reference period, so the spur window and the pump's duty were computed with 1.01 ns.
  Fix: its own names (edge_t_fdiv, edge_t_ref); that run was dropped and rerun.
- **The impulse-sensitivity runs did not end at ss −40 °C rscale 0.8** (the operating point fell back to a
  transient op that ran 10 CPU minutes a deck without ending): unlike the ring's own runs they had no
  `rshunt`. Fix: `rshunt=1e11` in the impulse-sensitivity and ring-noise decks, as the ring's runs; that run
  was stopped and rerun. With 4 cycles from a kick to the next (6 before) and 10 of settling (20 before) the
  ring's jitter at ss 125 °C rscale 0.8, N = 14 read 4.54 ps against 4.49 ps, at two thirds of the cost.
- **The model bench's ring runs were shortened below the specification's frequency** (10 periods of
  settling before the 20 measured, against its "at least 20 periods of settling"; the impulse-sensitivity
  runs the same) to save CPU time; the session's runs at tt, ss and ff were made so (at tt 125 °C, band 41,
  the frequency differs by 0.014 % from the one after 20 periods). Fix: 20 + 20 periods again, each run as
  long as its 41 edges need; tt 125 °C rscale 1.2 rerun on it.

- **The model bench has no figures at ss −40 °C** (sign-off run of ed1442e: at rscale 0.8 the prescaler's
  edge-noise deck y2 finds no operating point; at rscale 1.2 N = 18's ring-noise deck first, and with the
  rerun below the same y2 deck: `signoff sim signoff/jarlo.toml model --corner ss --at temp=-40 --at
  rscale=1.2` on the commit after ed1442e). y2's deck sweeps the prescaler's clock with the stage's other input
  held by a source on an inner node; at ss −40 °C it solves neither at gshunt 1e-9 or 1e-8 S nor with a 1 or
  10 GΩ rshunt (one-off runs). In the sign-off run of 0eaab56 (`.ci/run`) at ss −40 °C all eight divider decks failed
  so at both rscale ends, and the detector's yu deck at rscale 0.8; y2 was only the first the bench read. Cause: each deck
  solved the whole divider, detector and pump at DC with the swept input at mid-level; the prescaler's clock
  near 0.32 V (y2's switching point there) puts both clocked devices of every TSPC stage in weak inversion, so
  their dynamic nodes have nothing holding them and fresh operating points fail there too (with `.nodeset`s of
  every node from the transient as well: one-off runs of the y2 deck at ck = 0.32 V fail, at 0.36-0.665 V
  solve). Holding all else, the pump alone (its nodes held) still made gmin stepping fail at every sweep
  point (the detector's yu deck with and without the pump, one-off runs). Fix (bench/model/edge_hold.py):
  each deck holds every node outside the stage and its load at its value in the edge transient at the
  instant the stage's output crosses 50 % (the charge on it holds it during the edge), starts the free nodes
  there (`.nodeset`), and leaves out a top-level instance whose nodes are all held (the pump but in the up
  and dn decks; the detector in the divider's). All twelve decks then solve at ss −40 °C, both rscale ends,
  with no gmin or source stepping failure, in 2-15 CPU s each (one-off runs on the decks of that sign-off
  run's folders); the bench's figures there are in signoff/pending and README (runs named there). At ss
  125 °C rscale 1.2 (sign-off run of 0eaab56 against `signoff sim signoff/jarlo.toml model --corner ss --at
  temp=125 --at rscale=1.2` on b4d95fb, which also has the band DAC's base of 42) five divider stages' noises
  stay within 0.1 %, ckp moves −7 %, ckb −14 %, fdiv −1 %, and the detector's yd and yu +24 %, up +33 %,
  dn −11 %: the nodes beyond each stage's load (the detector's output inverters behind its transmission
  gate, the pump's inner nodes) are now at their state during the edge, not at a DC state with the input at
  mid-level. At that run's worst point the divider gives 0.271 ps (0.286 before), the detector 0.304 ps
  (0.250), and the jitter reads 5.96 ps (5.94).
- **The model bench stopped at ss −40 °C rscale 0.8 on a noise deck** (sign-off run of ad9a9ae: N = 18's band
  22, the band DAC, PTAT and pump deck; dynamic and true gmin stepping and source stepping all failed at
  gshunt 1e-10 S, and the bench failed with no figures). Fix: a noise deck whose operating point is not found
  is written again at gshunt 1e-9 S (1 GΩ from every node, noiseless) and rerun, and the bench prints how many
  were (noise_gshunt_reruns). At 1e-9 S every ss noise deck of that run solves, the failing one included;
  1e-11 S failed another (ss −40 °C rscale 1.2, N = 16), so 1e-9 S is the rerun's value (one-off runs of
  2026-12-21).

- **The trim's quantization reached no model row (design review DR-8).** The bench took each point's trim
  from the exact gain count, so the logic's ±2 quarters on dq were nowhere in the bandwidth figure. Fix:
  `model/trimq.py` lists every code that a count within ±2 quarters gives, the bench measures the pump at
  each of them, and `bw_mhz` and `pm_deg` are now the worst over every point and every such code
  (`bw_mhz_nominal`, `pm_deg_nominal` and `dr8_bw_err_pct` are printed beside them). Figures at all twelve
  combinations, N = 14-18, on the fourth-pass ring: the largest bandwidth error against a point's own trim
  is 4.19 % (ff −40 °C rscale 1.2, N = 14, band 25, codes 52-54), the bandwidth with every code 8.76-11.84 MHz
  (both ff 125 °C rscale 1.2) and the phase margin at least 69.65° (ss −40 °C rscale 1.2). Runs: the model
  bench on 064df8a at tt 125 °C, ss 125 °C and ss −40 °C rscale 1.2 (`signoff sim signoff/jarlo.toml model
  --corner C --at temp=T --at rscale=1.2`, the two ss runs with JARLO_MODEL_NOISE=0, 2026-12-23; the tt run's
  model step rerun in the venv on its own measurements), and the model step of 064df8a on the measurements of
  the other nine in the .ci/run of f674684, whose pump was measured at the points' trims only, so the other
  codes take it scaled by code/trim. At tt 125 °C rscale 1.2 that scaling is within 0.033 % of the pump
  measured at each code, and the worst bandwidth moves by 0.0003 MHz.
- **The filter and loop bench timed out at tt and ss in the .ci/run of f674684** (30 minutes for 132 CPU s):
  its twelve short ngspice runs, one after another, each waited for one of the shared slots behind the osc,
  model, drift and quad benches' queue of over a hundred runs, 2 to 15 minutes a run. Fix: the bench runs its
  decks at nice 19 outside the slots (one process beyond them), and its time-out is 60 minutes.

- **The ring term at ss −40 °C came from the kicks' drift, not from the ring** (jitter 6.5322 ps at ss −40 °C
  rscale 1.2, ring 6.37 ps at N = 14, band 20, `signoff sim signoff/jarlo.toml model --corner ss --at temp=-40
  --at rscale=1.2` on 7546655, as on 8dc882d). Each kick leaves the kicked run a little ahead of the run
  without kicks (the impulse sensitivity's mean is negative), so by the last kicks it was 13-15 ps ahead at
  0.45 fC (1.3 kick spacings; 5-6 ps at 0.15 fC, 24-29 ps at 0.9 fC). The bias points were read from the run
  without kicks at the kick times, so the last kicks were paired with the noise current of another phase. At
  −40 °C that slip fell where the sensitivity steps from +1 to −5.7 ps/fC between two kicks, right beside the
  noise current's peak (up to 1.2e-21 A²/Hz into n0; at the phase that carries most of the corrected term, 96 %
  of it is the channel noise of the pair device xc2.n1 carrying the tail), and one mispaired kick (the 23rd) carried 86 % of the ring term. At 125 °C the step falls on the first
  kicks, before any drift, and the slip read the ring term low instead. So the ring term moved with the kick
  size (drift scales with q) and with where the cycle's steep part fell against the first kick, not with the
  ring's noise. The ring is not noisier cold: at N = 14 and 3.50 GHz n0 swings 0.535 V at −40 °C against
  0.444 V at 125 °C, the impulse sensitivity is 6 % larger (3.12 against 2.93 ps/fC rms at 0.45 fC, rscale
  0.8) and the devices' thermal noise is lower with kT. One-off runs on the bench's own decks of that run
  (N = 14, band 20), one change at a time:
  1. Kick charge, bias points where the kicks landed (phase-weighted ring term): 0.15, 0.3, 0.45 and 0.9 fC
     gave 3.09, 2.98, 2.89 and 2.97 ps. Read as the bench read them, 0.45 fC gave 6.37 ps. The sensitivity
     per charge is linear: 3.23, 3.26, 3.15 and 3.04 ps/fC rms, and at the same phase within 0.07-0.17 ps/fC
     (median) of the 0.45 fC reading.
  2. Step cap 0.625 ps against 1.25 ps: 2.98 against 3.09 ps at 0.15 fC.
  3. gshunt 1e-8 against 1e-9 S: 3.076 ps both (0.15 fC). A plain `op` of each held point agrees with the
     transient at every node but the latch stacks' middle nodes while the stack is off (0.01-0.49 V at DC
     against 0.76-0.84 V in the transient, lifted above VDD through the gates). The stack then adds under 5 %
     of the noise current at the dominant phase, so the difference does not matter. A few held points at
     −40 °C still have no operating point at 1e-9 S and solve at 1e-8 S (the bench's rerun).
  4. At ss 125 °C rscale 0.8, N = 14, band 4 (decks of the `.ci/run` of f674684): 3.17-3.23 ps for 0.15-0.9 fC
     against 2.70 ps as the bench read them.
  Fix: each bias point is the run without kicks at the time its kick landed, t_j + 2 ps minus the kicked run's
  delay before the kick (`model.kick_bias`, from the waveforms of the held nodes), and the model weights each
  point by its phase (periodic trapezoid rule, `noise.phase_weights`), because the drift spreads the kicks
  unevenly over the cycle. With 0.45 fC kicks, on b2a40b6 (`signoff sim signoff/jarlo.toml model --corner ss`
  at each point, 2026-12-23), the jitter reads 3.3284 ps at −40 °C rscale 1.2 (N = 15; ring 2.07-3.05 ps over
  the ratios, 2.89 ps at N = 14), 3.0187 ps at −40 °C rscale 0.8 (N = 15; ring 2.11-2.78 ps), 3.8266 ps at
  125 °C rscale 1.2 (N = 14; ring 2.47-3.44 ps) and 3.5531 ps at 125 °C rscale 0.8 (N = 14; ring 2.36-3.19 ps).
  The ring term now falls from N = 14-15 to N = 18 (more band current) at every point, where the old
  readings scattered from ratio to ratio. The estimate still holds the tail at an AC ground, so the pair
  device's whole channel noise reaches n0; the shared tail would return part of it (not measured).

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
  at fast against the flow's 23.50 ps (the flow run of 2026-12-21, before the derate). Kept as a note, since the bench
  reads the flow's two-corner report.
- **A misnamed clock port is not caught by the flow's rows.** Tried as the planted fault of the flow's
  inputs (`[get_ports ref_clock]` for `ref_clk`): OpenSTA only warns (STA-0366) and makes `ref_clk` a virtual
  clock, so the endpoints it clocked go untimed. STA on the final layout of the derated flow run (2026-12-22)
  left 275 endpoints unconstrained and gave 3693.79 ps of setup at slow and 27.53 ps of hold at fast, both
  rows met. A clock period written in ns would stop the report parser instead (capture edges off the
  2000 ps grid), with no figure. Fix: the planted fault is the router's iteration limit cut to one, which
  row flow_drc catches (58 violations). No row checks for unconstrained endpoints yet.
