* Bench aid, never part of the IP: the oscillator and feedback divider as a phase integrator,
* fitted to the transistor VCO at the corner (f0 at v0, slope kv, curvature kv2) and dividing by ratio.
* The control port is the fitted admittance of the varactor gates, cport behind rport, and the
* frequency follows the gate node, as it does in the transistor VCO.
.subckt vco_divider vddl vss vc fb params: f0=16e9 v0=0.9 kv=500e6 kv2=0 fnom=16e9 ratio=32 tfb=0
+ cport=1e-15 rport=1 edge=62p

* CONTROL PORT
rport vc gate {rport}
cport gate vss {cport}

* FREQUENCY OFFSET INTEGRATOR
* The node holds the VCO phase advance over fnom in cycles, scaled by 1 nF, so time itself carries
* the large phase and the node stays small enough for the solver's tolerances. The integrator is
* held at zero in the operating point, where it has no finite solution.
bdrift drift vss i = -1e-9 * min(time * 1e15, 1) * (({f0} - {fnom}) + {kv} * (v(gate) - {v0})
+ + {kv2} * (v(gate) - {v0}) ** 2)
cdrift drift vss 1n
rdrift drift vss 1e15

* DIVIDED OUTPUT WITH FINITE EDGES
* edge is the 10 to 90 % rise of the buffered divider output at the pfd, which the lock bench
* measures on the whole transistor deck at its corner. The tanh reaches 10 and 90 % at 1.0986 times
* its scale. The scale is a parameter of its own because a brace on a continuation line of the
* source was not evaluated in the subcircuit.
.param sharp = {edge * 3.14159265 * fnom / ratio / 1.0986}
bfb raw vss v = v(vddl, vss) * (0.5 + 0.5 * tanh(sin(2 * pi * ({fnom} * (time - {tfb}) + v(drift)) / {ratio}) / {sharp}))
rfb raw fb 200
.ends vco_divider
