.subckt vco_core vdd vss vddl tp tn cp cn vctrl vbase itail vwell band3 band2 band1 band0 quiet
* The cell holds only what layout/vco_core.py draws. Every MOS line takes pre_layout=0, because the
* drawn wiring is extracted, and the junction areas of the drawn devices (the kit's PCells share each
* diffusion between two fingers, 0.19 um a side). The n-well junctions of the varactor slices, which the
* kit's extraction rules leave out, are estimated one level up, in vco.sp.

* PAIR
xq1 cp tp tail vss npn13G2 Nx=4 ; 6.4 mA peak, low V_BE spread
xq2 cn tn tail vss npn13G2 Nx=4 ; 6.4 mA peak, low V_BE spread

* CAPACITIVE DIVIDER
xcc1 cp tn cap_cmim w=17.62u l=17.62u ; Cc, k about 1.9 with Cd and the varactor slices
xcc2 cn tp cap_cmim w=17.62u l=17.62u ; Cc, k about 1.9 with Cd and the varactor slices
xcd1 cp vss cap_cmim w=4u l=4u ; Cd, what the varactor coupling caps leave of it
xcd2 cn vss cap_cmim w=4u l=4u ; Cd, what the varactor coupling caps leave of it

* TAIL MIRROR
* The gate of the x48 copy sits behind a low pass near 25 kHz, so that neither the bias core's noise on
* itail nor the filter resistor's own noise reaches the tail in the loop's band. The base-bias steps of the
* calibration do not pass through it. Its time constant is 6 to 8 us, so a switch shorts the resistor while
* quiet is low (preset, band search, calibration, fault and the 63 cycles after each base-bias write or
* code move), and the tail then follows itail within 1 us.
* The x48 copy's gate current (0.2 to 1.1 nA) drops 0.2 to 0.55 mV across the resistor, so the tail current
* falls by 0.1 to 0.5 % over some tens of us after quiet goes high.
xmd itail itail vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u pre_layout=0 ; 160 uA at low overdrive
xrtf1 itail filter1 vss rhigh w=0.5u l=36u ; five in series, 510 kohm at fast, each under the cap's height
xrtf2 filter1 filter2 vss rhigh w=0.5u l=36u
xrtf3 filter2 filter3 vss rhigh w=0.5u l=36u
xrtf4 filter3 filter4 vss rhigh w=0.5u l=36u
xrtf5 filter4 tailgate vss rhigh w=0.5u l=36u
xctf tailgate vss cap_cmim w=90u l=90u ; 12 pF, pole 20 to 29 kHz
xmb itail bypass tailgate vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u pre_layout=0 ; bypass, 4.8 kohm at vddl 1.08 V with both ends at 0.6 V, moves tailgate about 0.5 mV as it opens at fast
xib bypass quiet vddl vss sg13g2_inv_1 ; minimum, as the bank drivers
xmt tail tailgate vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=48 ad=1.52p as=1.62p pd=8.76u ps=9.48u pre_layout=0 ; x48, 7.7 mA at it = 8, saturated at 0.3 V

* VARACTORS
* Five slices of pMOS varactors, each AC-coupled from the collectors. Their gates share
* one node at vctrl, which the two sides hold as a virtual ground, and their wells sit
* on a ladder so that the slices' steps are staggered over the window. A slice's width
* sets its share of K_v.
* Every well feed and clamp bulk hangs from vwell, the bias block's 1.65 V reference, or a tap of its
* ladder, and never from vdd, so the slices' steps do not move with the supply.
* Slices 1 and 2 share vwell and make the top of the window, where no well can sit higher, so the
* tail of their step past 1.3 V sets the K_v span. Their coupling caps are about 13 times their
* capacitance, against about 4 for the lower slices, because the wider well swing stretches their
* step up to 1.4 V. Slices 3 to 5 sit low enough that their steps stay clear of 1.1 to 1.3 V, where
* the top slices peak.
* The upper three slices are thin oxide with wells near vdd. With vctrl at 0 V their
* gates would see the whole well level plus the swing, so a small thick pMOS per side
* pulls the well down to about 1.1 V above vctrl. Over the window it is off wherever
* its slice is in its step.
* tap1 feeds no slice; it stays as a spare level between vwell and tap2.
xrl0 vwell tap1 vss rppd w=0.5u l=6.31u ; 40 kohm ladder, tap1 = 0.919 vwell
xrl1 tap1 tap2 vss rppd w=0.5u l=10.5u ; tap2 = 0.785 vwell
xrl2 tap2 tap3 vss rppd w=0.5u l=9.0u ; tap3 = 0.670 vwell
xrl3 tap3 tap4 vss rppd w=0.5u l=10.94u ; tap4 = 0.530 vwell
xrl4 tap4 vss vss rppd w=0.5u l=41.45u
xct0 vwell vss cap_cmim w=20u l=20u ; decoupling
xct1 tap1 vss cap_cmim w=20u l=20u ; decoupling
xct2 tap2 vss cap_cmim w=20u l=20u ; decoupling
xct3 tap3 vss cap_cmim w=20u l=20u ; decoupling
xct4 tap4 vss cap_cmim w=20u l=20u ; decoupling

