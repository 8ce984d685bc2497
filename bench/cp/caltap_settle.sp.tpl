* jarlo_caltap + jarlo_lpf: sel steps from 0 to @SEL@ at 1 ns, filter starting at @V0@ V; settling of vc2 and vctrl.
@HEADER@
.include @NET_CT@
.include @NET_LPF@
vdd vdd 0 {vdd}
vs0 sel0 0 pwl(0 0 1n 0 1.02n @S0@)
vs1 sel1 0 pwl(0 0 1n 0 1.02n @S1@)
XT vdd 0 vcp vc2 sel0 sel1 jarlo_caltap
XF vcp vc2 vctrl 0 jarlo_lpf
.ic v(vcp)=@V0@ v(vc2)=@V0@ v(vctrl)=@V0@
.control
tran 10p 120n uic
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
