* Jarlo block-by-block swap, stage @STAGE@: @TITLE@
* Template of bench/swap/swap.tcl, which fills its at-sign fields; the generated deck is not edited.
* The behavioural loop of bench/behavioural/ with its blocks replaced, cumulatively, by their transistors:
* 1 pfd (jarlo_pfd), 2 cp (+ jarlo_cp), 3 lpf (+ jarlo_lpf and jarlo_caltap), 4 div (+ jarlo_div).
* The oscillator stays behavioural in every stage: f = f(V_M) + Kvco*(vctrl - V_M).

* ---- corner tt (the sign-off tool's header) ------------------------------------------------------------
.include @MODELS@
.temp @TEMP@
.param vdd=@VDD@
.param rscale=@RSCALE@
.param cscale=@CSCALE@
.param wire=@WIRE@
@INCLUDES@

* ---- loop setting ------------------------------------------------------------------------------------
* icp = trim*I_u: the behavioural pump of stage 1 carries the current the transistor pump is trimmed to
.param icp=@ICP@
.param kvco=@KVCO@
.param fvm=@FVM@
.param vm={vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- reference: 250 MHz, 0..VDD, 20 ps edges, through 200 ohm -------------------------------------------
Vrefs refs 0 PULSE(0 {vdd} @TD_A@ 20p 20p @THIGH@ @TREF@)
Rrefs refs ref 200
Cw_ref ref 0 {0.15f*wire}

* ---- calibrated start: the filter is held at V_M (tap, sel = 2) until the release edge, 50 ps after a
* reference edge; there the tap opens (sel = 0, 100 ps edge), the pump is enabled and the detector and
* divider leave reset (20 ps edges)
Vsel0 sel0 0 0
Vsel1 sel1 0 PWL(0 {vdd} @TREL0@ {vdd} @TRELS@ 0)
Vcpen cp_en 0 PWL(0 0 @TREL0@ 0 @TREL1@ {vdd})
Vpfdrst pfd_rst 0 PWL(0 {vdd} @TREL0@ {vdd} @TREL1@ 0)
Vdivrst div_rst 0 PWL(0 {vdd} @TREL0@ {vdd} @TREL1@ 0)

* ---- phase-frequency detector ----------------------------------------------------------------------------
@PFD@

* ---- charge pump --------------------------------------------------------------------------------------------
@PUMP@

* ---- filter and calibration tap -----------------------------------------------------------------------------
@FILTER@

* ---- oscillator: theta (V) counts cycles; 1 nF integrates f*1e-9 A --------------------------------------
Bvco 0 theta I = 1e-9*({fvm} + {kvco}*(v(vctrl) - {vm}))
Cth theta 0 1n
@PHASES@

* ---- divider --------------------------------------------------------------------------------------------
@DIVIDER@

* ---- run ---------------------------------------------------------------------------------------------------
* rshunt: the TSPC nodes float at DC (no gmin in the kit's OSDI model); trtol=1 keeps the step in hand at
* edges; no .ic on a node that a block drives (theta is the behavioural oscillator's own state)
.ic v(theta)=0
.options method=trap rshunt=1e9 trtol=1
.save v(ref) v(fdiv) v(vctrl) v(vcp)
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
run
rusage totiter traniter tranpoints trantime
listing e > @LISTING@
set numdgt=15
wrdata @WR@ v(ref) v(fdiv) v(vctrl) v(vcp)
.endc
.end
