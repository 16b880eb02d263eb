vco_swing: bare VCO amplitude and collector-base forward voltage against the base-bias code
.options method=trap

* SUPPLIES AND BIAS
vsup vdd 0 dc {vdd}
vsupl vddl 0 dc {vddl}
vbs vbs 0 dc 1.14
rbs vbs vbase 10
iit vdd itail dc 160u
vwl vwl 0 dc 1.65 ; the bias block's well reference
rwl vwl vwell 10
vct vctrl 0 dc 0.9

* BAND 7
vbd3 band3 0 dc 0
vbd2 band2 0 dc {vddl}
vbd1 band1 0 dc {vddl}
vbd0 band0 0 dc {vddl}

xvco vdd 0 vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 vco

* LOADS
* divq input through its coupling capacitor, estimate
xlp cp 0 cap_cmim w=3.6u l=3.6u
xln cn 0 cap_cmim w=3.6u l=3.6u
* pkdet input, estimate
xkp tp 0 cap_cmim w=1.8u l=1.8u
xkn tn 0 cap_cmim w=1.8u l=1.8u

* START-UP KICK
ikick 0 tp pulse(0 10m 0 5p 5p 10p 1)

.control
save v(tp) v(tn) v(cp) v(cn) i(vsup)
* vbase at vb = 0, 8, 12 and 15 (bias block at typ), tail at it = 8 and 12
foreach vb 1.14 1.38 1.50 1.59
  foreach it 160u 200u
    alter vbs dc = $vb
    alter iit dc = $it
    tran 1.25p 2.5n 0 1.25p
    let vd = v(tp) - v(tn)
    let vbc = v(tp) - v(cp)
    meas tran t1 when vd=0 rise=20
    meas tran t2 when vd=0 rise=30
    meas tran amp pp vd from=t1 to=t2
    meas tran bc max vbc from=t1 to=t2
    meas tran isup avg i(vsup) from=t1 to=t2
    let ghz = 10/(t2-t1)/1e9
    let peak = amp/2
    let ma = -isup*1000
    echo "swing $vb $it $&ghz $&peak $&bc $&ma"
    destroy all
  end
end
.endc
.end
