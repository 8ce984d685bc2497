* Jarlo behavioural loop: @TITLE@
* Template of bench/behavioural/behav.tcl, which fills its at-sign fields; the generated deck is not edited.
* Ideal blocks with the architecture's loop numbers: tri-state PFD (XSPICE flops, reset path ~50 ps),
* ideal pump (B-source), the third-order passive filter, a four-phase VCO with 64 bands (phase integrator),
* a /N divider (XSPICE counter). Started from the calibrated state; a 20 ps reference step after lock.

* ---- corner (tt; no kit models are needed by this loop) ------------------------------------------------
.temp @TEMP@
.param vdd=@VDD@
.param rscale=@RSCALE@
.param cscale=@CSCALE@
.param wire=@WIRE@

* ---- loop setting ------------------------------------------------------------------------------------
* icp from size_loop.py for this kvco and N; f(band, vc) = f0*(1 + 0.013*(band - 32)) + kvco*(vc - V_M)
.param icp=@ICP@
.param kvco=@KVCO@
.param f0=@F0@
.param band=@BAND@
.param vm={vdd/2}

* ---- reference: 250 MHz, 0..VDD, 20 ps edges, through 200 ohm -------------------------------------------
* Vra is the reference before the step, Vrb the same wave 20 ps later; the switch at @TSW@ s falls in the
* middle of a high phase, where both are at VDD, so the source stays continuous and only later edges move.
Vra ra 0 PULSE(0 {vdd} @TD_A@ 20p 20p @THIGH@ @TREF@)
Vrb rb 0 PULSE(0 {vdd} @TD_B@ 20p 20p @THIGH@ @TREF@)
Bref refs 0 V = time < @TSW@ ? v(ra) : v(rb)
Rrefs refs ref 200
* the detector's input gate (~0.5 fF, bench load) and the wire
Cg_ref ref 0 0.5f
Cw_ref ref 0 {0.15f*wire}

* ---- calibrated start: on one reference edge (+50 ps, the logic's clock-to-output) the pump is enabled
* and the detector and divider leave reset; the filter is precharged to V_M (.ic below)
Vcpen cp_en 0 PWL(0 0 @TREL0@ 0 @TREL1@ {vdd})
Vpfdrst pfd_rst 0 PWL(0 {vdd} @TREL0@ {vdd} @TREL1@ 0)
Vdivrun div_run 0 PWL(0 0 @TREL0@ 0 @TREL1@ {vdd})

* ---- digital models: every delay explicit (XSPICE defaults to 1 ns) ---------------------------------
* analog to digital at VDD/2, 1 ps: the same bridge on the reference and the divider, so they match
.model adc_half adc_bridge(in_low=@VHALF@ in_high=@VHALF@ rise_delay=1p fall_delay=1p)
* detector flop: 10 ps clock-to-output; reset path and+or+reset = 20+5+24 (+1) ps: ~50 ps minimum pulses
.model dff_pfd d_dff(clk_delay=10p set_delay=1p reset_delay=@TRESET@ rise_delay=1p fall_delay=1p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model and_pfd d_and(rise_delay=@TAND@ fall_delay=@TAND@ input_load=0)
.model or_pfd d_or(rise_delay=5p fall_delay=5p input_load=0)
.model one_src d_pullup(load=0)
* divider: release flop on the 180-degree phase, clock gate, counter with 30 ps clock-to-output
.model dff_div d_dff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model and_div d_and(rise_delay=5p fall_delay=5p input_load=0)
.model fdiv_n d_fdiv(div_factor=@N@ high_cycles=@NHIGH@ i_count=1 rise_delay=30p fall_delay=30p freq_in_load=0)
* digital to analog: divider output at full swing with 20 ps edges; pump switches 0..1 with 5 ps edges
.model dac_full dac_bridge(out_low=0 out_high=@VDD@ out_undef=@VHALF@ input_load=0 t_rise=20p t_fall=20p)
.model dac_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=5p t_fall=5p)

* ---- phase-frequency detector (tri-state) -----------------------------------------------------------
Ain [ref fdiv pfd_rst div_run] [ref_d fdiv_d pfdrst_d divrun_d] adc_half
Aone one one_src
Aff_up one ref_d NULL rst_ff up NULL dff_pfd
Aff_dn one fdiv_d NULL rst_ff dn NULL dff_pfd
Aboth [up dn] both and_pfd
Arst [both pfdrst_d] rst_ff or_pfd

* ---- charge pump: ideal up and down currents icp, enabled by cp_en ------------------------------------
Apump [up dn] [upa dna] dac_unit
Bcp 0 vcp I = {icp}*v(cp_en)/{vdd}*(v(upa) - v(dna))

* ---- third-order passive filter (architecture's numbers) ---------------------------------------------
R2 vcp vc2 {10k*rscale}
C2 vc2 0 {17p*cscale}
C1 vcp 0 {0.22p*cscale}
R3 vcp vctrl {6.5k*rscale}
C3 vctrl 0 {0.11p*cscale}
Cw_vcp vcp 0 {0.15f*wire}
Cw_vctrl vctrl 0 {0.15f*wire}

* ---- four-phase VCO: theta (V) counts cycles; 1 nF integrates f*1e-9 A --------------------------------
Bvco 0 theta I = 1e-9*({f0}*(1 + 0.013*({band} - 32)) + {kvco}*(v(vctrl) - {vm}))
Cth theta 0 1n
* phases 0/90/180/270 degrees: full-swing edges of ~22 ps (10-90 %) centred on theta = k/4
Bp0 p0 0 V = {vdd/2}*(1 + tanh(4*sin(6.283185307179586*v(theta))))
Bp90 p90 0 V = {vdd/2}*(1 + tanh(4*sin(6.283185307179586*(v(theta) - 0.25))))
Bp180 p180 0 V = {vdd/2}*(1 + tanh(4*sin(6.283185307179586*(v(theta) - 0.5))))
Bp270 p270 0 V = {vdd/2}*(1 + tanh(4*sin(6.283185307179586*(v(theta) - 0.75))))

* ---- /N divider clocked by the 0-degree phase --------------------------------------------------------
* the release is re-timed on the 180-degree phase so the gated clock starts with a whole pulse; the
* counter starts at 1 (output high) and gives its first rising edge on the N-th clock after release
Aph [p0 p180] [p0_d p180_d] adc_half
Arun divrun_d p180_d NULL NULL run NULL dff_div
Agate [p0_d run] divclk and_div
Acount divclk fdiv_q fdiv_n
Adivout [fdiv_q] [fdiv] dac_full

* ---- run: trap, at most @TMAX@ a step (the bridges quantise edges to a step) --------------------------
.ic v(vcp)={vm} v(vc2)={vm} v(vctrl)={vm} v(theta)=0
.options method=trap
.save v(ref) v(fdiv) v(vctrl)
.tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
.control
run
rusage totiter traniter tranpoints trantime
set filetype=binary
write @RAW@ v(ref) v(fdiv) v(vctrl)
* the detector's event history (exact digital times) for its pulse widths
eprint up dn > @EVT@
.endc
.end
