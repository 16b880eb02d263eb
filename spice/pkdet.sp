.subckt pkdet vdd vss vddl tp tn thr4 thr3 thr2 thr1 thr0 clk cmp

* BIAS
xrtop vdd vb vss rppd w=0.5u l=98u ; 50 kohm, sets vb 0.25 V under vdd
xrbot vb nbias vss rppd w=0.5u l=433u ; 220 kohm, 5 uA reference
xmref nbias nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long mirror master
xcvb vb vss cap_cmim w=18u l=18u ; 0.5 pF, holds vb against gate coupling

* INPUT COUPLING
xccp tp gp cap_cmim w=3.65u l=3.65u ; 20 fF, about seven times the gate node
xccn tn gn cap_cmim w=3.65u l=3.65u ; 20 fF, about seven times the gate node
xrgp gp vb vss rppd w=0.5u l=19.4u ; 10 kohm, high pass near 0.7 GHz
xrgn gn vb vss rppd w=0.5u l=19.4u ; 10 kohm, high pass near 0.7 GHz

* PEAK DETECTOR
xmdp vdd gp pk vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; thick oxide for the base swing
xmdn vdd gn pk vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; thick oxide for the base swing
xmdk pk nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5 uA discharge
xchp pk vss cap_cmim w=8.2u l=8.2u ; 100 fF hold
xrfp pk pf vss rppd w=0.5u l=59u ; 30 kohm filter
xcfp pf vss cap_cmim w=22.4u l=22.4u ; 0.75 pF, about 30 ns with xrfp and the follower

* DUMMY DETECTOR
xmmp vdd vb dm vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmdp
xmmn vdd vb dm vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmdn
xmmk dm nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmdk
xchm dm vss cap_cmim w=8.2u l=8.2u ; matches xchp
xrfm dm df vss rppd w=0.5u l=59u ; matches xrfp
xcfm df vss cap_cmim w=22.4u l=22.4u ; matches xcfp

* LEVEL-SHIFT FOLLOWERS
* Both followers carry the same current whatever the code, so their offset cancels.
xmbp vddl pf pb vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide for a low drop
xmbm vddl df db vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xmbp
xmkb pb nbias vss vss sg13_lv_nmos w=0.3u l=6u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; floor current for xmbp
xmkm db nbias vss vss sg13_lv_nmos w=0.3u l=6u m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; with xmoff, total of the detector side

* THRESHOLD DAC
* Binary unit sinks are steered either through xrt into pkb or straight into pb.
* One unit through xrtm places code 0 one step low, which fits the detector's
* curve best from 0.3 V to 1.4 V.
xrt pb pkb vss rppd w=0.5u l=34.9u ; 17.9 kohm, 10.5 mV a code
xrtm db dbk vss rppd w=0.5u l=34.9u ; matches xrt so kickback is common mode
xcdp pkb vss cap_cmim w=5.8u l=5.8u ; 50 fF, swamps comparator kickback
xcdm dbk vss cap_cmim w=5.8u l=5.8u ; matches xcdp
xmoff dbk nbias vss vss sg13_lv_nmos w=0.3u l=6u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; offset unit
xmu4 u4 nbias vss vss sg13_lv_nmos w=0.3u l=6u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bit 4, unit about 0.59 uA
xmu3 u3 nbias vss vss sg13_lv_nmos w=0.3u l=6u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bit 3
xmu2 u2 nbias vss vss sg13_lv_nmos w=0.3u l=6u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bit 2
xmu1 u1 nbias vss vss sg13_lv_nmos w=0.3u l=6u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bit 1
xmu0 u0 nbias vss vss sg13_lv_nmos w=0.3u l=6u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bit 0
xit4 thrb4 thr4 vddl vss sg13g2_inv_1
xit3 thrb3 thr3 vddl vss sg13g2_inv_1
xit2 thrb2 thr2 vddl vss sg13g2_inv_1
xit1 thrb1 thr1 vddl vss sg13g2_inv_1
xit0 thrb0 thr0 vddl vss sg13g2_inv_1
xs4a pkb thr4 u4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steering, 9.4 uA at most
xs4b pb thrb4 u4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; steering
xs3a pkb thr3 u3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; steering
xs3b pb thrb3 u3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; steering
xs2a pkb thr2 u2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xs2b pb thrb2 u2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xs1a pkb thr1 u1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xs1b pb thrb1 u1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xs0a pkb thr0 u0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering
xs0b pb thrb0 u0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; steering

* CLOCKED COMPARATOR
xiclk clkb clk vddl vss sg13g2_inv_1
xmct tail clkb vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail switch
xmc1 x1 dbk tail vddl sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input pair, long for offset
xmc2 x2 pkb tail vddl sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input pair, long for offset
xmc3 o1 o2 x1 vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch
xmc4 o2 o1 x2 vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch
xmc5 o1 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; latch
xmc6 o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; latch
xmr1 o1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset
xmr2 o2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset
xmr3 x1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset
xmr4 x2 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset

* OUTPUT LATCH
* Inverters isolate the comparator outputs from the latch, whose input load
* otherwise depends on its state and pulls the decision toward the last one.
xio1 o1b o1 vddl vss sg13g2_inv_1
xio2 o2b o2 vddl vss sg13g2_inv_1
xsr1 cmp o1b aboveb vddl vss sg13g2_nand2_1
xsr2 aboveb o2b cmp vddl vss sg13g2_nand2_1

.ends pkdet
