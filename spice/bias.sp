.subckt bias vdd vss vddl en vb3 vb2 vb1 vb0 it3 it2 it1 it0 vbase itail iref vpre vwell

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
xn0a d0 d0 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
xn0b y d0 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
xcy y vss cap_cmim w=45u l=45u ; 3 pF, dominant pole
xng g y vss vss sg13_hv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8 x mirror load density, y near d0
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
xmtf itail g vdd vdd sg13_hv_pmos w=1u l=2u m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 80 uA floor
xmt3 st3 g vdd vdd sg13_hv_pmos w=1u l=2u m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 80 uA
xst3o itail it3_hb st3 vdd sg13_hv_pmos w=20u l=0.5u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to output
xst3d vss it3_h st3 vdd sg13_hv_pmos w=20u l=0.5u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to ground
xmt2 st2 g vdd vdd sg13_hv_pmos w=1u l=2u m=80 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 40 uA
xst2o itail it2_hb st2 vdd sg13_hv_pmos w=20u l=0.5u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to output
xst2d vss it2_h st2 vdd sg13_hv_pmos w=20u l=0.5u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to ground
xmt1 st1 g vdd vdd sg13_hv_pmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 uA
xst1o itail it1_hb st1 vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to output
xst1d vss it1_h st1 vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; to ground
xmt0 st0 g vdd vdd sg13_hv_pmos w=1u l=2u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA
xst0o itail it0_hb st0 vdd sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; to output
xst0d vss it0_h st0 vdd sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; to ground

* BASE BIAS DAC
* vd = (38 + vb) x 0.5 uA x 20 kohm, amplified by 3 below. The floor puts the top codes where the VCO's
* swing stops growing at it = 8, so that its lowest phase noise lies inside the range.
xmvf vd g vdd vdd sg13_hv_pmos w=1u l=2u m=38 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.14 V floor
xmv3 sv3 g vdd vdd sg13_hv_pmos w=1u l=2u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 240 mV step
xsv3o vd vb3_hb sv3 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to output
xsv3d vss vb3_h sv3 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to ground
xmv2 sv2 g vdd vdd sg13_hv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 120 mV step
xsv2o vd vb2_hb sv2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to output
xsv2d vss vb2_h sv2 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to ground
xmv1 sv1 g vdd vdd sg13_hv_pmos w=1u l=2u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 60 mV step
xsv1o vd vb1_hb sv1 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to output
xsv1d vss vb1_h sv1 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to ground
xmv0 sv0 g vdd vdd sg13_hv_pmos w=1u l=2u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 30 mV step
xsv0o vd vb0_hb sv0 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to output
xsv0d vss vb0_h sv0 vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; to ground
xrd vd vss vss rppd w=0.5u l=39.2u ; 20 kohm

* base bias amplifier
* The output is an nMOS with a fixed pMOS pull-up, so that the first stage drives an nMOS gate. A pMOS output device would pull its gate up to near the pair's tail at 125 C.
xmo1 t1 g vdd vdd sg13_hv_pmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 uA tail
xp1a d1 fb1 t1 t1 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; inverting input
xp1b x1 vd t1 t1 sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; non-inverting input
xn1a d1 d1 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
xn1b x1 d1 vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror load
xml1 vbase g vdd vdd sg13_hv_pmos w=1u l=2u m=160 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 80 uA pull-up, covers the base current
xno1 vbase x1 vss vss sg13_hv_nmos w=4u l=2u m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 16 x load device, about 40 uA
xnx1 x1 enb_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds x1 low when off
xcc1 x1 z1 cap_cmim w=26u l=26u ; 1 pF Miller
xrz1 z1 vbase vss rppd w=0.5u l=6u ; zero near the output pole
xrf1 vbase fm1 vss rppd w=0.5u l=97u ; gain of 3
xrf2 fm1 fb1 vss rppd w=0.5u l=97u ; gain of 3
xrg1 fb1 sg1 vss rppd w=0.5u l=96.5u ; gain of 3 with the switch below
xsg1 sg1 en_h vss vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 0.3 kohm, opens the divider when off

* base held high
* While en is low or the start-up is active, vbase is held at vdd and x1 is held low. The tail current then
* never flows with the pair's emitters near ground, where its V_CE would pass BVCEO, and an idle pair sees
* no more than its V_BE of leakage. Off, the open divider leaves vbase no DC path to ground.
xpxb xb x vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; start-up flag inverted
xnxb xb x vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; start-up flag inverted
xphf vbase en_h vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds vbase at vdd when off
xphs vbase xb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds vbase at vdd during start-up
xnxs x1 x vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds x1 low during start-up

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
* the VCO by about 350 MHz/V, so the set point is filtered at 145 kHz, the amplifier's tail runs at
* 20 uA for a low input noise, and a cap across the upper divider brings the gain to 1 above 320 kHz.
* Lower poles would hold vwell off its level for longer than the start-up allows.
xmw vw g vdd vdd sg13_hv_pmos w=1u l=2u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 uA
xrw vw vss vss rppd w=0.5u l=216u ; 110 kohm, 0.55 V, times 3 below
xcw vw vss cap_cmim w=82u l=82u ; 10 pF, 145 kHz with xrw, settles within the start-up

xmo3 t3 g vdd vdd sg13_hv_pmos w=1u l=2u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 20 uA tail
xp3a d3 fb3 t3 t3 sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; inverting input
xp3b x3 vw t3 t3 sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; non-inverting input
xn3a d3 d3 vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror load
xn3b x3 d3 vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror load
xml3 vwell g vdd vdd sg13_hv_pmos w=1u l=2u m=240 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 120 uA pull-up, holds 1.65 V at 1.71 V in triode
xno3 vwell x3 vss vss sg13_hv_nmos w=4u l=2u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 6 x load device, about 70 uA
xnx3 x3 enb_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds x3 low when off
xcc3 x3 z3 cap_cmim w=26u l=26u ; 1 pF Miller
xrz3 z3 vwell vss rppd w=0.5u l=6u ; zero near the output pole
xrf5 vwell fm3 vss rppd w=0.5u l=97u ; gain of 3
xcf3 vwell fb3 cap_cmim w=58u l=58u ; 5 pF, gain near 1 above 320 kHz so the divider's noise is not tripled
xrf6 fm3 fb3 vss rppd w=0.5u l=97u ; gain of 3
xrg3 fb3 vss vss rppd w=0.5u l=97u ; gain of 3

.ends
