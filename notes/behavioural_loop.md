# Behavioural loop (bench/behavioural/): record

The PLL closed on ideal blocks in plain ngspice 45 (B-sources and XSPICE digital models), at tt
(VDD 0.7 V, 25 °C, rscale = cscale = wire = 1), no kit models. Files:

| file | what |
|---|---|
| `bench/behavioural/size_loop.py` | sizing from the 2π-correct loop gain (DR-1): G(s) = I_cp·Kvco·Z(s)/(s·N), I_cp for \|G(j2πf_c)\| = 1 at f_c = 6.5 MHz; phase margin, filter rules; the sampled loop (alias sum) and its step response |
| `bench/behavioural/behav.sp.tpl` | deck template: reference (250 MHz, 0..VDD, 20 ps edges, 200 Ω, 20 ps step), tri-state PFD (XSPICE flops, reset path 20 + 5 + 24 + 1 ps), ideal pump, the filter as `{value*rscale}` / `{value*cscale}`, four-phase VCO (phase integrator, 64 bands), ÷N (`d_fdiv`, release re-timed on the 180° phase) |
| `bench/behavioural/behav.tcl` | generator and runner: `tclsh bench/behavioural/behav.tcl [--kvco 0.5e9] [--n 16] [--offset 1.3] [--tmax 0.25e-12]`, run folder `$SIGNOFF_DIR` (default /tmp/jarlo_behav), own `.spiceinit` (`set num_threads=1`) |
| `bench/behavioural/behav_post.py` | figures from the binary raw file; edges, lock phase and step response by `bench/measure.py` (`crossings`, `lock_phase`, `edge_offsets`, `step_response`, imported); detector pulse widths from the XSPICE event history (`eprint up dn`) |
| `bench/behavioural/test_behav.py` | 9 short tests (`pytest bench/behavioural`): crossover at f_c, I_cp ∝ N/Kvco, the sampled model against a time-domain convolution, a first-order loop's known bandwidth, raw reader with repeated times, pulse widths in both orders, garbled inputs that must fail |

Start: filter precharged to V_M = 0.35 V (vcp, vc2, vctrl), band 32 with f0 set so that f(V_M) is the
asked offset from 4 GHz; pump enabled and PFD and divider released 50 ps after a reference edge; 1.2 µs
run; then the reference steps by 20 ps and 100 more cycles run. Lock figures are over the last 50
reference cycles before the step.

## What locked (all tt, tmax = 0.25 ps, one run each, 6.55 M time points, 210–245 s wall a run on the shared machine)

| run (tag) | N | Kvco GHz/V | f(V_M) off | I_cp µA | lock_phase_ps | lock_time_ns (≤ 20 ps for good) | settle_100ppm_ns | vctrl_final_v | step vs sampled model, max dev | bw from step / model, MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| n16_k050_op13 | 16 | 0.5 | +1.3 % | 133.3 | 0.51 | 452 | 564 | 0.246 | 1.5 % | 8.82 / 8.87 |
| n16_k050_om13 | 16 | 0.5 | −1.3 % | 133.3 | 0.50 | 444 | 560 | 0.454 | 1.1 % | 8.82 / 8.87 |
| n14_k050_op13 | 14 | 0.5 | +1.3 % | 116.6 | 0.51 | 464 | 572 | 0.259 | 1.4 % | 8.75 / 8.87 |
| n18_k050_om13 | 18 | 0.5 | −1.3 % | 149.9 | 0.25 | 436 | 544 | 0.467 | 1.1 % | 8.74 / 8.87 |
| n16_k080_op13 | 16 | 0.8 | +1.3 % | 83.3 | 0.51 | 452 | 564 | 0.285 | 1.4 % | 8.81 / 8.87 |
| n16_k030_om13 | 16 | 0.3 | −1.3 % | 222.1 | 0.50 | 444 | 560 | 0.523 (above VC_HI = 0.50) | 1.1 % | 8.92 / 8.87 |

