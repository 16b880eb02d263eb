* A loop filter of ideal parts with a known answer for the lf bench's deck: R 2 kohm between vc and
* vi, C1 100 pF on vi and C2 1 pF on vc, so the zero lies at 795.8 kHz and the ripple pole at 80.4 MHz.
.subckt lf vdd vddl vss vc vi vpre preset
r1 vc vi 2k
c1 vi vss 100p
c2 vc vss 1p
.ends lf
