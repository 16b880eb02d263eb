.subckt counter vddl vss fb ref start clr q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok

* TSPC FLIP-FLOP
* qb takes the complement of d on the rising edge of ck. Clear devices are
* added per instance, on qb where the clock idles low and on n2 where it idles high.
.subckt tspc ck d qb n2 vdd vss
xp1 a d vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; min size at 500 MHz
xp2 n1 ck a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xp1 in the stack
xn3 n1 d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min width
xp4 n2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharge
xn5 n2 n1 b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two-high stack
xn6 b ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two-high stack
xp7 qb n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the next stage
xn8 qb ck c vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two-high stack
xn9 c n2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two-high stack
.ends

* STATIC TOGGLE FLIP-FLOP
* q toggles on the rising edge of ck. rst clears the master only, so ck must be
* high while rst is high.
.subckt tff ck ckb q qb rst vdd vss
xtm1 q ckb m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides keeper
xtm2 q ck m vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; overrides keeper
xnr1 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset nor
xnr2 mb rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset nor
xpr1 e m vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair
xpr2 mb rst e vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair
xkm1 m mb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xkm2 m mb vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xts1 mb ck s vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides keeper
xts2 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; overrides keeper
xns qb s vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; min size
xps qb s vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; min size
xks1 s qb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xks2 s qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xnq q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; toggle inversion
xpq q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; toggle inversion
.ends

* CLOCK AND CLEAR PHASES
xirefb refb ref vddl vss sg13g2_inv_1
xifbb fbb fb vddl vss sg13g2_inv_1
xiclrb clrb clr vddl vss sg13g2_inv_1

* START SYNCHRONISER AND RUN LATCH
xsync1 ref start startb1 nsync1 vddl vss tspc
xsync2 ref startb1 started nsync2 vddl vss tspc
xrun1 run runb clr vddl vss sg13g2_nor2_1
xrun2 runb run started vddl vss sg13g2_nor2_1

* REFERENCE CLOCK GATE
* The latch is open while ref is low, so only whole ref pulses reach the counter.
xenref enref runb stop vddl vss sg13g2_nor2_1
xgrn enref refb lref vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides keeper
xgrp enref ref lref vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; overrides keeper
xgri lrefb lref vddl vss sg13g2_inv_1
xgrkn lref lrefb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xgrkp lref lrefb vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xgref gref refb lrefb vddl vss sg13g2_nor2_1

* WINDOW COUNTER
* Cleared to 1, so w9 rises after the 511th gated edge and is sampled on the
* 512th ref edge. Stages w5 to w9 are static toggle flip-flops, because their
* clocks rest for 54 ns or more and a resting TSPC node flips 366 ns after its
* last edge at fast and 125 C. With the logic's clear and start, w0 to w4 rest
* for at most about 40 ns.
xw0 gref wb0 wb0 wn0 vddl vss tspc
xw1 wb0 wb1 wb1 wn1 vddl vss tspc
xw2 wb1 wb2 wb2 wn2 vddl vss tspc
xw3 wb2 wb3 wb3 wn3 vddl vss tspc
xw4 wb3 wb4 wb4 wn4 vddl vss tspc
xwr0 wb0 clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; presets w0 with clock low
xwr1 wb1 clrb vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears w1 with clock low
xwr2 wn2 clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears w2 with clock high
xwr3 wn3 clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears w3 with clock high
xwr4 wn4 clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears w4 with clock high
xiw4 w4 wb4 vddl vss sg13g2_inv_1
xw5 wb4 w4 w5 wb5 clr vddl vss tff
xw6 wb5 w5 w6 wb6 clr vddl vss tff
xw7 wb6 w6 w7 wb7 clr vddl vss tff
xw8 wb7 w7 w8 wb8 clr vddl vss tff
xw9 wb8 w8 w9 wb9 clr vddl vss tff
xstop1 stop wb9 stopn vddl vss sg13g2_nand2_1
xstop2 stopn stop clrb vddl vss sg13g2_nand2_1

