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
xrmp vdd ip vss rppd w=4u l=3.1u ; 212 ohm for 0.34 V at 1.6 mA, fast edges into the lane buffers
xrmn vdd in vss rppd w=4u l=3.1u ; 212 ohm for 0.34 V at 1.6 mA, fast edges into the lane buffers
xq1 in qn emt vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq2 ip qp emt vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq3 in ip emh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq4 ip in emh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xm1 emt gp tm vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.32p pd=28.6u ps=35.2u ; steers 1.6 mA within 0.3 V of gate drive
xm2 emh gn tm vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.32p pd=28.6u ps=35.2u ; steers 1.6 mA within 0.3 V of gate drive
xm3 tm nbias vss vss sg13_lv_nmos w=77u l=0.2u ng=14 ad=14.6p as=16.5p pd=84.2u ps=98u ; 7.7 units for 1.6 mA at low drain voltage

* SLAVE LATCH
xrsp vdd qp vss rppd w=4u l=3.1u ; 212 ohm for 0.34 V at 1.6 mA, fast edges into the lane buffers
xrsn vdd qn vss rppd w=4u l=3.1u ; 212 ohm for 0.34 V at 1.6 mA, fast edges into the lane buffers
xq5 qn ip est vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq6 qp in est vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq7 qn qp esh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq8 qp qn esh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xm4 est gn ts vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.32p pd=28.6u ps=35.2u ; steers 1.6 mA within 0.3 V of gate drive
xm5 esh gp ts vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.32p pd=28.6u ps=35.2u ; steers 1.6 mA within 0.3 V of gate drive
xm6 ts nbias vss vss sg13_lv_nmos w=77u l=0.2u ng=14 ad=14.6p as=16.5p pd=84.2u ps=98u ; 7.7 units for 1.6 mA at low drain voltage

.ends divq
