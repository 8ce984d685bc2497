# Jarlo

Jarlo is an integer-N charge-pump clock PLL on ASAP7 (0.7 V ±5 %, −40 to 125 °C, pre-layout, predictive
BSIM-CMG models). From a 250 MHz reference it makes the 4 GHz quadrature forwarded clock of a die-to-die
link: four phases from 3.5 to 4.5 GHz, N = 14–18, loop bandwidth 10 MHz. Its first promise is steady loop
dynamics (10 MHz ±30 %, phase margin ≥ 55° at every corner, band and ratio), kept by self-calibration: a
band search and a pump-gain trim. The oscillator is the low-gain, wide-range two-stage differential ring
(NMOS pair, cross-coupled PMOS load, control transistor) with a 6-bit band DAC and a PTAT bias term; a
7-bit pump trim sets the loop gain from the measured oscillator gain.

```
 ref ─200Ω─►┌──────┐ up/dn ┌─────────┐ vcp ┌──────────┐ vctrl ┌───────────────────────┐ p0 p90 p180 p270
 250 MHz    │ PFD  │──────►│ pump    │────►│ 3rd-order│──────►│ ring: 2 diff. cells   │──►[obuf x4]──► lane
            │ +late│       │ +trim 7b│     │ filter   │       │ + band DAC 6 b + PTAT │           driver
            └──────┘       │ +enable │     │ (vc2)    │       └──────────┬────────────┘
               ▲ fdiv      └─────────┘     └────▲─────┘                  │ t0, t90 (own tap buffers)
               │                                │ V_A V_M V_B            ├──► cal counter 11 b + quadrant latch
         ┌─────┴──────────────────────┐   cal tap (sel)                  │
         │ program P, swallow S  ◄── TSPC ÷4/5 prescaler ◄───────────────┘
         └────────────────────────────┘
         logic (rtl/jarlo_ctrl.sv): sequencer, band search, gain trim, lock/lol, watchdog, registers
```

## Results

