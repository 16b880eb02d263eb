.subckt chain vdd vss a d

* INVERTER
xp1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u

* NAND OF B AND E
xp2 c b vdd vdd sg13_lv_pmos w=1u l=0.13u
xp3 c e vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 c b mid vss sg13_lv_nmos w=1u l=0.13u
xn3 mid e vss vss sg13_lv_nmos w=1u l=0.13u

* INVERTER
xp4 d c vdd vdd sg13_lv_pmos w=1u l=0.13u
xn4 d c vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends chain

.subckt divider vdd vss a y
xr1 a y vss rppd w=0.5u l=10u
.ends divider
