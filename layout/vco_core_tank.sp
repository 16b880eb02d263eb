vco_core_tank: oscillation frequency of the VCO core in its coil and choke, centre band, vc 0.9 V
.param vb=1.29 it=8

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
vbd3 band3 0 dc {1.2*floor(band/8)}
vbd2 band2 0 dc {1.2*(floor(band/4) - 2*floor(band/8))}
vbd1 band1 0 dc {1.2*(floor(band/2) - 2*floor(band/4))}
vbd0 band0 0 dc {1.2*(band - 2*floor(band/2))}

xcore vdd 0 vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 vco_core
xtank tp tn vbase coil
xfeed cp cn vdd choke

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
set num_threads=1
save v(tp) v(tn)
tran 0.5p 3.0n 0 1.25p
let vd = v(tp) - v(tn)
meas tran ta when vd=0 rise=1 td=1.5n
meas tran tb when vd=0 rise=21 td=1.5n
meas tran vdpp pp vd from=1.5n to=3.0n
let f = 20/(tb - ta)/1e9
let amp = vdpp/2
echo "f_ghz = $&f"
echo "amp_tank_v = $&amp"
.endc
.end
