.subckt bias vdd vss vddl en vb3 vb2 vb1 vb0 it3 it2 it1 it0 quiet vbase itail iref vpre vwell

* LEVEL SHIFTERS
xien enl en vddl vss sg13g2_inv_1
xnen0 enb_h en vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the pull-up at 1.14 V
xnen1 en_h enl vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the pull-up at 1.14 V
xpen0 enb_h en_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pull-up
xpen1 en_h enb_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak cross-coupled pull-up

xivb3 vb3l vb3 vddl vss sg13g2_inv_1
xnvb30 vb3_hb vb3 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnvb31 vb3_h vb3l vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpvb30 vb3_hb vb3_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpvb31 vb3_h vb3_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

xivb2 vb2l vb2 vddl vss sg13g2_inv_1
xnvb20 vb2_hb vb2 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnvb21 vb2_h vb2l vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpvb20 vb2_hb vb2_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpvb21 vb2_h vb2_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

xivb1 vb1l vb1 vddl vss sg13g2_inv_1
xnvb10 vb1_hb vb1 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnvb11 vb1_h vb1l vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpvb10 vb1_hb vb1_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpvb11 vb1_h vb1_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

xivb0 vb0l vb0 vddl vss sg13g2_inv_1
xnvb00 vb0_hb vb0 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnvb01 vb0_h vb0l vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpvb00 vb0_hb vb0_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpvb01 vb0_h vb0_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

xiit3 it3l it3 vddl vss sg13g2_inv_1
xnit30 it3_hb it3 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnit31 it3_h it3l vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpit30 it3_hb it3_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpit31 it3_h it3_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

xiit2 it2l it2 vddl vss sg13g2_inv_1
xnit20 it2_hb it2 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnit21 it2_h it2l vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpit20 it2_hb it2_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpit21 it2_h it2_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

xiit1 it1l it1 vddl vss sg13g2_inv_1
xnit10 it1_hb it1 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnit11 it1_h it1l vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpit10 it1_hb it1_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpit11 it1_h it1_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

xiit0 it0l it0 vddl vss sg13g2_inv_1
xnit00 it0_hb it0 vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnit01 it0_h it0l vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpit00 it0_hb it0_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpit01 it0_h it0_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

xiqt quietl quiet vddl vss sg13g2_inv_1
xnqt0 quiet_hb quiet vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xnqt1 quiet_h quietl vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as en shifter
xpqt0 quiet_hb quiet_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter
xpqt1 quiet_h quiet_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as en shifter

* BANDGAP CORE
* Current-mode core: each branch carries V_BE/R2 plus dVBE/R1, so I0 = V_bg/R2 with R2 a plain rppd.
* R2 on the b side is 5 % short. Below diode turn-on both nodes are then not equal, and the loop drives the current up instead of resting at a low false point.
* Every current source on g is built from the same unit (1u/2u, 0.5 uA).
xma a g vdd vdd sg13_hv_pmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 units, 10 uA
xmb b g vdd vdd sg13_hv_pmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 units, 10 uA

xq1 a a vss vss npn13G2 Nx=1 ; diode, about 3 uA
xq2 c c vss vss npn13G2 Nx=8 ; 1:8 emitter ratio
xr1 b c vss rppd w=0.5u l=31.5u ; flat V_bg from -40 to 125 C
xr2a a ta vss rppd w=0.5u l=112.3u ; half of R2
xr2b ta vss vss rppd w=0.5u l=112.3u ; half of R2
xr2c b tb vss rppd w=0.5u l=106.7u ; 5 % short, see above
xr2d tb vss vss rppd w=0.5u l=106.7u ; 5 % short, see above

