# div2: clock input headroom

The first netlist drove the bottom clock pair straight from the quadrature divider, whose outputs sit at 1.4 to 1.75 V. With the data pair emitters one Vbe below vdd (about 0.9 V), a clock base at 1.6 V leaves the clock pair with no Vce and its tail with no headroom, so a two-level stack on 1.8 V cannot take the input DC-coupled.

We AC-couple the clock through 30 fF cap_cmim capacitors and bias the clock bases from a diode-connected npn13G2 over a resistor divider. The bias then moves with Vbe, which keeps the nMOS tails at 0.28 V or more from -40 to 125 C while the clock pair keeps a Vce of about 0.6 V. The 30 fF value is a compromise between the load seen by the divider (11.6 fF a leg at 8 GHz) and the signal lost into the bases (about 40 %). The input still divides with 0.2 V per side at every corner.

| check | typ | slow | fast |
|---|---|---|---|
| supply current | 1.74 mA | 1.36 mA | 2.18 mA |
| output swing per side | 0.36 V | 0.29 V | 0.43 V |