xrg1 vctrl gate vss rppd w=1u l=3.6u ; 1 kohm, two in parallel
xrg2 vctrl gate vss rppd w=1u l=3.6u ; 1 kohm, two in parallel
xcg gate vss cap_cmim w=35.4u l=35.4u ; 1.88 pF, port near 3 pF with the slices

* slice 1, well on vwell
xcv1p cp well1p cap_cmim w=40.49u l=40.49u ; 13 times the slice, for the well swing
xcv1n cn well1n cap_cmim w=40.49u l=40.49u ; 13 times the slice, for the well swing
xrw1p vwell well1p vss rhigh w=0.5u l=73.53u ; 200 kohm
xrw1n vwell well1n vss rhigh w=0.5u l=73.53u ; 200 kohm
xmc1p vss gate well1p vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0 ; well clamp
xmc1n vss gate well1n vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0 ; well clamp
xmv1p well1p gate well1p well1p sg13_lv_pmos w=2u l=0.13u ng=1 m=64 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0 ; L = 0.13 um, the longest C-V tail toward 1.4 V, Q above 20
xmv1n well1n gate well1n well1n sg13_lv_pmos w=2u l=0.13u ng=1 m=64 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0 ; L = 0.13 um, the longest C-V tail toward 1.4 V, Q above 20

* slice 2, well on vwell
xcv2p cp well2p cap_cmim w=32.24u l=32.24u ; 13 times the slice, for the well swing
xcv2n cn well2n cap_cmim w=32.24u l=32.24u ; 13 times the slice, for the well swing
xrw2p vwell well2p vss rhigh w=0.5u l=73.53u ; 200 kohm
xrw2n vwell well2n vss rhigh w=0.5u l=73.53u ; 200 kohm
xmc2p vss gate well2p vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0 ; well clamp
xmc2n vss gate well2n vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0 ; well clamp
xmv2p well2p gate well2p well2p sg13_lv_pmos w=2u l=0.13u ng=1 m=41 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0
xmv2n well2n gate well2n well2n sg13_lv_pmos w=2u l=0.13u ng=1 m=41 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0

* slice 3, tap2
xcv3p cp well3p cap_cmim w=14.14u l=14.14u
xcv3n cn well3n cap_cmim w=14.14u l=14.14u
xrw3p tap2 well3p vss rhigh w=0.5u l=73.53u ; 200 kohm
xrw3n tap2 well3n vss rhigh w=0.5u l=73.53u ; 200 kohm
xmc3p vss gate well3p vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0 ; well clamp
xmc3n vss gate well3n vwell sg13_hv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0 ; well clamp
xmv3p well3p gate well3p well3p sg13_lv_pmos w=2u l=0.3u ng=1 m=10 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0 ; L = 0.3 um, five times the C step of a 0.13 um finger
xmv3n well3n gate well3n well3n sg13_lv_pmos w=2u l=0.3u ng=1 m=10 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0 ; L = 0.3 um, five times the C step of a 0.13 um finger

* slice 4, tap3
xcv4p cp well4p cap_cmim w=14.14u l=14.14u
xcv4n cn well4n cap_cmim w=14.14u l=14.14u
xrw4p tap3 well4p vss rppd w=0.5u l=96.15u ; 50 kohm
xrw4n tap3 well4n vss rppd w=0.5u l=96.15u ; 50 kohm
xmv4p well4p gate well4p well4p sg13_lv_pmos w=2u l=0.3u ng=1 m=10 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0
xmv4n well4n gate well4n well4n sg13_lv_pmos w=2u l=0.3u ng=1 m=10 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0