* core amplifier
* The amplifier compares the midpoints of the R2 halves so that its pMOS pair keeps headroom at 1.71 V and -40 C.
* Its output y drives g through an nMOS and a pMOS diode, so the pair's drains sit at an nMOS gate voltage and not at vdd minus a pMOS one.
* Feedback through b is the negative path because b has the higher resistance to ground.
* The tail is a plain long pMOS and not a copy from g. A tail on g leaves y without a DC path while the core is off, and the operating point then fails to converge.
xmo0 t0 enb_h vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 3 uA, loose
xp0a d0 ta t0 t0 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; near weak inversion
xp0b y tb t0 t0 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; near weak inversion
xn0a d0 d0 vss vss sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; mirror load, long for a low gds
xn0b y d0 vss vss sg13_hv_nmos w=32u l=8u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; mirror load, long for a low gds
xcy y vss cap_cmim w=45u l=45u ; 3 pF, dominant pole
xng g y vss vss sg13_hv_nmos w=4u l=2u m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, so y and d0 leave the pair 0.35 V
xpd g g vdd vdd sg13_hv_pmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 uA diode, keeps the g pole above 3 MHz
xpg g en_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks g at vdd when off
xny y enb_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds y low when off

* nMOS bias
xmn nb g vdd vdd sg13_hv_pmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 uA
xnb nb nb vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA diode
xnbo nb enb_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds nb low when off

* start-up
* x stays high until the nb copy beats the pull-up (about 60 % of nominal current). Meanwhile a follower lifts y to where the nMOS below g conducts, because the amplifier alone takes microseconds to climb there.
xpsu x enb_h vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 3 uA pull-up
xnsu x nb vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA at nominal
xnst vdd x y vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower kick into y, weak to limit overshoot
xnsx x enb_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds x low when off

* PUMP REFERENCE
xmr iref g vdd vdd sg13_hv_pmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 40 units, 20 uA, a tenth of the proportional pump

* TAIL CURRENT DAC
* Switched units here and in the base bias DAC steer to ground when off rather than being cut off, so that no node floats and the operating point converges.
* The units' gates sit on gt, g behind 200 kohm and 10 pF to vdd (80 kHz), so that the bandgap core's noise
* stays out of the tail current in the loop's band, ahead of the VCO's own 20 to 29 kHz tail filter. Tail
* steps switch units at the outputs and do not pass the filter. The bypass is closed while quiet is low, so
* gt follows g at enable and after every restart. A slower pole would leave the tail current off its DC
* value for tens of microseconds after a supply step, while the core's loop corrects g.
xrtg g gt vss rhigh w=0.5u l=61.7u ; 200 kohm
xctg gt vdd cap_cmim w=82u l=82u ; 10 pF to vdd, so the units' gates follow the supply as g does
xstg g quiet_h gt vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; bypass, small for a small step at gt when it opens
xptg gt en_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks gt at vdd when off, as g
xmtf itail gt vdd vdd sg13_hv_pmos w=1u l=2u m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 80 uA floor
xmt3 st3 gt vdd vdd sg13_hv_pmos w=1u l=2u m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 80 uA
xst3o itail it3_hb st3 vdd sg13_hv_pmos w=20u l=0.5u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to output
xst3d vss it3_h st3 vdd sg13_hv_pmos w=20u l=0.5u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to ground
xmt2 st2 gt vdd vdd sg13_hv_pmos w=1u l=2u m=80 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 40 uA
xst2o itail it2_hb st2 vdd sg13_hv_pmos w=20u l=0.5u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to output
xst2d vss it2_h st2 vdd sg13_hv_pmos w=20u l=0.5u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to ground
xmt1 st1 gt vdd vdd sg13_hv_pmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 uA
xst1o itail it1_hb st1 vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to output
xst1d vss it1_h st1 vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to ground
xmt0 st0 gt vdd vdd sg13_hv_pmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA
xst0o itail it0_hb st0 vdd sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; to output
xst0d vss it0_h st0 vdd sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; to ground

