.subckt pll vdd vddl vss refin en band3 band2 band1 band0 vb3 vb2 vb1 vb0 it3 it2 it1 it0 quiet
+ icp1 icp0 cpen preset thr4 thr3 thr2 thr1 thr0 pkclk start cntclr flagclr
+ lip lin lqp lqn fb clk_logic vc vi tp tn outwin cmp q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok

* BIAS
xbias vdd vss vddl en vb3 vb2 vb1 vb0 it3 it2 it1 it0 quiet vbase itail iref vpre vwell bias

* OSCILLATOR
xvco vdd vss vddl tp tn cp cn vc vbase itail vwell band3 band2 band1 band0 quiet vco

* QUADRATURE AND LANES
xdivq vdd vss cp cn ip in qp qn divq
xlanei vdd vss ip in lip lin lanebuf
xlaneq vdd vss qp qn lqp lqn lanebuf

* FEEDBACK DIVIDER
xdiv2 vdd vss ip in d2p d2n div2
xdiv2dummy vdd vss qp qn d2qp d2qn div2 ; equal load on Q, outputs left open
xcml vdd vddl vss d2p d2n fbck cml2cmos
xfbdiv vddl vss fbck fbdiv tspc_div8
xfbbuf fb fbdiv vddl vss sg13g2_buf_4 ; route and the two buffers below

* REFERENCE
xrefbuf vddl vss refin ref refbuf

* CLOCK BUFFERS
* ref and fb reach the pfd through equal buffers and equal loads. The logic divider and the
* counter hang on buffers of their own, so their inputs do not skew one pfd edge against the other.
xrefpfd refp ref vddl vss sg13g2_buf_2
xfbpfd fbp fb vddl vss sg13g2_buf_2
xrefaux refx ref vddl vss sg13g2_buf_2 ; logic divider and counter
xfbaux fbx fb vddl vss sg13g2_buf_2 ; counter
xlogicdiv vddl vss refx clk_logic tspc_div8

* PHASE PATH
xpfd vddl vss refp fbp up upb dn dnb flagclr outwin pfd
xcp vdd vddl vss up upb dn dnb iref icp1 icp0 cpen vc vi cp
xlf vdd vddl vss vc vi vpre preset lf

* SENSORS
xpkdet vdd vss vddl tp tn thr4 thr3 thr2 thr1 thr0 pkclk cmp pkdet
xcounter vddl vss fbx refx start cntclr q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done refok counter

* WIRE LOAD ESTIMATES
cwip ip vss 10f ; estimate, divq to lane buffer and div2
cwin in vss 10f ; estimate
cwqp qp vss 10f ; estimate
cwqn qn vss 10f ; estimate
cwfb fb vss 6f ; estimate, divider to the two fb buffers
cwref ref vss 6f ; estimate, reference buffer to the two ref buffers
cwfbp fbp vss 4f ; estimate, buffer to pfd
cwrefp refp vss 4f ; estimate, buffer to pfd
cwfbx fbx vss 6f ; estimate, buffer to counter
cwrefx refx vss 8f ; estimate, buffer to logic divider and counter
cwvc vc vss 5f ; estimate, pump to filter to varactor control
.ends pll