* slice 5, tap4, bottom of the window
xcv5p cp well5p cap_cmim w=14.14u l=14.14u
xcv5n cn well5n cap_cmim w=14.14u l=14.14u
xrw5p tap4 well5p vss rppd w=0.5u l=96.15u ; 50 kohm
xrw5n tap4 well5n vss rppd w=0.5u l=96.15u ; 50 kohm
xmv5p well5p gate well5p well5p sg13_lv_pmos w=2u l=0.3u ng=1 m=10 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0
xmv5n well5n gate well5n well5n sg13_lv_pmos w=2u l=0.3u ng=1 m=10 rfmode=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u pre_layout=0

* BANK
* Switch gates swing between vss and vddl. A gate at vdd over the grounded
* substrate would overstress the thin oxide, and a thick-oxide switch has several
* times the on-resistance for its off capacitance. An off switch has its nodes
* held near 0.7 V, so the tank swing never pulls them under its gate.
* The units (17 fF) and switches are 30 % larger than in the first bank: the drawn core's fixed wiring
* capacitance narrowed the ratio of the tuning range, which must reach 16.4 GHz at slow, 125 C and 15.6 GHz
* at fast, -40 C (doc/blocks/vco.md, Band bank).
xbi0 bn0 band0 vddl vss sg13g2_inv_1 ; minimum, static code
xbg0 bg0 bn0 vddl vss sg13g2_inv_1 ; minimum, static code
xbt0 bn0 bs0 vss rppd w=0.5u l=48u ; 25 kohm, off bias about 0.7 V
xbb0 bs0 vss vss rppd w=0.5u l=67.2u ; 35 kohm
xbx0 bs0 bx0 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xby0 bs0 by0 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xcx0 tp bx0 cap_cmim w=3.64u l=3.2u ; unit 17 fF
xcy0 tn by0 cap_cmim w=3.64u l=3.2u ; unit 17 fF
xms0 bx0 bg0 by0 vss sg13_lv_nmos w=18.2u l=0.13u ng=4 ad=4.823p as=3.458p pd=29.42u ps=19.72u pre_layout=0 ; Q about 33 with the unit

xbi1 bn1 band1 vddl vss sg13g2_inv_1 ; minimum, static code
xbg1 bg1 bn1 vddl vss sg13g2_inv_1 ; minimum, static code
xbt1 bn1 bs1 vss rppd w=0.5u l=48u ; 25 kohm, off bias about 0.7 V
xbb1 bs1 vss vss rppd w=0.5u l=67.2u ; 35 kohm
xbx1 bs1 bx1 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xby1 bs1 by1 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xcx1 tp bx1 cap_cmim w=7.28u l=3.2u ; two units
xcy1 tn by1 cap_cmim w=7.28u l=3.2u ; two units
xms1 bx1 bg1 by1 vss sg13_lv_nmos w=36.4u l=0.13u ng=8 ad=8.281p as=6.916p pd=49.14u ps=39.44u pre_layout=0 ; two units

xbi2 bn2 band2 vddl vss sg13g2_inv_1 ; minimum, static code
xbg2 bg2 bn2 vddl vss sg13g2_inv_1 ; minimum, static code
xbt2 bn2 bs2 vss rppd w=0.5u l=48u ; 25 kohm, off bias about 0.7 V
xbb2 bs2 vss vss rppd w=0.5u l=67.2u ; 35 kohm
xbx2 bs2 bx2 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xby2 bs2 by2 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xcx2 tp bx2 cap_cmim w=14.56u l=3.2u ; four units
xcy2 tn by2 cap_cmim w=14.56u l=3.2u ; four units
xms2 bx2 bg2 by2 vss sg13_lv_nmos w=72.8u l=0.13u ng=16 ad=15.197p as=13.832p pd=88.58u ps=78.88u pre_layout=0 ; four units

xbi3 bn3 band3 vddl vss sg13g2_inv_1 ; minimum, static code
xbg3 bg3 bn3 vddl vss sg13g2_inv_1 ; minimum, static code
xbt3 bn3 bs3 vss rppd w=0.5u l=48u ; 25 kohm, off bias about 0.7 V
xbb3 bs3 vss vss rppd w=0.5u l=67.2u ; 35 kohm
xbx3 bs3 bx3 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xby3 bs3 by3 vss rppd w=0.5u l=38.3u ; 20 kohm isolation
xcx3 tp bx3 cap_cmim w=14.3u l=6.4u ; eight units, trimmed for the step from code 7
xcy3 tn by3 cap_cmim w=14.3u l=6.4u ; eight units, trimmed for the step from code 7
xms3 bx3 bg3 by3 vss sg13_lv_nmos w=145.6u l=0.13u ng=32 ad=29.029p as=27.664p pd=167.46u ps=157.76u pre_layout=0 ; eight units

.ends vco_core