* BASE BIAS DAC
* vbase = vdd - (12 + 15 - vb) x 5 uA x 4 kohm, so the pair's collector-base bias does not follow the
* supply. The units that a code bit turns off go to the sink, so the code raises vbase. The 4 kohm
* charges the filter capacitor through the bypass in 80 ns.
xmvf sf g vdd vdd sg13_hv_pmos w=1u l=2u m=120 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.24 V below vdd at code 15
xsvf nd vss sf vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; always on, as the bit switches
xmv3 sv3 g vdd vdd sg13_hv_pmos w=1u l=2u m=80 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 160 mV step
xsv3o nd vb3_h sv3 vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to the sink
xsv3d vss vb3_hb sv3 vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to ground
xmv2 sv2 g vdd vdd sg13_hv_pmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 80 mV step
xsv2o nd vb2_h sv2 vdd sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; to the sink
xsv2d vss vb2_hb sv2 vdd sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; to ground
xmv1 sv1 g vdd vdd sg13_hv_pmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 40 mV step
xsv1o nd vb1_h sv1 vdd sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; to the sink
xsv1d vss vb1_hb sv1 vdd sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; to ground
xmv0 sv0 g vdd vdd sg13_hv_pmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 mV step
xsv0o nd vb0_h sv0 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to the sink
xsv0d vss vb0_hb sv0 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to ground
xnd nd nd vss vss sg13_hv_nmos w=16u l=8u m=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; sink diode, 60 to 135 uA, long so that the sink's gds keeps vbase off vdd
xns vr nd vss vss sg13_hv_nmos w=16u l=8u m=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; sink, 1:1
xrv vdd vr vss rppd w=2u l=30.8u ; 4 kohm
xndo nd enb_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the sink off when off

* base bias filter
* 2 Mohm and 20 pF to vdd, 4 kHz, so the bandgap core's noise stays out of the tank while vbase follows
* the collectors' supply at every frequency. The bypass is closed while quiet is low, so a code settles
* within a calibration step.
xrbf vr vf vss rhigh w=0.5u l=617u ; 2 Mohm
xcbf vf vdd cap_cmim w=115u l=115u ; 20 pF
xsbf vr quiet_h vf vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; bypass, about 1.4 kohm

* base bias buffer
* A follower with a pMOS output, so it sources the pair's base current at the top tail code. The nMOS
* pair's common mode follows vdd with vbase, so it keeps its headroom at 1.71 V.
xnt1 t1 nb vss vss sg13_hv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA tail, slews the output gate at 7 V/us
xn1a y1 vf t1 vss sg13_hv_nmos w=40u l=1u m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; non-inverting input, wide for the gm of weak inversion and a low input noise
xn1b d1 vbase t1 vss sg13_hv_nmos w=40u l=1u m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; inverting input, as xn1a
xp1b d1 d1 vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; mirror load
xp1a y1 d1 vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; mirror load
xpo1 vbase y1 vdd vdd sg13_hv_pmos w=10u l=0.5u m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; output, sources up to 0.5 mA
xnb1 vbase nb vss vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA bleed keeps the output on
xcc1 y1 z1 cap_cmim w=77u l=77u ; 9 pF Miller, for the 30 pF output and the wide pair's gm
xrz1 z1 vbase vss rppd w=0.5u l=2u ; about 1 kohm, zero near the output pole
xco1 vbase vdd cap_cmim w=141u l=141u ; 30 pF to vdd, carries the base current while the output slews at enable
xpy1 y1 en_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the output off when off

* base held high
* While en is low or the start-up is active, vbase is held at vdd and the buffer's output is off. The tail
* current then never flows with the pair's emitters near ground, where its V_CE would pass BVCEO, and an
* idle pair sees no more than its V_BE of leakage.
xpxb xb x vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; start-up flag inverted
xnxb xb x vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; start-up flag inverted
xphf vbase en_h vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds vbase at vdd when off
xphs vbase xb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds vbase at vdd during start-up
xpys y1 xb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the output off during start-up

* PRESET VOLTAGE
xmp vp g vdd vdd sg13_hv_pmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 uA
xrp vp vss vss rppd w=0.5u l=117.8u ; 0.30 V, times 3 below

