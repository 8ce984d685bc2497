# Jarlo

Jarlo is an integer-N charge-pump clock PLL on ASAP7 (0.7 V ±5 %, −40 to 125 °C, pre-layout, predictive
BSIM-CMG models). From a 250 MHz reference it makes the 4 GHz quadrature forwarded clock of a die-to-die
link: four phases from 3.5 to 4.5 GHz, N = 14–18, loop bandwidth 10 MHz. Its first promise is steady loop
dynamics (10 MHz ±30 %, phase margin ≥ 55° at every corner, band and ratio), kept by self-calibration: a
band search and a pump-gain trim. The oscillator is the low-gain, wide-range two-stage differential ring
(NMOS pair, cross-coupled PMOS load, control transistor) with a 6-bit band DAC and a PTAT bias term.

```
 ref ─200Ω─►┌──────┐ up/dn ┌─────────┐ vcp ┌──────────┐ vctrl ┌───────────────────────┐ p0 p90 p180 p270
 250 MHz    │ PFD  │──────►│ pump    │────►│ 3rd-order│──────►│ ring: 2 diff. cells   │──►[obuf x4]──► lane
            │ +late│       │ +trim 6b│     │ filter   │       │ + band DAC 6 b + PTAT │           driver
            └──────┘       │ +enable │     │ (vc2)    │       └──────────┬────────────┘
               ▲ fdiv      └─────────┘     └────▲─────┘                  │ p0, p90
               │                                │ V_A V_M V_B            ├──► cal counter 11 b + quadrant latch
         ┌─────┴──────────────────────┐   cal tap (sel)                  │
         │ program P, swallow S  ◄── TSPC ÷4/5 prescaler ◄───────────────┘
         └────────────────────────────┘
         logic (SystemVerilog, next): sequencer, band search, gain trim, lock/lol, registers
```

## Results

Every figure names the run that made it. "Not built yet" and unmet rows are also on `signoff/pending`,
with their reasons. The last full `signoff run signoff/jarlo.toml` (from `.ci/run` on a clean clone, 46
minutes on 8 cores) ended SIGNOFF OPEN: calcnt_quadrant met at tt, ss and ff; every other row open, as below. The whole-loop and oscillator figures come from the sign-off tool's benches
(`signoff sim signoff/jarlo.toml BENCH --corner C`, or the full `signoff run`); the block figures from the
block benches under `bench/`.

