* jarlo_caltap + jarlo_lpf: sel steps from 0 to @SEL@ at 1 ns, filter starting at @V0@ V; settling of vc2 and vctrl.
@HEADER@
.include @NET_CT@
.include @NET_LPF@
vdd vdd 0 {vdd}
* sel edges of 100 ps, as from the logic's flops over the core's wiring: with 20 ps ideal edges on both bits at once, trap
* rang on the sel0 inverter's output (ff, sel 3: "Timestep too small" at xt.s0b, in the old cell and in this one; gear or
* 100 ps edges both pass).
vs0 sel0 0 pwl(0 0 1n 0 1.1n @S0@)
vs1 sel1 0 pwl(0 0 1n 0 1.1n @S1@)
XT vdd 0 vcp vc2 sel0 sel1 jarlo_caltap
XF vcp vc2 vctrl 0 jarlo_lpf
* The run starts from the operating point with the filter held at @V0@ (.ic without uic): the tap is off (sel 0) there, as in
* the loop.
.ic v(vcp)=@V0@ v(vc2)=@V0@ v(vctrl)=@V0@
.control
tran 10p 120n
meas tran vfin find v(vc2) at=120n
let st = abs(vfin - @V0@)
let e2 = abs(v(vc2)-vfin)/st
let ec = abs(v(vctrl)-vfin)/st
meas tran t2 when e2=0.01 fall=last
meas tran tc when ec=0.01 fall=last
meas tran pwr avg i(vdd) from=100n to=120n
echo "PS $&vfin $&t2 $&tc $&pwr"
.endc
.end