xmo2 t2 g vdd vdd sg13_hv_pmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 uA tail
xp2a d2 fb2 t2 t2 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; inverting input
xp2b x2 vp t2 t2 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; non-inverting input
xn2a d2 d2 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
xn2b x2 d2 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
xml2 vpre g vdd vdd sg13_hv_pmos w=1u l=2u m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 80 uA pull-up, charges 35 pF in 0.5 us
xno2 vpre x2 vss vss sg13_hv_nmos w=4u l=2u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 24 x load device, about 75 uA
xnx2 x2 enb_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds x2 low when off
xcc2 x2 z2 cap_cmim w=52u l=52u ; 4 pF Miller for the 35 pF load
xrz2 z2 vpre vss rppd w=0.5u l=6u ; zero near the output pole
xrf3 vpre fm2 vss rppd w=0.5u l=97u ; gain of 3
xrf4 fm2 fb2 vss rppd w=0.5u l=97u ; gain of 3
xrg2 fb2 vss vss rppd w=0.5u l=97u ; gain of 3

* WELL REFERENCE
* 1.65 V for the VCO's varactor ladder, so that the varactor steps do not follow vdd. The ladder moves
* the VCO by about 350 MHz/V, so the set point is filtered at 4 kHz while quiet is high, the amplifier's
* tail runs at 20 uA for a low input noise behind its own filter, and a cap across the upper divider brings
* the gain to 1 above 160 kHz. The output is a pMOS that the amplifier drives into triode at 1.71 V, where a fixed pull-up
* would leave vwell following the supply.
* The set point sits at 1.1 V with a gain of 1.5, so that the amplifier has an nMOS pair and a pMOS mirror
* load. Its output then rests at vdd less a pMOS gate voltage and follows vdd without an input error,
* which a ground-referred load cannot do for a pMOS output.
xmw vws g vdd vdd sg13_hv_pmos w=1u l=2u m=200 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 50 uA with xmw2, charges the filter through the bypass in 0.7 us
xmw2 vw g vws vdd sg13_hv_pmos w=1u l=2u m=200 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked units, so that the copy's gds at 0.6 V is near the core's at 1.1 V
xrw vw vss vss rppd w=0.5u l=42.77u ; 22 kohm, 1.1 V, times 1.5 below
xcw vw vss cap_cmim w=82u l=82u ; 10 pF, decouples the set point
xrwf vw vwf vss rhigh w=0.5u l=617u ; 2 Mohm, with 20 pF 4 kHz while quiet is high
xcwf vwf vss cap_cmim w=115u l=115u ; 20 pF
xswf vw quiet_h vwf vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; bypass, wide for the 1.1 V level
xswn vw quiet_hb vwf vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; bypass below 0.6 V, where the pMOS is off

* The amplifier's tail takes nb through its own 160 kHz low pass: the pair passes part of its tail
* current's noise to the single-ended output, and nb carries the core's.
xrn3 nb nbw vss rhigh w=0.5u l=61.7u ; 200 kohm
xcn3 nbw vss cap_cmim w=58u l=58u ; 5 pF, settles in a microsecond at enable
xnt3 t3 nbw vss vss sg13_hv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA tail; more leaves the output too little gain at 1.71 V
xn3a d3 fb3 t3 vss sg13_hv_nmos w=40u l=4u m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; inverting input
xn3b x3 vwf t3 vss sg13_hv_nmos w=40u l=4u m=2 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; non-inverting input
xp3a d3 d3 vdd vdd sg13_hv_pmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; mirror load, long for the gain that the output's triode asks
xp3b x3 d3 vdd vdd sg13_hv_pmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; mirror load, long for the gain that the output's triode asks
xpo3 vwell x3 vdd vdd sg13_hv_pmos w=10u l=0.5u m=20 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; output, 60 mV of headroom at 1.71 V
xnb3 vwell nb vss vss sg13_hv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA bleed keeps the output on
xpx3 x3 en_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the output off when off
xcc3 x3 z3 cap_cmim w=26u l=26u ; 1 pF Miller
xrz3 z3 vwell vss rppd w=0.5u l=6u ; zero near the output pole
xrf5 vwell fb3 vss rppd w=0.5u l=97u ; gain of 1.5
xcf3 vwell fb3 cap_cmim w=115u l=115u ; 20 pF, gain near 1 above 160 kHz so the divider's noise is not raised
xrf6 fb3 fm3 vss rppd w=0.5u l=97u ; gain of 1.5
xrg3 fm3 vss vss rppd w=0.5u l=97u ; gain of 1.5

.ends
