# Block-by-block swap (bench/swap/): record

The behavioural loop (bench/behavioural/) with its blocks replaced one at a time, cumulatively, by their
transistors, N = 16, tt (7nm_TT.pm, 25 °C, VDD 0.7 V, rscale = cscale = wire = 1). Behavioural VCO in
every stage: Kvco 0.64 GHz/V, f(V_M) = 4.020 GHz (+0.5 %). Pump trim 43: I_cp = 43 × 3.24 µA = 139.3 µA
nominal (the stage-1 behavioural pump carries the same current). Start from the calibrated state (filter
held at V_M, tap sel = 2), release 50 ps after the reference edge at 17.01 ns (t_rel = 17.06 ns), 1.2 µs
after release. `.options method=trap rshunt=1e9 trtol=1`, no `.ic` on a block's node (only the VCO's own
phase integrator theta), operating point solved (no uic).

| file | what |
|---|---|
| `bench/swap/swap.tcl` | generator and runner: `tclsh bench/swap/swap.tcl pfd\|cp\|lpf\|div [--tmax S] [--tsim_ns NS] [--trim C] [--offset PCT] [--kvco HZ_PER_V] [--cg_ref F]`, run folder `$SIGNOFF_DIR` (default /tmp/jarlo_swap/STAGE), own `.spiceinit` (jarlo::write_spiceinit), prints `name = value` |
| `bench/swap/swap.sp.tpl` | deck template: header, reference (250 MHz, 20 ps edges, 200 Ω), release sources, @PFD@ @PUMP@ @FILTER@ @PHASES@ @DIVIDER@ filled per stage |
| `bench/swap/swap_post.py` | figures from the wrdata file through bench/measure.py (crossings, lock_phase, nearest_offsets); per-cycle CSV |
| `bench/swap/swap_compare.py` | two stages' acquisitions cycle by cycle (same release edge): largest phase and vctrl differences |

Stages: 1 pfd = jarlo_pfd (up/dn drive a behavioural pump, I = I_cp·en·(v(up) − v(dn))/VDD²), filter as R/C,
ideal 100 Ω tap to V_M while sel1 is high; 2 cp = + jarlo_cp (trim0..5 = 43, en = cp_en); 3 lpf = + jarlo_lpf
and jarlo_caltap (sel0 = 0, sel1 high until release, 100 ps fall); 4 div = + jarlo_div (P = 4: p2 high,
S = 0, rst = div_rst), clocked by ck = VDD/2·(1 + tanh(6·sin 2πθ)) (full swing, ~15 ps edges). In stages
1–3 the divider is behavioural: fdiv = VDD/2·(1 + tanh(70·sin(2π(θ − θ0)/16))), a rising edge every 16th
oscillator cycle, 20 ps edges, θ0 = θ at release (see failure 1 for why it is not the XSPICE divider).

## What locked (tt, N = 16)

| stage | run (deck, in /tmp/jarlo_swap/) | step cap | transistors | locked | lock_phase_ps (last 50 cycles) | static_phase_ps | lock_time_ns (≤ 20 ps for good) | first / peak phase error ps | vctrl_final_v (expected 0.3188) | vctrl ripple mV (last 50) | time points | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 pfd | pfd/swap_pfd.sp, 1.2 µs | 5 ps | 53 | yes | 0.40 | −0.32 | 284 | +30.0 / 84.4 | 0.3188 | 0.03 | 247 085 | 288 |
| 2 cp | cp/swap_cp.sp, 1.2 µs | 5 ps | 95 | yes | 2.35 | +2.31 | 252 | +30.5 / 77.6 | 0.3188 | 0.19 | 247 085 | 508 |
| 3 lpf+tap | lpf/swap_lpf.sp, 1.2 µs | 5 ps | 115 | yes | 2.39 | +2.35 | 240 | +34.5 / 72.1 | 0.3188 | 0.19 | 247 085 | 584 |
| 4 div (first landing) | div_230/swap_div.sp, **230 ns only** | 2 ps | 214 | not yet (run too short to qualify) | 69.0 (acquisition, not lock) | −37.6 | — (within 20 ps from 196 ns on, 8 cycles before the end) | −47.9 / 69.5 | 0.3158 at 228 ns (still settling) | 18 (travel) | 124 292 | 815 |
| 4 div (limited model) | `tclsh bench/swap/swap.tcl div --tmax 5e-12`, 1.2 µs, 2026-12-20 | 5 ps | 214 | yes | 6.58 | +6.55 | 196 | −46.5 / 69.3 | 0.3188 | 0.19 | 247 085 | 688 (wall, shared machine) |
| 5 ring (whole loop) | loop bench, `signoff sim signoff/jarlo.toml loop --corner tt`, 1.017 µs, 2026-12-20 | 5 ps | 293 (lock part of the core and the four INVx4 loads) | yes | 6.06 | +6.01 | 248 | — / 84 | 0.3135 (band 28, trim 44) | — | 206 491 | 2 350 (wall, 11 simulations on 8 cores) |

