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

Every figure names the run that made it; unmet rows say so, and they and every row not built yet are also on
`signoff/pending` with their reasons. "Sign-off run" is `.ci/run` on a clean clone of commit 59e1379,
2026-12-21 (section "Sign-off run" below). That commit had the band DAC's base at 42 units, a trial withdrawn
after the run (band 0 stopped at ff 125 °C rscale 1.2); main has 43 units again, the design of the run of
0eaab56, whose figures the rows that the base decides give beside it.

| row (specification) | limit | result | run |
|---|---|---|---|
| lock_tt: whole transistor loop at tt | ≤ 20 ps | **not met with the loop bench of this commit: 662.7 ps** (the logic acting through d_cosim, the run started with `uic` from the ring's state at the lock point; band 21, trim 55: the loop runs away after release and slips cycles to the end, because the detector and pump started from 0 V; their state is part of the start since ec1b118, where a 125 ns run at tt converges after release, and the full-length runs with it are not made; `notes/failures.md`). The previous bench (tap precharge to V_M, codes as fixed sources) met it: 1.90 ps (band 22, trim 55) | `signoff sim signoff/jarlo.toml loop --corner tt` on 673a459 (2026-12-22), figures read from its run by the bench's own commands; previous: sign-off run |
| lock: every corner | ≤ 20 ps | **not met with the loop bench of this commit:** tt 662.7 ps, ss no figure (a divider edge missing at 669 ns: not locked), ff 19.90 ps (band 10, trim 42: locked at the end after slipping cycles from release). The previous bench met it: 1.90 / 0.85 / 4.88 ps | `signoff sim ... loop` at tt, ss and ff on 673a459; previous: sign-off run |
| model_match | ≤ 20 % | **no figure with the loop bench of this commit** (no corner was settled before the step). The previous bench met it: 14.64 / 3.30 / 19.53 % at tt / ss / ff: the model's y_m(k) runs from the transistor run's start (filter at the control voltage of release, about the lock point; the divider's first edge; the step at the same edge) and is measured as y(k) is (`model/README.md`); ff is 0.5 points inside. Against the model's response from rest, as before: 50.0 / 63.9 / 30.7 % (the loop is still settling from V_M towards its lock point through the step window) | sign-off run, loop bench |
| power at tt | ≤ 12 mW | **met: 0.627 mW** (lock part of the core over the last 200 ns, plus the idle calibration counter's 1.8 µW from its own run in the same bench); the bench of this commit read 0.580 mW of core power at tt from a run that was not locked, and 0.757 mW at ff | sign-off run, loop bench at tt; 673a459 as above |
| lock_flag, lol_flags (project) | ≤ 384 ns, 0 | **not met:** the logic's lock flag rose 512.0 ns after release at ff (four lock windows), with no lol rise after it; it never rose at tt and ss | `signoff sim ... loop` on 673a459 |
| quadrature at ss | ≤ 4° | **met: 2.52°** (seed jarlo-quad-18 in the expanded form, every finger its own 15 mV draw; 32 seeds, 8 of them expanded to settle the ranking, largest difference between the two forms 0.190°); systematic error with no mismatch 0.005°. 0eaab56 (base 43): 2.51° | sign-off run, quad bench |
| range_low, range_high, band_overlap, cal_range_high | ≤ 3.5 GHz, ≥ 4.5 GHz, ≥ 20 %, ≥ 4.57 GHz | **met at every corner, temperature and R end with the band DAC's base of 43 units** (the design of main; run of 0eaab56): band 0 at VC_LO 2.10–3.34 GHz, band 63 at VC_HI 4.98–7.23 GHz, band 63 at V_M ≥ 4.94 GHz, overlap ≥ 57.2 %. With the base of 42 units tried in the sign-off run, band 0 at VC_LO did not oscillate at ff 125 °C rscale 1.2 (band_overlap −100 %, osc_nonstart 1 there; withdrawn, `notes/failures.md`); elsewhere overlap ≥ 58.8 %, band 63 at V_M ≥ 4.91 GHz | runs of 0eaab56 and the sign-off run, osc bench (12 combinations) |
| cal_range_low | ≤ 3.45 GHz | **not met with the base of 43 units: 3.4512 GHz** at tt −40 °C rscale 0.8 (band 0 at V_M; run of 0eaab56); 42 units met it (3.3754 GHz, sign-off run) but stopped band 0 at ff 125 °C rscale 1.2, so 43 stays (`signoff/pending`) | run of 0eaab56 and the sign-off run, osc bench |
| osc_step_check (project, WL-2) | ≤ 0.1 % | **not met at −40 °C:** 0.109–0.156 % at five of the six −40 °C combinations (ss −40 °C rscale 0.8: 0.053 %); 0.032–0.069 % at 125 °C | sign-off run, osc bench |
| osc_nonstart (project) | 0 | **met with 43 units: 0** at all 12 combinations (run of 0eaab56); **1 with 42 units** (band 0 at VC_LO, ff 125 °C rscale 1.2; sign-off run) | runs of 0eaab56 and the sign-off run, osc bench |
| pushing_ratio (project, WL-5) | ≤ 10 | **not met at ss: 21.2–27.6** (worst at ss −40 °C rscale 0.8); 6.4–7.5 at tt, 2.9–4.3 at ff | sign-off run, osc bench |
| drift (stretch) | < 1 % | **not met: 3.60 / 2.96 / 3.55 %** at tt / ss / ff (12.85 % at tt before the third-pass band bias) | sign-off run, drift bench |
| bandwidth, phase_margin, cold_start, ref_spur | 7–13 MHz, ≥ 55°, ≤ 2 µs, ≤ −35 dBc | **met at every corner, temperature and R end**, ss −40 °C included (its edge-noise decks now hold the circuit at its state at each edge, `notes/failures.md`, model): the worst point of each combination gives bandwidth 9.10–11.15 MHz, phase margin 69.6–72.0°, cold start 1.39–1.68 µs and a spur of −81.6 dBc or less | sign-off run, model bench |
| jitter (ss, an estimate) | ≤ 5 ps | **not met at ss 125 °C: 5.62 / 5.96 ps** at rscale 0.8 / 1.2; **met at ss −40 °C: 4.37 / 4.60 ps** (an estimate; the ring's own noise the largest part: 5.37 of 5.96 ps at ss 125 °C rscale 1.2, then the band DAC 2.02, PTAT 1.11 and pump 1.07 ps) | sign-off run, model bench at ss |
| logic_bench | 0 failures | **met: 0** | sign-off run, logic bench |
| cal_codes (project: the logic meets the transistors) | 0 | **not met: 1.** The logic through d_cosim picked band 22, trim 56; the Tcl calibration band 22, trim 55: the trim moves by one code with the gain counts' quarter-cycle quantization (largest count error 1.06 quarter; `notes/failures.md`) | sign-off run, cal bench at tt |
| calcnt_quadrant (project) | 0 windows off | **met:** 0 at tt, ss and ff | sign-off run, calcnt bench |
| pfd_pulse_min/max, pfd_full_swing, pfd_paths, pfd_late (project, WL-7) | 40–60 ps, ≥ 0.95, ≤ 2 ps, 0 | **met** at tt, ss, ff, −40 and 125 °C: pulses 42.97–57.79 ps, paths within 0.52 ps, `late` right everywhere | sign-off runs of ed1442e, 0eaab56 and 59e1379, pfdblk bench |
| cp_bit_weight, cp_code_current, cp_updn_match, cp_compliance (project) | 0.5 LSB, 2 %, 5 %, 5 % | **met** at tt, ss, ff, −40 and 125 °C: bit weight within 0.309 LSB, code current within 0.77 %, up/dn within 1.13 %, compliance 0.99–2.24 % (dn DAC under one regulated cascode) | sign-off runs, cpblk bench |
| flow_setup, flow_hold, flow_drc | ≥ 0 ns, ≥ 0 ns, 0 | **met: 1.191 ns** setup at the slow library corner, **0.0235 ns** hold at the fast one, **0** router DRC violations (stock OpenROAD flow, ASAP7, 4 ns reference; no LVS: the flow's `make lvs` fails as installed) | sign-off runs, flow bench |

Block figures (first cuts; more per corner in `notes/failures.md` and the benches' reports):

| block | transistor instances | figure | run |
|---|---|---|---|
| `jarlo_pfd` | see its schematic | zero-error pulses 45.5–50.5 / 50.7–58.1 / 42.8–48.7 ps at tt / ss / ff (−40 and 125 °C) into the pump; gain 1.001 ps/ps, no dead zone, offset 0.77 ps at tt; reset delay and `late` ramp locked to the reference period | pfdblk bench; `tclsh bench/pfd/pfd.tcl tt` |
| `jarlo_cp` | see its schematic | 7-bit trim, dn DAC under one regulated cascode held at the master's drain voltage; I_u 2.44 / 1.93 / 3.21 µA at tt / ss / ff (I_u·R_ref/VDD 0.1247–0.1251, ratiometric) | sign-off run, cpblk bench |
| `jarlo_caltap` | 20 | filter settled to 1 % in 18.4 ns at tt (limit 32 ns); off leakage 0.47 nA | `bench/cp/cp_bench.tcl` (first landing) |
| `jarlo_lpf` | 0 | R2 10 kΩ, C2 17 pF, C1 0.22 pF, R3 6.5 kΩ, C3 0.11 pF (C2/(C1+C3) = 51.5; R3C3 pole 223 MHz = 30.5·f_c at f_c 7.3 MHz) | `bench/behavioural/size_loop.py` |
| `jarlo_ring` (2 × `jarlo_vcell`, `jarlo_banddac`, `jarlo_ptat`, 4 × `jarlo_obuf`, 4 × `jarlo_tbuf`) | see the schematics | 24 × 12-fin rvt pair; band bias of the third pass: threshold reference that does not follow the supply, 1-fin lvt units with 10 kΩ degeneration, mirror gates filtered at 53 kHz (300 kΩ, 10 pF) and a filtered PTAT output, both bypassed by an internal power-on timer (150 ns); every ring node carries one output buffer and one tap buffer; bands 2.11–7.23 GHz over corners (above) | sign-off run, osc bench |
| `jarlo_div` (`jarlo_presc`, `jarlo_divcnt`) | 99 | no wrong period over 92 runs with an ideal clock (N 14–18, 3.5–5 GHz, two corners); counts to 7 GHz | `bench/div/div.tcl` (first landing) |
| `jarlo_calcnt` | 198 | count + quadrants within ±¼ cycle in every window run; idle (cleared, clocked at 4 GHz): 1.8 µW and 0.33 fF a clock pin at tt | calcnt bench; loop bench |
| `jarlo_ctrl` (logic) | 2,573 cells | 292.5 µm² of cells in a 29.9 × 29.9 µm die; 0.173 / 0.274 mW at the slow / fast library corner (the flow's report_power at its default activities: an estimate); layout `doc/jarlo_ctrl_layout.png` | `flow/run.sh build/flow` (the flow alone, 2026-12-21) |

The behavioural loop (`bench/behavioural/behav.tcl`, record in `notes/behavioural_loop.md`) locks at N = 14–18
with 0.25–0.51 ps of edge offset, and sized the loop from the 2π-correct equation (I_cp·R2 = 2π·N·f_c/Kvco).
The block-by-block swap to transistors, ending in the whole loop, is recorded in `notes/swap.md`. The lock
transient at tt of the previous loop bench (control voltage and divider edge offset, with the 20 ps reference
step at 500 ns) is `doc/lock_tt.png`, from the loop bench at tt in the sign-off run of 0eaab56 (drawn by `bench/loop/loop_post.py`): the
divider's offset falls to −110 ps after release, as the control voltage leaves V_M for its lock point 45 mV
below, and is still rising by a few ps when the step comes at 500 ns (row model_match).

## Commands

    make          # builds the limited BSIM-CMG (build/osdi), netlists the xschem leaves and runs the typical
                  # whole-loop lock (the loop bench at tt), printing its figures
    make test     # the measurement tests, then `signoff run -j 34 signoff/jarlo.toml`, then signoff/pending
    make flow     # the logic's stock OpenROAD flow alone (flow/run.sh; the sign-off run's bench `flow`)
    make wire2    # the doubled-wire rerun, `signoff run -j 34 signoff/jarlo_wire2.toml` (a release run of about the
                  # sign-off run's size, not part of .ci/run; not run yet)

The project needs the machine's sign-off tool `signoff` (with ngspice 45, xschem and the ASAP7 kit under
PDK_ROOT). `make test` runs `signoff run -j 34 signoff/jarlo.toml` ("Run time" says why 34 on 8 cores); only its last line `SIGNOFF PASS` is signed
off. Until then the run ends `SIGNOFF OPEN`, and everything not met or not built is listed, with its
reason, in `signoff/pending`, which `make test` prints. The benches' short ngspice runs (osc, drift, model,
quad) take one of as many shared slots as the machine has cores (`bench/lib/slot.sh`; `JARLO_SLOTS=N` sets
another count), so a one-bench `signoff sim` beside other work keeps to them too.

## Layout

`xschem/` leaf schematics and symbols (one block a file; conventions in `xschem/README.md`); `spice/` the
hand-written levels above them (`jarlo_ring`, `jarlo_div`, `jarlo_core`); `bench/` Tcl deck generators and
their templates (`osc`, `loop`, block benches, the behavioural loop) and the measurement module
`bench/measure.py` with its tests; `sim/osdi_limit.c` the kit's BSIM-CMG with Newton voltage limiting, which
every bench loads (`make osdi`); `rtl/` the logic (`jarlo_ctrl.sv`, `jarlo_pkg.sv`, described in
`rtl/README.md`) and `tb/` its Verilator bench; `model/` the phase-domain model (NumPy/SciPy) and
`bench/model/` its bench; `flow/` the logic's OpenROAD run; `signoff/` the sign-off configurations
(`jarlo.toml` at wire = 1 and `jarlo_wire2.toml` at wire = 2, both including `jarlo_design.toml`, the leaves,
benches, project rows and faults), the locked limits copies and the pending list; `doc/` plots and the review tables;
`notes/failures.md` design failures met on the way, with cause and fix.

## Sign-off run

The last full runs, `.ci/run` on a clean clone with an empty HOME and CI=true on this 8-core machine,
2026-12-21, nothing else running beside them:
- **commit 0eaab56** (twelve bench runs at once): 8,161 s in all, spec check 7,815 s, `SIGNOFF OPEN`. The
  post-session run of e8e25d1 (every bench run at once, `-j 34`) passed in 7,105 s, inside CI's 7,200 s but
  over the 100 minutes that the issue asks.
- **commit 59e1379** (started 20:14 UTC): spec check **4,689 s** (78 minutes), 27 of 34 items passed, the
  whole run 4,913 s (82 minutes). Its last line was `SIGNOFF FAIL`, for two causes, both
  mended in main since: the pending row of model_match, a row the run met at every corner (the tool fails a
  pending row under which nothing fails), and the band DAC's base of 42 units, under which band 0 at VC_LO did
  not oscillate at ff 125 °C rscale 1.2 (band_overlap −100 %, osc_nonstart 1); the other five failures
  (jitter, cal_codes, osc_step_check, pushing_ratio and, as a stretch row, drift) are on the pending list.
  The figures of the table are from this run unless a row says otherwise.

What changed between 0eaab56 and 59e1379: every ring run ends 1.5 periods after the last edge its figure needs
(ngspice `stop when` and `resume`, `jarlo::ring_tran`), not at a length made from its estimated frequency;
the benches' short ngspice runs take one of eight shared slots (`bench/lib/slot.sh`); the model bench's
edge-noise decks hold the circuit at its state at each edge (all ss −40 °C rows have figures now); the loop
bench's y_m(k) runs from the transistor run's start (model_match met); and the band DAC base trial. After
59e1379: the base is 43 units again and the two pending rows are put right; the next `.ci/run` is their run.

## Run time

Every bench loads the kit's BSIM-CMG through `sim/osdi_limit.c`, which evaluates each instance with Newton
voltage limiting (design review of the first whole loop, WL-1). The whole-loop deck is the lock part of the
core (`jarlo_loopcore`: detector, pump, filter, tap, ring with its output and tap buffers, divider; 403
transistor instances) and the four INVx4_ASAP7_75t_R loads, trap at a 2.9 ps cap (86 steps a period at
4 GHz; at the former 5 ps cap the ring locked to the step grid, `notes/failures.md`). The idle calibration
counter stays out of it: its clock pins are a measured load and its idle power is measured in the same bench.

In the sign-off run of 59e1379 the loop bench took 2,206 / 2,082 / 2,304 CPU seconds of whole-loop transient at
tt / ss / ff (1.95–2.16 CPU s a simulated ns, 1.065 µs each), at nice 0 from the start. The bench of this
commit runs 749.5 ns (release on the 21st reference edge, the step 66 cycles later, 100 cycles after it): it
took 2,772 / 2,624 / 2,849 CPU s at tt / ss / ff (about 3.7 CPU s a simulated ns, 261,000 time points and
1.07–1.17 million Newton iterations each; `signoff sim` on 673a459, 2026-12-22, three runs at once beside
other work on the 8 cores, load 8–14). That is over the 30 CPU minutes a corner. The same deck cut to 20 ns
took 88 CPU s with the logic and 92 s with the codes as fixed sources, so d_cosim costs nothing measurable.
A simulated ns cost 1.8 times the sign-off run's on a deck of the same 403 transistor instances at the same
step cap (2.5 ms a Newton iteration, 4.3 iterations a time point); the cause of that difference was not
measured, and the run time of the new bench on a quiet machine is not known. Every ring run of the
osc, drift, model, quad and calibration benches ends 1.5 periods after the last edge its figure needs
(`jarlo::ring_tran`): the osc bench at tt −40 °C rscale 0.8 took 3.31 million Newton iterations (1,554 CPU s)
against 3.71 million before (12 % of them lay beyond edge 41), the model bench at tt 125 °C rscale 0.8 354 CPU s
against 586 (`signoff sim`, 2026-12-21), and its ss runs with the noise 838–1,091 CPU s in the sign-off run. The short runs of those
benches (nice 19) take one of as many shared slots as the machine has cores (`bench/lib/slot.sh`), and the
Makefile's `signoff run -j 34` starts every bench run at once, so the whole-loop and cal runs (the longest
path) start at once. The spec check took 4,689 s (78 minutes) and the whole `.ci/run` 4,913 s (82 minutes), against
7,815 s and 8,161 s for 0eaab56 (and about 6,750 s of spec check in the post-session run of e8e25d1, which
had `-j 34` already); what share the early stop and the slots each have in that is not measured
(`notes/failures.md`). The loop bench prints its cost with every run (`run_cpu_s`,
`cpu_s_per_sim_ns`, `timepoints`, `newton_iterations`, `transistors`).
