.subckt refbuf vddl vss refin out

* INPUT COUPLING
xcin refin ac cap_cmim w=45u l=45u ; 3 pF, about four times the first stage gate
* A full-swing square with 30 ps edges kicked mid through the first stage's gate-drain capacitance and
* the squaring stage's drain past 1.65 V at fast and 125 C. The series resistor slows the edge at the gates.
xrg ac in vss rppd w=4u l=3.6u ; about 250 ohm

* SELF-BIASED FIRST STAGE
xn1 mid in vss vss sg13_lv_nmos w=32u l=0.39u ng=16 ad=5.44p as=6.12p pd=38.7u ps=43.5u ; large area for low flicker, about 0.45 mA at trip
xp1 mid in vddl vddl sg13_lv_pmos w=80u l=0.39u ng=40 ad=13.6p as=14.3p pd=96.8u ps=101.6u ; ratio sets the trip near mid rail
xrf mid in vss rppd w=0.5u l=60u ; 30 kohm to the trip point, corner well below 487 MHz

* SQUARING STAGE
xn2 sq mid vss vss sg13_lv_nmos w=4u l=0.39u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; same ratio as the first stage keeps the duty
xp2 sq mid vddl vddl sg13_lv_pmos w=10u l=0.39u ng=4 ad=1.7p as=2.55p pd=11.7u ps=17.6u ; same ratio as the first stage keeps the duty

* OUTPUT DRIVERS
x3 drv sq vddl vss sg13g2_inv_1 ; small load on the squaring stage
x4 out drv vddl vss sg13g2_inv_4 ; the two clock buffers and the route
.ends