Stage to stage, cycle by cycle (swap_compare.py):
- 1 → 2 (transistor pump): largest difference 8.0 ps in phase and 1.6 mV in vctrl during acquisition;
  in lock the divider lags by +2.3 ps more (static phase −0.3 → +2.3 ps: the pump's up/dn mismatch
  and switching charge: 2.6 ps × 139 µA ≈ 0.36 fC net a cycle); vctrl identical (−0.05 mV).
- 2 → 3 (transistor filter and tap): 6.7 ps and 3.2 mV during acquisition, 0.04 ps and 0.005 mV in lock.
  The tap holds V_M at 350.02 mV before release (ideal tap 350.00 mV); the 3 mV at cycle 0 is the tap's
  opening (its switches' charge on vcp/vc2 at the 100 ps sel edge), gone within ~10 cycles.
- 3 → 4 (transistor divider), first 57 cycles: the transistor divider's first edge comes 78 ps earlier than
  the behavioural one (first error −47.9 vs +34.5 ps: its first fdiv edge is (N − 1)…N ck periods after rst
  falls plus clock-to-fdiv, the θ-divider's is N cycles after release), so the acquisition starts on the
  other side (dn first). After that it follows the same slow settling: at 228 ns −14.5 ps against
  −21.6 ps for stage 3, vctrl within 0.09 mV of stage 3's. No cycle slip, no missing or extra divider edge
  (measure.edge pairing) in 57 cycles.

Loop at this setting (size_loop.py's model, trim 43, Kvco 0.64 GHz/V, N 16): continuous f_c 8.59 MHz,
PM 71.5°; sampled loop −3 dB at 12.3 MHz with 0.7 dB peaking. The brief's I_cp 130–150 µA was sized for
Kvco 0.5 GHz/V; at 0.64 GHz/V the loop's own trim rule (round(TRIM_K·N/dC), dC ≈ 25.8) gives trim 35
(113 µA) and size_loop's 6.5 MHz crossover 104 µA. The acquisition is set by the slow pole near the zero
(phase error −74 ps at 84 ns, −8.7 ps at 404 ns, −0.9 ps at 804 ns in stage 1: τ ≈ 130 ns), as in the
behavioural record.

## Failures met, cause and fix

| what failed | cause | fix |
|---|---|---|
| stage 1 with the behavioural loop's XSPICE divider (adc_bridge on p0/p180, d_dff release, d_fdiv, dac_bridge): "Timestep too small; time = 2.1e-08, trouble with node vpfdrst#branch" at 21.000 ns, the first reference edge after release, tmax 2 ps; the same with a 1 kΩ/5 fF RC between the dac_bridge and fdiv | not isolated; it needs the XSPICE part (stage 4 without XSPICE crossed the same edge at 2 ps); the event-driven bridges next to a transistor detector at a PULSE breakpoint | behavioural divider as a smooth function of the oscillator phase θ (B-source, no events): edges interpolated, not quantised to the step, so 5 ps is enough; the XSPICE delays of the behavioural loop are therefore not used |
| stage 4 at a 5 ps cap: "Timestep too small ... trouble with node ref" at 36.94 ns (20 ns probe, t_div/) and, with a 0.5 fF load added on ref (--cg_ref 0.5e-15), at 172.98 ns (div/, 500 ns run, lost) | both where a divider edge leads a reference edge by 20–70 ps (the loop bench's note describes the same collapse at trtol 7; trtol 1 is not enough at 5 ps); exact mechanism not found | stage 4 at a 2 ps cap (default of the generator for stage 4): ran 247 ns with the divider leading every cycle by 15–70 ps, no collapse |
| stage 4 cannot run 1.2 µs inside the 15-minute cap | 214 transistors at ~3.5 s of CPU a simulated ns at 2 ps (1.6 s/ns at 5 ps, which collapses) on the shared machine: 1.2 µs ≈ 70 min | ran 230 ns after release (815 s) and compared with stage 3 cycle by cycle; not locked by the 50-cycle criterion within that window |
| post-processing of 20 ns probes: "N reference edges after release; 52 needed" | probes shorter than the 50-cycle window | expected; probes only timed the stages |
| the first two runs (pfd, div_230) have no per-cycle CSV | they started before swap.tcl passed --lock-csv | swap_post.py rerun on their wrdata files with --lock-csv |

Stage 4 over its full 1.2 µs ran once the benches loaded BSIM-CMG with Newton voltage limiting (design
review of the first whole loop, WL-1; `sim/osdi_limit.c`): at the 5 ps cap that had collapsed it ran clean
and locked, with the divider lagging by 6.5 ps in lock (stage 3: 2.35 ps; the transistor divider's edge
is its own). Stage 5 is the whole loop with the transistor ring (`bench/loop/loop.tcl`): the row above is
its tt run; it locked at ss and ff too (7.04 and 6.45 ps).

## Not run / open

- Stage 4's default step cap in `bench/swap/swap.tcl` is still 2 ps (set before the limited model); the
  1.2 µs run above passed `--tmax 5e-12`.
- Other corners, other N, a reference step: not run (tt, N 16 only, as asked).
