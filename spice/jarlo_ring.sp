* jarlo_ring: the low-gain, wide-range ring oscillator of Jarlo.
* Two jarlo_vcell in a differential ring (the second stage's outputs cross back: one inversion), so the
* four nodes n0 n90 n180 n270 are four phases a quarter period apart. Both cells share one tail node ib:
* the band DAC (6 bits, b0 LSB, plus an always-on base) sinks it; the control PMOS of each cell (on vc,
* degenerated) and the PTAT term source current into it, so the pair carries I_band - I_ctrl(vc) - I_ptat:
* f rises with vc at a gain nearly the same in every band (df/dI of the ring is nearly constant), and the
* PTAT term takes more off the pair hot, where the ring runs faster at a fixed current. Every ring node drives
* one identical jarlo_obuf (equal loads, no dummy needed), whose outputs p0 p90 p180 p270 are full swing
* into the lane clock driver. 47 transistor instances: cells 2 x 5, DAC 14, PTAT 7, buffers 4 x 4.
* Ports (the contract): vdd vss vc b0 b1 b2 b3 b4 b5 p0 p90 p180 p270
.subckt jarlo_ring vdd vss vc b0 b1 b2 b3 b4 b5 p0 p90 p180 p270
* stage 1: n0 -> n90 (non-inverting as drawn: outp follows inp)
xc1 vdd vss n0 n180 n90 n270 vc ib jarlo_vcell
* stage 2: n90 -> n180, its outputs feed back crossed (n180 is n0 inverted)
xc2 vdd vss n90 n270 n180 n0 vc ib jarlo_vcell
* band current and temperature term, both into the shared tail
xdac vdd vss b0 b1 b2 b3 b4 b5 ib jarlo_banddac
xptat vdd vss ib jarlo_ptat
* one identical buffer on every node
xo0 vdd vss n0 p0 jarlo_obuf
xo90 vdd vss n90 p90 jarlo_obuf
xo180 vdd vss n180 p180 jarlo_obuf
xo270 vdd vss n270 p270 jarlo_obuf
* wire load of every local net
cw0 n0 vss {0.15f*wire}
cw90 n90 vss {0.15f*wire}
cw180 n180 vss {0.15f*wire}
cw270 n270 vss {0.15f*wire}
cwib ib vss {0.15f*wire}
.ends jarlo_ring
