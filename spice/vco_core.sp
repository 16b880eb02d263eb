.subckt vco_core vdd vss vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0

* PAIR
xq1 cp tp tail vss npn13G2 Nx=4 ; 6.4 mA peak, low V_BE spread
xq2 cn tn tail vss npn13G2 Nx=4 ; 6.4 mA peak, low V_BE spread

* CAPACITIVE DIVIDER
xcc1 cp tn cap_cmim w=17.62u l=17.62u ; Cc, k about 1.9 with Cd and the varactor slices
xcc2 cn tp cap_cmim w=17.62u l=17.62u ; Cc, k about 1.9 with Cd and the varactor slices
xcd1 cp vss cap_cmim w=4u l=4u ; Cd, what the varactor coupling caps leave of it
xcd2 cn vss cap_cmim w=4u l=4u ; Cd, what the varactor coupling caps leave of it

* TAIL MIRROR
* The gate of the x48 copy sits behind a 260 kHz low pass, so the bias core's noise on itail stays
* out of the tail. The base-bias steps of the calibration do not pass through it.
xmd itail itail vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.16p as=2.32p pd=8.6u ps=17.2u ; 160 uA at low overdrive
xrtf itail tailgate vss rppd w=0.5u l=98.2u ; 50 kohm
xctf tailgate vss cap_cmim w=90u l=90u ; 12 pF, pole near 260 kHz
xmt tail tailgate vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=48 ad=1.16p as=2.32p pd=8.6u ps=17.2u ; x48, 7.7 mA at it = 8, saturated at 0.3 V

* VARACTORS
* Five slices of pMOS varactors, each AC-coupled from the collectors. Their gates share
* one node at vctrl, which the two sides hold as a virtual ground, and their wells sit
* on a ladder so that the slices' steps are staggered over the window. A slice's width
* sets its share of K_v and its coupling cap is four times its capacitance.
* Slice 1 makes the top of the window, where its well must sit near 1.8 V, and it keeps its well at
* vdd because no reference can reach that level at 1.71 V. The other slices hang from vwell, the bias
* block's 1.65 V reference, on a ladder whose taps are the levels they had on vdd at typ, so that
* their steps do not move with the supply.
* The upper three slices are thin oxide with wells near vdd. With vctrl at 0 V their
* gates would see the whole well level plus the swing, so a small thick pMOS per side
* pulls the well down to about 1.1 V above vctrl. Over the window it is off wherever
* its slice is in its step.
xrl0 vwell tap1 vss rppd w=0.5u l=6.31u ; 40 kohm ladder, tap1 = 0.919 vwell
xrl1 tap1 tap2 vss rppd w=0.5u l=6.11u ; tap2 = 0.84 vwell
xrl2 tap2 tap3 vss rppd w=0.5u l=9.55u ; tap3 = 0.718 vwell
xrl3 tap3 tap4 vss rppd w=0.5u l=13.44u ; tap4 = 0.545 vwell
xrl4 tap4 vss vss rppd w=0.5u l=42.79u
xct0 vwell vss cap_cmim w=20u l=20u ; decoupling
xct1 tap1 vss cap_cmim w=20u l=20u ; decoupling
xct2 tap2 vss cap_cmim w=20u l=20u ; decoupling
xct3 tap3 vss cap_cmim w=20u l=20u ; decoupling
xct4 tap4 vss cap_cmim w=20u l=20u ; decoupling

xrg1 vctrl gate vss rppd w=1u l=3.6u ; 1 kohm, two in parallel
xrg2 vctrl gate vss rppd w=1u l=3.6u ; 1 kohm, two in parallel
xcg gate vss cap_cmim w=35.4u l=35.4u ; 1.88 pF, port near 3 pF with the slices

