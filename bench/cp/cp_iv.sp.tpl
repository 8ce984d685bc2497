* jarlo_cp: output current against vcp, up and dn separately (code @CODE@, corner @CORNER@).
* The servo holds the dummy at vcp in idle; a 1 ns up pulse, then a 1 ns dn pulse, each averaged over its last 0.6 ns.
@HEADER@
.include @NET_CP@
vdd vdd 0 {vdd}
vup up 0 pwl(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)
vupb upb 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd})
vdn dn 0 pwl(0 0 5n 0 5.02n {vdd} 6n {vdd} 6.02n 0)
vdnb dnb 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 6n 0 6.02n {vdd})
ven en 0 {vdd}
@TRIM@
vcp vcp 0 0.35
X1 vdd 0 up upb dn dnb en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vcp jarlo_cp
.control
foreach vc @VCLIST@
  alter vcp dc = $vc
  tran 2p 6.5n
  meas tran iup avg i(vcp) from=1.4n to=2.0n
  meas tran idn avg i(vcp) from=5.4n to=6.0n
  meas tran pwr avg i(vdd) from=0.2n to=0.9n
  echo "PT $vc $&iup $&idn $&pwr"
  let iup = 0
  let idn = 0
end
.endc
.end
