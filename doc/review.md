# Review table

One line for each finding of the design review of the plan (Jarlo: design review of the plan), with the test
or run of this project that shows it, and its result. "Not built yet" means no test or run exists; such a
finding is also on `signoff/pending`. The cases of the second review of the plan are in
`doc/design_review.rst`.

| id | finding | test or run | result |
|---|---|---|---|
| DR-1 | Loop gain short by 2π | `bench/behavioural/size_loop.py` sizes I_cp·R2 = 2π·N·f_c/Kvco; behavioural loop (`bench/behavioural/behav.tcl`); the whole-loop bench's trim (`rtl/jarlo_pkg.sv` TRIM_K); the model bench (`bench/model/model.tcl`, `model/`): the sampled loop with each point's measured local Kvco and pump current at the trim the logic computes | behavioural, tt: I_cp·R2 = 1.33 V at 0.5 GHz/V, crossover 6.50 MHz, sampled −3 dB 8.9 MHz, locks with 0.5 ps.; model bench in the sign-off configuration (`signoff sim signoff/jarlo.toml model --corner C --at temp=T --at rscale=R`, 2026-12-21; 12 combinations, 10 with figures, the ring runs with 10 periods of settling, see `signoff/pending`): bandwidth 7.005–11.37 MHz over every point measured (tt 7.23–10.41, ss 9.35–10.17, ff 7.005–11.37), the low ends at points locked on a dip of the local Kvco (ff −40 °C rscale 1.2, N = 16, band 46: 0.240 GHz/V against 0.31–0.35 at its neighbours: DR-6); pump current at the trim and Kvco at the lock point printed per point (icp_ua_*, kvco_ghz_per_v_*) |
| DR-2 | Budgets written for the continuous loop | sampled-loop model in `size_loop.py` checked against a time-domain convolution (1e-10) and the behavioural transient step (within 1.5 %); `model/loop.py`: exact discretisation of the pump-pulse, filter and oscillator chain, tested against the alias sum (1e-6), a time-domain convolution (1e-6) and a second-order loop's closed forms | the sampled −3 dB is 1.37·f_c here (not 1.5·f_c): TRIM_K now aims at f_c = 7.3 MHz.; model bench at tt, `signoff sim signoff/jarlo.toml model --corner tt` (both temperature ends, both resistor ends, every ratio 14–18 and every selectable band: 29 points): the sampled loop's −3 dB is 1.33–1.38·f_c (f_c 7.1–7.3 MHz); the step response y_m(k) for model_match is `python3 -m model.step` (the loop bench's comparison is the lead's) |
| DR-3 | C3 in parallel with C1 flattens the phase peak | `size_loop.py` filter rules on `xschem/jarlo_lpf.sch` values; the model's sampled phase margin at every point | C2/(C1+C3) = 51.5, C3/C1 = 0.5, R3C3 pole 31.8·f_c, PM 72.1° (sampled, behavioural).; model bench in the sign-off configuration (`signoff sim signoff/jarlo.toml model --corner C --at temp=T --at rscale=R`, 2026-12-21; 12 combinations, 10 with figures, the ring runs with 10 periods of settling, see `signoff/pending`): sampled phase margin 69.57–72.37° over every point measured |
| DR-4 | Lock detector not buildable; fdiv sampled on its own edge | `jarlo_pfd` `late` (own delay from each output's edge); `bench/pfd/pfd.tcl` | `late` low at 0.5 ns, high at 1.2 ns leads and lags at tt, ss and ff, each at −40 and 125 °C (block bench `pfdblk`, row pfd_late; the delay is now locked to the reference period, see WL-7). The logic (`rtl/jarlo_ctrl.sv`): slips from a Gray counter clocked by fdiv, read through two flops on the falling reference edge; logic bench (`tb/run.sh`, run `dr4_fdiv_at_ref_edge`, also in `signoff sim signoff/jarlo.toml logic --corner tt`): while locked, fdiv forced −3…+3 ps around the reference edge changing every cycle (120 cycles), exactly on it, 2 ps before, 2 ps after and alternating ±1 ps (80 cycles each): no false slip, lock held; a missing fdiv edge is flagged. A copy whose reader samples on the rising edge fails these checks. The whole-loop run with the logic: not built yet (`cosim`) |
| DR-5 | Pump runs during calibration; the tap cannot reach C2 | `jarlo_cp` `en` and `jarlo_caltap` driving vcp and vc2; `bench/cp/cp_bench.tcl` | tap settles the filter to 1 % in 18.4 / 27.7 / 11.3 ns (tt/ss/ff, limit 32); pump leakage with `en` low 0.08 / 0.74 / 0.15 nA (the pump before its regulated cascode; with it, the en-low deck aborts at tt and ss: signoff/pending, cp-numerics); tap off leakage 0.47 / 1.38 / 0.80 nA. The whole loop starts from the tap's V_M (the whole-loop deck solves its operating point with the tap at V_M: vcp = 350.02 mV at tt). Whole-loop cold start: not built yet |
| DR-6 | Lock can land at the window's edge | 6-bit band DAC; the whole-loop bench's band choice (nearest measured code on each side); the loop bench's vctrl_from_vm_mv; `osc` prints the local slope pieces | lock point from V_M in the sign-off run of commit ed1442e (`.ci/run`, 2026-12-21, after the loop deck's shunt was raised to the ring decks' 10 GΩ): −45.2 mV at tt (band 21), −37.9 mV at ss (band 34), −48.9 mV at ff (band 10), inside the window (±150–167 mV); in the run of ad9a9ae, with the loop deck's 1 GΩ shunt slowing its ring 0.8 %, +110.8 / +20.6 / +98.0 mV. The loop still settles towards these points through its step window (row model_match). Local slope against the secant (owed ±8 %): 4.13 % at tt and 3.29 % at ss on the bias bench run alone (`bench/ring/bias.tcl`), ff not run to a figure; not shown everywhere |
| DR-7 | Range judged at the window ends, band search at V_M | `osc` bench, rows cal_range_low and cal_range_high | ring second pass, osc bench: at V_M the bands span 2.278–5.508 GHz at tt and 1.905–4.604 GHz at ss 125 °C rscale 1.2 (both rows met there); a quick check at ss −40 °C rscale 1.2 gives 4.09 GHz at band 63 (cal_range_high not met there). In the last sign-off run all 12 osc runs passed the bench's 20-minute limit, so these rows have no sign-off figure yet (signoff/pending) Sign-off run of 59e1379 (2026-12-21): cal_range_high met at all 12 combinations (band 63 at V_M ≥ 4.91 GHz); cal_range_low met there with a band DAC base of 42 units (≤ 3.3754 GHz) but that base stopped band 0 at VC_LO at ff 125 °C rscale 1.2, so main keeps 43 units and cal_range_low stays unmet at tt −40 °C rscale 0.8 (3.4512 GHz, run of 0eaab56; `signoff/pending`). |
| DR-8 | Gain count too coarse | `jarlo_calcnt` quadrant latches; `bench/calcnt/calcnt.tcl`; the logic's count (4·count + D(qs) − D(qe)) in the logic bench | 30 of 30 eight-period windows within ±¼ cycle (tt, ss, ff, to 5 GHz at ss, incl. en 10 ps before a p0 edge) and both 48-period windows at ss; after the clock gate 8 of 8 at tt and ss, and 4 of 4 at each corner through the sign-off tool (row calcnt_quadrant). The logic (logic bench, `tb/run.sh`): every count window of every run within ±1 quarter of the core model's elapsed ring phase (worst 0.99 quarter outside the edge cases); runs `dr8_edge_*` open and close every window exactly on a p0 or p90 edge with the quadrant latches resolving either side in all four combinations: worst exactly 1 quarter, never a whole cycle. On the transistors (bench `cal`, `signoff sim signoff/jarlo.toml cal --corner tt`: jarlo_ctrl through d_cosim with the ring, counter, tap and filter, the counter on the ring's tap buffers t0 and t90): all 8 counts the logic read within ±1 quarter of the deck's elapsed t0 cycles (worst 0.81), band 42 and trim 58 as the loop bench's Tcl calibration (row cal_codes met; run made before the 7-bit trim was merged, not rerun since). Before the tap buffers (counter on p0 and p90) the same bench saw 3 of 8 counts miss by more than ±1 quarter, one by a whole cycle (4.11 quarters), which moved the trim by 2 codes. Trim's bandwidth error in the model: not built yet |
| DR-9 | Flags and modes | the logic's bench (`tb/run.sh`; `signoff sim signoff/jarlo.toml logic --corner tt`, row logic_bench), one run per case | 0 failed checks: bad ratio while locked and from reset (ratio_err alone, the loop stays at the last valid ratio), failed search at band 0 and at band 63 (band measured, park at 32/40, cal_fail, lol held, no auto-recalibration), ndiv changing between samples (bits 2 ns apart; one word for one sample: never taken), reset mid-calibration, reference stopping (lock falls with no reference edge; one auto-recalibration when it returns), ratio change while locked and during calibration, auto-recalibration on and off after a loss of lock (once, only on lol's rise from lock). Planted fault `tb/faults/auto_recal_level.patch` (auto-recalibration on lol's level) is caught by row logic_bench (`signoff run signoff/jarlo.toml --only faults`) |
| DR-10 | Bias noise missing from the jitter budget | the model's jitter by source; the model bench's noise at ss: `.noise` of band DAC and PTAT into the tail held at its voltage in lock, times the ring's df/dI there; the ring from 24 charge kicks and `.noise` at the cycle's bias points; pump, filter resistors, the reference's 200 Ω; the divider's and the detector's own timing noise (each gate on the compared edges' paths: `.noise` of its output at its switching point over its edge's slope in one transient); plot `doc/phase_noise_ss.png` | model bench at ss (`signoff sim signoff/jarlo.toml model --corner C --at temp=T --at rscale=R`, 2026-12-21, an estimate): jitter 14.0–24.6 ps worst over ratios against 5 ps, not met; the worst point, ss 125 °C rscale 1.2, N = 14, band 44: 24.6 ps (band DAC 22.9, PTAT 7.6, ring 4.8, pump 1.06, divider 0.28, detector 0.25, filter R2 and R3 0.12 and 0.10, reference 200 Ω 0.02 ps; plot `doc/phase_noise_ss.png`, `python3 -m model.run --png` on that run's measurements). The divider's edge carries 0.92 ps and the detector's 0.80 ps of timing noise at ss 125 °C (eight and four gates; an upper estimate: each gate's noise is its settled total at the switching point), so they add 0.28 and 0.25 ps at the output. The DAC and PTAT lines are far over their 1.8 ps (WL-4, being redesigned). No figure where band search finds no band for N = 17 and 18 (tt −40 °C rscale 1.2, ss 125 °C at both R ends: band 63 at V_M runs at 4.246, 4.065 and 4.492 GHz; at ss −40 °C rscale 1.2 only N = 14 calibrates (band 63 at 3.680 GHz) and the divider's and detector's edge-noise decks find no operating point, so no figure at ss −40 °C (`signoff/pending`, model-noise))). The edge-noise decks now hold every node outside the stage and its load at its state in the edge transient (bench/model/edge_hold.py) and solve at ss −40 °C: jitter 4.37 and 4.60 ps at rscale 0.8 and 1.2, all five ratios calibrated, divider 0.24 ps and detector 0.23 ps of it (`signoff sim signoff/jarlo.toml model --corner ss --at temp=-40 --at rscale=R` on b4d95fb, branch ss40, 2026-12-21) |
| DR-11 | Run time does not fit CI | fingers as `m` in every leaf; the idle calibration counter out of the whole-loop deck (its clock pins as measured load, its idle power added); one 1 µs whole-loop run a corner; the run's cost printed by the loop bench (README, "Run time") | not met yet: the lock part of the core with the four INVx4 loads is 403 transistor instances; its 1.065 µs whole-loop transient took 2,503 / 2,344 / 2,608 CPU s at tt / ss / ff in the sign-off run of ed1442e (`.ci/run`, 2026-12-21), 45–48 minutes of wall time a corner with its calibration. That run took 121 minutes in all (README, "Sign-off run"): the whole-loop runs started 63.5 minutes in, after the osc and model runs before them in the rows' order. The sign-off command now starts them with the first runs (`signoff run -j 34`, bulk runs at nice 19); its time is not measured yet |
| DR-12 | Quadrature under 15 mV on every device | quad bench, `signoff sim signoff/jarlo.toml quad --corner ss` (`bench/quad/quad.tcl`): 32 named seeds of 15 mV `delvtrand` on every transistor (`bench/quad/mismatch.py`), the 4 worst rerun with every finger its own draw; known answer of the draws in the same run | met: quad.error_deg 2.508° at ss in the sign-off run of commit 0eaab56 (`.ci/run`, 2026-12-21; seed jarlo-quad-18, expanded form, 8 seeds expanded, largest difference between the forms 0.187°; systematic error 0.019°; drawn sigma 15.17 / 14.79 mV for single NMOS / PMOS, 7.45 / 7.55 mV for 4 fingers). Earlier: met: quad.error_deg 2.72° at ss (seed jarlo-quad-10, expanded form; row 4°), systematic 0.005°; the four expanded seeds differ from their collapsed runs by at most 0.10°. Known answer: measured threshold spread 15.17 mV (1,000 single-finger NMOS), 14.79 mV (1,000 PMOS), 7.45 and 7.55 mV (500 each of 4 fingers, one collapsed draw), measured shift against drawn value −1.00000 device by device. `jarlo_obuf`'s first stage has 12 + 12 fingers and takes the ring's fast edge; the ring's latch is a stack of 24 + 24 fingers (48 draws a side): the 9-finger latch alone gave 4.2° on one seed |
| DR-13 | Settling and cold start | behavioural loop's settling; the whole loop's lock time (the sign-off run's loop bench (`.ci/run` on a clean clone of commit 7f64104, 2026-12-21)); the logic's bench | Whole transistor loop from the calibrated state (sign-off run of commit ed1442e, 2026-12-21, 2.9 ps cap): within 20 ps for good 288 / 352 / 232 ns after release at tt / ss / ff, locked at the end (1.93 / 1.30 / 4.87 ps); the 25 cycles before the step held within 13.3 / 21.6 / 3.7 ps; the slow mode still moves the divider's edge through the 100 cycles after the step (y(k) 1.43 at k = 99 at tt against the model's 1.01; row model_match, `notes/failures.md`). The model run from the same start (the filter at the release voltage about the lock point, so the ring starts Kvco·(V_start − V_lock) fast, and the divider's first edge where the run had it), measured as y(k) is, settles with the loop: model_match 14.3 / 3.6 / 19.4 % at tt / ss / ff on the loop runs of the sign-off run of 0eaab56 (one-off script), 14.32 % at tt through the loop bench (`signoff sim signoff/jarlo.toml loop --corner tt` on commit e56b5c9); at ff the transistor loop's divider offset holds on plateaus that the linear model does not have (not explained). The model's cold start: 1.39–1.64 µs at tt, ff and ss 125 °C, against 2 µs; no figure at ss −40 °C (the model bench's edge deck, `signoff/pending`). Logic bench (core model): reset release to end of trim 0.938 µs, to lock 1.194 µs. The whole loop from reset on the transistors is not built (`signoff/pending`, coldstart) Sign-off run of 59e1379 (band DAC base 42, since withdrawn): model_match 14.64 / 3.30 / 19.53 % at tt / ss / ff through the loop bench (met); the model's cold start 1.39–1.68 µs at every combination, ss −40 °C included. |
| WL-1 | The whole-loop transient aborts (timestep too small): no Newton voltage limiting for OSDI devices | `sim/osdi_limit.c`, the kit's BSIM-CMG with each instance's node voltages clamped to −0.35…1.1 V for its evaluation and the iteration flagged as not converged (built by `make osdi`, loaded by every bench through `jarlo::write_spiceinit`); `bench/test_osdi_limit.py`; the loop bench at tt, ss and ff | met: the loop bench runs its 1.017 µs clean at the 5 ps cap at tt, ss and ff (the sign-off run's loop bench (`.ci/run` on a clean clone of commit 7f64104, 2026-12-21)), trtol at its default. The test: a ring's frequency equal within 1e-5; detector, pump and filter edges equal within 0.01 ps from one operating point; the cold operating points 75 µV apart at most (both models converge; the limited one clamps Newton iterates of up to 6 V there). A plain `op` of that deck fails with the kit's model and converges with the limited one. The swap bench's transistor-divider stage, which had collapsed at 5 ps, ran its 1.2 µs and locked (`notes/swap.md`) |
| WL-8 (loop) | The whole-loop run does not fit CI | one 1 µs run a corner from the calibrated state: lock over the last 50 cycles, the 20 ps reference step at 500 ns with y(k), k = 0…99, power over the last 200 ns; the idle counter out of the deck (its clock-pin charge and idle power measured on the counter alone at the corner, in the same bench) | not met: the loop runs take 45–48 minutes of wall time a corner (2,344–2,608 CPU s of transient, sign-off run of ed1442e), over the review's 45; model_match 41.7 % at tt, 34.3 % at ff, no figure at ss (21.6 ps before the step) in that run. Earlier: met for the run: in the sign-off run (`.ci/run` on a clean clone of commit ad9a9ae, 2026-12-21) 2,973 / 2,788 / 3,023 CPU s at tt / ss / ff at the 2.9 ps cap (about 66 minutes of wall time each beside the other benches; 370,674 time points, 403 instances); the idle counter 1.8 µW and 0.33 fF a clock pin at tt. model_match is joined (the model's y_m(k) from the gain and pump current measured at the lock point): 32.5 % at ss, 26.7 % at ff, no figure at tt (not settled before the step: 52.2 ps), not met (`signoff/pending`) Sign-off run of 59e1379: 2,206 / 2,082 / 2,304 CPU s at tt / ss / ff (1.95–2.16 CPU s a simulated ns), started with the first bench runs at nice 0; the spec check 4,689 s and the whole `.ci/run` 4,913 s (82 minutes), within the review's 100; model_match met (14.64 / 3.30 / 19.53 %). |
| WL-9 | Claims the files contradict | README, `doc/review.md`, `signoff/pending`, `notes/failures.md` read against each other and the last runs | mended: README's detector and divider figures say where they were measured; the DR-10 line names the filter as the noise source it was; the slope figures carry their ring and band; the ring's comment no longer claims equal loads without dummies (the taps now have a buffer on every node); the filter's R3 is 6.5 kΩ, so the R3C3 pole is 30.5·f_c at f_c = 7.3 MHz; the failures note on the latch says what the cell has; the pending list's time limits are the configuration's; the stray error log is removed. The loop bench's power_mw is listed in its `as_printed` (0.47 mW against a 12 mW row is no unit slip) |
| WL-2 | Oscillator figures lock to the bench's step | osc bench (`bench/osc/osc.tcl`, `bench/osc/ring.tcl`): trap with trtol 0.1, which shortens the steps at the edges, and a cap of each point's expected period / 90, set before the run from the points measured by then, not from the point's own run (every point checked for ≥ 80 cap-steps a period); the bench's own check runs N = 16's band at V_M again with every step 2/3 as long (2/3 of its cap, (2/3)³ of its trtol), row `osc_step_check` (≤ 0.1 %), and prints the same check on the fastest window point. The drift bench keeps the constant 1.5 ps cap; the whole-loop deck, the calibration's ring runs (`jarlo::ring_freq`) and the cal bench at one 2.9 ps cap (86.2 steps a period at 4 GHz, not a whole number of steps over a few periods); the model bench's ring runs under trtol 0.1 below a 2.5 ps cap | not met at −40 °C: in the sign-off run of commit ed1442e (`.ci/run`, 2026-12-21) osc_step_check was 0.033–0.064 % at 125 °C and 0.056–0.170 % at −40 °C (tt 0.113 / 0.126 %, ss 0.056 / 0.170 %, ff 0.145 / 0.135 % at rscale 0.8 / 1.2), the bench's cap tied to each point's expected period (period/90) with trtol 0.1. A one-off study at ss −40 °C rscale 1.2, band 31 at V_M, against a 0.8 ps, trtol 0.005 run: −0.20 % at the bench's control (2.64 ps cap, 94 steps a period), −0.07 % at a 4 ps cap with trtol 0.1 at about the same number of points, −0.02 % at trtol 0.03 (1.8 times the points): a cap not tied to the period looks better; not adopted yet. Earlier: this branch's runs of `signoff sim signoff/jarlo.toml osc` (ring of main with the tap buffers): osc_step_check 0.0458 % at tt 125 °C rscale 1.2 (band 41, 4.006 GHz, 94.7 time points a period; 0.0139 % there with the old 1.5 ps cap), 0.0686 % at ff −40 °C rscale 0.8 (band 25, 3.974 GHz, 120 points a period; 0.115 % there in the sign-off run with the old cap); fastest point 0.0191 % and 0.0546 %; tt −40 °C (both gave no figure in the sign-off run): 0.0679 % at rscale 0.8 (band 34, 4.021 GHz, 108 points a period), 0.0667 % at rscale 1.2 (band 56, 3.993 GHz, 112), fastest point 0.0600 % and 0.0979 % (rscale 1.2: 4.272 GHz, 157 points a period, printed only); tt 125 °C rscale 0.8 not run here. One-off runs of the ring point at ff −40 °C rscale 0.8, band 25, V_M, against its zero-step 3.9700 GHz (±0.01 %): +0.20 % at the old 1.5 ps cap (168 points a period), +0.084 % at 1.0 ps (252), +0.083 % with trtol 0.1 and a 3.1 ps cap (116); tt 125 °C rscale 1.2: +0.09 % at band 0, VC_LO, and at band 63, VC_HI (0.005 % and 0.036 % with the old cap). ss not run here (the sign-off run). Whole loop: at its former 5 ps cap (250 ps = 50 steps) the ring locked to the step grid (ring and divider alone at ff, band 25, 0.2125 V: divided period 4.0000 ns at 5 ps, 4.1250 ns at 1 ps; one-off runs of 2026-12-21), and every lock figure before this session's was made on that grid; at 3 ps the offset still held on ps-wide plateaus after the step; at 2.9 ps the loop at tt locked at 1.64 ps with step_error_pct 19.7 % (`signoff sim signoff/jarlo.toml loop --corner tt` on the ring before its third-pass bias); model bench: at a uniform 2.5 ps step its gain at N = 16 read half its neighbours' (ff −40 °C rscale 1.2), now under trtol 0.1 (`notes/failures.md`) |
| WL-8 (osc) | The osc bench does not fit CI | the osc bench runs only the points its rows need (every band at VC_LO and VC_HI; V_M where band search for N = 14–18 and the cal_range rows need it; each ratio's lock point ±25 mV and VDD ±10 mV; V_A and V_B of N = 16's band; the step check), each point one ngspice run measured by its own `meas` (no waveform, no Python), 20 periods after 20 of settling (the specification's minimum), with the step control of WL-2; the bench prints its runs, reruns, simulated time, CPU and time points | sign-off run of ed1442e: 166–171 ngspice runs a corner, 730,000–1,117,000 time points (−40 °C the more), 24–32 minutes of wall time each with 16 ngspice runs on 8 cores; late starts at −40 °C no longer rerun (a kick about mid-supply, and the run lengthened by the nearest band's start delay). Earlier: tt 125 °C rscale 1.2 (`signoff sim signoff/jarlo.toml osc --corner tt --at temp=125 --at rscale=1.2`, JOBS=2, this branch): 165 runs, 1,203 CPU s of transient analysis, 740,559 time points, 611 s wall; the same points with the old constant 1.5 ps cap (main): 1,874 CPU s, 1,474,990 time points, 950 s wall, so 36 % less CPU (half the time points, each about a quarter dearer with trtol 0.1); ff −40 °C rscale 0.8: 187 runs (21 reruns), 2,130 CPU s, 1,090 s wall; tt −40 °C rscale 0.8: 178 runs (11 reruns), 1,903 CPU s, 981 s wall; rscale 1.2: 195 runs (33 reruns, rings that start late), 2,222 CPU s, 1,133 s wall (neither has a run with the old cap to set beside it: both failed in the sign-off run). Not halved: the specification's 20 + 20 periods stay (the period of band 0 at VC_LO, tt 125 °C, is still 0.13 % short at period 20 and 0.05 % at period 40 of its value at periods 50–59), and an ngspice process spends about 0.03 s of a point outside its transient (deck written to log closed, less the transient's own time, in the old-cap run's logs), so several points a process would not help. `minutes = 60` in `signoff/jarlo.toml` Since then every ring run ends 1.5 periods after edge 41 (`jarlo::ring_tran`): tt −40 °C rscale 0.8, 3.31 million Newton iterations against 3.71 million (`signoff sim`, 2026-12-21); the short runs take one of eight shared slots (`bench/lib/slot.sh`); the sign-off run of 59e1379 ran all 12 osc runs within its 78-minute spec check. |
| WL-3 | The band DAC runs out of headroom at its top code | the band DAC of degenerated lvt units (10 kΩ each) from a threshold reference; the ring's tail voltage at band 63 printed by `bench/ring/ringsweep.tcl` | branch ring2, 24-finger rvt pair: tail 0.102 V at band 63, ss −40 °C rscale 1.2, VC_HI (5.054 GHz), 0.127 V at ss 125 °C rscale 1.2, V_M (4.938 GHz); about 0.1 V across the DAC at the slowest corner as asked; the 20 % headroom of the top code is not measured as a current margin (`signoff/pending`: range_high) |
| WL-4 | Band DAC mirror gates not filtered: its noise dominates the jitter | mirror gates filtered by 300 kΩ and 10 pF (53 kHz at tt, 83 kHz at the low R and C ends), bypassed for the first ≈ 100 ns by an internal power-on timer (RT·CT = 150 ns); PTAT output gate filtered by 1.5 MΩ and 2 pF with its own timer; `.noise` of both outputs in the bias bench | bias bench at ss (`signoff sim signoff/jarlo.toml bias --corner ss`, branch ring2): DAC output noise 9.66 pA/√Hz at 1 MHz and 6.71 at 10 MHz, PTAT 6.79 and 3.16 pA/√Hz, df/dI 12.09 GHz/mA at band 34 (tt: DAC 11.34 and 6.20, PTAT 9.08 and 3.18 pA/√Hz); bias settled to 0.1 % 82.4 ns (DAC) and 93.3 ns (PTAT) after VDD rises at ss, 52.8 and 58.3 ns at tt; the jitter share (owed ≤ 1.8 ps) needs the model bench's rerun on this design, not made |
| WL-5 | The band reference follows the supply: pushing 15–54 × Kvco | threshold-referenced core current (Vgs(NR1)/RR, follower-closed loop), its copy a two-device PMOS stack; pushing at the band nearest 4 GHz in the bias bench, and at the lock points of N = 14–18 in the osc bench | bias bench (branch ring2): 5.03 × the local Kvco at band 21, tt (met), 12.94 × at band 34, ss (owed ≤ 10), not met; the osc bench's lock-point pushing not reached in this session's one osc run (ss -40 °C rscale 1.2) |
| WL-6 | Unequal tap loads and a one-fin first stage cost quadrature | quad bench at ss, nominal run (no mismatch) with the prescaler on t0 and the counter's clock pins (INVx1_ASAP7_75t_R each) on t0 and t90 | met: systematic error 0.005° (spacings 89.995–90.003°, budget 1°). The divider and counter take their own tap buffers (`jarlo_tbuf` on all four ring nodes, t180 and t270 dummies), so every ring node carries one `jarlo_obuf` and one `jarlo_tbuf`; the first stage has 12 + 12 fingers. Open: the duty cycle of p0 is 67 % at ss (complementary coupling gave 51 % but 4.5° of quadrature), and the buffers move 4.0 GHz at ss from band 42 to band 61 (top band at VC_HI 4.10 GHz) (`signoff/pending`: obuf-duty, ring-buffer-speed). Branch ring2: the ring cell's pair cut to 24 rvt fingers of 12 fins and the band bias of the third pass at RR 4.3k: band 63 at ss 125 °C rscale 1.2 gives 4.938 GHz at V_M, at ss −40 °C rscale 1.2 5.054 GHz at VC_HI (bench/ring/ringsweep.tcl, single points, limited model); osc run of branch ring2 (24-finger rvt pair, third-pass band bias; signoff sim signoff/jarlo.toml osc --corner ss --at temp=-40 --at rscale=1.2): band 63 at VC_HI 5.054 GHz, overlap 60.2-66.8 % where measured; bands 1-6 gave no figure (slow start against the bench's rerun length); the quad bench was not rerun on this pair |
| WL-7 | Detector reset pulse outside 40–60 ps at the temperature ends; `late` blind to 1.2 ns at ss | `jarlo_pfd` with its reset delay and `late` ramp locked to the reference period (switched capacitor C_sc into a diode, starved stages and detectors of the diode's kind); block bench `pfdblk` (the detector into the real pump), rows pfd_pulse_min, pfd_pulse_max, pfd_full_swing, pfd_paths, pfd_late at tt, ss, ff and −40/125 °C: `signoff sim -j 1 signoff/jarlo.toml pfdblk --corner C` | met at all six points (limited model): zero-error pulses (up, dn, upb, dnb) 45.5–50.5 ps at tt, 50.7–58.1 ps at ss, 42.8–48.7 ps at ff, full swing at the pump's gates; ref→up against fdiv→dn within 0.52 ps; `late` low after 0.5 ns and high after 1.2 ns errors, leads and lags (second review, case 3). The full detector bench at tt (`tclsh bench/pfd/pfd.tcl tt`, the pump as load): gain 1.001 ps/ps (0.997 within ±20 ps: no dead zone), static offset 0.77 ps, late's delay 0.83–0.91 ns, up/upb skew ≤ 6.7 ps. Doubled wire (`--at wire=2`): 58.5–67.4 ps at ss, 47.8–53.3 ps at ff: not met at ss (`signoff/pending`, wire2). Planted fault (CR 0.5 fF): 17.1 ps at ff 125 °C, caught by pfd_pulse_min. The model's spur and pump noise with these pulses: not built yet (the model bench) |
| WL-10 | Gain trim at its top code at ss | `jarlo_cp` with a seventh trim bit (trim6, 64 units) and R_ref 35.8 kΩ (I_u 2.42 µA at tt); `rtl/jarlo_pkg.sv` TRIM_MIN 8, TRIM_MAX 127, TRIM_K_X16 1224; block bench `cpblk` (rows cp_bit_weight, cp_code_current, cp_updn_match, cp_compliance); the model bench prints the trim the logic computes (and the unclamped value) at every corner, temperature end, resistor end, ratio and selectable band | from the loop bench's N = 16 Kvco (0.515, 0.380, 0.663 GHz/V at tt, ss 125 °C, ff −40 °C) the package gives trims 59, 84 and 44, inside 37.75–97.25 (a quarter of the range from either end). With the dn sink's regulated cascode (NCAS and OTA3 hold the DAC units' drains at the master's drain, cascode NCM), `signoff sim -j 1 signoff/jarlo.toml cpblk --corner C` at tt, ss and ff, −40 and 125 °C: I_u 2.444–2.447 µA at tt, 1.930–1.932 at ss, 3.201–3.210 at ff (I_u·R_ref/VDD 0.1247–0.1251); bit weights within 0.309 LSB (ff 125 °C; 0.044–0.085 elsewhere); current at codes 38/59/97 within 0.77 % of code·I_u; up/dn within 1.13 %; compliance over VC_LO–VC_HI 0.99–2.24 % (met; 5.07–6.69 % before). Planted fault (bit 4 with 12 units), the patch applied to a copy and cpblk's deck run alone at all six points: 3.46–3.62 LSB, caught by cp_bit_weight. The trim at every point (the model bench in the sign-off configuration, `signoff sim signoff/jarlo.toml model --corner C --at temp=T --at rscale=R`, 2026-12-21; TRIM_K and the range unchanged): trims 46–112 (tt 47–101, ss 60–111, ff 46–112; unclamped the same). The range 8–127 is not centred on the spread: no point uses codes below 46, and 6 points lie within a quarter of the range (29.75 codes) of its top, none at the clamp; not met (`signoff/pending`, model-wl10). The ring is being resized (its Kvco moves), so TRIM_K and the range were left as they are |
