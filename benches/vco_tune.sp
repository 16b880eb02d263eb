vco_tune: band and control-voltage tuning of the LiT VCO
.param vb={vdd-0.38} it=5

.options method=trap

* SUPPLIES AND BIAS
vsup vdd 0 dc {vdd}
vsupl vddl 0 dc {vddl}
vbs vbs 0 dc {vb}
rbs vbs vbase 10
iit vdd itail dc {80u+10u*it}
vwl vwl 0 dc 1.65 ; the bias block's well reference
rwl vwl vwell 10
vct vcs 0 dc 0.9
rct vcs vctrl 1k

* BAND CODE
vbd3 band3 0 dc 0
vbd2 band2 0 dc 0
vbd1 band1 0 dc 0
vbd0 band0 0 dc 0

vqt quiet 0 dc {vddl} ; quiet high, the VCO's tail filter in, as in lock
xvco vdd 0 vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 quiet vco

* LOADS
* divq input through its coupling capacitor, estimate
xlp cp 0 cap_cmim w=3.6u l=3.6u
xln cn 0 cap_cmim w=3.6u l=3.6u
* pkdet input, estimate
xkp tp 0 cap_cmim w=1.8u l=1.8u
xkn tn 0 cap_cmim w=1.8u l=1.8u

* START-UP KICK
.ic v(tp)={vb+0.01} v(tn)={vb-0.01}

.control
save v(tp) v(tn) v(cp) v(cn) v(xvco.xcore.tail) i(vsup) i(vsupl)
foreach code 0 5 6 7 8 15
  let c = $code
  let b3 = 1.2*floor(c/8)
  let b2 = 1.2*(floor(c/4) - 2*floor(c/8))
  let b1 = 1.2*(floor(c/2) - 2*floor(c/4))
  let b0 = 1.2*(c - 2*floor(c/2))
  alter vbd3 dc = $&b3
  alter vbd2 dc = $&b2
  alter vbd1 dc = $&b1
  alter vbd0 dc = $&b0
  foreach vl 04 09 14
    let vc = $vl/10
    alter vct dc = $&vc
    tran 0.5p 3.8n 0 1.25p
    let vd = v(tp) - v(tn)
    let vk = v(cp) - v(cn)
    meas tran ta when vd=0 rise=1 td=1.5n
    meas tran tb when vd=0 rise=31 td=1.5n
    meas tran vdpp pp vd from=2.6n to=3.6n
    meas tran vkpp pp vk from=2.6n to=3.6n
    meas tran isup avg i(vsup) from=2.6n to=3.6n
    meas tran isupl avg i(vsupl) from=2.6n to=3.6n
    meas tran vcm avg v(cp) from=2.6n to=3.6n
    meas tran vem avg v(xvco.xcore.tail) from=2.6n to=3.6n
    let fg = floor(30/(tb - ta)/1e6 + 0.5)/1000
    set f{$vl} = $&fg
    let amp = floor(vdpp*500 + 0.5)/1000
    let ampk = floor(vkpp*500 + 0.5)/1000
    let ratio = floor(vdpp/vkpp*100 + 0.5)/100
    let idd = floor(-isup*1e5 + 0.5)/100
    let iddl = floor(-isupl*1e8 + 0.5)/100
    let vce = floor((vcm - vem)*1000 + 0.5)/1000
    echo "f_b{$code}_v{$vl} = $&fg"
    echo "amp_tank_b{$code}_v{$vl} = $&amp"
    echo "amp_coll_b{$code}_v{$vl} = $&ampk"
    echo "k_b{$code}_v{$vl} = $&ratio"
    echo "idd_ma_b{$code}_v{$vl} = $&idd"
    echo "iddl_ua_b{$code}_v{$vl} = $&iddl"
    echo "vce_mean_b{$code}_v{$vl} = $&vce"
    destroy all
  end
  let kv_lo = floor(($f09 - $f04)*2000 + 0.5)
  let kv_hi = floor(($f14 - $f09)*2000 + 0.5)
  let kv = floor(($f14 - $f04)*1000 + 0.5)
  echo "kv_b{$code}_mhz_v = $&kv"
  echo "kv_lo_b{$code}_mhz_v = $&kv_lo"
  echo "kv_hi_b{$code}_mhz_v = $&kv_hi"
  set g{$code}a = $f04
  set g{$code}b = $f09
  set g{$code}c = $f14
end

* BANDS
let step_mhz = floor(($g0b - $g15b)*1000/15 + 0.5)
let step78_mhz = floor(($g7b - $g8b)*1000 + 0.5)
let overlap78_mhz = floor(($g8c - $g7a)*1000 + 0.5)
let f_low = $g15a
let f_high = $g0c
echo "band_step_mhz = $&step_mhz"
echo "band_step_7_8_mhz = $&step78_mhz"
echo "overlap_7_8_mhz = $&overlap78_mhz"
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
rusage
.endc
.end
