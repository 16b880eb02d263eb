vco_core_tank: oscillation frequency, amplitude and local gain of the VCO core in its coil and choke, centre band
* vbcode and it come from the corner's params (signoff/vco_core.toml, written from the operating table).
* Nominal base bias of the DAC, below vdd by 12 units and one more for each code under 15, 5 uA into 4 kohm each.
.param vb={vdd - (27 - vbcode)*5u*4k}

.options method=trap
.csparam tailcode = {it}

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

* SEQUENCER
vqt quiet 0 dc {vddl} ; quiet high, the tail filter in, as in lock

* The vco level of vco.sp written out, its well and route estimates from vco.sp's own subcircuits.
* Signoff refuses a deck that does not instance vco_core itself, so the level cannot be instanced whole.
xcore vdd 0 vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 quiet vco_core
xtank tp tn vbase coil
xfeed cp cn vdd choke
xwells 0 xcore.well1p xcore.well1n xcore.well2p xcore.well2n xcore.well3p xcore.well3n
+ xcore.well4p xcore.well4n xcore.well5p xcore.well5n vco_wells
xroutes 0 tp tn cp cn vco_routes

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
* vc 0.8 and 1.0 V for the local gain, then the row's 0.9 V
alter vct dc = 0.8
tran 0.5p 3.0n 0 1.25p
let vd = v(tp) - v(tn)
meas tran ta when vd=0 rise=1 td=1.5n
meas tran tb when vd=0 rise=21 td=1.5n
let flow = 20/(tb - ta)
set flow = "$&flow"
alter vct dc = 1.0
tran 0.5p 3.0n 0 1.25p
let vd = v(tp) - v(tn)
meas tran ta when vd=0 rise=1 td=1.5n
meas tran tb when vd=0 rise=21 td=1.5n
let fhigh = 20/(tb - ta)
set fhigh = "$&fhigh"
alter vct dc = 0.9
tran 0.5p 3.0n 0 1.25p
let vd = v(tp) - v(tn)
meas tran ta when vd=0 rise=1 td=1.5n
meas tran tb when vd=0 rise=21 td=1.5n
meas tran vdpp pp vd from=1.5n to=3.0n
let f = 20/(tb - ta)/1e9
let amp = vdpp/2
let kv = ($fhigh - $flow)/0.2/1e6
echo "f_ghz = $&f"
echo "amp_tank_v = $&amp"
echo "kv_mhz_per_v = $&kv"
echo "tail_code = $&tailcode"
.endc
.end