* slice 1, step near vdd less 0.5 V, well on vdd
xcv1p cp well1p cap_cmim w=27.72u l=27.72u
xcv1n cn well1n cap_cmim w=27.72u l=27.72u
xrw1p vdd well1p vss rhigh w=0.5u l=73.53u ; 200 kohm
xrw1n vdd well1n vss rhigh w=0.5u l=73.53u ; 200 kohm
xmc1p vss gate well1p vdd sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; well clamp
xmc1n vss gate well1n vdd sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; well clamp
xmv1p well1p gate well1p well1p sg13_lv_pmos w=2u l=0.13u ng=1 m=67 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; top of the window, Q above 20
xmv1n well1n gate well1n well1n sg13_lv_pmos w=2u l=0.13u ng=1 m=67 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; top of the window, Q above 20
cwell1p well1p vss 54f ; estimate, n-well to substrate
cwell1n well1n vss 54f ; estimate, n-well to substrate

* slice 2, tap1
xcv2p cp well2p cap_cmim w=21.95u l=21.95u
xcv2n cn well2n cap_cmim w=21.95u l=21.95u
xrw2p tap1 well2p vss rhigh w=0.5u l=73.53u ; 200 kohm
xrw2n tap1 well2n vss rhigh w=0.5u l=73.53u ; 200 kohm
xmc2p vss gate well2p vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; well clamp
xmc2n vss gate well2n vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; well clamp
xmv2p well2p gate well2p well2p sg13_lv_pmos w=2u l=0.13u ng=1 m=42 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
xmv2n well2n gate well2n well2n sg13_lv_pmos w=2u l=0.13u ng=1 m=42 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
cwell2p well2p vss 34f ; estimate, n-well to substrate
cwell2n well2n vss 34f ; estimate, n-well to substrate

* slice 3, tap2
xcv3p cp well3p cap_cmim w=10.95u l=10.95u
xcv3n cn well3n cap_cmim w=10.95u l=10.95u
xrw3p tap2 well3p vss rhigh w=0.5u l=73.53u ; 200 kohm
xrw3n tap2 well3n vss rhigh w=0.5u l=73.53u ; 200 kohm
xmc3p vss gate well3p vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; well clamp
xmc3n vss gate well3n vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; well clamp
xmv3p well3p gate well3p well3p sg13_lv_pmos w=2u l=0.3u ng=1 m=6 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; L = 0.3 um for a wider step
xmv3n well3n gate well3n well3n sg13_lv_pmos w=2u l=0.3u ng=1 m=6 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; L = 0.3 um for a wider step
cwell3p well3p vss 5f ; estimate, n-well to substrate
cwell3n well3n vss 5f ; estimate, n-well to substrate

* slice 4, tap3
xcv4p cp well4p cap_cmim w=17.89u l=17.89u
xcv4n cn well4n cap_cmim w=17.89u l=17.89u
xrw4p tap3 well4p vss rppd w=0.5u l=96.15u ; 50 kohm
xrw4n tap3 well4n vss rppd w=0.5u l=96.15u ; 50 kohm
xmv4p well4p gate well4p well4p sg13_lv_pmos w=2u l=0.3u ng=1 m=16 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
xmv4n well4n gate well4n well4n sg13_lv_pmos w=2u l=0.3u ng=1 m=16 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
cwell4p well4p vss 13f ; estimate, n-well to substrate
cwell4n well4n vss 13f ; estimate, n-well to substrate

* slice 5, tap4, bottom of the window
xcv5p cp well5p cap_cmim w=15.49u l=15.49u
xcv5n cn well5n cap_cmim w=15.49u l=15.49u
xrw5p tap4 well5p vss rppd w=0.5u l=96.15u ; 50 kohm
xrw5n tap4 well5n vss rppd w=0.5u l=96.15u ; 50 kohm
xmv5p well5p gate well5p well5p sg13_lv_pmos w=2u l=0.3u ng=1 m=12 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
xmv5n well5n gate well5n well5n sg13_lv_pmos w=2u l=0.3u ng=1 m=12 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
cwell5p well5p vss 10f ; estimate, n-well to substrate
cwell5n well5n vss 10f ; estimate, n-well to substrate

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
