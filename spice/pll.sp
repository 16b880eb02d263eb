.subckt pll vdd vddl vss refin en band3 band2 band1 band0 vb3 vb2 vb1 vb0 it3 it2 it1 it0
+ icp1 icp0 cpen preset thr4 thr3 thr2 thr1 thr0 pkclk start cntclr flagclr
+ lip lin lqp lqn fb clk_logic vc vi tp tn outwin cmp q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok

* BIAS
xbias vdd vss vddl en vb3 vb2 vb1 vb0 it3 it2 it1 it0 vbase itail iref vpre vwell bias

* OSCILLATOR
xvco vdd vss vddl tp tn cp cn vc vbase itail vwell band3 band2 band1 band0 vco

* QUADRATURE AND LANES
xdivq vdd vss cp cn ip in qp qn divq
xlanei vdd vss ip in lip lin lanebuf
xlaneq vdd vss qp qn lqp lqn lanebuf

* FEEDBACK DIVIDER
xdiv2 vdd vss ip in d2p d2n div2
xdiv2dummy vdd vss qp qn d2qp d2qn div2 ; equal load on Q, outputs left open
xcml vdd vddl vss d2p d2n fbck cml2cmos
xfbdiv vddl vss fbck fbdiv tspc_div8
xfbbuf fb fbdiv vddl vss sg13g2_buf_4 ; pfd, counter and route, edge near the reference's

* REFERENCE
xrefbuf vddl vss refin ref refbuf
xlogicdiv vddl vss ref clk_logic tspc_div8

* PHASE PATH
xpfd vddl vss ref fb up upb dn dnb flagclr outwin pfd
xcp vdd vddl vss up upb dn dnb iref icp1 icp0 cpen vc vi cp
xlf vdd vddl vss vc vi vpre preset lf

* SENSORS
xpkdet vdd vss vddl tp tn thr4 thr3 thr2 thr1 thr0 pkclk cmp pkdet
xcounter vddl vss fb ref start cntclr q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok counter

* WIRE LOAD ESTIMATES
cwcp cp vss 8f ; estimate, collector to divq route
cwcn cn vss 8f ; estimate
cwip ip vss 10f ; estimate, divq to lane buffer and div2
cwin in vss 10f ; estimate
cwqp qp vss 10f ; estimate
cwqn qn vss 10f ; estimate
cwfb fb vss 6f ; estimate, divider to pfd and counter
cwref ref vss 8f ; estimate, reference buffer to pfd, counter and logic divider
cwvc vc vss 5f ; estimate, pump to filter to varactor control
.ends pll
