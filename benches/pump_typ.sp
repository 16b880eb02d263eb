phase path at typ: refbuf, pfd, cp and lf
.options method=trap

* SUPPLIES, ONE A BLOCK
vddcp vddcp 0 {vdd}
vddlf vddlf 0 {vdd}
vlref vlref 0 {vddl}
vlpfd vlpfd 0 {vddl}
vlcp vlcp 0 {vddl}
vllf vllf 0 {vddl}
vllogic vllogic 0 {vddl}
vbias vbias 0 {vdd}

* REFERENCE
* The square steps from its mean, so the coupling capacitor starts settled.
.param vref=0.8 dref=0.19n off=0 vhold=0.9 tfree=1 clron=1 clroff=1
vrefsq refs 0 pulse(0 {vref} 1n 30p 30p 970p 2n)
vrefmean refm refs pwl(0 0 1n 0 1.03n {-vref/2})
rrefsrc refm refin 50
xrefbuf vlref 0 refin ref refbuf
cref ref 0 10f ; estimate, tspc_div8 clock input and route

* FEEDBACK CLOCK
vfbsq fbs 0 pulse(0 {vddl} {1n+dref+off} 30p 30p 970p 2n)
rfbsrc fbs fb 50
cfb fb 0 10f ; estimate, counter input and route on the divider output

* PHASE PATH
vclr clr 0 pwl(0 0 {clron} 0 {clron+30p} {vddl} {clroff} {vddl} {clroff+30p} 0)
xpfd vlpfd 0 ref fb up upb dn dnb clr outwin pfd
cwin outwin 0 5f ; estimate, lock detector input
iref vbias iref 20u
xcp vddcp vlcp 0 up upb dn dnb iref vllogic 0 vllogic vc vi cp
vpre vpre 0 0.9
xlf vddlf vllf 0 vc vi vpre 0 lf

* HOLD AND RELEASE OF VC AND VI
vholdc holdc 0 {vhold}
vholdi holdi 0 {vhold}
vfree free 0 pwl(0 1 {tfree} 1 {tfree+10p} 0)
shc vc holdc free 0 hold
shi vi holdi free 0 hold
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e13)

* REFERENCE BUFFER CHECK
vsine sine 0 dc 0 sin(0 0.2 487.5e6)
rsine sine refchk 50
xrefchk vllogic 0 refchk refchkout refbuf
cchk refchkout 0 15f ; estimate, pfd and tspc_div8 inputs

.control
set noaskquit
let worst = 0

* NET CHARGE WITH VC AND VI HELD, TWO OFFSETS EACH
* The first run also calibrates the refbuf delay, so later offsets are exact at the pfd.
foreach vh 0.4 0.9 1.4
  alterparam vhold = $vh
  alterparam off = 0
  reset
  tran 2p 6n 0 2p
  meas tran tref when v(ref)=0.6 rise=3
  meas tran tfb when v(fb)=0.6 rise=3
  meas tran qc integ i(vholdc) from=4n to=6n
  meas tran qi integ i(vholdi) from=4n to=6n
  let off0 = tfb - tref
  let q0 = qc + qi
  set off0 = $&off0
  set q0 = $&q0
  if $vh = 0.4
    let dref = 0.19n - off0
    set dref = $&dref
    alterparam dref = $dref
  end
  echo "charge_per_cycle_fc_vc_$vh = $&qc"
  echo "charge_per_cycle_fc_vi_$vh = $&qi"
  alterparam off = 50p
  reset
  tran 2p 6n 0 2p
  meas tran tref when v(ref)=0.6 rise=3
  meas tran tfb when v(fb)=0.6 rise=3
  meas tran qc integ i(vholdc) from=4n to=6n
  meas tran qi integ i(vholdi) from=4n to=6n
  meas tran win50 max v(outwin) from=1n to=6n
  let off1 = tfb - tref
  let q1 = qc + qi
  let offa = $off0
  let qa = $q0
  let null = offa - qa * (off1 - offa) / (q1 - qa)
  let nullps = null * 1e12
  echo "phase_offset_ps_$vh = $&nullps"
  echo "outwin_at_50ps_$vh = $&win50"
  if abs(nullps) > worst
    let worst = abs(nullps)
  end
  if $vh = 0.9
    set null09 = $&null
  end
end
echo "static_phase_error_ps = $&worst"

* SIGN, VC AND VI RELEASED AT 2 NS
alterparam vhold = 0.9
alterparam tfree = 2n
foreach of 100p -100p
  alterparam off = $of
  reset
  tran 2p 8n 0 2p
  meas tran vc2 find v(vc) at=2n
  meas tran vc8 find v(vc) at=8n
  meas tran vi2 find v(vi) at=2n
  meas tran vi8 find v(vi) at=8n
  let dvc = (vc8 - vc2) * 1e3
  let dvi = (vi8 - vi2) * 1e3
  echo "vc_change_mv_offset_$of = $&dvc"
  echo "vi_change_mv_offset_$of = $&dvi"
end

* LOCK-LIKE RUN AT THE NULL OFFSET, VC AND VI FREE
alterparam off = $null09
reset
tran 2p 12n 0 2p
meas tran wup trig v(up) val=0.6 rise=5 targ v(up) val=0.6 fall=5
meas tran wdn trig v(dn) val=0.6 rise=5 targ v(dn) val=0.6 fall=5
meas tran vcmax max v(vc) from=10n to=12n
meas tran vcmin min v(vc) from=10n to=12n
meas tran vimax max v(vi) from=10n to=12n
meas tran vimin min v(vi) from=10n to=12n
let wupps = wup * 1e12
let wdnps = wdn * 1e12
let ripple = (vcmax - vcmin) * 1e3
let ripplevi = (vimax - vimin) * 1e3
echo "up_width_ps = $&wupps"
echo "dn_width_ps = $&wdnps"
echo "vc_ripple_mv_pp = $&ripple"
echo "vi_ripple_mv_pp = $&ripplevi"
foreach supply vddcp vddlf vlref vlpfd vlcp vllf
  meas tran isup avg i($supply) from=10n to=12n
  let iua = -isup * 1e6
  echo "supply_ua_$supply = $&iua"
end

* REFBUF WITH A 0.4 VPP SINE AT 487.5 MHZ
meas tran tr1 when v(refchkout)=0.6 rise=4
meas tran tf1 when v(refchkout)=0.6 fall=4
meas tran tr2 when v(refchkout)=0.6 rise=5
meas tran omax max v(refchkout) from=6n to=12n
meas tran omin min v(refchkout) from=6n to=12n
let duty = (tf1 - tr1) / (tr2 - tr1) * 100
echo "refbuf_duty_pct = $&duty"
echo "refbuf_out_high_v = $&omax"
echo "refbuf_out_low_v = $&omin"

* OUT-OF-WINDOW FLAG AT 500 PS, CLEARED AT 6 NS
alterparam tfree = 1
alterparam off = 500p
alterparam clron = 6n
alterparam clroff = 7n
reset
tran 2p 8n 0 2p
meas tran winset find v(outwin) at=5.9n
meas tran winclr find v(outwin) at=6.8n
echo "outwin_at_500ps_v = $&winset"
echo "outwin_during_clr_v = $&winclr"
.endc
.end