Every figure names the run that made it. Unmet rows say so, and they and every row not built yet are also on
`signoff/pending` with their reasons. The ring and its band bias had their fourth pass on 2026-12-22 (the ring
cell, band DAC, PTAT and the buffers' first stages three times, the PTAT share 0.55, band DAC base 113 units).
Most rows come from the `.ci/run` of commit f674684 (2026-12-22, section "Sign-off run"), which ended
`SIGNOFF FAIL` for the causes that section gives; rows it did not measure name the one-off runs that did.
"CI run" in the remaining rows is the `.ci/run` of commit 27e8047 (2026-12-22).
"Sign-off run" is `.ci/run` of commit 59e1379 (2026-12-21, the third-pass ring), for rows that the fourth pass
does not touch.

| row (specification) | limit | result | run |
|---|---|---|---|
| lock_tt: whole loop at tt | ≤ 20 ps | **met: 1.49 ps** (N = 16, band 20, trim 54), settling run | .ci/run of f674684, loop bench at tt |
| lock: every corner | ≤ 20 ps | **met: 1.49 / 4.66 / 8.43 ps** at tt / ss / ff (ss: band 30, trim 72; ff: band 10, trim 42), settling run; the in-lock transistor run held its 10 cycles before the step within 3.35 / 4.11 / 4.97 ps | .ci/run of f674684, loop bench |
| model_match | ≤ 20 % | **met at tt and ss: 13.35 / 9.85 %; not met at ff: 31.68 %** (in-lock run): at ff the loop was not at rest when the step came, its divider moving about 1 ps a cycle over the 10 cycles before it, and the run's own lock point lies 2.35 mV below the fitted one that its filter started at (the ring in the loop runs 0.036 % faster than the ring alone measured 5-10 ns after its kick; 0.73 mV at tt, 0.21 mV at ss) | .ci/run of f674684, loop bench; the lock points from the runs of commit 74a439a |
| power at tt | ≤ 12 mW | **met: 1.477 mW** (lock part of the core over the in-lock run's last 200 ns plus the idle calibration counter; 1.245 / 1.820 mW at ss / ff) | .ci/run of f674684, loop bench at tt |
| loop_count, loop_correction (project) | 0, 0 | **met: 0 and 0** at tt, ss and ff: 110 divider periods of 16 ring edges each, and every one of the 10 cycles after the step moved the divider's edge the step's way (judged from its edge at the step, y(k) − y(0); the first definition, y(k) > 0, read 1 at ss and ff from the start's own settling, `notes/failures.md`) | .ci/run of f674684, loop bench |
| quadrature at ss | ≤ 4° | **met: 1.7547°** (worst of the 32 seeds, jarlo-quad-17; systematic 0.0030°; duty cycle of p0 64.11 %) | .ci/run of f674684, quad bench |
| range_low, range_high, band_overlap, cal_range_high | ≤ 3.5 GHz, ≥ 4.5 GHz, ≥ 20 %, ≥ 4.57 GHz | **met at all twelve combinations**: f_low at most 3.2535 GHz (tt −40 °C rscale 0.8), f_high at least 5.0669 GHz (ss −40 °C rscale 1.2), overlap at least 58.84 % (ff 125 °C rscale 1.2), f_high_mid at least 5.0303 GHz (ss −40 °C rscale 1.2) | .ci/run of f674684, osc bench |
| cal_range_low | ≤ 3.45 GHz | **met: 3.3681 GHz** at tt −40 °C rscale 0.8, the highest of the twelve combinations (band 0 at V_M) | .ci/run of f674684, osc bench |
| osc_step_check (project, WL-2) | ≤ 0.1 % | **met: 0.0058–0.0475 %** over the twelve combinations (worst tt −40 °C rscale 0.8) | .ci/run of f674684, osc bench |
| osc_nonstart (project) | 0 | **met: 0** at all twelve combinations | .ci/run of f674684, osc bench |
| start_nonstart, start_seed_nonstart (project, RV-3) | 0, 0 | **met: 0 and 0** at ss and ff, −40 and 125 °C, the 32 seeds at ss included. From VDD rising in 1 ns with no initial condition and no kick | .ci/run of f674684, start bench |
| start_lowband_nonstart, start_seed8_nonstart (project, RV-4) | 0, 0 | **met: 0 and 0 of 8 seeds**, band 0 at VC_LO at ff 125 °C rscale 1.2 (before the bypass four seeds did not start; `signoff/pending`, coldstart, says why these runs do not settle it) | .ci/run of f674684, start bench |
| pushing_ratio (project, WL-5) | ≤ 10 | **not met at ss: 18.957–25.199** over its four combinations (worst −40 °C rscale 0.8); 5.690–7.269 at tt, 2.574–4.040 at ff. The cause and the mended band DAC that waits for a rerun are in `signoff/pending` | .ci/run of f674684, osc bench |
| drift (stretch) | < 1 % | **not met: 1.968 / 2.354 / 2.486 %** at tt / ss / ff: every band sits 1.0–2.5 % above its 25 °C frequency at both ends (a bowl) | .ci/run of f674684, drift bench |
| lock_hold_temp (project, RV-1) | ≤ 1 | **not met at ss: 0.840 / 1.775 / 0.776** at tt / ss / ff, the worst of six pairs (calibration at one of −40, 25 and 125 °C, band and control voltage frozen, another of them); 0.914 / 2.330 / 1.119 on commit 9569420 | .ci/run of f674684, drift bench |
| bandwidth, phase_margin, cold_start, ref_spur | 7–13 MHz, ≥ 55°, ≤ 2 µs, ≤ −35 dBc | **met at the nine combinations that ran in the .ci/run of f674684**: bandwidth 8.92–11.37 MHz over every point, phase margin at least 70.9°, cold start at most 1.57 µs, spur −80.6 dBc or less. The other three (tt 125 °C rscale 1.2, ss rscale 1.2 at both ends) stopped there on the bypass's pump-deck stall; with its mend (8dc882d) they run and meet all four: bandwidth 10.52–10.85 MHz, phase margin 69.8–71.1°, cold start 1.59–1.70 µs, spur −83.6 dBc or less (`signoff sim ... model` at those combinations) | .ci/run of f674684 and `signoff sim` on 8dc882d, model bench |
| filt_bandwidth, filt_phase_margin (project, RV-6) | 7–13 MHz, ≥ 55° | at ff **met: 10.036 MHz, 71.15°**; at tt and ss the bench timed out in the .ci/run of f674684 (its runs queued behind the shared slots, mended in 7bd6e46); at tt on 8dc882d with that mend **9.675 MHz, 71.99°** (`signoff sim ... filt --corner tt`). With the planted fault (C2 1.7 pF for 17 pF) the phase margin fell to 33.1 / 36.6 / 27.3° on commit ca1038d | .ci/run of f674684; `signoff sim` as named |
| jitter (ss, an estimate) | ≤ 5 ps | **not met at −40 °C: 6.53 ps at rscale 1.2** (`signoff sim ... model --corner ss --at temp=-40,125 --at rscale=1.2` on 8dc882d; 3.95 ps at 125 °C) **and 6.31 ps at rscale 0.8** (.ci/run of f674684; 3.78 ps at 125 °C); not understood yet, `signoff/pending`. Before the bypass, 6.46 ps at −40 °C rscale 1.2 (ring term 4.29–6.30 ps over the ratios, 0.45 fC kicks), 3.57 ps at 125 °C rscale 1.2 (ring 3.14, band DAC 1.14, pump 1.07, PTAT 0.47 ps) and 4.12 ps at −40 °C rscale 0.8, both with 0.15 fC kicks; 5.62 / 5.96 ps at ss 125 °C and 4.60 ps at ss −40 °C rscale 1.2 on the third pass. An estimate from device noise and simulated sensitivities | `signoff sim ... model --corner ss`, 2026-12-22 |
| logic_bench | 0 failures | **met: 0** | sign-off run, logic bench |
| cal_codes (project: the logic meets the transistors) | 0 | **not met: 1.** The Tcl calibration picked band 20, trim 54, and the logic through d_cosim codes one step from them in sum; the gain counts' quarter-cycle quantization moves the trim by a code (`signoff/pending`) | `signoff sim ... cal --corner tt` on commit 302a2d8 (the cal bench of the .ci/run of f674684 was killed) |
| calcnt_quadrant (project) | 0 windows off | **met:** 0 at tt, ss and ff | sign-off run, calcnt bench |
| pfd_pulse_min/max, pfd_full_swing, pfd_paths, pfd_late (project, WL-7) | 40–60 ps, ≥ 0.95, ≤ 2 ps, 0 | **met** at tt, ss, ff, −40 and 125 °C: pulses 42.97–57.79 ps, paths within 0.52 ps, `late` right everywhere | sign-off runs of ed1442e, 0eaab56 and 59e1379, pfdblk bench |
| cp_bit_weight, cp_code_current, cp_updn_match, cp_compliance (project) | 0.5 LSB, 2 %, 5 %, 5 % | **met** at tt, ss, ff, −40 and 125 °C: bit weight within 0.309 LSB, code current within 0.77 %, up/dn within 1.13 %, compliance 0.99–2.24 % (dn DAC under one regulated cascode) | sign-off runs, cpblk bench |
| flow_setup, flow_hold, flow_drc | ≥ 0 ns, ≥ 0 ns, 0 | **met with the 5 % derate** (late delays 1.05, early 0.95, in the flow's final timing): **1.06037 ns** setup at the slow library corner, **0.02669 ns** hold at the fast one, **0** router DRC violations (stock OpenROAD flow, ASAP7, 4 ns reference). Before the derate: 1.191 / 0.0235 ns (runs of 2026-12-21). No LVS, because the flow's ASAP7 platform has no LVS deck | `signoff sim signoff/jarlo.toml flow --corner tt` on dc58cbc, 2026-12-22 (`flow/README.md`) |

Block figures (first cuts; more per corner in `notes/failures.md` and the benches' reports):

| block | transistor instances | figure | run |
|---|---|---|---|
| `jarlo_pfd` | see its schematic | zero-error pulses 45.5–50.5 / 50.7–58.1 / 42.8–48.7 ps at tt / ss / ff (−40 and 125 °C) into the pump; gain 1.001 ps/ps, no dead zone, offset 0.77 ps at tt; reset delay and `late` ramp locked to the reference period | pfdblk bench; `tclsh bench/pfd/pfd.tcl tt` |
| `jarlo_cp` | see its schematic | 7-bit trim, dn DAC under one regulated cascode held at the master's drain voltage; I_u 2.44 / 1.93 / 3.21 µA at tt / ss / ff (I_u·R_ref/VDD 0.1247–0.1251, ratiometric) | sign-off run, cpblk bench |
| `jarlo_caltap` | 20 | filter settled to 1 % in 18.4 ns at tt (limit 32 ns); off leakage 0.47 nA | `bench/cp/cp_bench.tcl` (first landing) |
| `jarlo_lpf` | 0 | R2 10 kΩ, C2 17 pF, C1 0.22 pF, R3 6.5 kΩ, C3 0.11 pF (C2/(C1+C3) = 51.5; R3C3 pole 223 MHz = 30.5·f_c at f_c 7.3 MHz) | `bench/behavioural/size_loop.py` |
| `jarlo_ring` (2 × `jarlo_vcell`, `jarlo_banddac`, `jarlo_ptat`, 4 × `jarlo_obuf`, 4 × `jarlo_tbuf`) | see the schematics | fourth pass: 72 × 12-fin rvt pair, 72-finger stacked latch, control device 24 × 4 fins with 13.33 kΩ; band DAC and PTAT with every device three times and every resistor a third of the third pass (f and Kvco kept, oscillator noise down by √3); PTAT output at 0.55 of its former share; band DAC base 113 units; the buffers' first stages 36 (output) and 6 (tap) fingers. One-off kicked ring runs, 2.9 ps cap: band 32 at V_M at tt 4.6444 GHz (third pass 4.6028), Kvco 0.507 GHz/V | one-off ring runs, 2026-12-22 (`notes/failures.md`, ring) |
| `jarlo_div` (`jarlo_presc`, `jarlo_divcnt`) | 99 | no wrong period over 92 runs with an ideal clock (N 14–18, 3.5–5 GHz, two corners); counts to 7 GHz | `bench/div/div.tcl` (first landing) |
| `jarlo_calcnt` | 198 | count + quadrants within ±¼ cycle in every window run; idle (cleared, clocked at 4 GHz): 1.8 µW and 0.33 fF a clock pin at tt | calcnt bench; loop bench |
| `jarlo_ctrl` (logic) | 2,575 cells | 292.7 µm² of cells in a 29.9 × 29.9 µm die; 0.173 / 0.273 mW at the slow / fast library corner (the flow's report_power at its default activities: an estimate); layout `doc/jarlo_ctrl_layout.png` | `flow/run.sh build/flow` (the flow alone, with the derate, 2026-12-22) |

The behavioural loop (`bench/behavioural/behav.tcl`, record in `notes/behavioural_loop.md`) locks at N = 14–18
with 0.25–0.51 ps of edge offset, and sized the loop from the 2π-correct equation (I_cp·R2 = 2π·N·f_c/Kvco).
The block-by-block swap to transistors, ending in the whole loop, is recorded in `notes/swap.md`. The lock
transient at tt (control voltage and divider edge offset, with the 20 ps reference step at 500 ns) is
`doc/lock_tt.png`, from the former loop bench (one 1 µs transistor run from V_M) at tt in the sign-off run of
0eaab56, drawn by `bench/loop/loop_post.py`; the present bench draws the same plot of its settling run.

The loop bench follows the specification's two runs, since one whole-loop transistor run took 35–65 CPU
minutes a corner. The settling run is the calibrated loop from V_M for 1 µs with the detector, pump, filter
and tap as transistors and the ring and divider behavioural: a phase integrator on f(vctrl)/N, fitted to the
ring at V_A, V_M, V_B and at the lock point ±20 mV, loaded by the ring's own control devices, and a divider
pulse with the transistor divider's high time and rise time. It gives the rows lock and lock_tt. The in-lock
run is the lock part of the core as transistors, its filter at the fitted lock point and its reference
resumed on the divider's first edges (found by a start run of the same deck), for 10 cycles and the 100 after
a 20 ps reference step. It gives the divide ratio cycle by cycle, the correction's sign, y(k) for
model_match, and the power.

## Commands

    make          # makes the project's Python environment (build/venv: NumPy, SciPy, Matplotlib, pytest),
                  # builds the limited BSIM-CMG (build/osdi), netlists the xschem leaves and runs the typical
                  # whole-loop lock (the loop bench at tt), printing its figures
    make test     # the measurement tests, then `signoff run -j 34 signoff/jarlo.toml`, then signoff/pending
    make flow     # the logic's stock OpenROAD flow alone (flow/run.sh; the sign-off run's bench `flow`)
    make wire2    # the doubled-wire rerun, `signoff run -j 34 sweeps/jarlo_wire2.toml` (a release run of about the
                  # sign-off run's size, not part of .ci/run; not run yet)

The project needs the machine's sign-off tool `signoff` (with ngspice 45, xschem, Icarus Verilog 13, Verilator,
Yosys, the stock OpenROAD flow and the ASAP7 kit under PDK_ROOT); `make` and `make test` fetch the Python packages
into `build/venv` and put it first on PATH for every bench and test. `make test` runs `signoff run -j 34 signoff/jarlo.toml` ("Run time" says why 34 on 8 cores); only its last line `SIGNOFF PASS` is signed
off. Until then the run ends `SIGNOFF OPEN`, and everything not met or not built is listed, with its
reason, in `signoff/pending`, which `make test` prints. The benches' short ngspice runs (osc, drift, model,
quad) take one of as many shared slots as the machine has cores (`bench/lib/slot.sh`; `JARLO_SLOTS=N` sets
another count), so a one-bench `signoff sim` beside other work keeps to them too.

## Layout

`xschem/` leaf schematics and symbols (one block a file; conventions in `xschem/README.md`); `spice/` the
hand-written levels above them (`jarlo_ring`, `jarlo_div`, `jarlo_core`); `bench/` Tcl deck generators and
their templates (`osc`, `loop`, block benches, the behavioural loop) and the measurement module
`bench/measure.py` with its tests; `sim/osdi_limit.c` the kit's BSIM-CMG with Newton voltage limiting and
instance bypass, which every bench loads (`make osdi`); `rtl/` the logic (`jarlo_ctrl.sv`, `jarlo_pkg.sv`, described in
`rtl/README.md`) and `tb/` its bench (Verilator, and a reset test in Icarus); `model/` the phase-domain model (NumPy/SciPy) and
`bench/model/` its bench; `flow/` the logic's OpenROAD run; `signoff/` the sign-off configuration
that CI runs (`jarlo.toml`, wire = 1), the file it shares with the doubled-wire sweep (`jarlo_design.toml`: the
leaves, benches, project rows and faults), the locked limits copies and the pending list; `sweeps/` the
doubled-wire configuration (`jarlo_wire2.toml`, wire = 2, run by `make wire2`, not by CI); `doc/` plots and the design review table (`doc/design_review.rst`);
`notes/failures.md` design failures met on the way, with cause and fix.

## Sign-off run

`.ci/run` on a clean clone of **commit f674684** (the fourth-pass ring, the loop bench in two runs, the
limited model's bypass), empty HOME, CI=true, started 22:18 UTC on 2026-12-22, ended `SIGNOFF FAIL` after
5,979 s (100 minutes). Every bench but one had ended 74 minutes in (the loop bench's three corners 20 minutes in,
the osc bench's twelve combinations by 23:32), and the planted faults then took 454 s. Its cal bench's
co-simulation was killed 3 minutes in by a `pkill` meant for a one-off cal run beside it, so that bench ran
into its 90-minute time-out and held the spec check open until then; the same bench alone took 1,272 CPU s of
co-simulation and left cal_codes at 1 (`signoff sim ... cal --corner tt` on commit 302a2d8). Its model bench stopped at three
of twelve combinations (tt 125 °C rscale 1.2, ss rscale 1.2 at both ends) on "timestep too small" in the
pump deck, which the bypass caused and commit 8dc882d mends (no bypass below a 0.1 ps step): the three decks
then run, and at tt 125 °C rscale 1.2 their pump currents equal those without bypass to the six digits printed.
Its filter and loop bench timed out at tt and ss (30 minutes for about 132 CPU s), each of its twelve short runs
queued for a shared slot behind the other benches' hundred; it now runs them at nice 19 outside the slots, with
a 60-minute time-out. The two failed faults follow from these: the pump bit-weight fault's bench stalled at
ss −40 °C as the model bench's pump deck did (with 8dc882d the same deck runs, and the patched pump misses
cp_bit_weight there, 3.616 LSB against 0.5: `signoff sim ... cpblk --corner ss --at temp=-40` on a patched
copy), and the filter fault found its row already failing. Every osc row
held at all twelve combinations (step check 0.0058–0.0475 %), and pushing_ratio failed at ss as pending
states. The earlier `.ci/run` of 27e8047 was stopped at 93 minutes, and the post-session `.ci/run` of b7284ed
did not end within CI's 120 minutes.

The run before it, `.ci/run` of commit 59e1379 (2026-12-21, the third-pass ring): spec check 4,689 s, the
whole run 4,913 s (82 minutes), `SIGNOFF FAIL` for two causes both mended since (a pending row under which
nothing failed, and a band DAC base trial of 42 units withdrawn after it).

## Run time

Every bench loads the kit's BSIM-CMG through `sim/osdi_limit.c`, which evaluates each instance with Newton
voltage limiting (design review of the first whole loop, WL-1). In a transient step it also bypasses the
evaluation of an instance none of whose nodes has moved more than 1 µV since its last one, and moves that
evaluation's currents and charges along its Jacobian instead (`bench/test_osdi_limit.py` holds the answers to
the kit model's). In one-off runs of 2026-12-22 it took the osc bench's ring deck of band 32 at V_M (tt −40 °C
rscale 0.8) from 14.7–15.9 to 9.1–9.2 CPU s (f 5.448890 GHz without, 5.449156 with it at the deck's reltol
1e-3, where a 1 % change of reltol moves the kit model's f by 6.7e-5; equal to 7 digits at reltol 1e-4), and
the whole-loop deck at tt, run to 40 ns after release, from 289–299 to 139 CPU s (divider edges within
0.0024 ps, the control voltage 0.9 µV lower); no sign-off run has been made with it yet.

The whole-loop deck is the lock part of the core (`jarlo_loopcore`: detector, pump, filter, tap, ring with its
output and tap buffers, divider; 403 transistor instances) and the four INVx4_ASAP7_75t_R loads, trap at a
2.9 ps cap (86 steps a period at 4 GHz; at the former 5 ps cap the ring locked to the step grid,
`notes/failures.md`). The idle calibration counter stays out of it: its clock pins are a measured load and its
idle power is measured in the same bench.

The loop bench's in-lock run is about 480 ns of that deck: 1,327 / 1,276 / 1,435 CPU s at tt / ss / ff
(2.75 CPU s a simulated ns), with a 37 ns start run of about 105 CPU s and a settling run of 198 / 193 / 221
CPU s (`signoff sim ... loop` on commit 74a439a, 2026-12-22, before the bypass). The former bench's one
1.065 µs run took 2,206 / 2,082 / 2,304 CPU s in the sign-off run of 59e1379 and 3,729–4,060 in the .ci/run
of 27e8047. Every ring run of the
osc, drift, model, quad and calibration benches ends 1.5 periods after the last edge its figure needs
(`jarlo::ring_tran`): the osc bench at tt −40 °C rscale 0.8 took 3.31 million Newton iterations (1,554 CPU s)
against 3.71 million before (12 % of them lay beyond edge 41), the model bench at tt 125 °C rscale 0.8 354 CPU s
against 586 (`signoff sim`, 2026-12-21), and its ss runs with the noise 838–1,091 CPU s in the sign-off run. The short runs of those
benches (nice 19) take one of as many shared slots as the machine has cores (`bench/lib/slot.sh`), and the
Makefile's `signoff run -j 34` starts every bench run at once, so the whole-loop and cal runs (the longest
path) start at once. The spec check took 4,689 s (78 minutes) and the whole `.ci/run` 4,913 s (82 minutes), against
7,815 s and 8,161 s for 0eaab56 (and about 6,750 s of spec check in the post-session run of e8e25d1, which
had `-j 34` already); what share the early stop and the slots each have in that is not measured
(`notes/failures.md`). The filter and loop bench (`bench/filt/filt.tcl`), which the planted C2 fault reruns at every corner, takes 12 short ngspice runs and 158 / 124 / 178 CPU s at tt / ss / ff (commit ca1038d). The loop bench prints its cost with every run (`run_cpu_s`,
`cpu_s_per_sim_ns`, `timepoints`, `newton_iterations`, `transistors`).
The start bench took 961.6 / 598.4 CPU seconds at ss −40 / 125 °C (859.4 at −40 °C without five reruns that its
present judgement no longer makes), 95.8 / 77.8 at ff −40 / 125 °C and 285.7 at ff 125 °C rscale 1.2, of which
188 are the 5 ps reruns of the points that do not start there (`signoff sim`, 2026-12-22; it prints `run_cpu_s`).
