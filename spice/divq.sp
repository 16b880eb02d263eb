.subckt divq vdd vss ckp ckn ip in qp qn

* BIAS REFERENCE
xrref vdd bbias vss rppd w=1u l=8.93u ; 2.4 kohm, 0.25 mA from vdd
xrtap bbias ckbias vss rppd w=1u l=2.43u ; 0.68 kohm, buffer bases 0.17 V above the clock gates
xrgap ckbias nbias vss rppd w=1u l=7.47u ; 2 kohm lifts the clock gates 0.5 V above the mirror gate
xmref nbias nbias vss vss sg13_lv_nmos w=10u l=0.2u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u ; one unit of the tail mirrors
xcbb bbias vss cap_cmim w=14u l=14u ; 300 fF holds the buffer bias
xcbias ckbias vss cap_cmim w=14u l=14u ; 300 fF holds the bias against clock feedthrough

* CLOCK BUFFER
* The collectors swing only 0.2 V a side at slow. The buffer steepens the clock at the gates, so
* each clock pair's threshold error moves I against Q by less. Its own offset is a DC term that the
* output coupling capacitors remove.
xcip ckp bp cap_cmim w=7.3u l=7.3u ; 80 fF passes 85 % of the collector swing
xcin ckn bn cap_cmim w=7.3u l=7.3u ; 80 fF passes 85 % of the collector swing
xrbp bp bbias vss rppd w=0.5u l=9.3u ; 5 kohm, corner far below 16 GHz
xrbn bn bbias vss rppd w=0.5u l=9.3u ; 5 kohm, corner far below 16 GHz
xqb1 on bp eb vss npn13G2 Nx=1 ; two units a side, 3 mA each when switched at typ
xqb2 on bp eb vss npn13G2 Nx=1 ; two units a side, 3 mA each when switched at typ
xqb3 op bn eb vss npn13G2 Nx=1 ; two units a side, 3 mA each when switched at typ
xqb4 op bn eb vss npn13G2 Nx=1 ; two units a side, 3 mA each when switched at typ
xmb eb nbias vss vss sg13_lv_nmos w=256u l=0.2u ng=32 ad=48.6p as=51p pd=268u ps=285u ; 25.6 units, the tail current sets the gate slope
xrlp vdd op vss rppd w=3u l=2.48u ; 230 ohm, the largest swing that keeps the collectors near the bases at 125 C
xrln vdd on vss rppd w=3u l=2.48u ; 230 ohm, the largest swing that keeps the collectors near the bases at 125 C
cwop op vss 3f ; estimate, buffer to coupling capacitors
cwon on vss 3f ; estimate

* CLOCK COUPLING
xccp op gp cap_cmim w=10u l=10u ; 150 fF passes 83 % of the buffer swing
xccn on gn cap_cmim w=10u l=10u ; 150 fF passes 83 % of the buffer swing
xrgp gp ckbias vss rppd w=0.5u l=9u ; 5 kohm, corner far below 16 GHz
xrgn gn ckbias vss rppd w=0.5u l=9u ; 5 kohm, corner far below 16 GHz
cwgp gp vss 3f ; estimate, gates of both latches
cwgn gn vss 3f ; estimate

* MASTER LATCH
xrmp vdd ip vss rppd w=4u l=3.1u ; 212 ohm for 0.34 V at 1.6 mA, fast edges into the lane buffers
xrmn vdd in vss rppd w=4u l=3.1u ; 212 ohm for 0.34 V at 1.6 mA, fast edges into the lane buffers
xq1 in qn emt vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq2 ip qp emt vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq3 in ip emh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq4 ip in emh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xm1 emt gp tm vss sg13_lv_nmos w=12u l=0.15u ng=6 ad=2.28p as=2.66p pd=14.3u ps=17.6u ; half the gate load of 24 um, steered by the buffer's swing
xm2 emh gn tm vss sg13_lv_nmos w=12u l=0.15u ng=6 ad=2.28p as=2.66p pd=14.3u ps=17.6u ; half the gate load of 24 um, steered by the buffer's swing
xm3 tm nbias vss vss sg13_lv_nmos w=77u l=0.2u ng=14 ad=14.6p as=16.5p pd=84.2u ps=98u ; 7.7 units for 1.6 mA at low drain voltage

* SLAVE LATCH
xrsp vdd qp vss rppd w=4u l=3.1u ; 212 ohm for 0.34 V at 1.6 mA, fast edges into the lane buffers
xrsn vdd qn vss rppd w=4u l=3.1u ; 212 ohm for 0.34 V at 1.6 mA, fast edges into the lane buffers
xq5 qn ip est vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq6 qp in est vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq7 qn qp esh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xq8 qp qn esh vss npn13G2 Nx=1 ; smallest emitter, 1 mA
xm4 est gn ts vss sg13_lv_nmos w=12u l=0.15u ng=6 ad=2.28p as=2.66p pd=14.3u ps=17.6u ; half the gate load of 24 um, steered by the buffer's swing
xm5 esh gp ts vss sg13_lv_nmos w=12u l=0.15u ng=6 ad=2.28p as=2.66p pd=14.3u ps=17.6u ; half the gate load of 24 um, steered by the buffer's swing
xm6 ts nbias vss vss sg13_lv_nmos w=77u l=0.2u ng=14 ad=14.6p as=16.5p pd=84.2u ps=98u ; 7.7 units for 1.6 mA at low drain voltage

.ends divq
