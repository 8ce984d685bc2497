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
`signoff/pending` with their reasons. The band DAC changed on 2026-12-23 (a02d18b: units and reference mended
for supply pushing, the reference sloped for temperature, base 110 units). Rows marked a93b8d8 come from the
`.ci/run` of that commit (section "Sign-off run"), which ended `SIGNOFF FAIL` on cal_code_range alone, now on
`signoff/pending`; rows marked 246af3c are from the run before and were not taken from a93b8d8's report here.
The `.ci/run`s of 21fe3a4 and abd66a2 (2026-12-24, documents changed since a93b8d8) gave every figure of the
rows marked a93b8d8 again, to the digits shown.

| row (specification) | limit | result | run |
|---|---|---|---|
| lock_tt: whole loop at tt | ≤ 20 ps | **met: 1.67 ps** (N = 16, band 21, trim 51), settling run | `.ci/run` of a93b8d8, loop bench at tt |
| lock: every corner | ≤ 20 ps | **met: 1.67 / 3.54 / 9.93 ps** at tt / ss / ff (ss: band 30, trim 62; ff: band 13, trim 41), settling run | `.ci/run` of a93b8d8, loop bench |
| model_match | ≤ 20 % | **met: 3.91 / 3.54 / 9.17 %** at tt / ss / ff (in-lock run, the model linear about the run's own end: control voltage over its last 200 ns, divider offset over its last 20 cycles) | `.ci/run` of a93b8d8, loop bench |
| power at tt | ≤ 12 mW | **met: 1.439 mW** (lock part of the core over the in-lock run's last 200 ns plus the idle calibration counter; 1.222 / 1.808 mW at ss / ff) | `.ci/run` of a93b8d8, loop bench at tt |
| loop_count, loop_correction (project) | 0, 0 | **met: 0 and 0** at tt, ss and ff: 110 divider periods of 16 ring edges each, and every one of the 10 cycles after the step moved the divider's edge the step's way (judged from its edge at the step, y(k) − y(0)) | `.ci/run` of a93b8d8, loop bench |
| quadrature at ss | ≤ 4° | **met: 1.8584°** (worst of the 32 seeds) | `.ci/run` of a93b8d8, quad bench |
| range_low, range_high, band_overlap, cal_range_high | ≤ 3.5 GHz, ≥ 4.5 GHz, ≥ 20 %, ≥ 4.57 GHz | **met at all twelve combinations**: f_low at most 3.278 GHz (ss −40 °C rscale 0.8), f_high at least 5.2936 GHz (ff −40 °C rscale 1.2), overlap at least 57.63 % (ss −40 °C rscale 0.8), f_high_mid at least 5.2218 GHz (ff −40 °C rscale 1.2) | `.ci/run` of a93b8d8, osc bench |
| cal_range_low | ≤ 3.45 GHz | **met: 3.3839 GHz** at ss −40 °C rscale 0.8, the highest of the twelve combinations (band 0 at V_M; 1.9 % inside the limit; 3.4272 GHz on the band DAC before) | `.ci/run` of a93b8d8, osc bench |
| osc_step_check (project, WL-2) | ≤ 0.1 % | **met: 0.0046–0.0261 %** over the twelve combinations (0.0008–0.0258 % in the runs of a93b8d8 and 21fe3a4: the osc bench's decks vary from run to run, `notes/failures.md`, ring) | `.ci/run` of abd66a2, osc bench |
| osc_nonstart (project) | 0 | **met: 0** at all twelve combinations | `.ci/run` of a93b8d8, osc bench |
| start_nonstart, start_seed_nonstart (project, RV-3) | 0, 0 | **met: 0 and 0** at ss and ff, −40 and 125 °C, the 32 seeds at ss included. From VDD rising in 1 ns with no initial condition and no kick | `.ci/run` of a93b8d8, start bench |
| start_lowband_nonstart, start_seed8_nonstart (project, RV-4) | 0, 0 | **met: 0 and 0 of 8 seeds**, band 0 at VC_LO at ff 125 °C rscale 1.2 (`signoff/pending`, coldstart, says why these runs do not settle it) | `.ci/run` of a93b8d8, start bench |
| pushing_ratio (project, WL-5) | ≤ 10 | **met at all twelve combinations: 1.521–9.694** (worst ss −40 °C rscale 1.2; up to 24.969 on the band DAC before, `.ci/run` of 246af3c) | `.ci/run` of a93b8d8, osc bench |
| drift (stretch) | < 1 % | **met at tt and ss: 0.634 / 0.561 %; not met at ff: 1.969 %** (band and control voltage frozen at the 25 °C lock point) | `.ci/run` of a93b8d8, drift bench |
| lock_hold_temp (project, RV-1) | ≤ 1 | **met: 0.338 / 0.291 / 0.681** at tt / ss / ff, the worst of six pairs (calibration at one of −40, 25 and 125 °C, band and control voltage frozen, another of them) | `.ci/run` of a93b8d8, drift bench |
| bandwidth, phase_margin, cold_start, ref_spur | 7–13 MHz, ≥ 55°, ≤ 2 µs, ≤ −35 dBc | **met at all twelve combinations**: bandwidth 9.23–11.57 MHz, phase margin at least 69.76°, cold start at most 1.645 µs, spur −79.89 dBc or less | `.ci/run` of a93b8d8, model bench |
| filt_bandwidth, filt_phase_margin (project, RV-6) | 7–13 MHz, ≥ 55° | **met: 9.71–10.23 MHz, 70.25–71.98°** at tt, ss and ff; the planted fault (C2 a decade low) is caught by the phase-margin row | `.ci/run` of a93b8d8, filt bench and faults |
| jitter (ss, an estimate) | ≤ 5 ps | **met: 3.52–4.36 ps** over the four ss combinations (worst 125 °C rscale 0.8; 3.15–3.97 ps on the band DAC before). An estimate from device noise and simulated sensitivities | `.ci/run` of a93b8d8, model bench |
| logic_bench | 0 failures | **met: 0** | `.ci/run` of a93b8d8, logic bench |
| cal_codes, cal_code_range (project: the logic meets the transistors) | 0, 0 | **not met: 2 and 1.** The Tcl calibration picked band 21, trim 51 (96.94 quarters); the logic through d_cosim band 21, trim 53, outside the codes 50–52: one of its 48-cycle gain counts was a whole ring cycle off (`signoff/pending`) | `.ci/run` of a93b8d8, cal bench |
| calcnt_quadrant (project) | 0 windows off | **met:** 0 at tt, ss and ff | `.ci/run` of a93b8d8, calcnt bench |
| pfd_pulse_min/max, pfd_full_swing, pfd_paths, pfd_late (project, WL-7) | 40–60 ps, ≥ 0.95, ≤ 2 ps, 0 | **met** at tt, ss, ff, −40 and 125 °C: pulses 42.97–57.79 ps, paths within 0.517 ps, `late` right everywhere | `.ci/run` of a93b8d8, pfdblk bench |
| cp_bit_weight, cp_code_current, cp_updn_match, cp_compliance (project) | 0.5 LSB, 2 %, 5 %, 5 % | **met** at tt, ss, ff, −40 and 125 °C: bit weight within 0.309 LSB, code current within 0.766 %, up/dn within 1.132 %, compliance 0.99–2.24 % | `.ci/run` of a93b8d8, cpblk bench |
| flow_setup, flow_hold, flow_drc | ≥ 0 ns, ≥ 0 ns, 0 | **met with the 5 % derate** (late delays 1.05, early 0.95, in the flow's final timing): **1.06037 ns** setup at the slow library corner, **0.02669 ns** hold at the fast one, **0** router DRC violations (stock OpenROAD flow, ASAP7, 4 ns reference). Before the derate: 1.191 / 0.0235 ns (runs of 2026-12-21). No LVS, because the flow's ASAP7 platform has no LVS deck | `.ci/run` of a93b8d8, flow bench (`flow/README.md`) |

Block figures (first cuts; more per corner in `notes/failures.md` and the benches' reports):

| block | transistor instances | figure | run |
|---|---|---|---|
| `jarlo_pfd` | see its schematic | zero-error pulses 45.5–50.5 / 50.7–58.1 / 42.8–48.7 ps at tt / ss / ff (−40 and 125 °C) into the pump; gain 1.001 ps/ps, no dead zone, offset 0.77 ps at tt; reset delay and `late` ramp locked to the reference period | pfdblk bench; `tclsh bench/pfd/pfd.tcl tt` |
| `jarlo_cp` | see its schematic | 7-bit trim, dn DAC under one regulated cascode held at the master's drain voltage; I_u 2.44 / 1.93 / 3.21 µA at tt / ss / ff (I_u·R_ref/VDD 0.1247–0.1251, ratiometric) | sign-off run, cpblk bench |
| `jarlo_caltap` | 20 | filter settled to 1 % in 18.4 ns at tt (limit 32 ns); off leakage 0.47 nA | `bench/cp/cp_bench.tcl` (first landing) |
| `jarlo_lpf` | 0 | R2 10 kΩ, C2 17 pF, C1 0.22 pF, R3 6.5 kΩ, C3 0.11 pF (C2/(C1+C3) = 51.5; R3C3 pole 223 MHz = 30.5·f_c at f_c 7.3 MHz) | `bench/behavioural/size_loop.py` |
| `jarlo_ring` (2 × `jarlo_vcell`, `jarlo_banddac`, `jarlo_ptat`, 4 × `jarlo_obuf`, 4 × `jarlo_tbuf`) | see the schematics | fourth pass: 72 × 12-fin rvt pair, 72-finger stacked latch, control device 24 × 4 fins with 13.33 kΩ; band DAC and PTAT with every device three times and every resistor a third of the third pass (f and Kvco kept, oscillator noise down by √3); PTAT output replaced on 2026-12-23 by a flat part (12 lvt and 2 slvt fins) and a hot term (an slvt diode with a 1,400-fin sram device on its gate, mirrored 1:4 into the tail); band DAC of 2026-12-23 (a02d18b) with 16-fin units and diode, 4-fin switches, a threshold reference of 88 fins on 1.27 kΩ and a base of 110 units; the buffers' first stages 36 (output) and 6 (tap) fingers. One-off kicked ring runs, 2.9 ps cap, before the PTAT change: band 32 at V_M at tt 4.6444 GHz (third pass 4.6028), Kvco 0.507 GHz/V | one-off ring runs, 2026-12-22 (`notes/failures.md`, ring) |
| `jarlo_div` (`jarlo_presc`, `jarlo_divcnt`) | 99 | no wrong period over 92 runs with an ideal clock (N 14–18, 3.5–5 GHz, two corners); counts to 7 GHz | `bench/div/div.tcl` (first landing) |
| `jarlo_calcnt` | 198 | count + quadrants within ±¼ cycle in every window run; idle (cleared, clocked at 4 GHz): 1.8 µW and 0.33 fF a clock pin at tt | calcnt bench; loop bench |
| `jarlo_ctrl` (logic) | 2,575 cells | 292.7 µm² of cells in a 29.9 × 29.9 µm die; 0.173 / 0.273 mW at the slow / fast library corner (the flow's report_power at its default activities: an estimate); layout `doc/jarlo_ctrl_layout.png` | `flow/run.sh build/flow` (the flow alone, with the derate, 2026-12-22) |

The behavioural loop (`bench/behavioural/behav.tcl`, record in `notes/behavioural_loop.md`) locks at N = 14–18
with 0.25–0.51 ps of edge offset, and sized the loop from the 2π-correct equation (I_cp·R2 = 2π·N·f_c/Kvco).
The block-by-block swap to transistors, ending in the whole loop, is recorded in `notes/swap.md`. The plots in
`doc/` come from the `.ci/run` of 246af3c: `doc/lock_tt.png` is the loop bench's settling run at tt (control
voltage and divider edge offset from release at V_M, drawn by `bench/loop/loop_post.py`), `doc/tuning_tt.png`
the osc bench's tuning curves at tt 125 °C rscale 1.2 (`bench/osc/plot_tuning.py` on that run's `osc.csv`),
and `doc/phase_noise_ss.png` the phase noise by source at ss 125 °C rscale 1.2, N = 14, the row jitter's worst
point (`python3 -m model.run` with `--png` on that run's `measured.json`).

The loop bench follows the specification's two runs, since one whole-loop transistor run took 35–65 CPU
minutes a corner. The settling run is the calibrated loop from V_M for 1 µs with the detector, pump, filter
and tap as transistors and the ring and divider behavioural: a phase integrator on f(vctrl)/N, fitted to the
ring at V_A, V_M, V_B and at the lock point ±20 mV, loaded by the ring's own control devices, and a divider
pulse with the transistor divider's high time and rise time. It gives the rows lock and lock_tt. The in-lock
run is the lock part of the core as transistors, its filter at the fitted lock point and its reference
resumed on the divider's first edges (found by a start run of the same deck), for 10 cycles and the 100 after
a 20 ps reference step. It gives the divide ratio cycle by cycle, the correction's sign, y(k) for
model_match, and the power. The model's y_m(k) is computed about the in-lock run's own operating point (its
control voltage over the last 200 ns and its divider offset over the last 20 cycles), because the transistor
detector's static offset and the ring's frequency under the pump's ripple differ from what the settling run
and the ring-alone fit give by a few ps and about a mV. Every deck that runs the ring near 4 GHz steps under
trap's truncation-error control (trtol 0.1, cap 2.9 ps): with the steps at the cap alone the ring was pulled
by the step grid (`notes/failures.md`, whole loop).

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

`.ci/run` on a clean clone of **commit abd66a2** (documents changed since 21fe3a4), empty HOME, CI=true,
started 05:15 UTC on 2026-12-24, ended `SIGNOFF OPEN` after about 7,370 s (123 minutes), rc 0: pytest 436
passed, the spec check 6,742 s (42 of 44 items passed; cal_codes 2 and cal_code_range 1 failed, both on
`signoff/pending`), the seven planted faults caught in 511 s. Every figure of the results table equals that of
21fe3a4's run but osc_step_check (0.0046–0.0261 % against 0.0008–0.0258 %); some osc figures that are no row's
worst moved too (`notes/failures.md`, ring).

`.ci/run` on a clean clone of **commit 21fe3a4** (the reset hold in `rtl/README.md`; no circuit, bench or limit
changed since a93b8d8), empty HOME, CI=true, started 03:13 UTC on 2026-12-24, ended `SIGNOFF OPEN` after
about 7,080 s (118 minutes), rc 0: pytest 436 passed, the spec check 6,458 s (42 of 44 items passed; cal_codes 2
and cal_code_range 1 failed, both on `signoff/pending`), the seven planted faults caught in 496 s. Every figure
equals that of a93b8d8's run below. The spec check took 29 % longer than there, and the loop bench's in-lock
runs 1,556 / 1,065 / 2,025 CPU s at tt / ss / ff against 1,392 / 802 / 1,732 in the run of 246af3c; the cause
was not looked for.

`.ci/run` on a clean clone of **commit a93b8d8** (the band DAC of a02d18b and the crossings record), empty
HOME, CI=true, started 11:33 UTC on 2026-12-23, ended `SIGNOFF FAIL` after 5,531 s (92 minutes): pytest 436
passed, the spec check 5,004 s (42 of 44 items passed; cal_codes 2, on `signoff/pending`, and cal_code_range 1,
which was not, failed), the seven planted faults caught in 432 s. The pending row for cal_code_range came after
it (138e3b9), so that run itself is red.

`.ci/run` on a clean clone of **commit 246af3c** (the loop's ring runs under trtol 0.1, the model of
model_match about the in-lock run's own end, the PTAT block's hot term, the model bench's kick bias points and
DR-8 codes), empty HOME, CI=true, started 04:52 UTC on 2026-12-23, ended `SIGNOFF OPEN` after 6,431 s
(107 minutes): pytest 404 passed, the spec check 5,874 s (41 of 43 items passed, cal_codes and pushing_ratio
failed, both on `signoff/pending`), the seven planted faults caught in 462 s. The loop bench's three corners
ended first (in-lock runs 1,392 / 802 / 1,732 CPU s at tt / ss / ff), the cal bench's co-simulation took
2,975 CPU s, and the osc bench's twelve combinations (27,566 CPU s of transient) and the model bench at ss
with its noise ended last, 88-98 minutes in. That is over the 80 minutes that the review of the landed corners
asks for (`signoff/pending`, ci-time).

The `.ci/run` before it, of commit f674684 (2026-12-22), ended `SIGNOFF FAIL` after 5,979 s: its cal bench's
co-simulation was killed by a `pkill` beside it and held the spec check to its 90-minute time-out, its model
bench's pump deck stalled on the bypass at three combinations (mended in 8dc882d), and its filter bench timed
out behind the shared slots (mended in 7bd6e46). The post-session `.ci/run` of 7546655 passed in 4,866 s.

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
output and tap buffers, divider; 403 transistor instances) and the four INVx4_ASAP7_75t_R loads, trap at trtol
0.1 under a 2.9 ps cap (about 142 time points a ring period at 4 GHz; with every step at the cap, 86 a period,
the ring was pulled by the step grid, `notes/failures.md`). The idle calibration counter stays out of it: its clock pins are a measured load and its
idle power is measured in the same bench.

The loop bench's in-lock run is about 480 ns of that deck: 1,392 / 802 / 1,732 CPU s at tt / ss / ff, with a
37 ns start run of 64-129 CPU s and a settling run of 87-113 CPU s (.ci/run of 246af3c, with the bypass and
trtol 0.1); before both, 1,327 / 1,276 / 1,435 CPU s (`signoff sim ... loop` on commit 74a439a, 2026-12-22). The former bench's one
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
