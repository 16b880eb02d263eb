.subckt vco vdd vss vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 quiet
xcore vdd vss vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 quiet vco_core
xtank tp tn vbase coil
xfeed cp cn vdd choke
xwells vss xcore.well1p xcore.well1n xcore.well2p xcore.well2n xcore.well3p xcore.well3n
+ xcore.well4p xcore.well4n xcore.well5p xcore.well5n vco_wells
xroutes vss tp tn cp cn vco_routes
.ends vco

* ESTIMATES
* The varactor wells' junction to the substrate, reached by their names inside vco_core. The kit's Magic
* extraction rules give n-well no capacitance (their n-well values are marked to be done), so these stand
* beside the schematic and the extracted core alike: 0.8 fF a finger, which the kit's deep n-well junction
* coefficients (70 aF/um2 and 471 aF/um at 0 V) give within 10 % for slice 1's drawn well (170 um2, 80 um).
.subckt vco_wells vss well1p well1n well2p well2n well3p well3n well4p well4n well5p well5n
cwell1p well1p vss 51f ; estimate, n-well junction, 64 fingers
cwell1n well1n vss 51f ; estimate, n-well junction, 64 fingers
cwell2p well2p vss 33f ; estimate, n-well junction, 41 fingers
cwell2n well2n vss 33f ; estimate, n-well junction, 41 fingers
cwell3p well3p vss 8f ; estimate, n-well junction, 10 fingers
cwell3n well3n vss 8f ; estimate, n-well junction, 10 fingers
cwell4p well4p vss 8f ; estimate, n-well junction, 10 fingers
cwell4n well4n vss 8f ; estimate, n-well junction, 10 fingers
cwell5p well5p vss 8f ; estimate, n-well junction, 10 fingers
cwell5n well5n vss 8f ; estimate, n-well junction, 10 fingers
.ends vco_wells

* WIRE LOAD ESTIMATES
* The routes that leave the drawn core, until they are drawn. The coil sits below the core on the tank axis
* and divq (with the choke's ends) beside its right edge, level with the collector channel, each 20 um
* outside the cell. Capacitance per length is from the kit's Magic rules (nominal, to substrate, area plus
* both edges): 2 um TopMetal2 68.8 aF/um, 1 um Metal3 74.7 aF/um, 0.5 um Metal3 68.7 aF/um.
.subckt vco_routes vss tp tn cp cn
cwtp tp vss 9.6f ; estimate, tp to the coil, 140 um of 2 um TopMetal2 from the tank track down over the bank
cwtn tn vss 9.6f ; estimate, tn to the coil, as tp
cwtpn tp tn 1.6f ; estimate, tp beside tn over 140 um at 17.8 um, TopMetal2 sidewall 11.5 aF/um
cwkp tp vss 1.4f ; estimate, pkdet tap from the coil route, 20 um of 0.5 um Metal3
cwkn tn vss 1.4f ; estimate, pkdet tap, as tp
cwcp cp vss 15.4f ; estimate, cp to divq and the choke, 206 um of 1 um Metal3 along the collector channel
cwcn cn vss 15.4f ; estimate, cn matched to cp
.ends vco_routes
