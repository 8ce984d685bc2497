Design review
=============

Jarlo has been through three design reviews. The review of the plan raised DR-1 to DR-13, and a second
reading of the plan raised four more cases, which had no ids and are called P2-1 to P2-4 here. The review
of the first whole loop raised WL-1 to WL-10, and the review of the landed corners RV-1 to RV-11. Every case
has one row in the table below.

Severity is one of three grades: *blocks a row* when a locked or project row fails or cannot be judged until
the case is fixed, *costs margin* when the rows can pass with less room than the budget allows, and
*process* when the case concerns how the project runs, checks or reports its work rather than the circuit.

Each figure names its run. "Sign-off run" means ``.ci/run`` on a clean clone of commit 59e1379
(2026-12-21, the third-pass ring). Rows RV-1 to RV-5, RV-8 and RV-10, WL-5 and the model_match row name the
``.ci/run`` of a93b8d8 (2026-12-23, the band DAC of a02d18b), which ended ``SIGNOFF FAIL`` on cal_code_range alone
(now pending); the ``.ci/run`` of 21fe3a4 and that of abd66a2 (2026-12-24, documents changed since) gave
the same figures but osc_step_check's (row WL-2) and ended ``SIGNOFF OPEN``. Rows that name 246af3c or earlier runs were not remeasured here. "Pending" with a key in the state column names a row of
``signoff/pending``, where you will find the reason and the best figure in full.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 20 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - DR-1
     - Loop gain short by 2π, bandwidth fails everywhere
     - blocks a row
     - I_cp·R2 = 2π·N·f_c/Kvco (``bench/behavioural/size_loop.py``), trim constant TRIM_K in
       ``rtl/jarlo_pkg.sv``
     - row bandwidth (model bench), behavioural loop
     - met: worst points 9.10–11.15 MHz (sign-off run)
   * - DR-2
     - Budgets written for the continuous loop, the sampled loop peaks
     - blocks a row
     - f_c aimed at 7.3 MHz on the sampled −3 dB (1.33–1.38·f_c), ``model/loop.py`` tested against the alias
       sum and a time-domain convolution
     - model tests (``make pytest``), row model_match (loop bench)
     - met: model_match 3.91 / 3.54 / 9.17 % at tt / ss / ff, the model linear about the in-lock run's own end
       (.ci/run of a93b8d8); 12.82 / 11.83 / 32.11 % about the settling run's offset and the fitted lock
       point (commit 74a439a)
   * - DR-3
     - C3 in parallel with C1 flattens the phase peak
     - blocks a row
     - C2/(C1+C3) = 51.5, C3/C1 = 0.5 (``xschem/jarlo_lpf.sch``)
     - rows phase_margin (model bench), filt_phase_margin (filt bench)
     - met: 69.6–72.0° (sign-off run), 71.68 / 70.06 / 71.15° at tt / ss / ff (filt on ca1038d)
   * - DR-4
     - Lock detector not buildable, fdiv sampled on its own edge
     - blocks a row
     - ``late`` timed from each output's own edge, slip counter Gray-coded on fdiv and read on the falling
       reference edge
     - row pfd_late (pfdblk), logic_bench run ``dr4_fdiv_at_ref_edge``
     - met (sign-off run), the whole loop with the logic not built (pending lock-run-logic)
   * - DR-5
     - Pump runs during calibration, the tap cannot reach C2
     - blocks a row
     - pump ``en`` held low until release, ``jarlo_caltap`` drives vcp and vc2
     - ``bench/cp/cp_bench.tcl``, transistor cold start
     - tap settles to 1 % in 18.4 / 27.7 / 11.3 ns (limit 32, first landing), cold start not built (pending
       coldstart), en-low deck aborts (pending cp-numerics)
   * - DR-6
     - Lock can land at the window's edge
     - costs margin
     - 6-bit band DAC, closest measured code on each side of the target
     - loop bench (vctrl_from_vm_mv), bias bench (local slope)
     - lock point 44.1 mV below V_M at tt (sign-off run), local slope 4.13 / 3.29 % at tt / ss (bias bench,
       branch ring2), ff not run (pending ring-kvco)
   * - DR-7
     - Range judged at the window ends while band search works at V_M
     - blocks a row
     - rows cal_range_low and cal_range_high at V_M, band DAC base 113 units (RV-4)
     - rows cal_range_low, cal_range_high (osc bench)
     - cal_range_high met (≥ 4.91 GHz, sign-off run), cal_range_low at base 113 about 3.39 GHz at tt −40 °C
       rscale 0.8 (the band DAC schematic's note), no sign-off run yet
   * - DR-8
     - Gain count too coarse for the trim
     - costs margin
     - quadrant latches at the window edges (±¼ count), 48-period windows
     - row calcnt_quadrant (calcnt bench), row cal_codes (cal bench), logic_bench runs ``dr8_edge_*``
     - calcnt_quadrant met at tt, ss, ff (sign-off run), cal_codes not met: 1 code (trim 56 against 55,
       sign-off run, pending jarlo:spec:cal_codes), the trim's bandwidth error in the model not built (pending
       dr8-trim-error)
   * - DR-9
     - Flags and modes (bad ratio, failed search, ndiv changing, auto-recalibration loop)
     - blocks a row
     - ratio_err alone, auto-recalibration only on lol's rise from lock, two-flop ndiv synchronizer, trim clamps
     - row logic_bench, faults ``auto_recal_on_lol_level`` and ``ratio_err_without_reset``
     - met: 0 failures (sign-off run)
   * - DR-10
     - Bias noise missing from the jitter budget
     - blocks a row
     - ``.noise`` of band DAC and PTAT times df/dI in the model, filtered DAC bias (WL-4)
     - row jitter (model bench at ss, jitter by source)
     - met at every ss combination, 3.52–4.36 ps, band DAC 1.19–1.45 ps and PTAT 0.32–1.98 ps of it at N = 14 (the PTAT hot term noisier hot;
       .ci/run of a93b8d8); plot ``doc/phase_noise_ss.png`` from the .ci/run of 246af3c, on the band DAC before
   * - DR-11
     - Whole-loop run time does not fit CI
     - process
     - fingers as ``m``, idle counter out of the loop deck, the specification's two runs (a settling run with
       the ring and divider behavioural, an in-lock transistor run of about 480 ns)
     - loop bench's printed cost, README section "Run time"
     - met: in-lock runs of 1,276–1,435 CPU s and settling runs of 193–221 CPU s at tt, ss, ff (commit 74a439a,
       before the bypass); 2,206–2,304 CPU s for the former 1.065 µs run (sign-off run); CI time under RV-10
   * - DR-12
     - Quadrature under 15 mV on every device
     - blocks a row
     - ring and first-stage devices of 12 or more own-draw fingers
     - row quadrature (quad bench, 32 seeds at ss), the draws' known answer in the same run
     - met: 2.52° (seed jarlo-quad-18, sign-off run), drawn sigma 15.17 / 14.79 mV for NMOS / PMOS (run of
       0eaab56)
   * - DR-13
     - Settling and cold start
     - blocks a row
     - settling budget of 190 cycles with lock qualifying during settling
     - row cold_start (model bench), row lock (loop bench), logic_bench
     - met: model cold start 1.39–1.68 µs (sign-off run), transistor cold start not built (pending coldstart)
   * - WL-1
     - Whole-loop transient aborts, no Newton voltage limiting for OSDI devices
     - blocks a row
     - ``sim/osdi_limit.c`` clamps each instance to −0.35…1.1 V and flags the iteration as not converged
     - ``bench/test_osdi_limit.py``, loop bench at tt, ss, ff
     - met: the loop runs clean at every corner (sign-off run)
   * - WL-2
     - Oscillator figures lock to the bench's step
     - blocks a row
     - trap with trtol 0.1 and a cap of period/90, the bench's own finer-step check
     - row osc_step_check (osc bench)
     - met: 0.0046–0.0261 % over the twelve combinations (.ci/run of abd66a2; 0.109–0.156 % at −40 °C in the
       sign-off run)
   * - WL-3
     - Top band short at ss −40 °C, band DAC out of compliance
     - blocks a row
     - degenerated lvt units (10 kΩ) from a threshold reference
     - rows range_high, cal_range_high, band_overlap (osc bench)
     - met: band 63 at VC_HI 4.98–7.23 GHz (run of 0eaab56), the top code's 20 % headroom not measured
   * - WL-4
     - Band DAC and PTAT noise far over the jitter budget
     - blocks a row
     - mirror gates filtered by 300 kΩ and 10 pF, PTAT by 1.5 MΩ and 2 pF, both bypassed by a power-on timer
     - row jitter (model bench at ss)
     - row met with RV-5, DAC and PTAT shares 2.02 and 1.11 ps in the sign-off run, over their joint 1.8 ps
       line, not recorded since the tripling
   * - WL-5
     - Supply pushing many times the tuning gain
     - blocks a row
     - band current from a threshold reference that does not follow the supply
     - row pushing_ratio (osc bench)
     - met at all twelve combinations, 1.521–9.694 (.ci/run of a93b8d8), see RV-2
   * - WL-6
     - Unequal tap loads and a one-fin first stage cost quadrature
     - blocks a row
     - ``jarlo_tbuf`` on every ring node for the divider and counter, first stage of 12 + 12 fingers
     - row quadrature (quad bench), its systematic error with no mismatch
     - met: systematic 0.0030°, p0 duty 64.11 % at ss (.ci/run of f674684; pending obuf-duty)
   * - WL-7
     - Detector reset pulse outside 40–60 ps at the temperature ends
     - blocks a row
     - reset delay and ``late`` ramp locked to the reference period by a switched capacitor
     - rows pfd_pulse_min, pfd_pulse_max, pfd_full_swing, pfd_paths, pfd_late (pfdblk), fault
       ``pfd_reset_delay_short``
     - met at wire 1: 42.97–57.79 ps (sign-off runs), at wire 2 58.5–67.4 ps at ss (pending wire2)
   * - WL-8
     - The benches do not fit CI
     - process
     - osc bench runs only the points its rows need, each measured by ``meas``; the loop in the
       specification's two runs (RV-10)
     - sign-off run time in the README
     - met against 100 minutes on the third-pass ring: spec check 78, whole run 82 (.ci/run of 59e1379); not met
       on the fourth pass, whose .ci/run (b7284ed) did not end within 120 minutes (RV-10)
   * - WL-9
     - Claims in the project's files contradict each other
     - process
     - each claim mended
     - README, this table, ``signoff/pending`` and ``notes/failures.md`` read against the last runs
     - mended, no run
   * - WL-10
     - Gain trim at its top code at ss
     - costs margin
     - seventh trim bit, R_ref 35.8 kΩ, trim range 8–127
     - rows cp_bit_weight to cp_compliance (cpblk), fault ``cp_trim_bit_weight``, trims printed by the model
       bench
     - not met: trims 36–107 against 37.75–97.25 (sign-off run, pending model-wl10)
   * - P2-1
     - Band search ends one step off, and misses a failure when every band is too fast
     - blocks a row
     - closest measured code on each side of the target, band 0 measured when band 1 is still too fast
     - logic_bench runs ``review2_1_*``, fault ``band_search_last_two``
     - met: 0 failures (sign-off run)
   * - P2-2
     - Band DAC filter still charging when band search starts
     - blocks a row
     - start-up bypass, and reset held 30 µs after VDD reaches 90 %
     - none: not simulated
     - not met with reset released as VDD rises (pending ptat-hot-term, review2-2)
   * - P2-3
     - ``late`` blind to a divider that leads
     - blocks a row
     - ``late`` sampled from each output's own edge, the two samples ORed
     - row pfd_late (pfdblk)
     - met at tt, ss, ff, −40 and 125 °C (sign-off run)
   * - P2-4
     - Count and latched quadrant a whole cycle apart
     - blocks a row
     - the latched quadrant chooses the counter's re-timing edge
     - row calcnt_quadrant (calcnt bench)
     - met: 0 windows off at tt, ss, ff (sign-off run)
   * - RV-1
     - Lock lost when the die cools or warms after calibration
     - blocks a row
     - the PTAT block's output replaced by a flat part and a hot term that grows faster than linearly hot
       (an sram device on an slvt diode's gate, mirrored 1:4 into the tail)
     - row lock_hold_temp (drift bench)
     - met: 0.338 / 0.291 / 0.681 at tt / ss / ff, drift 0.634 / 0.561 / 1.969 % with the band DAC of a02d18b,
       whose current falls hot (.ci/run of a93b8d8); the hot term settles slowly after VDD rises and is noisier hot
       (pending ptat-hot-term)
   * - RV-2
     - Supply pushing at ss two to three times its row
     - blocks a row
     - band DAC with 16-fin units and diode, 4-fin switches, the reference and copy resized, the threshold
       reference at 88 fins so that the band current falls hot as the PTAT block expects, base 110 (a02d18b)
     - row pushing_ratio (osc bench)
     - met at all twelve combinations: 1.521–9.694, worst ss -40 °C rscale 1.2 (.ci/run of a93b8d8)
   * - RV-3
     - Ring start decided by the bench's kick
     - blocks a row
     - start bench from VDD rising with no initial condition or kick (``bench/start/start.tcl``)
     - rows start_nonstart, start_seed_nonstart (ss and ff, both temperature ends, 32 seeds at ss)
     - met: 0 and 0 (.ci/run of a93b8d8)
   * - RV-4
     - Range and start-up fight over one DAC unit
     - blocks a row
     - band DAC base 110 units of the mended DAC, the PTAT block's flat part sized for the cold end and its hot
       term for band 0's start at ff 125 °C rscale 1.2
     - rows cal_range_low, start_lowband_nonstart, start_seed8_nonstart (ff 125 °C rscale 1.2)
     - start_seed8_nonstart 0 of 8 at ff 125 °C rscale 1.2 (.ci/run of a93b8d8); cal_range_low 3.3839 GHz at
       ss -40 °C rscale 0.8 (.ci/run of a93b8d8; 3.4272 GHz at tt -40 °C rscale 0.8 on the DAC before)
   * - RV-5
     - Ring starved, jitter over its row with most of the power budget unused
     - blocks a row
     - ring cell, band DAC, PTAT and the buffers' first stages three times; the model bench's ring bias points
       read where each kick landed (the kicked run's drift had paired the last kicks with another phase)
     - row jitter (model bench at ss), power at tt (loop bench)
     - met: jitter 3.52–4.36 ps over the four ss combinations, power 1.439 mW at tt (.ci/run of a93b8d8)
   * - RV-6
     - Faults do not reach a model-computed row or the logic's flow
     - process
     - faults ``lpf_c2_decade_low``, ``router_one_iteration`` and ``ratio_err_without_reset``
     - rows filt_phase_margin (filt), flow_drc (flow), logic_bench (reset test in Icarus)
     - met: C2 fault gives 27.3–36.6° (filt on a patched copy of ca1038d), router fault 58 DRC violations
       (``flow/run.sh`` on a patched copy of dc58cbc), ``ratio_err`` unknown after reset (reset test)
   * - RV-7
     - Items of the specification neither built nor listed
     - process
     - reset test in Icarus (``tb/reset_tb.sv``), flow derate 5 % (``flow/constraint.sdc``), this table
     - logic_bench, rows flow_setup and flow_hold (flow)
     - reset test and derate built (derated slacks 1.06037 / 0.02669 ns, flow on dc58cbc), crossings not
       built (pending crossings), the logic in the lock run not in main (pending lock-run-logic)
   * - RV-8
     - Reported figures belong to designs main does not have
     - process
     - the README's results and the pending list from one run of main
     - the .ci/run of a93b8d8
     - results and pending list from that run; the plots from that of 246af3c (the band DAC before) and the
       README's block table from earlier runs (pending figures-main)
   * - RV-9
     - Doubled-wire configuration in ``signoff/`` that CI cannot run
     - process
     - moved to ``sweeps/jarlo_wire2.toml``, run by ``make wire2``
     - ``make wire2``, ``doc/margins.md``
     - not run yet (pending wire2 and margins)
   * - RV-10
     - CI is one slow machine away from refusal
     - process
     - instance bypass in ``sim/osdi_limit.c`` (an evaluation skipped where no node moved more than 1 µV); the
       loop bench in the specification's two runs, its transistor run started in lock
     - the sign-off run's time in the README, target 80 minutes on 8 cores
     - not met: 123 minutes (.ci/run of abd66a2; 118 in that of 21fe3a4, 92 in that of a93b8d8); the osc bench's one-transient
       sweep is on branch osc1, not merged yet (pending ci-time)
   * - RV-11
     - Lock run shown only where the rows run it
     - costs margin
     - the loop bench's in-lock run starts from the ring's fitted lock point with the reference aligned to the
       divider, a state that exists at every point; owed the logic in it and the points beyond the corners
     - lock run at both temperature ends of every corner and at N = 14 and 18
     - not built (pending lock-run-logic)
