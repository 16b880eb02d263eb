vco_port: control-port admittance of the LiT VCO at its operating point
.param vb={vdd-0.38} it=5 band=7 vctl=0.9

* SUPPLIES AND BIAS
vsup vdd 0 dc {vdd}
vsupl vddl 0 dc {vddl}
vbs vbs 0 dc {vb}
rbs vbs vbase 10
iit vdd itail dc {80u+10u*it}
vwl vwl 0 dc 1.65 ; the bias block's well reference
rwl vwl vwell 10
vct vctrl 0 dc {vctl} ac 1

* BAND CODE
vbd3 band3 0 dc {1.2*floor(band/8)}
vbd2 band2 0 dc {1.2*(floor(band/4) - 2*floor(band/8))}
vbd1 band1 0 dc {1.2*(floor(band/2) - 2*floor(band/4))}
vbd0 band0 0 dc {1.2*(band - 2*floor(band/2))}

vqt quiet 0 dc {vddl} ; quiet high, the VCO's tail filter in, as in lock
xvco vdd 0 vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 quiet vco

* LOADS
* divq input through its coupling capacitor, estimate
xlp cp 0 cap_cmim w=3.6u l=3.6u
xln cn 0 cap_cmim w=3.6u l=3.6u
* pkdet input, estimate
xkp tp 0 cap_cmim w=1.8u l=1.8u
xkn tn 0 cap_cmim w=1.8u l=1.8u

.control
op
ac dec 20 100k 10g
let yport = -i(vct)
let cport = imag(yport) / (2 * pi * frequency)
let rport = real(1 / yport)
meas ac c1m find cport at=1e6
meas ac rgate find rport at=10e6
let chalf = c1m / 2
meas ac fpole when cport=chalf
let cpf = c1m * 1e12
echo "port_c_pf = $&cpf"
echo "port_pole_hz = $&fpole"
echo "port_r_ohm = $&rgate"
.endc
.end
