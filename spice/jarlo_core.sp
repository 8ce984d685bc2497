* jarlo_core: the analog core of the Jarlo clock PLL (hand-written SPICE above the xschem leaves).
* Two levels:
*  jarlo_loopcore  detector, pump, filter, calibration tap, ring (band DAC, PTAT, tap buffers) and divider:
*                  everything that runs in lock;
*  jarlo_core      jarlo_loopcore and the calibration counter, which counts only during calibration.
* The whole-loop bench runs jarlo_loopcore with the idle counter's clock inputs as load and its idle power
* measured on its own and added (architecture, section "After the first whole loop"): an idle block costs
* as much simulation time as a busy one. The reference source (20 ps edges through 200 ohm) and the loads
* are the bench's.
* Port groups: supplies; reference in; the logic's codes and controls; the four phases; the loop's
* observable nets; the calibration counter's outputs.
* Taps (WL-6): the four phases ck0 ... ck270 face the lane clock driver only. The divider and the counter
* take the ring's own tap buffers: t0 (divider and counter) and t90 (counter); t180 and t270 are the ring's
* dummy taps. jarlo_loopcore brings t0 and t90 out as its last two ports, for jarlo_core's counter and for
* the whole-loop bench, which loads them with the idle counter's clock pins.
.subckt jarlo_loopcore vdd vss ref
+ band0 band1 band2 band3 band4 band5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ p0 p1 p2 s0 s1 sel0 sel1 cp_en pfd_rst div_rst
+ ck0 ck90 ck180 ck270 fdiv late vctrl t0 t90
* phase-frequency detector: ref against the divider; late flags a phase error beyond a quarter period
Xpfd vdd vss ref fdiv pfd_rst up upb dn dnb late jarlo_pfd
* current-steering pump with its 7-bit trim; cp_en low parks it on its dummy branch
Xcp vdd vss up upb dn dnb cp_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vcp jarlo_cp
* third-order passive filter; vc2 is C2's plate, which the tap precharges
Xlpf vcp vc2 vctrl vss jarlo_lpf
* calibration tap: V_A, V_M or V_B onto vcp and vc2 while sel is not 0
Xtap vdd vss vcp vc2 sel0 sel1 jarlo_caltap
* two-stage differential ring with band DAC, PTAT bias, four output buffers and four matched tap buffers
Xring vdd vss vctrl band0 band1 band2 band3 band4 band5 ck0 ck90 ck180 ck270 t0 t90 t180 t270 jarlo_ring
* pulse-swallow divider N = 4P + S clocked by the 0-degree tap
Xdiv vdd vss t0 div_rst p0 p1 p2 s0 s1 fdiv jarlo_div
* wire load of the core's local nets
Cw_up up vss {0.15f*wire}
Cw_upb upb vss {0.15f*wire}
Cw_dn dn vss {0.15f*wire}
Cw_dnb dnb vss {0.15f*wire}
Cw_vcp vcp vss {0.15f*wire}
Cw_vc2 vc2 vss {0.15f*wire}
.ends jarlo_loopcore

.subckt jarlo_core vdd vss ref
+ band0 band1 band2 band3 band4 band5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ p0 p1 p2 s0 s1 sel0 sel1 cp_en pfd_rst div_rst cnt_en cnt_clr
+ ck0 ck90 ck180 ck270 fdiv late vctrl
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 qs0 qs1 qe0 qe1
Xloop vdd vss ref band0 band1 band2 band3 band4 band5 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ p0 p1 p2 s0 s1 sel0 sel1 cp_en pfd_rst div_rst ck0 ck90 ck180 ck270 fdiv late vctrl t0 t90 jarlo_loopcore
* calibration counter on the 0-degree tap with the (0, 90) quadrant latches
Xcnt vdd vss t90 t0 cnt_en cnt_clr cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 cnt10 qs0 qs1 qe0 qe1 jarlo_calcnt
.ends jarlo_core
