cp device ratings at the fast corner moved to 125 C
.options method=trap

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
iref vdd iref 20u

* STEERING INPUTS, UP HELD FROM THE OPERATING POINT, THEN DN ON
vupsrc ups 0 pwl(0 {vddl} 2n {vddl} 2.03n 0)
vupbsrc upbs 0 pwl(0 0 2n 0 2.03n {vddl})
vdnsrc dns 0 pwl(0 0 2n 0 2.03n {vddl})
vdnbsrc dnbs 0 pwl(0 {vddl} 2n {vddl} 2.03n 0)
rup ups up 50
rupb upbs upb 50
rdn dns dn 50
rdnb dnbs dnb 50

* STRONGEST CODE, DISABLED AFTER 4 NS
vicp1 icp1 0 {vddl}
vicp0 icp0 0 {vddl}
ven en 0 pwl(0 {vddl} 4n {vddl} 4.03n 0)

* VC AND VI FORCED TO A RAIL
.param vforce=0
vvc vc 0 {vforce*vdd}
vvi vi 0 {vforce*vdd}

x1 vdd vddl 0 up upb dn dnb iref icp1 icp0 en vc vi cp

.control
define big(a, b) (a + b + abs(a - b)) / 2
define pair(a, b) vecmax(abs(a - b))
define span(d, g, s, b) big(big(big(pair(g, s), pair(g, d)), big(pair(d, s), pair(g, b))), big(pair(d, b), pair(s, b)))
let total = 0
foreach rail 0 1
  alterparam vforce = $rail
  reset
  tran 2p 8n 0 2p
  let worst = 0
  let worst = big(worst, span(v(x1.enb), v(en), v(vddl), 0))
  let worst = big(worst, span(v(x1.icp0b), v(icp0), v(vddl), 0))
  let worst = big(worst, span(v(x1.icp1b), v(icp1), v(vddl), 0))
  let worst = big(worst, span(v(iref), v(iref), 0, 0))
  let worst = big(worst, span(v(iref), v(x1.enb), 0, 0))
  let worst = big(worst, span(v(iref), v(icp0), v(x1.vn0), 0))
  let worst = big(worst, span(v(x1.vn0), v(x1.icp0b), 0, 0))
  let worst = big(worst, span(v(iref), v(icp1), v(x1.vn1), 0))
  let worst = big(worst, span(v(x1.vn1), v(x1.icp1b), 0, 0))
  let worst = big(worst, span(v(x1.bp), v(iref), 0, 0))
  let worst = big(worst, span(v(x1.vcasn), v(x1.enb), 0, 0))
  let worst = big(worst, span(v(x1.tpdn), v(iref), 0, 0))
  let worst = big(worst, span(v(x1.tpdn), v(x1.vn0), 0, 0))
  let worst = big(worst, span(v(x1.tpdn), v(x1.vn1), 0, 0))
  let worst = big(worst, span(v(x1.opdn), v(x1.gdnon), v(x1.tpdn), 0))
  let worst = big(worst, span(v(x1.dpdn), v(x1.gdnoff), v(x1.tpdn), 0))
  let worst = big(worst, span(v(x1.ubs), v(iref), 0, 0))
  let worst = big(worst, span(v(x1.ubs), v(x1.vn0), 0, 0))
  let worst = big(worst, span(v(x1.ubs), v(x1.vn1), 0, 0))
  let worst = big(worst, span(v(x1.bcp), v(iref), 0, 0))
  let worst = big(worst, span(v(x1.opup), v(x1.gupon), v(x1.tpup), v(x1.tpup)))
  let worst = big(worst, span(v(x1.dpup), v(x1.gupoff), v(x1.tpup), v(x1.tpup)))
  let worst = big(worst, span(v(x1.tidn), v(iref), 0, 0))
  let worst = big(worst, span(v(x1.tidn), v(x1.vn0), 0, 0))
  let worst = big(worst, span(v(x1.tidn), v(x1.vn1), 0, 0))
  let worst = big(worst, span(v(x1.oidn), v(x1.gdnon), v(x1.tidn), 0))
  let worst = big(worst, span(v(x1.didn), v(x1.gdnoff), v(x1.tidn), 0))
  let worst = big(worst, span(v(x1.oiup), v(x1.gupon), v(x1.tiup), v(x1.tiup)))
  let worst = big(worst, span(v(x1.diup), v(x1.gupoff), v(x1.tiup), v(x1.tiup)))
  let worst = big(worst, span(v(x1.bdl), v(iref), 0, 0))
  let worst = big(worst, span(v(x1.bdl), v(x1.bdl), v(vdd), v(vdd)))
  let worst = big(worst, span(v(x1.bun), v(x1.bdl), v(vdd), v(vdd)))
  let worst = big(worst, span(v(x1.bun), v(x1.bun), 0, 0))
  let worst = big(worst, span(v(x1.utail), v(x1.bun), 0, 0))
  let worst = big(worst, span(v(x1.guponc), v(up), v(x1.utail), 0))
  let worst = big(worst, span(v(x1.gupoffc), v(upb), v(x1.utail), 0))
  let worst = big(worst, span(v(x1.dtail), v(x1.bdl), v(vdd), v(vdd)))
  let worst = big(worst, span(v(x1.gdnon), v(dnb), v(x1.dtail), v(x1.dtail)))
  let worst = big(worst, span(v(x1.gdnoff), v(dn), v(x1.dtail), v(x1.dtail)))
  let worst = big(worst, span(v(vddl), v(up), v(vddl), v(vddl)))
  let worst = big(worst, span(v(vddl), v(upb), v(vddl), v(vddl)))
  let worst = big(worst, span(0, v(dn), 0, 0))
  let worst = big(worst, span(0, v(dnb), 0, 0))
  let worst = big(worst, span(v(x1.ntail), v(iref), 0, 0))
  echo "lv_mos_max_v_rail_$rail = $&worst"
  let total = big(total, worst)
end
echo "lv_mos_max_v = $&total"
.endc
.end
