.subckt divq vdd vss ckp ckn ip in qp qn

* BIAS REFERENCE
xrref vdd ckbias vss rppd w=1u l=12.1u ; sets 0.25 mA from vdd
xrgap ckbias nbias vss rppd w=1u l=7.47u ; lifts clock gates above the mirror gate
xmref nbias nbias vss vss sg13_lv_nmos w=10u l=0.2u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; one unit of the tail mirror
xcbias ckbias vss cap_cmim w=14u l=14u ; 300 fF holds the bias against clock feedthrough

* CLOCK COUPLING
xccp ckp gp cap_cmim w=13u l=13u ; 250 fF passes 86 % of the collector swing
xccn ckn gn cap_cmim w=13u l=13u ; 250 fF passes 86 % of the collector swing
xrgp gp ckbias vss rppd w=0.5u l=9u ; 5 kohm, corner far below 16 GHz
xrgn gn ckbias vss rppd w=0.5u l=9u ; 5 kohm, corner far below 16 GHz

* MASTER LATCH
xrmp vdd ip vss rppd w=4u l=4.97u ; 340 ohm for 0.34 V at 1 mA, free-running near 13 GHz
xrmn vdd in vss rppd w=4u l=4.97u ; 340 ohm for 0.34 V at 1 mA, free-running near 13 GHz
xq1 in qn emt vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq2 ip qp emt vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq3 in ip emh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq4 ip in emh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xm1 emt gp tm vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u ; steers 1 mA within 0.3 V of gate drive
xm2 emh gn tm vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u ; steers 1 mA within 0.3 V of gate drive
xm3 tm nbias vss vss sg13_lv_nmos w=48u l=0.2u ng=12 ad=9.12p as=10.3p pd=52.6u ps=61.2u ; 4.8 units for 1 mA at low drain voltage

* SLAVE LATCH
xrsp vdd qp vss rppd w=4u l=4.97u ; 340 ohm for 0.34 V at 1 mA, free-running near 13 GHz
xrsn vdd qn vss rppd w=4u l=4.97u ; 340 ohm for 0.34 V at 1 mA, free-running near 13 GHz
xq5 qn ip est vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq6 qp in est vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq7 qn qp esh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq8 qp qn esh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xm4 est gn ts vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u ; steers 1 mA within 0.3 V of gate drive
xm5 esh gp ts vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u ; steers 1 mA within 0.3 V of gate drive
xm6 ts nbias vss vss sg13_lv_nmos w=48u l=0.2u ng=12 ad=9.12p as=10.3p pd=52.6u ps=61.2u ; 4.8 units for 1 mA at low drain voltage

.ends divq
