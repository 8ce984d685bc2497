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
`signoff/pending` with their reasons. "Loop runs" are the loop bench run alone at each corner,
`signoff sim signoff/jarlo.toml loop --corner C`, on this session's design (2026-12-21); the last full
sign-off run (`.ci/run` on a clean clone) is described under "Sign-off run" below.

| row (specification) | limit | result | run |
|---|---|---|---|
| lock_tt: whole transistor loop at tt | ≤ 20 ps | **met: 3.34 ps** (band 42, trim 78 of the 7-bit range 8–127, N = 16; within 20 ps for good 356 ns after release) | loop run, tt |
| lock: every corner | ≤ 20 ps | **met at tt and ss: 3.34 and 1.94 ps**; ff: see the sign-off run | loop runs, tt and ss |
| power at tt | ≤ 12 mW | **met: 0.474 mW** (lock part of the core 0.473 mW over the last 200 ns, idle calibration counter 1.8 µW from its own run in the same bench) | loop run, tt |
| model_match | ≤ 20 % | no figure: the loop bench applies the 20 ps reference step at 500 ns and prints y(k), k = 0…99; the model's y_m(k) is not joined to it yet | loop runs |
| quadrature at ss | ≤ 4° | **met: 2.72°** (worst of 32 seeds, jarlo-quad-10, every finger its own 15 mV draw); systematic 0.005° | quad bench, `signoff sim signoff/jarlo.toml quad --corner ss` |
| range_low, range_high, band_overlap, cal_range_low, cal_range_high | ≤ 3.5 / ≥ 4.5 GHz, ≥ 20 %, ≤ 3.45 / ≥ 4.57 GHz | tt 25 °C rscale 1.0: 1.874 / 4.807 GHz, 62.1 %, 1.955 / 4.759 GHz (met there). **Not met at ss:** with the WL-6 tap buffers the top band gives 4.099 GHz at VC_HI at ss 125 °C (quad bench's band deck) and 3.710 GHz at V_M at ss 25 °C (drift bench) | osc bench, `signoff sim signoff/jarlo.toml osc --corner tt --at temp=25 --at rscale=1.0` |
| osc_step_check (project, WL-2) | ≤ 0.1 % | 0.050 % (band 42, 3.99 GHz, tt 25 °C) | osc bench, as above |
| pushing_ratio (project, WL-5) | ≤ 10 | **not met: 29.7** at tt 25 °C (8.62 GHz/V of VDD against Kvco 0.381 GHz/V at N = 16's band) | osc bench, as above |
| drift (stretch) | < 1 % | **not met: 12.85 % at tt, 12.61 % at ff**; no lock point at ss 25 °C | drift bench, `signoff sim signoff/jarlo.toml drift --corner C` |
| bandwidth, phase_margin, cold_start, jitter, ref_spur | spec | no sign-off figure yet: the model and its bench are in `model/` and `bench/model/` (see `signoff/pending`) | — |
| logic_bench | 0 failures | **met: 0** failed checks (497 bench checks, lint and synthesis) | logic bench, `signoff sim signoff/jarlo.toml logic --corner tt` |
| cal_codes (project: the logic meets the transistors) | 0 | met on the design before the 7-bit trim: band 42, trim 58 through d_cosim and from the loop bench's calibration alike | cal bench, `signoff sim signoff/jarlo.toml cal --corner tt` |
| calcnt_quadrant (project) | 0 windows off | 0 of 4 windows off at tt, ss and ff (previous sign-off run) | calcnt bench |
| pfd_pulse_min/max, pfd_full_swing, pfd_paths, pfd_late (project, WL-7) | 40–60 ps, … | met at tt, ss, ff, −40 and 125 °C: pulses 42.8–58.1 ps, paths within 0.52 ps, `late` right at every point | pfdblk bench, `signoff sim signoff/jarlo.toml pfdblk --corner C` |
| cp_bit_weight, cp_code_current, cp_updn_match, cp_compliance (project) | 0.5 LSB, 2 %, 5 %, 5 % | code current within 1.98 %, up/dn within 4.4 %; **not met:** bit weight 0.59 LSB at ff 125 °C, compliance 5.07–6.69 % at 125 °C and ff | cpblk bench, `signoff sim signoff/jarlo.toml cpblk --corner C` |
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
`doc/lock_tt.png`, from the first tt loop run of this session.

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

## Run time

Every bench loads the kit's BSIM-CMG through `sim/osdi_limit.c`, which evaluates each instance with Newton
voltage limiting (design review of the first whole loop, WL-1); without it the whole-loop transient aborted
("timestep too small"). The whole-loop deck is the lock part of the core (`jarlo_loopcore`: detector, pump,
filter, tap, ring with its output and tap buffers, divider) and the four INVx4_ASAP7_75t_R loads: 366
transistor instances (each finger group one instance with `m`), trap at a 5 ps cap. The idle calibration
counter stays out of it: its clock pins are a measured load and its idle power is measured in the same bench.

Measured at tt (loop run on this session's design, commit a7e30f6): 64 ns of precharge and 1 µs after
release, 1.067 µs in all, took 216,236 time points and 1,080,848 Newton iterations, 1,364 CPU seconds
(1.28 CPU s a simulated ns, 23 minutes on one core, inside the 40 minutes a corner) and 1,370 s of wall time
with two more loop runs and helpers' simulations sharing the 8 cores. The loop bench prints these figures
with every run (`run_cpu_s`, `cpu_s_per_sim_ns`, `timepoints`, `newton_iterations`, `transistors`).
