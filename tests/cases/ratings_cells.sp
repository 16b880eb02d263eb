* cells for ratings_small.sp
.subckt inner a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ; thin nMOS
xp y a vdd
+ vdd sg13_lv_pmos w=2u l=0.13u ; thin pMOS on a continued line
.ends inner

.subckt stage vdd vss in out mid
xinv in n1 vdd vss inner
xhv out n1 mid vss sg13_hv_nmos w=1u l=0.5u
xhp mid n1 vdd vdd sg13_hv_pmos w=1u l=0.5u
xq vdd mid tail vss npn13G2 Nx=4
xr tail vss vss rppd w=0.5u l=10u
r1 n1 vss 1meg
.ends stage
