* jarlo_cp: en low, current into vcp (leakage) with up held high, then dn held high.
@HEADER@
.include @NET_CP@
vdd vdd 0 {vdd}
vup up 0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
vupb upb 0 pwl(0 0 20n 0 20.02n {vdd})
vdn dn 0 pwl(0 0 20n 0 20.02n {vdd})
vdnb dnb 0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
ven en 0 0
@TRIM@
vcp vcp 0 0.35
X1 vdd 0 up upb dn dnb en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vcp jarlo_cp
.control
foreach vc @VCLIST@
  alter vcp dc = $vc
  tran 20p 40n
  meas tran iu avg i(vcp) from=10n to=19n
  meas tran id avg i(vcp) from=30n to=39n
  echo "PO $vc $&iu $&id"
end
.endc
.end
