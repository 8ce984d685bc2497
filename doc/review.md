# Review table

One line for each finding of the design review of the plan (Jarlo: design review of the plan), with the test
or run of this project that shows it, and its result. "Not built yet" means no test or run exists; such a
finding is also on `signoff/pending`. The cases of the second review of the plan are in
`doc/design_review.rst`.

| id | finding | test or run | result |
|---|---|---|---|
| DR-1 | Loop gain short by 2π | `bench/behavioural/size_loop.py` sizes I_cp·R2 = 2π·N·f_c/Kvco; behavioural loop (`bench/behavioural/behav.tcl`); the whole-loop bench's trim (`rtl/jarlo_pkg.sv` TRIM_K) | behavioural, tt: I_cp·R2 = 1.33 V at 0.5 GHz/V, crossover 6.50 MHz, sampled −3 dB 8.9 MHz, locks with 0.5 ps. The model's bandwidth at every point: not built yet |
| DR-2 | Budgets written for the continuous loop | sampled-loop model in `size_loop.py` checked against a time-domain convolution (1e-10) and the behavioural transient step (within 1.5 %) | the sampled −3 dB is 1.37·f_c here (not 1.5·f_c): TRIM_K now aims at f_c = 7.3 MHz. The model_match row: not built yet |
| DR-3 | C3 in parallel with C1 flattens the phase peak | `size_loop.py` filter rules on `xschem/jarlo_lpf.sch` values | C2/(C1+C3) = 51.5, C3/C1 = 0.5, R3C3 pole 31.8·f_c, PM 72.1° (sampled, behavioural). Model PM at every point: not built yet |
| DR-4 | Lock detector not buildable; fdiv sampled on its own edge | `jarlo_pfd` `late` (own delay from each output's edge); `bench/pfd/pfd.tcl` | `late` low at 0.5 ns, high at 1.2 ns leads and lags at tt, ss and ff, each at −40 and 125 °C (block bench `pfdblk`, row pfd_late; the delay is now locked to the reference period, see WL-7). The logic's slip counter and its bench: not built yet |
| DR-5 | Pump runs during calibration; the tap cannot reach C2 | `jarlo_cp` `en` and `jarlo_caltap` driving vcp and vc2; `bench/cp/cp_bench.tcl` | tap settles the filter to 1 % in 18.4 / 27.7 / 11.3 ns (tt/ss/ff, limit 32); pump leakage with `en` low 0.08 / 0.74 / 0.15 nA; tap off leakage 0.47 / 1.38 / 0.80 nA. The whole loop starts from the tap's V_M (the whole-loop deck solves its operating point with the tap at V_M: vcp = 350.02 mV at tt). Whole-loop cold start: not built yet |
| DR-6 | Lock can land at the window's edge | 6-bit band DAC; the whole-loop bench's band choice (nearest measured code on each side); `osc` prints the local slope error; `loop` prints vctrl_from_vm_mv | The whole-loop bench chooses the band nearest the target on either side (tt: band 28, ss: 42, ff: 14 for N = 16); its vctrl_from_vm_mv is not yet measured, since the whole-loop run aborts (see DR-11). Local slope (ring's third pass, `bench/ring/bias.tcl`, band nearest 4 GHz, four 0.05 V segments over V_M ± 0.1 V against the V_A–V_B secant): worst 3.73 % at tt (band 24), 3.14 % at ss (band 34), 4.10 % at ff (band 13), owed ±8 %: met at the three corners (row `ring_kvco`; 64.6 % in the first ring). Band steps near 4 GHz: 1.37 % at tt (bands 23–26), 1.1 % at ss (bands 33–36). Model's lock-point distance: not built yet |
| DR-7 | Range judged at the window ends, band search at V_M | `osc` bench, rows cal_range_low and cal_range_high | ring second pass, osc bench: at V_M the bands span 2.278–5.508 GHz at tt and 1.905–4.604 GHz at ss 125 °C rscale 1.2 (both rows met there); a quick check at ss −40 °C rscale 1.2 gives 4.09 GHz at band 63 (cal_range_high not met there). In the last sign-off run all 12 osc runs passed the bench's 20-minute limit, so these rows have no sign-off figure yet (signoff/pending) |
| DR-8 | Gain count too coarse | `jarlo_calcnt` quadrant latches; `bench/calcnt/calcnt.tcl` | 30 of 30 eight-period windows within ±¼ cycle (tt, ss, ff, to 5 GHz at ss, incl. en 10 ps before a p0 edge) and both 48-period windows at ss; after the clock gate 8 of 8 at tt and ss, and 4 of 4 at each corner through the sign-off tool (row calcnt_quadrant). Trim's bandwidth error in the model: not built yet |
| DR-9 | Flags and modes | the logic's bench | not built yet (the logic is the next issue) |
| DR-10 | Bias noise missing from the jitter budget | the model's jitter by source | not built yet; the band DAC's mirror gates are filtered (200 kΩ, 200 fF: 4 MHz at tt) |
| DR-11 | Run time does not fit CI | fingers as `m` in every leaf; the whole-loop run's cost (README) | not met: the whole core is 459 transistor instances (plus 32 in the four INVx4 loads); at a 5 ps step it costs 3.0–5.6 s a simulated ns at tt on the shared machine (50–95 min for the 1.017 µs run, against 40), and ngspice aborts it (timestep too small) at a divider edge meeting a reference edge: at 68.9 ns at tt, at 0.09 ns at ff. At a 2 ps step the swap bench's transistor divider stage ran clean, at about 3.5 CPU s a ns for 214 instances. The idle calibration counter was gated (it had cost a third of the run) |
| DR-12 | Quadrature under 15 mV on every device | quad bench, `signoff sim signoff/jarlo.toml quad --corner ss` (`bench/quad/quad.tcl`): 32 named seeds of 15 mV `delvtrand` on every transistor (`bench/quad/mismatch.py`), the 4 worst rerun with every finger its own draw; known answer of the draws in the same run | met: quad.error_deg 2.72° at ss (seed jarlo-quad-10, expanded form; row 4°), systematic 0.005°; the four expanded seeds differ from their collapsed runs by at most 0.10°. Known answer: measured threshold spread 15.17 mV (1,000 single-finger NMOS), 14.79 mV (1,000 PMOS), 7.45 and 7.55 mV (500 each of 4 fingers, one collapsed draw), measured shift against drawn value −1.00000 device by device. `jarlo_obuf`'s first stage has 12 + 12 fingers and takes the ring's fast edge; the ring's latch is a stack of 24 + 24 fingers (48 draws a side): the 9-finger latch alone gave 4.2° on one seed |
| DR-13 | Settling and cold start | behavioural loop's settling; the whole loop's lock time | behavioural, tt: 100 ppm in 136–143 reference cycles (budget 190); the whole transistor loop: not yet measured (aborts, see DR-11); the swap bench with transistor detector, pump, filter and tap locks at tt in 240–284 ns (`notes/swap.md`). Model lock time: not built yet |

## Review of the first whole loop (findings WL-1…WL-10)

One line for each finding of the section "Review of the first whole loop" of the design review, with the run
that shows it. Band-bias lines (WL-3, WL-4, WL-5) from the ring's third pass, measured on the ring as it was
before the taps' buffers and latch of WL-6 were merged (cell latch: 9 lvt fingers; one buffer a node): the
figures at tt, ss (125 °C, rscale 1.2) and ff (−40 °C, rscale 0.8) come from `bench/ring/bias.tcl` (the sign-off
bench `bias`) run alone at each corner on the Newton-limited model, the range figures from
`bench/ring/ringsweep.tcl`. After the merge the ring is about 25 % slower at the top and the range is open
again (WL-3 below; `signoff/pending`, ring-merge-range).

| id | finding | test or run | result |
|---|---|---|---|
| WL-3 | Top band short at ss −40 °C: band DAC out of compliance | `jarlo_vcell` latch lvt (tail +45 mV); `jarlo_banddac` of lvt one-fin units with 10 kΩ degeneration and slvt switches, base 43 units; `bench/ring/ringsweep.tcl` at band 0 (VC_LO, V_M) and band 63 (V_M, VC_HI) at every corner, both temperature ends and both R ends | before the WL-6 merge: band 63 at ss −40 °C rscale 1.2 runs 4.840 GHz at V_M (row ≥ 4.57) and 4.877 GHz at VC_HI (≥ 4.5), the lowest top of the 12 combinations, tail 0.116 V (0.05 V in the first ring); band 0 at most 3.177 GHz at V_M (≤ 3.45) and 3.060 GHz at VC_LO (≤ 3.5), both at tt −40 °C rscale 0.8; but band 0 gives no buffered output at ff 125 °C (rscale 1.2 at V_M and VC_LO, rscale 0.8 at VC_LO: the ring's low level stays above the buffer's threshold). On the merged ring (taps' buffers, two-device rvt latch): band 63 at ss 125 °C rscale 1.2 reaches only 3.853 GHz at V_M, and at ss −40 °C rscale 1.2 its operating point fails and the ring does not run (also with the stacked latch made lvt), nor does band 48 (tail 0.083 V: the stacked latch lowers the tail again); band 0 at tt −40 °C rscale 0.8 is 2.506 GHz at V_M. Not met; the band overlap was not swept over all codes |
| WL-4 | Band DAC and PTAT noise far over the jitter budget | mirror gates filtered at 53 kHz (tt; 83 kHz at rscale = cscale = 0.8) by 10 pF, the PTAT's output gate by 2 pF; a power-on bypass of both filter resistors (RC timer, opens about 100 ns after VDD at tt); a DAC diode of 48 units (mirror ratio 2.1 at the top code); PTAT output ratio 2.5; `.noise` in `bench/ring/bias.tcl` at the band nearest 4 GHz, into the tail voltage the ring holds there; `bench/osc/powerup.tcl` | DAC output noise 9.77 pA/√Hz at 1 MHz and 6.52 at 10 MHz at ss (tt 11.7 / 6.21, ff 15.0 / 6.02), PTAT 6.74 / 3.15 at ss (tt 9.00 / 3.16, ff 13.8 / 3.44), against 230 pA/√Hz at 1 MHz in the first ring; df/dI 14.0 GHz/mA at ss (13.7 tt, 13.3 ff). First-order estimate from the 10 MHz values (σ ≈ df/dI·i_n/(2π·f·√f_c), f_c 7.3 MHz, white noise assumed): 1.35 ps DAC, 0.65 ps PTAT, 1.5 ps together against the 1.8 ps line; the model's jitter by source is not built yet. Power-up at ss 125 °C: DAC within 0.1 % for good at 85.4 ns, PTAT at 93.3 ns; tt: 54.5 and 58.0 ns; ff −40 °C: 33.1 and 36.1 ns (bias wait 100 ns, counted here from VDD up); PTAT started at 1.7–1.9 ns |
| WL-5 | Supply pushing 18 times the tuning gain | threshold-referenced core (I = Vgs/R: the supply reaches the current only through the mirrors) with a stacked copy; `bench/ring/bias.tcl`: f at V_M with VDD 10 mV up, vc held, against the local Kvco at V_M, band nearest 4 GHz; project row `bias_pushing` | pushing 4.48 GHz/V = 9.1 × Kvco at ss (band 34), 2.59 GHz/V = 4.5 × at tt (band 24), 1.79 GHz/V = 2.5 × at ff (band 13): met on the ring before the WL-6 merge, with little margin at ss; on the merged ring not met: at ss 4 GHz needs band 63 (3.853 GHz), Kvco 0.288 GHz/V, pushing 6.78 GHz/V = 23.5 × (same bench, one run); at tt 10.36 × at band 48 (`signoff sim signoff/jarlo.toml bias --corner tt`, where ring_kvco 3.87 % and both settling rows are met). The rest is the DAC units' output slope (the tail follows VDD 1:1; 1.9 % of the DAC current per 10 mV at ss against 1.0 % at tt). Not run at the rows' other temperature and R ends |
| WL-6 | Unequal tap loads and a one-fin first stage cost quadrature | quad bench at ss, nominal run (no mismatch) with the prescaler on t0 and the counter's clock pins (INVx1_ASAP7_75t_R each) on t0 and t90 | met: systematic error 0.005° (spacings 89.995–90.003°, budget 1°). The divider and counter take their own tap buffers (`jarlo_tbuf` on all four ring nodes, t180 and t270 dummies), so every ring node carries one `jarlo_obuf` and one `jarlo_tbuf`; the first stage has 12 + 12 fingers. Open: the duty cycle of p0 is 67 % at ss (complementary coupling gave 51 % but 4.5° of quadrature), and the buffers move 4.0 GHz at ss from band 42 to band 61 (top band at VC_HI 4.10 GHz) (`signoff/pending`: obuf-duty, ring-buffer-speed) |
| WL-7 | Detector reset pulse outside 40–60 ps at the temperature ends; `late` blind to 1.2 ns at ss | `jarlo_pfd` with its reset delay and `late` ramp locked to the reference period (switched capacitor C_sc into a diode, starved stages and detectors of the diode's kind); block bench `pfdblk` (the detector into the real pump), rows pfd_pulse_min, pfd_pulse_max, pfd_full_swing, pfd_paths, pfd_late at tt, ss, ff and −40/125 °C: `signoff sim -j 1 signoff/jarlo.toml pfdblk --corner C` | met at all six points (limited model): zero-error pulses (up, dn, upb, dnb) 45.5–50.5 ps at tt, 50.7–58.1 ps at ss, 42.8–48.7 ps at ff, full swing at the pump's gates; ref→up against fdiv→dn within 0.52 ps; `late` low after 0.5 ns and high after 1.2 ns errors, leads and lags (second review, case 3). The full detector bench at tt (`tclsh bench/pfd/pfd.tcl tt`, the pump as load): gain 1.001 ps/ps (0.997 within ±20 ps: no dead zone), static offset 0.77 ps, late's delay 0.83–0.91 ns, up/upb skew ≤ 6.7 ps. Doubled wire (`--at wire=2`): 58.5–67.4 ps at ss, 47.8–53.3 ps at ff: not met at ss (`signoff/pending`, wire2). Planted fault (CR 0.5 fF): 17.1 ps at ff 125 °C, caught by pfd_pulse_min. The model's spur and pump noise with these pulses: not built yet (the model bench) |
| WL-10 | Gain trim at its top code at ss | `jarlo_cp` with a seventh trim bit (trim6, 64 units) and R_ref 35.8 kΩ (I_u 2.42 µA at tt); `rtl/jarlo_pkg.sv` TRIM_MIN 8, TRIM_MAX 127, TRIM_K_X16 1224; block bench `cpblk` (rows cp_bit_weight, cp_code_current, cp_updn_match, cp_compliance) | from the loop bench's N = 16 Kvco (0.515, 0.380, 0.663 GHz/V at tt, ss 125 °C, ff −40 °C) the package gives trims 59, 84 and 44, inside 37.75–97.25 (a quarter of the range from either end). Measured I_u 2.44 µA at tt, 1.92 at ss, 3.19–3.22 at ff (I_u·R_ref/VDD 0.1240–0.1253); bit weights within 0.26 LSB but 0.59 at ff 125 °C; current at codes 38/59/97 within 1.98 % of code·I_u; up/dn within 4.4 %. Compliance over VC_LO–VC_HI **not met** at 125 °C and at ff (5.07–6.69 %, the dn sink's headroom at VC_LO). Planted fault (bit 4 with 12 units): 3.6 LSB at tt, caught by cp_bit_weight. The trim at every corner, temperature, R end, ratio and band (the model bench): not built yet |
