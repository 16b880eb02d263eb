.subckt cml2cmos vdd vddl vss inp inn out

* INPUT COUPLING
xcc_p inp bp cap_cmim w=4.5u l=4.5u ; 30 fF, light load on the divider
xcc_n inn bn cap_cmim w=4.5u l=4.5u ; 30 fF, light load on the divider
xrb_p bp vbb vss rppd w=0.5u l=11.4u ; 6 kohm bias feed
xrb_n bn vbb vss rppd w=0.5u l=11.4u ; 6 kohm bias feed

* BASE AND TAIL BIAS
xrbt vdd vbb vss rppd w=0.5u l=40u ; 21 kohm
xqbb vbb vbb vbe vss npn13G2 Nx=1 ; tracks the pair Vbe
xrbb vbe vss vss rppd w=0.5u l=16u ; 8 kohm, bases near 1.0 V to limit Vbc
xcbb vbb vss cap_cmim w=8u l=8u ; quiet bias node
xrref vdd nref vss rppd w=0.5u l=80u ; 42 kohm, about 27 uA
xmref nref nref vss vss sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirror unit

* HBT PREAMP
* The CMOS gate needs about 0.9 V of swing to switch at 5.1 GHz at the slow corner, so
* this stage runs 1 V on its collectors and costs more than a plain inverter front end.
xrc_p vdd cp vss rppd w=0.5u l=4.5u ; 2.4 kohm, 1 V swing with 25 ps time constant
xrc_n vdd cn vss rppd w=0.5u l=4.5u ; 2.4 kohm, balances the pair
xqp cn bp et vss npn13G2 Nx=1 ; small, low collector load
xqn cp bn et vss npn13G2 Nx=1 ; small, low collector load
xmtail et nref vss vss sg13_lv_nmos w=10u l=0.3u ng=5 ad=2.05p as=1.91p pd=7.68u ps=6.84u ; 20 times the unit, 0.55 mA at typ

* LEVEL SHIFT TO VDDL
xcc2 cp gp cap_cmim w=6u l=6u ; 54 fF, about 0.9 of the swing reaches the gate
xrf gp xp vss rppd w=0.5u l=80u ; 42 kohm, holds the gate at the trip point
xmp1 xp gp vddl vddl sg13_lv_pmos w=3.2u l=0.13u ng=2 ad=0.608p as=1.09p pd=2.36u ps=3.88u ; self-biased inverter
xmn1 xp gp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; self-biased inverter

* OUTPUT DRIVER
xmp2 out xp vddl vddl sg13_lv_pmos w=4.8u l=0.13u ng=3 ad=1.22p as=1.09p pd=4.72u ps=3.88u ; drives about 9 fF of clock gates
xmn2 out xp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=2.26u ps=3.68u ; drives about 9 fF of clock gates

.ends cml2cmos
