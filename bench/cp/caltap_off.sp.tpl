* jarlo_caltap off (sel = 0): current it draws from vcp and vc2 held at the window's ends; jarlo_cp en low alongside.
@HEADER@
.include @NET_CT@
vdd vdd 0 {vdd}
vs0 sel0 0 0
vs1 sel1 0 0
vcp vcp 0 0.35
vc2 vc2 0 0.35
XT vdd 0 vcp vc2 sel0 sel1 jarlo_caltap
.control
foreach vc @VCLIST@
  alter vcp dc = $vc
  alter vc2 dc = $vc
  op
  let lc = i(vcp)
  let l2 = i(vc2)
  echo "PL $vc $&lc $&l2"
end
.endc
.end
