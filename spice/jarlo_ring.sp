* jarlo_ring: the low-gain, wide-range ring oscillator of Jarlo.
* Two jarlo_vcell in a differential ring (the second stage's outputs cross back: one inversion), so the
* four nodes n0 n90 n180 n270 are four phases a quarter period apart. Both cells share one tail node ib:
* the band DAC (6 bits, b0 LSB, plus an always-on base) sinks it; the control PMOS of each cell (on vc,
* degenerated) and the PTAT term source current into it, so the pair carries I_band - I_ctrl(vc) - I_ptat:
* f rises with vc at a gain nearly the same in every band (df/dI of the ring is nearly constant), and the
* PTAT term takes more off the pair hot, where the ring runs faster at a fixed current.
* Taps (WL-6): every ring node carries the same two loads, one jarlo_obuf and one jarlo_tbuf, so the four phases
* stay a quarter period apart whatever hangs on the taps. The jarlo_obuf outputs p0 p90 p180 p270 face the lane
* clock driver and nothing else; jarlo_obuf inverts, so each is fed the complementary node (p0 from n180) and
* its rising edge comes from the ring's fast falling edge. The jarlo_tbuf outputs t0 t90 t180 t270 (in phase
* with p0 ... p270) clock the divider (t0) and the calibration counter (t0, t90); t180 and t270 are dummies.
* Transistor instances: cells 2 x 7, output buffers 4 x 6 (jarlo_obuf), tap buffers 4 x 4 (jarlo_tbuf).
* Ports (the contract, with the taps after p270): vdd vss vc b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 t0 t90 t180 t270
.subckt jarlo_ring vdd vss vc b0 b1 b2 b3 b4 b5 p0 p90 p180 p270 t0 t90 t180 t270
* stage 1: n0 -> n90 (non-inverting as drawn: outp follows inp)
xc1 vdd vss n0 n180 n90 n270 vc ib jarlo_vcell
* stage 2: n90 -> n180, its outputs feed back crossed (n180 is n0 inverted)
xc2 vdd vss n90 n270 n180 n0 vc ib jarlo_vcell
* band current and temperature term, both into the shared tail
xdac vdd vss b0 b1 b2 b3 b4 b5 ib jarlo_banddac
xptat vdd vss ib jarlo_ptat
* driver-facing outputs: inverting buffers on the complementary nodes
xo0 vdd vss n180 p0 jarlo_obuf
xo90 vdd vss n270 p90 jarlo_obuf
xo180 vdd vss n0 p180 jarlo_obuf
xo270 vdd vss n90 p270 jarlo_obuf
* tap buffers for the divider and the counter, one on every node (t180 and t270 unused: dummies)
xt0 vdd vss n0 t0 jarlo_tbuf
xt90 vdd vss n90 t90 jarlo_tbuf
xt180 vdd vss n180 t180 jarlo_tbuf
xt270 vdd vss n270 t270 jarlo_tbuf
* wire load of every local net
cw0 n0 vss {0.15f*wire}
cw90 n90 vss {0.15f*wire}
cw180 n180 vss {0.15f*wire}
cw270 n270 vss {0.15f*wire}
cwib ib vss {0.15f*wire}
cwt0 t0 vss {0.15f*wire}
cwt90 t90 vss {0.15f*wire}
cwt180 t180 vss {0.15f*wire}
cwt270 t270 vss {0.15f*wire}
.ends jarlo_ring
