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
`signoff/pending` with their reasons. "Sign-off run" is the full `signoff run signoff/jarlo.toml` that
`.ci/run` made on a clean clone of commit 7f64104 on 2026-12-21 (section "Sign-off run" below); later
commits change no bench of the configuration's runs (see there).

| row (specification) | limit | result | run |
|---|---|---|---|
| lock_tt: whole transistor loop at tt | ≤ 20 ps | **met: 3.34 ps** (N = 16, band 42, trim 78 of the 7-bit range 8–127; within 20 ps for good 356 ns after release) | sign-off run, loop bench at tt |
| lock: every corner | ≤ 20 ps | **met: 3.34 / 1.94 / 2.47 ps** at tt / ss / ff (ss: band 60, trim 110; ff: band 25, trim 60, control voltage 156 mV below V_M, at the window's edge) | sign-off run, loop bench |
| power at tt | ≤ 12 mW | **met: 0.474 mW** (lock part of the core 0.473 mW over the last 200 ns, idle calibration counter 1.8 µW from its own run in the same bench) | sign-off run, loop bench at tt |
| model_match | ≤ 20 % | no figure: the loop bench applies the 20 ps reference step at 500 ns and prints y(k), k = 0…99; the model's y_m(k) is not joined to it yet, and the 25 cycles before the step held within 20 ps only at ss (9.7 ps; 23.0 ps at tt, 51.7 ps at ff) | sign-off run, loop bench |
| quadrature at ss | ≤ 4° | **met: 2.72°** (worst of 32 seeds, jarlo-quad-10, every finger its own 15 mV draw); systematic 0.005° | sign-off run, quad bench |
| range_low, range_high, band_overlap, cal_range_low, cal_range_high | ≤ 3.5 / ≥ 4.5 GHz, ≥ 20 %, ≤ 3.45 / ≥ 4.57 GHz | **not met:** the top band falls short at ss (range_high 4.099 / 4.303 GHz and cal_range_high 4.063 / 4.264 GHz at 125 / −40 °C where measured); low range, overlap (43.9–65.5 %) met where measured; 4 of 12 runs (−40 °C with rscale 1.2 at tt, ss, ff, and tt −40 °C rscale 0.8) lost ring points (the ring does not start at some bands) and gave no figure | sign-off run, osc bench |
| osc_step_check (project, WL-2) | ≤ 0.1 % | **not met at ff −40 °C rscale 0.8: 0.115 %**; 0.010–0.064 % elsewhere where measured | sign-off run, osc bench |
| pushing_ratio (project, WL-5) | ≤ 10 | **not met: 15.0–53.6** (the band reference follows the supply) | sign-off run, osc bench |
| drift (stretch) | < 1 % | **not met: 12.85 % at tt, 12.61 % at ff**; no lock point at ss 25 °C (band 63 too slow) | sign-off run, drift bench |
| bandwidth, phase_margin, cold_start, jitter, ref_spur | spec | no sign-off figure: the model (`model/`) and its bench (`bench/model/`) are built but the bench is not in the configuration yet (its runs of this session were on designs that changed under them); single runs: bandwidth 9.46–10.18 MHz at tt, 6.91 MHz at ss (trim at the old 6-bit top), phase margin 70.1–71.9°, spur ≤ −72.5 dBc, jitter estimate 19.9–25.2 ps at ss (band DAC 23.5 ps) | model bench run alone, `signoff sim signoff/jarlo.toml model --corner C` (see `signoff/pending`) |
| logic_bench | 0 failures | **met: 0** failed checks (bench checks, lint and synthesis) | sign-off run, logic bench |
| cal_codes (project: the logic meets the transistors) | 0 | **met: 0** (band 42, trim 78 from `jarlo_ctrl` through d_cosim with the transistor ring, counter, tap and filter, and from the loop bench's calibration alike; reset to end of trim 0.94 µs) | sign-off run, cal bench at tt |
| calcnt_quadrant (project) | 0 windows off | **met:** 0 at tt, ss and ff | sign-off run, calcnt bench |
| pfd_pulse_min/max, pfd_full_swing, pfd_paths, pfd_late (project, WL-7) | 40–60 ps, ≥ 0.95, ≤ 2 ps, 0 | **met** at tt, ss, ff, −40 and 125 °C: pulses 42.8–58.1 ps, peaks ≥ 1.005 of VDD, paths within 0.52 ps, `late` right everywhere | sign-off run, pfdblk bench |
| cp_bit_weight, cp_code_current, cp_updn_match, cp_compliance (project) | 0.5 LSB, 2 %, 5 %, 5 % | code current within 1.98 %, up/dn within 4.39 %; **not met:** bit weight 0.59 LSB at ff 125 °C, compliance 5.07–6.69 % at 125 °C and ff −40 °C | sign-off run, cpblk bench |
| flow_setup, flow_hold, flow_drc | spec | not built yet (the logic's OpenROAD flow) | — |

Block figures (first cuts; more per corner in `notes/failures.md` and the benches' reports):

| block | transistor instances | figure | run |
|---|---|---|---|
| `jarlo_pfd` | see its schematic | zero-error pulses 45.5–50.5 / 50.7–58.1 / 42.8–48.7 ps at tt / ss / ff (−40 and 125 °C) into the pump; gain 1.001 ps/ps, no dead zone, offset 0.77 ps at tt; reset delay and `late` ramp locked to the reference period | pfdblk bench; `tclsh bench/pfd/pfd.tcl tt` |
| `jarlo_cp` | see its schematic | 7-bit trim, I_u 2.44 µA at tt (I_u·R_ref/VDD 0.1247, ratiometric); I_cp(59) 143.9 µA at tt | cpblk bench |
| `jarlo_caltap` | 20 | filter settled to 1 % in 18.4 ns at tt (limit 32 ns); off leakage 0.47 nA | `bench/cp/cp_bench.tcl` (first landing) |
| `jarlo_lpf` | 0 | R2 10 kΩ, C2 17 pF, C1 0.22 pF, R3 6.5 kΩ, C3 0.11 pF (C2/(C1+C3) = 51.5; R3C3 pole 223 MHz = 30.5·f_c at f_c 7.3 MHz) | `bench/behavioural/size_loop.py` |
| `jarlo_ring` (2 × `jarlo_vcell`, `jarlo_banddac`, `jarlo_ptat`, 4 × `jarlo_obuf`, 4 × `jarlo_tbuf`) | 75 | every ring node carries one output buffer (12 + 12-finger first stage, fed from the complementary node) and one tap buffer (t0 clocks the divider, t0 and t90 the counter); tt 25 °C: 1.874–4.807 GHz over the bands; p0 duty 64–67 % | osc bench; quad bench |
| `jarlo_div` (`jarlo_presc`, `jarlo_divcnt`) | 99 | no wrong period over 92 runs with an ideal clock (N 14–18, 3.5–5 GHz, two corners); counts to 7 GHz | `bench/div/div.tcl` (first landing) |
| `jarlo_calcnt` | 198 | count + quadrants within ±¼ cycle in every window run; idle (cleared, clocked at 4 GHz): 1.8 µW and 0.33 fF a clock pin at tt | calcnt bench; loop bench |

The behavioural loop (`bench/behavioural/behav.tcl`, record in `notes/behavioural_loop.md`) locks at N = 14–18
with 0.25–0.51 ps of edge offset, and sized the loop from the 2π-correct equation (I_cp·R2 = 2π·N·f_c/Kvco).
The block-by-block swap to transistors, ending in the whole loop, is recorded in `notes/swap.md`. The lock
transient at tt (control voltage and divider edge offset, with the 20 ps reference step at 500 ns) is
`doc/lock_tt.png`, from the sign-off run's loop bench at tt.

## Commands

    make          # builds the limited BSIM-CMG (build/osdi), netlists the xschem leaves and runs the typical
                  # whole-loop lock (the loop bench at tt), printing its figures
    make test     # the measurement tests, then `signoff run signoff/jarlo.toml`, then signoff/pending

The project needs the machine's sign-off tool `signoff` (with ngspice 45, xschem and the ASAP7 kit under
PDK_ROOT). `make test` runs `signoff run signoff/jarlo.toml`; only its last line `SIGNOFF PASS` is signed
off. Until then the run ends `SIGNOFF OPEN`, and everything not met or not built is listed, with its
reason, in `signoff/pending`, which `make test` prints.

## Layout

`xschem/` leaf schematics and symbols (one block a file; conventions in `xschem/README.md`); `spice/` the
hand-written levels above them (`jarlo_ring`, `jarlo_div`, `jarlo_core`); `bench/` Tcl deck generators and
their templates (`osc`, `loop`, block benches, the behavioural loop) and the measurement module
`bench/measure.py` with its tests; `sim/osdi_limit.c` the kit's BSIM-CMG with Newton voltage limiting, which
every bench loads (`make osdi`); `rtl/` the logic (`jarlo_ctrl.sv`, `jarlo_pkg.sv`, described in
`rtl/README.md`) and `tb/` its Verilator bench; `signoff/` the sign-off
configuration, the locked limits copy and the pending list; `doc/` plots and the review tables;
`notes/failures.md` design failures met on the way, with cause and fix.

## Sign-off run

The last full run: `.ci/run` on a clean clone of commit 7f64104 with an empty HOME and CI=true, on this
8-core machine, 2026-12-21: 5,513 s (92 minutes) in all, the spec check 5,091 s. Its last line was
`SIGNOFF FAIL`: two misses were not on `signoff/pending` yet, the project row osc_step_check (0.115 % at
ff −40 °C rscale 0.8, and no figure where the osc bench lost ring points) and the planted fault
cp_trim_bit_weight, which the tool counts as no catch while its row cp_bit_weight fails without it. Both are
now on the list with those figures, so the same run ends `SIGNOFF OPEN`. Of the 32 spec items 14 passed:
lock_tt, lock (tt, ss, ff), power, quadrature, logic_bench, cal_codes (band 42 and trim 78 from the logic
through d_cosim and from the loop bench's calibration alike; 0.94 µs from reset to the end of trim),
calcnt_quadrant, the five detector rows, cp_code_current and cp_updn_match; the faults pfd_reset_delay_short,
band_search_last_two and auto_recal_on_lol_level were caught. Commits after 7f64104 change no bench that
the run ran except the loop bench's calibration, which now calls `jarlo::tcl_calibrate` (the same steps;
checked on the run's own headers: bands 42, 60, 25 and trims 78, 110, 60 at tt, ss, ff, as in the run), and add the model (its tests run in pytest; its bench is not
in the configuration yet).

## Run time

Every bench loads the kit's BSIM-CMG through `sim/osdi_limit.c`, which evaluates each instance with Newton
voltage limiting (design review of the first whole loop, WL-1); without it the whole-loop transient aborted
("timestep too small"). The whole-loop deck is the lock part of the core (`jarlo_loopcore`: detector, pump,
filter, tap, ring with its output and tap buffers, divider) and the four INVx4_ASAP7_75t_R loads: 366
transistor instances (each finger group one instance with `m`), trap at a 5 ps cap. The idle calibration
counter stays out of it: its clock pins are a measured load and its idle power is measured in the same bench.

In the sign-off run, the loop bench at tt simulated 64 ns of precharge and 1 µs after release, 1.067 µs in
all: 216,236 time points, 1,080,848 Newton iterations, 1,424 CPU seconds (1.34 CPU s a simulated ns, 24
minutes on one core, inside the 40 minutes a corner), 1,831 s of wall time beside the other benches; ss and
ff took 1,344 and 1,545 CPU seconds. The osc bench's 12 runs took 22–39 minutes of wall time each with two
simulations a run, and the cal bench 30 minutes. The loop bench prints its figures with every run
(`run_cpu_s`, `cpu_s_per_sim_ns`, `timepoints`, `newton_iterations`, `transistors`).