| row (specification) | limit | result | run |
|---|---|---|---|
| range_low: min f(band, VC_LO) | ≤ 3.5 GHz | 2.182 GHz at tt; 1.831 GHz at ss 125 °C rscale 1.2 | osc bench run alone, ring second pass (tt and ss). In the last `signoff run` all 12 osc runs passed the bench's 20-minute limit: no figure there |
| range_high: max f(band, VC_HI) | ≥ 4.5 GHz | 5.571 GHz at tt; 4.646 GHz at ss 125 °C rscale 1.2; about 4.1 GHz at ss −40 °C rscale 1.2 (quick check): **not met** there | as above |
| band_overlap | ≥ 20 % | 58.6 % at tt, 57.3 % at ss 125 °C; top bands at ff not monotonic in a partial run: **not met** | as above |
| cal_range_low: min f(band, V_M) | ≤ 3.45 GHz | 2.278 GHz at tt; 3.25 GHz at ff 125 °C rscale 0.8 (quick check) | as above |
| cal_range_high: max f(band, V_M) | ≥ 4.57 GHz | 5.508 GHz at tt; 4.604 GHz at ss 125 °C; 4.09 GHz at ss −40 °C rscale 1.2 (quick check): **not met** | as above |
| bandwidth, phase_margin, cold_start, jitter, ref_spur | spec | not built yet (the model bench) | — |
| quadrature | ≤ 4° | not built yet (quad bench) | — |
| lock_tt: whole transistor loop, tt | ≤ 20 ps | **not met: no figure.** ngspice aborts the whole-loop run (timestep too small) at 68.9 ns, where a divider edge meets a reference edge, at the 5 ps step that fits the run-time budget | loop bench, `signoff sim signoff/jarlo.toml loop --corner tt` |
| lock: every corner | ≤ 20 ps | **not met**: tt and ff abort (ff at 0.09 ns); ss ran 632 ns of 1.017 µs without an abort before its 72-minute limit ended it (a separate `signoff sim` run; no figure) | loop bench at ss and ff |
| power: whole loop at tt | ≤ 12 mW | **not met: no figure** (the tt run aborts before its last 200 ns); blocks at tt: ring 0.33 mW max, pump 0.10 mW, detector 1 µW, divider 5 µW | loop bench; block benches |
| model_match | ≤ 20 % | not built yet (no reference step in the loop bench, no model) | — |
| drift (stretch) | < 1 % | not built yet; the first ring measured 6.7 % (U-shaped) | ring spot check |
| calcnt_quadrant (project's row: second review, case 4) | 0 windows off | 0 of 4 windows off at each of tt, ss and ff (max error 0.13 cycle) | calcnt bench, `signoff sim signoff/jarlo.toml calcnt --corner C` |
| logic_bench, flow_setup, flow_hold, flow_drc | spec | not built yet (the logic is the next issue) | — |

Block figures at tt (first cuts; per corner in `notes/failures.md` and the block benches' reports):

| block | transistor instances | figure | run |
|---|---|---|---|
| `jarlo_pfd` | 53 | minimum up/dn pulse 52.5 ps (45.5–57.6 ps over ff–ss); ref→up and fdiv→dn paths differ by 0.12 ps; gain 0.96 ps/ps with no dead zone | `bench/pfd/pfd.tcl` |
| `jarlo_cp` | 42 | I_cp 128.6 µA up / 130.6 µA dn at code 40, mid-window; I_u·R_ref/VDD = 0.1236 (ratiometric); ±4.3 % over the window at code 40 | `bench/cp/cp_bench.tcl` |
| `jarlo_caltap` | 20 | filter settled to 1 % in 18.4 ns (limit 32 ns); off leakage 0.47 nA | `bench/cp/cp_bench.tcl` |
| `jarlo_lpf` | 0 | R2 10 kΩ, C2 17 pF, C1 0.22 pF, R3 7 kΩ, C3 0.11 pF (C2/(C1+C3) = 51.5, R3C3 pole 31.8·f_c) | `bench/behavioural/size_loop.py` |
| `jarlo_ring` (2 × `jarlo_vcell`, `jarlo_banddac`, `jarlo_ptat`, 4 × `jarlo_obuf`) | 47 | at V_M, bands span 2.278–5.508 GHz at tt (band 27 nearest 4.0 GHz, window slope 0.51 GHz/V), 1.905–4.604 GHz at ss 125 °C; Kvco 0.35–0.63 GHz/V over the bands; ring power ≤ 0.33 mW | `bench/osc/osc.tcl` |
| `jarlo_div` (`jarlo_presc`, `jarlo_divcnt`) | 99 | no wrong period over 92 runs (N 14–18, 3.5–5 GHz, tt/ss/ff); counts to 7 GHz; first fdiv edge N−1 cycles + 72 ps after release | `bench/div/div.tcl` |
| `jarlo_calcnt` | 198 | count + quadrants within ±¼ cycle in every window run (en swept over the ring cycle, 3.5–5 GHz) | `bench/calcnt/calcnt.tcl` |

The behavioural loop (`bench/behavioural/behav.tcl`, record in `notes/behavioural_loop.md`) locks at N = 14–18
with 0.25–0.51 ps of edge offset, and sized the loop from the 2π-correct equation (I_cp·R2 = 2π·N·f_c/Kvco).
The block-by-block swap to transistors is recorded in `notes/swap.md`.

## Commands

    make          # netlists the xschem leaves and runs the typical whole-loop lock, printing its figures
                  # (today that run aborts in ngspice: see Results and signoff/pending)
    make test     # the measurement tests, then `signoff run signoff/jarlo.toml`, then signoff/pending

The project needs the machine's sign-off tool `signoff` (with ngspice 45, xschem and the ASAP7 kit under
PDK_ROOT). `make test` runs `signoff run signoff/jarlo.toml`; only its last line `SIGNOFF PASS` is signed
off. Until then the run ends `SIGNOFF OPEN`, and everything not met or not built is listed, with its
reason, in `signoff/pending`, which `make test` prints.

## Layout

`xschem/` leaf schematics and symbols (one block a file; conventions in `xschem/README.md`); `spice/` the
hand-written levels above them (`jarlo_ring`, `jarlo_div`, `jarlo_core`); `bench/` Tcl deck generators and
their templates (`osc`, `loop`, block benches, the behavioural loop) and the measurement module
`bench/measure.py` with its tests; `rtl/jarlo_pkg.sv` the calibration constants and `rtl/README.md` the logic's description (the logic itself is
the next issue); `signoff/` the sign-off
configuration, the locked limits copy and the pending list; `doc/` plots and the review tables;
`notes/failures.md` design failures met on the way, with cause and fix.

## Run time

The whole-loop deck is the core (459 transistor instances, each finger group one instance with `m`) plus
the four INVx4_ASAP7_75t_R loads (32 more, from the kit's extracted netlist), run with trap at a 5 ps cap.
Measured at tt on the shared 8-core machine (loop bench, `signoff sim signoff/jarlo.toml loop --corner tt`):
68.9 ns simulated in 386 s of analysis and 14,024 time points (203 points a ns: the step cap) before ngspice
aborted, with three whole-loop runs and other work sharing the machine: 5.6 s a simulated ns; an earlier
47 ns run of the same deck on a quieter machine took 140 s (3.0 s a ns). The full 1.017 µs run would take
50 to 95 minutes a corner on one core, over the 40 minutes budgeted (design review, DR-11). The idle calibration counter cost a third of the
run before its clock gate (9,573 time points in 47 ns against 5,130 without it). At a 2 ps cap, which the
swap bench needed to run clean, the cost is about 3.5 CPU s a ns for 214 instances.
