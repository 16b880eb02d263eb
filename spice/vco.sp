.subckt vco vdd vss vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0
xcore vdd vss vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 vco_core
xtank tp tn vbase coil
xfeed cp cn vdd choke
.ends vco
