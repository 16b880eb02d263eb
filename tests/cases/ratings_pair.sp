pair
x1 a g1 0 0 sg13_lv_nmos w=1u l=0.13u
x2 b g2 0 0 sg13_lv_nmos w=1u l=0.13u
x3 vdd b1 e1 0 npn13G2
x4 vdd b2 e2 0 npn13G2
.end