Common to all: PFD minimum pulse 50.0 ps (up and dn, in lock), first phase error 40–230 ps (the divider
starts within one VCO cycle of the release), peak phase error during acquisition 267–280 ps (no cycle
slip), final vctrl equal to V_M − offset·f/Kvco to the mV. Acquisition ends on the slow pole near the
zero: the phase error falls from 47 ps at 328 ns to 8.5 ps at 568 ns (τ ≈ 140 ns, DR-13's 150–190 ns
order), so 100 ppm comes at 136–143 reference cycles, inside the cold-start budget's 190. Sizing at Kvco 0.5 GHz/V, N 16: I_cp = 133.3 µA
(first order 130.7 µA), I_cp·R2 = 1.33 V, continuous f_c 6.50 MHz with 72.5° phase margin; sampled loop
f_c 6.52 MHz, 72.1°, −3 dB at 8.90 MHz with 0.9 dB peaking; zero 0.936 MHz (f_c/7 = 0.929 MHz),
C2/(C1+C3) = 51.5, C3/C1 = 0.5, R3C3 pole 207 MHz (31.8·f_c). Step CSVs (k, y_ps, y_norm, y_model_norm)
and acquisition CSVs (per cycle t_div − t_ref, vctrl, frequency error) are in the run folder:
`behav_<tag>_step.csv`, `behav_<tag>_lock.csv`.

## Findings for the loop plan

1. **The sampled loop's −3 dB bandwidth is ≈ 1.37·f_c, not 1.5·f_c.** With the architecture's filter and
   f_c = 6.5 MHz the sampled model gives 8.90 MHz (−11 % from 10 MHz), and the transient step response
   confirms it (8.74–8.82 MHz from y(k), within 1.5 % of the model's y(k) at every k). The sampled model
   (alias sum of G over the reference's harmonics) was also checked against a direct time-domain
   convolution of the sampled impulse response: identical to 1e-10. At f_ref/f_c ≈ 38 the sampling costs
   only 0.4° and adds no peaking here, because C1 and R3C3 spread each charge kick over ~3 ns. Centring on
   10 MHz needs f_c ≈ 7.3 MHz: I_cp 13 % higher (150 µA at 0.5 GHz/V, N 16), sampled PM 71.8°, zero at
   f_c/7.8 with C2 kept at 17 pF. Left to the lead: it changes TRIM_K, not this bench.
2. **Kvco 0.3 GHz/V (the plan's low end) is outside the trim and the window.** The pump needed is
   194 µA (N 14) to 250 µA (N 18); the trim gives at most 63·3 µA = 189 µA, so the trim clamps and the
   bandwidth falls (−24 % at N 18 before the sampled-loop error of finding 1). And a band 1.3 % off needs
   vctrl 173 mV from V_M, beyond the control window's half-width (150 mV at tt, 132.5 mV at ss). Both
   hold for Kvco ≥ 0.40 GHz/V at the lock point (or a larger I_u, or finer band steps).

## Failures met, cause and fix

| what failed | cause | fix |
|---|---|---|
| generator refused its own deck: "template field @NAME@ unfilled" | the template's header comment named the placeholder syntax, and the generator checks the filled deck for any left | comment reworded |
| ngspice: "Missing [, an array connection was expected" on the divider's output bridge | `dac_bridge` and `adc_bridge` ports are vectors | ports written `[fdiv_q] [fdiv]` |
| measure: "time is not strictly increasing" | ngspice stores a breakpoint's time point up to three times when the two reference sources' corners coincide to 1e-17 s (values equal to 1e-12 V) | the raw reader keeps the first point of each repeated time |
| step response in whole picoseconds, 9.1 % from the model (tmax = 1 ps) | `adc_bridge` fires at the first time point past its threshold, without interpolation: the divider's edges (and the detector's decisions) are quantised to the step, 1 ps = 5 % of the 20 ps step | tmax 0.25 ps: deviation 1.1–1.5 %, run 63 s → 210 s; raw files (~200 MB) deleted after measuring |
| test: a truncated raw file raised numpy's ValueError, not a measurement error | the reader sized the data after `frombuffer` | byte count checked against the header first |
| one dn pulse at t = 12–31 ps, before release | the divider output starts high and its bridge's first event reaches the flop before the reset input's first event | harmless (pump disabled until release); noted so that nobody reads it as a fault |

Not run: other corners (the brief asks tt; the filter follows rscale/cscale if the header is changed),
wire = 2, pump mismatch or leakage (ideal pump: the static phase error is 0.2–0.8 ps, set by the edge
quantisation only).
