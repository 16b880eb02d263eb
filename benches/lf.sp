loop filter alone: series resistor, integrating and ripple capacitors at the lock voltage
* The loop's zero and ripple pole, on which the bandwidth and peaking rows rest, read from two AC
* runs at 1 MHz, inside the loop's bandwidth: vi driven with vc held gives 1/R + jwC1, vc driven with
* vi held gives 1/R + jwC2 and, in the held source, the current 1/R through the resistor alone.
* vc and vi sit at 0.9 V, mid-window, with the preset switches off, as in lock.

* SUPPLIES AND PRESET LEVEL
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvpre vpre 0 0.9
vpreset preset 0 0

* VC AND VI HELD, ONE OF THEM DRIVEN
.param drive=0
vvc vc 0 dc 0.9 ac {drive}
vvi vi 0 dc 0.9 ac {1-drive}

x1 vdd vddl 0 vc vi vpre preset lf

.control
alterparam drive = 0
reset
ac lin 1 1e6 1e6
let w = 2 * pi * real(frequency)
let g = real(i(vvc))
let c1 = imag(-i(vvi)) / w
alterparam drive = 1
reset
ac lin 1 1e6 1e6
let w = 2 * pi * real(frequency)
let c2 = imag(-i(vvc)) / w
let r = 1 / ac1.g
let r_kohm = r / 1e3
let c1_pf = ac1.c1 * 1e12
let c2_pf = c2 * 1e12
let zero_khz = 1 / (2 * pi * r * ac1.c1) / 1e3
let pole_mhz = (ac1.c1 + c2) / (2 * pi * r * ac1.c1 * c2) / 1e6
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "zero_khz = $&zero_khz"
echo "pole_mhz = $&pole_mhz"
.endc
.end
