.subckt vco_core vdd vss vddl tp tn cp cn vctrl vbase itail band3 band2 band1 band0

* PAIR
xq1 cp tp tail vss npn13G2 Nx=4 ; 6.4 mA peak, low V_BE spread
xq2 cn tn tail vss npn13G2 Nx=4 ; 6.4 mA peak, low V_BE spread

* CAPACITIVE DIVIDER
xcc1 cp tn cap_cmim w=17.62u l=17.62u ; Cc, k about 2.2 with Cd and varactor
xcc2 cn tp cap_cmim w=17.62u l=17.62u ; Cc, k about 2.2 with Cd and varactor
xcd1 cp vss cap_cmim w=16.93u l=16.93u ; Cd, absorbs the choke susceptance
xcd2 cn vss cap_cmim w=16.93u l=16.93u ; Cd, absorbs the choke susceptance

* TAIL MIRROR
xmd itail itail vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.6u ps=17.2u ; 160 uA at low overdrive
xmt tail itail vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=40 ad=1.16p as=2.32p pd=8.6u ps=17.2u ; x40, saturated at 0.3 V

* VARACTORS
* A thick-oxide pMOS with source, drain and well at vdd and its gate at vctrl
* falls smoothly over the window but flattens below about 0.8 V. A thin-oxide
* nMOS slice with its step near 0.6 V restores the gain there.
xcap1 cp gpp cap_cmim w=28u l=28u ; coupling, about four times the slice
xcap2 cn gpn cap_cmim w=28u l=28u ; coupling, about four times the slice
xmvp1 vdd gpp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=56 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; main slice, single fingers for low gate resistance
xmvp2 vdd gpn vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=56 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; main slice, single fingers for low gate resistance
xrgp1 vctrl gpp vss rppd w=1u l=3.6u ; 1 kohm, gate pole near 110 MHz with the 1.45 pF gate node
xrgp2 vctrl gpn vss rppd w=1u l=3.6u ; 1 kohm, gate pole near 110 MHz with the 1.45 pF gate node

xcan1 cp gnp cap_cmim w=16.3u l=16.3u ; coupling, about five times the slice
xcan2 cn gnn cap_cmim w=16.3u l=16.3u ; coupling, about five times the slice
xmvn1 vt gnp vt vss sg13_lv_nmos w=2u l=0.3u ng=1 m=8 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; low slice
xmvn2 vt gnn vt vss sg13_lv_nmos w=2u l=0.3u ng=1 m=8 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; low slice
xrgn1 vgn gnp vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xrgn2 vgn gnn vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xrt vctrl vt vss rppd w=2u l=3.6u ; 500 ohm, feeds both low slices, so half the gate isolation

* LOW SLICE GATE BIAS
xrv1 vdd vgn vss rppd w=0.5u l=76.8u ; 40 kohm, vgn = 0.6 vdd
xrv2 vgn vss vss rppd w=0.5u l=115.2u ; 60 kohm
xcvn vgn vss cap_cmim w=20u l=20u ; decoupling

* BANK
* Switch gates swing between vss and vddl. A gate at vdd over the grounded
* substrate would overstress the thin oxide, and a thick-oxide switch has several
* times the on-resistance for its off capacitance. An off switch has its nodes
* held near 0.7 V, so the tank swing never pulls them under its gate.
xbi0 bn0 band0 vddl vss sg13g2_inv_1 ; minimum, static code
xbg0 bg0 bn0 vddl vss sg13g2_inv_1 ; minimum, static code
xbt0 bn0 bs0 vss rppd w=0.5u l=48u ; 25 kohm, off bias about 0.7 V
xbb0 bs0 vss vss rppd w=0.5u l=67.2u ; 35 kohm
xbx0 bs0 bx0 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xby0 bs0 by0 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xcx0 tp bx0 cap_cmim w=2.8u l=3.2u ; unit 13 fF
xcy0 tn by0 cap_cmim w=2.8u l=3.2u ; unit 13 fF
xms0 bx0 bg0 by0 vss sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.03p as=3.05p pd=15.2u ps=22.7u ; Q about 33 with the unit

xbi1 bn1 band1 vddl vss sg13g2_inv_1 ; minimum, static code
xbg1 bg1 bn1 vddl vss sg13g2_inv_1 ; minimum, static code
xbt1 bn1 bs1 vss rppd w=0.5u l=48u ; 25 kohm, off bias about 0.7 V
xbb1 bs1 vss vss rppd w=0.5u l=67.2u ; 35 kohm
xbx1 bs1 bx1 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xby1 bs1 by1 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xcx1 tp bx1 cap_cmim w=5.6u l=3.2u ; two units
xcy1 tn by1 cap_cmim w=5.6u l=3.2u ; two units
xms1 bx1 bg1 by1 vss sg13_lv_nmos w=28u l=0.13u ng=8 ad=4.06p as=5.08p pd=30.3u ps=37.9u ; two units

xbi2 bn2 band2 vddl vss sg13g2_inv_1 ; minimum, static code
xbg2 bg2 bn2 vddl vss sg13g2_inv_1 ; minimum, static code
xbt2 bn2 bs2 vss rppd w=0.5u l=48u ; 25 kohm, off bias about 0.7 V
xbb2 bs2 vss vss rppd w=0.5u l=67.2u ; 35 kohm
xbx2 bs2 bx2 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xby2 bs2 by2 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xcx2 tp bx2 cap_cmim w=11.2u l=3.2u ; four units
xcy2 tn by2 cap_cmim w=11.2u l=3.2u ; four units
xms2 bx2 bg2 by2 vss sg13_lv_nmos w=56u l=0.13u ng=16 ad=8.12p as=9.13p pd=60.6u ps=68.2u ; four units

xbi3 bn3 band3 vddl vss sg13g2_inv_1 ; minimum, static code
xbg3 bg3 bn3 vddl vss sg13g2_inv_1 ; minimum, static code
xbt3 bn3 bs3 vss rppd w=0.5u l=48u ; 25 kohm, off bias about 0.7 V
xbb3 bs3 vss vss rppd w=0.5u l=67.2u ; 35 kohm
xbx3 bs3 bx3 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xby3 bs3 by3 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xcx3 tp bx3 cap_cmim w=11u l=6.4u ; eight units, trimmed for the step from code 7
xcy3 tn by3 cap_cmim w=11u l=6.4u ; eight units, trimmed for the step from code 7
xms3 bx3 bg3 by3 vss sg13_lv_nmos w=112u l=0.13u ng=32 ad=16.24p as=17.26p pd=121.3u ps=128.9u ; eight units

.ends vco_core
