* The ideal loop filter of lf_ideal.sp with C1 and C2 swapped: C1 1 pF on vi and C2 100 pF on vc.
.subckt lf vdd vddl vss vc vi vpre preset
r1 vc vi 2k
c1 vi vss 1p
c2 vc vss 100p
.ends lf