* WINDOW AND DONE
* win changes on falling ref edges, half a period away from the edges of a locked fb.
xstopd ref stop stopb nstop vddl vss tspc
xwind dwin run stopb vddl vss sg13g2_nand2_1
xwin refb dwin win nwin vddl vss tspc
xdoned ddone stopb win vddl vss sg13g2_nor2_1
xdone refb ddone doneb ndone vddl vss tspc
xidone done doneb vddl vss sg13g2_inv_1

* FEEDBACK CLOCK GATE
xgfn win fbb lfb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides keeper
xgfp win fb lfb vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; overrides keeper
xgfi lfbb lfb vddl vss sg13g2_inv_1
xgfkn lfb lfbb vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xgfkp lfb lfbb vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xgfb gfb fbb lfbb vddl vss sg13g2_nor2_1

* FEEDBACK COUNTER, TSPC STAGES
xq0 gfb qb0 qb0 qn0 vddl vss tspc
xq1 qb0 qb1 qb1 qn1 vddl vss tspc
xq2 qb1 qb2 qb2 qn2 vddl vss tspc
xqr0 qb0 clrb vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears q0 with clock low
xqr1 qn1 clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears q1 with clock high
xqr2 qn2 clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears q2 with clock high

* READOUT LATCHES
* The TSPC nodes leak within microseconds at 125 C, so their bits are latched
* when done rises and the static stages stop seeing their clock.
xl0n qb0 doneb l0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides keeper
xl0p qb0 done l0 vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; overrides keeper
xl0i q0 l0 vddl vss sg13g2_inv_1
xl0kn l0 q0 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xl0kp l0 q0 vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xl1n qb1 doneb l1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides keeper
xl1p qb1 done l1 vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; overrides keeper
xl1i q1 l1 vddl vss sg13g2_inv_1
xl1kn l1 q1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xl1kp l1 q1 vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xl2n qb2 doneb l2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides keeper
xl2p qb2 done l2 vddl sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; overrides keeper
xl2i q2 l2 vddl vss sg13g2_inv_1
xl2kn l2 q2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper
xl2kp l2 q2 vddl vddl sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper

* FEEDBACK COUNTER, STATIC STAGES
* clr must outlast the fall of done, because q3 clears only while its clock is high.
xck3 ck3 q2 done vddl vss sg13g2_nor2_1
xick3 ck3b ck3 vddl vss sg13g2_inv_1
xq3 ck3 ck3b q3 qb3 clr vddl vss tff
xq4 qb3 q3 q4 qb4 clr vddl vss tff
xq5 qb4 q4 q5 qb5 clr vddl vss tff
xq6 qb5 q5 q6 qb6 clr vddl vss tff
xq7 qb6 q6 q7 qb7 clr vddl vss tff
xq8 qb7 q7 q8 qb8 clr vddl vss tff
xq9 qb8 q8 q9 qb9 clr vddl vss tff

* REFERENCE MONITOR
* ref is halved on its falling edge and sampled by fb. Every rising edge of the
* sampled copy clears a counter of fb cycles, and 16 fb cycles without one drop refok.
xtog refb ref tog togb vss vddl vss tff
xms1 fb tog togs1b nms1 vddl vss tspc
xms2 fb togs1b togs2 nms2 vddl vss tspc
xedge edge togs1b togs2 vddl vss sg13g2_nor2_1
xiedge edgeb edge vddl vss sg13g2_inv_1
xc0 fb cb0 cb0 cn0 vddl vss tspc
xc1 cb0 cb1 cb1 cn1 vddl vss tspc
xc2 cb1 cb2 cb2 cn2 vddl vss tspc
xc3 cb2 cb3 cb3 cn3 vddl vss tspc
xc4 cb3 vddl present cn4 vddl vss tspc
xcr0p cb0 edgeb vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears c0 with fb low
xcr0n cn0 edge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears c0 with fb high
xcr1 cn1 edge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears c1 with clock high
xcr2 cn2 edge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears c2 with clock high
xcr3 cn3 edge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears c3 with clock high
xcr4 cn4 edge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sets refok with clock high
xrefok refok present vddl vss sg13g2_buf_1

.ends counter
