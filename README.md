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
"CI run" is `.ci/run` on a clean clone of commit 27e8047 (2026-12-22), the first run of that design; it had not
ended when these figures were taken from its finished benches, so rows it had not reached name other runs.
"Sign-off run" is `.ci/run` of commit 59e1379 (2026-12-21, the third-pass ring), for rows that the fourth pass
does not touch.

| row (specification) | limit | result | run |
|---|---|---|---|
| lock_tt: whole loop at tt | ≤ 20 ps | **met: 1.49 ps** (N = 16, band 20, trim 54), settling run | .ci/run of f674684, loop bench at tt |
| lock: every corner | ≤ 20 ps | **met: 1.49 / 4.66 / 8.43 ps** at tt / ss / ff (ss: band 30, trim 72; ff: band 10, trim 42), settling run; the in-lock transistor run held its 10 cycles before the step within 3.35 / 4.11 / 4.97 ps | .ci/run of f674684, loop bench |
| model_match | ≤ 20 % | **met at tt and ss: 13.35 / 9.85 %; not met at ff: 31.68 %** (in-lock run): at ff the loop was not at rest when the step came, its divider moving about 1 ps a cycle over the 10 cycles before it, and the run's own lock point lies 2.35 mV below the fitted one that its filter started at (the ring in the loop runs 0.036 % faster than the ring alone measured 5-10 ns after its kick; 0.73 mV at tt, 0.21 mV at ss) | .ci/run of f674684, loop bench; the lock points from the runs of commit 74a439a |
| power at tt | ≤ 12 mW | **met: 1.477 mW** (lock part of the core over the in-lock run's last 200 ns plus the idle calibration counter; 1.245 / 1.820 mW at ss / ff) | .ci/run of f674684, loop bench at tt |
| loop_count, loop_correction (project) | 0, 0 | **met: 0 and 0** at tt, ss and ff: 110 divider periods of 16 ring edges each, and every one of the 10 cycles after the step moved the divider's edge the step's way (judged from its edge at the step, y(k) − y(0); the first definition, y(k) > 0, read 1 at ss and ff from the start's own settling, `notes/failures.md`) | .ci/run of f674684, loop bench |
| quadrature at ss | ≤ 4° | **met: 1.761°** (seed jarlo-quad-17, expanded form; systematic 0.004°; duty cycle of p0 64.03 %), band DAC base 111; 2.52° on the third-pass ring | `signoff sim signoff/jarlo.toml quad --corner ss` on commit f6f8a4a, 2026-12-22 |
| range_low, range_high, band_overlap, cal_range_high | ≤ 3.5 GHz, ≥ 4.5 GHz, ≥ 20 %, ≥ 4.57 GHz | at ff 125 °C rscale 1.2 (the least current) with base 111: **met**, band 0 at VC_LO 2.1796 GHz, band 63 at VC_HI 5.329 GHz, overlap 58.58 %, band 63 at V_M 5.2543 GHz, no point that does not start. The other combinations are in the CI run, not ended at this writing | `signoff sim ... osc --corner ff --at temp=125 --at rscale=1.2`, fourth pass, 2026-12-22 |
| cal_range_low | ≤ 3.45 GHz | **met: 3.3681 GHz** at tt −40 °C rscale 0.8 (the fastest combination; band 0 at V_M, base 113), 3.2619 GHz at ss −40 °C rscale 0.8, 2.2167 GHz at ff 125 °C rscale 1.2 (base 111); 3.4512 GHz on the third pass | `signoff sim ... osc` at those combinations, commit 921bf17 and earlier, 2026-12-22 |
| osc_step_check (project, WL-2) | ≤ 0.1 % | **met where run on the fourth pass: 0.0253 / 0.0469 / 0.0057 %** at ff / tt / ss −40 °C rscale 0.8 and 0.0192 % at ff 125 °C rscale 1.2 (0.109–0.156 % at five of the six −40 °C combinations on the third pass, sign-off run); the −40 °C rscale 1.2 combinations not run | `signoff sim ... osc`, 2026-12-22 |
| osc_nonstart (project) | 0 | **0** at ff 125 °C rscale 1.2 (base 111); the other combinations in the CI run | osc bench, fourth pass |
| start_nonstart, start_seed_nonstart (project, RV-3) | 0, 0 | **met at ff: 0** at −40 and 125 °C (first full-swing edge 9.10 / 11.75 ns after VDD); ss (with the 32 seeds) in the CI run. From VDD rising in 1 ns with no initial condition and no kick | CI run, start bench |
| start_lowband_nonstart, start_seed8_nonstart (project, RV-4) | 0, 0 | band 0 at VC_LO at ff 125 °C rscale 1.2: **met, 0 and 0 of 8 seeds** with base 113 (111 left seed jarlo-quad-11 swinging 0.37 to 0.63 V, too little for the buffers; the third-pass ring left 4 of 8) | `signoff sim ... start --corner ff --at temp=125 --at rscale=1.2`, 2026-12-22 |
| pushing_ratio (project, WL-5) | ≤ 10 | **not met at ss: 25.199** at ss −40 °C rscale 0.8 on the fourth pass (21.2–27.6 at ss on the third, sign-off run); 6.813 at tt −40 °C rscale 0.8, 3.306 at ff 125 °C rscale 1.2. Cause split at ss −40 °C rscale 0.8 (the band DAC's output conductance at the low tail 70 %, its reference 45 %); a mended DAC waits in commit 12875dd (`signoff/pending`) | `signoff sim ... osc`, 2026-12-22 |
| drift (stretch) | < 1 % | **not met: 1.942 / 2.343 / 2.482 %** at tt / ss / ff with base 111 (3.60 / 2.96 / 3.55 % on the third pass): every band sits 1.0–2.5 % above its 25 °C frequency at both ends (a bowl) | `signoff sim ... drift`, fourth pass, 2026-12-22 |
| lock_hold_temp (project, RV-1) | ≤ 1 | **not met at ss and ff: 0.914 / 2.330 / 1.119** at tt / ss / ff, the worst of six pairs (calibration at one of −40, 25 and 125 °C, band and control voltage frozen, another of them). At ss, calibrated at 25 °C and run at 125 °C, the ring runs 2.34 % fast and needs 215 mV down at 0.436 GHz/V against 92 mV to VC_LO; at ff, calibrated at 125 °C and run at 25 °C, 139 mV up against 124 mV to VC_HI. drift_pct beside it 1.942 / 2.343 / 2.482 %. On the third-pass ring: 1.568 / 2.642 / 1.232 | `signoff sim signoff/jarlo.toml drift` at tt, ss, ff on 9569420 (the fourth-pass ring), and on b78f4c5 and 1d5c386 (the third), 2026-12-22 |
| bandwidth, phase_margin, cold_start, ref_spur | 7–13 MHz, ≥ 55°, ≤ 2 µs, ≤ −35 dBc | **met at every corner, temperature and R end**, ss −40 °C included (its edge-noise decks now hold the circuit at its state at each edge, `notes/failures.md`, model): the worst point of each combination gives bandwidth 9.10–11.15 MHz, phase margin 69.6–72.0°, cold start 1.39–1.68 µs and a spur of −81.6 dBc or less | sign-off run, model bench |
| filt_bandwidth, filt_phase_margin (project, RV-6) | 7–13 MHz, ≥ 55° | **met: 10.67 / 10.49 / 10.06 MHz and 71.68 / 70.06 / 71.15°** at tt / ss / ff (N = 16: bands 21 / 34 / 10, trims 56 / 76 / 43; the filter read from its own .ac run). With the planted fault `bench/faults/lpf_c2_decade_low.patch` (C2 1.7 pF for 17 pF) the phase margin falls to 33.1 / 36.6 / 27.3° and the bandwidth rises to 15.24 / 13.25 / 17.20 MHz. At tt 125 °C rscale 0.8 the bench gives 9.717 MHz and 71.912° for the point where the model bench gives 9.775 MHz and 71.913° (band 10, trim 43; local Kvco 0.6965 against 0.7005 GHz/V) | `signoff sim signoff/jarlo.toml filt --corner C` on commit ca1038d, the fault on a patched copy of it; model bench `--corner tt --at temp=125 --at rscale=0.8` on 416af77 |
| jitter (ss, an estimate) | ≤ 5 ps | **not met at −40 °C: 6.53 ps at rscale 1.2** (`signoff sim ... model --corner ss --at temp=-40,125 --at rscale=1.2` on 8dc882d; 3.95 ps at 125 °C) **and 6.31 ps at rscale 0.8** (.ci/run of f674684; 3.78 ps at 125 °C); not understood yet, `signoff/pending`. Before the bypass, 6.46 ps at −40 °C rscale 1.2 (ring term 4.29–6.30 ps over the ratios, 0.45 fC kicks), 3.57 ps at 125 °C rscale 1.2 (ring 3.14, band DAC 1.14, pump 1.07, PTAT 0.47 ps) and 4.12 ps at −40 °C rscale 0.8, both with 0.15 fC kicks; 5.62 / 5.96 ps at ss 125 °C and 4.60 ps at ss −40 °C rscale 1.2 on the third pass. An estimate from device noise and simulated sensitivities | `signoff sim ... model --corner ss`, 2026-12-22 |
| logic_bench | 0 failures | **met: 0** | sign-off run, logic bench |
| cal_codes (project: the logic meets the transistors) | 0 | **not met: 1.** The logic through d_cosim picked band 22, trim 56; the Tcl calibration band 22, trim 55: the trim moves by one code with the gain counts' quarter-cycle quantization (largest count error 1.06 quarter; `notes/failures.md`) | sign-off run, cal bench at tt |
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
