* jarlo_cp: charge per 50 ps up pulse, per 50 ps dn pulse, and per simultaneous pair (the reference spur's source).
@HEADER@
.include @NET_CP@
vdd vdd 0 {vdd}
vup up 0 pwl(0 0 2n 0 2.01n {vdd} 2.06n {vdd} 2.07n 0 10n 0 10.01n {vdd} 10.06n {vdd} 10.07n 0)
vupb upb 0 pwl(0 {vdd} 2n {vdd} 2.01n 0 2.06n 0 2.07n {vdd} 10n {vdd} 10.01n 0 10.06n 0 10.07n {vdd})
vdn dn 0 pwl(0 0 6n 0 6.01n {vdd} 6.06n {vdd} 6.07n 0 10n 0 10.01n {vdd} 10.06n {vdd} 10.07n 0)
vdnb dnb 0 pwl(0 {vdd} 6n {vdd} 6.01n 0 6.06n 0 6.07n {vdd} 10n {vdd} 10.01n 0 10.06n 0 10.07n {vdd})
ven en 0 {vdd}
@TRIM@
vcp vcp 0 0.35
X1 vdd 0 up upb dn dnb en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vcp jarlo_cp
.control
foreach vc @VCLIST@
  alter vcp dc = $vc
  tran 1p 14n
  meas tran i0 avg i(vcp) from=0.5n to=1.9n
  meas tran qu integ i(vcp) from=1.9n to=5.9n
  meas tran qd integ i(vcp) from=5.9n to=9.9n
  meas tran qb integ i(vcp) from=9.9n to=13.9n
  echo "PQ $vc $&i0 $&qu $&qd $&qb"
end
.endc
.end
